* atten, four sections as a flat extraction with wiring capacitance: each section a series
* switch and pad between its RF nets, and two arms of pad, MIM and two stacked switches to VSS
.subckt atten IN OUT B0 B1 B2 B3 VDDA VSS
X0 IN xs8_gs N1 xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 well_10_5_n8_285_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw2 xs8_bs__w_1n2 well_10_5_n8_285_dw 5e-14
Cw3 VSS well_10_5_n8_285_dw 6e-14
X4 xs8_ai xs8_gi1 xs8_mi1 xs8_bi1__w_1t4 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X5 well_10_5_21_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw6 xs8_bi1__w_1n6 well_10_5_21_715_dw 5e-14
Cw7 VSS well_10_5_21_715_dw 6e-14
X8 xs8_mi1 xs8_gi2 VSS xs8_bi2__w_1t8 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X9 well_10_5_51_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw10 xs8_bi2__w_1n10 well_10_5_51_715_dw 5e-14
Cw11 VSS well_10_5_51_715_dw 6e-14
X12 xs8_ao xs8_go1 xs8_mo1 xs8_bo1__w_1t12 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X13 well_10_5_81_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw14 xs8_bo1__w_1n14 well_10_5_81_715_dw 5e-14
Cw15 VSS well_10_5_81_715_dw 6e-14
X16 xs8_mo1 xs8_go2 VSS xs8_bo2__w_1t16 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X17 well_10_5_111_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw18 xs8_bo2__w_1n18 well_10_5_111_715_dw 5e-14
Cw19 VSS well_10_5_111_715_dw 6e-14
X20 N1 IN sky130_fd_pr__res_generic_po w=4 l=4.31
X21 xs8_ai IN sky130_fd_pr__res_generic_po w=2 l=7.67
X22 N1 xs8_ao__a_3t22 sky130_fd_pr__res_generic_po w=2 l=7.67
X23 N1 xs2_gs N2 xs2_bs__w_1t23 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X24 well_50_5_n8_285_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw25 xs2_bs__w_1n25 well_50_5_n8_285_dw 5e-14
Cw26 VSS well_50_5_n8_285_dw 6e-14
X27 xs2_ai xs2_gi1 xs2_mi1 xs2_bi1__w_1t27 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X28 well_50_5_21_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw29 xs2_bi1__w_1n29 well_50_5_21_715_dw 5e-14
Cw30 VSS well_50_5_21_715_dw 6e-14
X31 xs2_mi1 xs2_gi2 VSS xs2_bi2__w_1t31 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X32 well_50_5_51_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw33 xs2_bi2__w_1n33 well_50_5_51_715_dw 5e-14
Cw34 VSS well_50_5_51_715_dw 6e-14
X35 xs2_ao xs2_go1 xs2_mo1 xs2_bo1__w_1t35 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X36 well_50_5_81_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw37 xs2_bo1__w_1n37 well_50_5_81_715_dw 5e-14
Cw38 VSS well_50_5_81_715_dw 6e-14
X39 xs2_mo1 xs2_go2 VSS xs2_bo2__w_1t39 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X40 well_50_5_111_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw41 xs2_bo2__w_1n41 well_50_5_111_715_dw 5e-14
Cw42 VSS well_50_5_111_715_dw 6e-14
X43 N2 N1 sky130_fd_pr__res_generic_po w=4 l=4.31
X44 xs2_ai N1 sky130_fd_pr__res_generic_po w=2 l=7.67
X45 N2 xs2_ao__a_3t45 sky130_fd_pr__res_generic_po w=2 l=7.67
X46 N2 xs1_gs N3 xs1_bs__w_1t46 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X47 well_90_5_n8_285_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw48 xs1_bs__w_1n48 well_90_5_n8_285_dw 5e-14
Cw49 VSS well_90_5_n8_285_dw 6e-14
X50 xs1_ai xs1_gi1 xs1_mi1 xs1_bi1__w_1t50 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X51 well_90_5_21_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw52 xs1_bi1__w_1n52 well_90_5_21_715_dw 5e-14
Cw53 VSS well_90_5_21_715_dw 6e-14
X54 xs1_mi1 xs1_gi2 VSS xs1_bi2__w_1t54 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X55 well_90_5_51_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw56 xs1_bi2__w_1n56 well_90_5_51_715_dw 5e-14
Cw57 VSS well_90_5_51_715_dw 6e-14
X58 xs1_ao xs1_go1 xs1_mo1 xs1_bo1__w_1t58 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X59 well_90_5_81_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw60 xs1_bo1__w_1n60 well_90_5_81_715_dw 5e-14
Cw61 VSS well_90_5_81_715_dw 6e-14
X62 xs1_mo1 xs1_go2 VSS xs1_bo2__w_1t62 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X63 well_90_5_111_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw64 xs1_bo2__w_1n64 well_90_5_111_715_dw 5e-14
Cw65 VSS well_90_5_111_715_dw 6e-14
X66 N3 N2 sky130_fd_pr__res_generic_po w=4 l=4.31
X67 xs1_ai N2 sky130_fd_pr__res_generic_po w=2 l=7.67
X68 N3 xs1_ao__a_3t68 sky130_fd_pr__res_generic_po w=2 l=7.67
X69 N3 xs4_gs OUT xs4_bs__w_1t69 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X70 well_130_5_n8_285_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw71 xs4_bs__w_1n71 well_130_5_n8_285_dw 5e-14
Cw72 VSS well_130_5_n8_285_dw 6e-14
X73 xs4_ai xs4_gi1 xs4_mi1 xs4_bi1__w_1t73 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X74 well_130_5_21_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw75 xs4_bi1__w_1n75 well_130_5_21_715_dw 5e-14
Cw76 VSS well_130_5_21_715_dw 6e-14
X77 xs4_mi1 xs4_gi2 VSS xs4_bi2__w_1t77 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X78 well_130_5_51_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw79 xs4_bi2__w_1n79 well_130_5_51_715_dw 5e-14
Cw80 VSS well_130_5_51_715_dw 6e-14
X81 xs4_ao xs4_go1 xs4_mo1 xs4_bo1__w_1t81 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X82 well_130_5_81_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw83 xs4_bo1__w_1n83 well_130_5_81_715_dw 5e-14
Cw84 VSS well_130_5_81_715_dw 6e-14
X85 xs4_mo1 xs4_go2 VSS xs4_bo2__w_1t85 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X86 well_130_5_111_715_dw VDDA VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw87 xs4_bo2__w_1n87 well_130_5_111_715_dw 5e-14
Cw88 VSS well_130_5_111_715_dw 6e-14
X89 OUT N3 sky130_fd_pr__res_generic_po w=4 l=4.31
X90 xs4_ai N3 sky130_fd_pr__res_generic_po w=2 l=7.67
X91 OUT xs4_ao__a_3t91 sky130_fd_pr__res_generic_po w=2 l=7.67
Cw92 IN VSS 1e-11
XC8I IN xs8_ai sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XC8O N1 xs8_ao sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XC2I N1 xs2_ai sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XC2O N2 xs2_ao sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XC1I N2 xs1_ai sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XC1O N3 xs1_ao sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XC4I N3 xs4_ai sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XC4O OUT xs4_ao sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XBL1 IN VSS VSS sky130_fd_pr__res_high_po_0p35 l=24.16
Cw93 N1 VSS 2e-14
.ends atten
