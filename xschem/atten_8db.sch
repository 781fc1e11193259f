v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=G}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=GB}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
T {Each deep n-well returns to VDDA through its own R_dn, so its junction to the substrate} -400 -620 0 0 0.3 0.3 {}
T {sits in series with the p-well junction. Tied straight to VDDA, the wells added 0.18 dB} -400 -595 0 0 0.3 0.3 {}
T {of reference loss at 2.5 GHz and tripled the worst state error.} -400 -570 0 0 0.3 0.3 {}
T {series arm} -100 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -400 0 0 {name=RS[2:0] W=4.10 L=11.44 model=res_generic_po spiceprefix=X mult=1 r="\{rcp1/12+rcp1/12\}"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@mult r=@r"}
T {3 stripes 4.10 x 11.44 um, 12 contacts a head: body 45.45 + heads 8.07 ohm; short stripes keep poly off the RF line} 60 -402 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 -430 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 0 -370 0 0 {name=l8 lab=OUT}
T {Rs 53.52 ohm, 8 dB plus the bypass loss, centred with the driver as source} 60 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MS L=0.15 W=440 nf=44 mult=1 ad=63.8 pd=452.76 ps=473.34 nrd=0.0006591 nrs=0.0006591 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X as=66.7}
C {lab_pin.sym} 20 -280 0 0 {name=l9 lab=IN}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=gS}
C {lab_pin.sym} 20 -220 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 20 -250 0 0 {name=l12 lab=bS}
T {bypass, Ron about 2.0 ohm at tt by width; 440 um, narrower for less well and plate capacitance on the RF path} 60 -270 0 0 0.25 0.25 {}
T {R_g C_g 9.5 ns, R_b C_b 3.5 ns, well 4.1 ns} 380 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 -250 0 0 {name=RGS W=0.35 L=12.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -280 0 0 {name=l13 lab=GB}
C {lab_pin.sym} 400 -220 0 0 {name=l14 lab=gS}
C {lab_pin.sym} 380 -250 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 -250 0 0 {name=RBS W=0.35 L=5.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -280 0 0 {name=l16 lab=bS}
C {lab_pin.sym} 500 -220 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 480 -250 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/diode.sym} 600 -250 0 0 {name=DPWS model=model__parasitic__diode_pw2dn area=365.7 perim=79.4 spiceprefix=X}
C {lab_pin.sym} 600 -220 0 0 {name=l19 lab=bS}
C {lab_pin.sym} 600 -280 0 0 {name=l20 lab=dnS}
C {sky130_fd_pr/diode.sym} 700 -250 0 0 {name=DDNS model=model__parasitic__diode_ps2dn area=487.4 perim=90.9 spiceprefix=X}
C {lab_pin.sym} 700 -220 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 700 -280 0 0 {name=l22 lab=dnS}
T {wells 366 and 487 um2 as drawn} 580 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -250 0 0 {name=RDNS W=0.35 L=24.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -280 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 800 -220 0 0 {name=l24 lab=dnS}
C {lab_pin.sym} 780 -250 0 0 {name=l25 lab=VSS}
C {capa.sym} 900 -250 0 0 {name=CWS m=1 value=2f}
C {lab_pin.sym} 900 -280 0 0 {name=l26 lab=gS}
C {lab_pin.sym} 900 -220 0 0 {name=l27 lab=VSS}
T {shunt arm at IN} -100 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RPI[2:0] W=1.67 L=6.85 model=res_generic_po spiceprefix=X mult=1 r="\{rcp1/4+rcp1/4\}"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@mult r=@r"}
T {3 stripes 1.67 x 6.85 um, 4 contacts a head: body 68.19 + heads 24.21 ohm; heads 26% of the pad, so the step grows at low passives where the driver takes it back} 60 -2 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 -30 0 0 {name=l28 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l29 lab=AI}
T {Rp 92.4 ohm, stack Ron taken out (about 17.8 ohm by width)} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 0 0 0 {name=CPI model=cap_mim_m3_1 W=8.50 L=8.50 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -30 0 0 {name=l30 lab=IN}
C {lab_pin.sym} -500 30 0 0 {name=l31 lab=AI}
T {64 fF, offsets the bypass Coff; smaller for S22 in the states with only 8 dB set} -440 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MI1 L=0.15 W=100 nf=10 mult=1 ad=14.5 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X as=17.4}
C {lab_pin.sym} 20 120 0 0 {name=l32 lab=AI}
C {lab_pin.sym} -20 150 0 0 {name=l33 lab=gI1}
C {lab_pin.sym} 20 180 0 0 {name=l34 lab=MI1}
C {lab_pin.sym} 20 150 0 0 {name=l35 lab=bI1}
T {stack of 2 for swing, about 18 ohm together; narrower for less capacitance in the reference state} 60 130 0 0 0.25 0.25 {}
T {R_g C_g 4.6 ns, R_b C_b 3.7 ns, well 4.8 ns} 380 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 150 0 0 {name=RGI1 W=0.35 L=29.18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 120 0 0 {name=l36 lab=G}
C {lab_pin.sym} 400 180 0 0 {name=l37 lab=gI1}
C {lab_pin.sym} 380 150 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 150 0 0 {name=RBI1 W=0.35 L=24.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 120 0 0 {name=l39 lab=bI1}
C {lab_pin.sym} 500 180 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 480 150 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/diode.sym} 600 150 0 0 {name=DPWI1 model=model__parasitic__diode_pw2dn area=128.8 perim=46.8 spiceprefix=X}
C {lab_pin.sym} 600 180 0 0 {name=l42 lab=bI1}
C {lab_pin.sym} 600 120 0 0 {name=l43 lab=dnI1}
C {sky130_fd_pr/diode.sym} 700 150 0 0 {name=DDNI1 model=model__parasitic__diode_ps2dn area=203.9 perim=58.2 spiceprefix=X}
C {lab_pin.sym} 700 180 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 700 120 0 0 {name=l45 lab=dnI1}
T {wells 129 and 204 um2 as drawn} 580 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 150 0 0 {name=RDNI1 W=0.35 L=59.34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 120 0 0 {name=l46 lab=VDDA}
C {lab_pin.sym} 800 180 0 0 {name=l47 lab=dnI1}
C {lab_pin.sym} 780 150 0 0 {name=l48 lab=VSS}
C {capa.sym} 900 150 0 0 {name=CWI1 m=1 value=2f}
C {lab_pin.sym} 900 120 0 0 {name=l49 lab=gI1}
C {lab_pin.sym} 900 180 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MI2 L=0.15 W=100 nf=10 mult=1 ad=14.5 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X as=17.4}
C {lab_pin.sym} 20 270 0 0 {name=l51 lab=MI1}
C {lab_pin.sym} -20 300 0 0 {name=l52 lab=gI2}
C {lab_pin.sym} 20 330 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l54 lab=bI2}
T {shunt stack device} 60 280 0 0 0.25 0.25 {}
T {R_g C_g 4.6 ns, R_b C_b 3.7 ns, well 4.8 ns} 380 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RGI2 W=0.35 L=29.18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l55 lab=G}
C {lab_pin.sym} 400 330 0 0 {name=l56 lab=gI2}
C {lab_pin.sym} 380 300 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=RBI2 W=0.35 L=24.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 0 {name=l58 lab=bI2}
C {lab_pin.sym} 500 330 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 480 300 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/diode.sym} 600 300 0 0 {name=DPWI2 model=model__parasitic__diode_pw2dn area=128.8 perim=46.8 spiceprefix=X}
C {lab_pin.sym} 600 330 0 0 {name=l61 lab=bI2}
C {lab_pin.sym} 600 270 0 0 {name=l62 lab=dnI2}
C {sky130_fd_pr/diode.sym} 700 300 0 0 {name=DDNI2 model=model__parasitic__diode_ps2dn area=203.9 perim=58.2 spiceprefix=X}
C {lab_pin.sym} 700 330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 700 270 0 0 {name=l64 lab=dnI2}
T {wells 129 and 204 um2 as drawn} 580 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RDNI2 W=0.35 L=59.34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 800 330 0 0 {name=l66 lab=dnI2}
C {lab_pin.sym} 780 300 0 0 {name=l67 lab=VSS}
C {capa.sym} 900 300 0 0 {name=CWI2 m=1 value=2f}
C {lab_pin.sym} 900 270 0 0 {name=l68 lab=gI2}
C {lab_pin.sym} 900 330 0 0 {name=l69 lab=VSS}
T {shunt arm at OUT} -100 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 0 500 0 0 {name=RPO[2:0] W=1.67 L=6.85 model=res_generic_po spiceprefix=X mult=1 r="\{rcp1/4+rcp1/4\}"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@mult r=@r"}
T {3 stripes 1.67 x 6.85 um, 4 contacts a head: body 68.19 + heads 24.21 ohm; heads 26% of the pad, so the step grows at low passives where the driver takes it back} 60 498 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 470 0 0 {name=l70 lab=OUT}
C {lab_pin.sym} 0 530 0 0 {name=l71 lab=AO}
T {Rp 92.4 ohm, stack Ron taken out (about 17.8 ohm by width)} 60 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 500 0 0 {name=CPO model=cap_mim_m3_1 W=8.50 L=8.50 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 470 0 0 {name=l72 lab=OUT}
C {lab_pin.sym} -500 530 0 0 {name=l73 lab=AO}
T {64 fF, offsets the bypass Coff; smaller for S22 in the states with only 8 dB set} -440 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MO1 L=0.15 W=100 nf=10 mult=1 ad=14.5 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X as=17.4}
C {lab_pin.sym} 20 620 0 0 {name=l74 lab=AO}
C {lab_pin.sym} -20 650 0 0 {name=l75 lab=gO1}
C {lab_pin.sym} 20 680 0 0 {name=l76 lab=MO1}
C {lab_pin.sym} 20 650 0 0 {name=l77 lab=bO1}
T {stack of 2 for swing, about 18 ohm together; narrower for less capacitance in the reference state} 60 630 0 0 0.25 0.25 {}
T {R_g C_g 4.6 ns, R_b C_b 3.7 ns, well 4.8 ns} 380 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 650 0 0 {name=RGO1 W=0.35 L=29.18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 620 0 0 {name=l78 lab=G}
C {lab_pin.sym} 400 680 0 0 {name=l79 lab=gO1}
C {lab_pin.sym} 380 650 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 650 0 0 {name=RBO1 W=0.35 L=24.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 620 0 0 {name=l81 lab=bO1}
C {lab_pin.sym} 500 680 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 480 650 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/diode.sym} 600 650 0 0 {name=DPWO1 model=model__parasitic__diode_pw2dn area=128.8 perim=46.8 spiceprefix=X}
C {lab_pin.sym} 600 680 0 0 {name=l84 lab=bO1}
C {lab_pin.sym} 600 620 0 0 {name=l85 lab=dnO1}
C {sky130_fd_pr/diode.sym} 700 650 0 0 {name=DDNO1 model=model__parasitic__diode_ps2dn area=203.9 perim=58.2 spiceprefix=X}
C {lab_pin.sym} 700 680 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 700 620 0 0 {name=l87 lab=dnO1}
T {wells 129 and 204 um2 as drawn} 580 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 650 0 0 {name=RDNO1 W=0.35 L=59.34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 620 0 0 {name=l88 lab=VDDA}
C {lab_pin.sym} 800 680 0 0 {name=l89 lab=dnO1}
C {lab_pin.sym} 780 650 0 0 {name=l90 lab=VSS}
C {capa.sym} 900 650 0 0 {name=CWO1 m=1 value=2f}
C {lab_pin.sym} 900 620 0 0 {name=l91 lab=gO1}
C {lab_pin.sym} 900 680 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MO2 L=0.15 W=100 nf=10 mult=1 ad=14.5 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X as=17.4}
C {lab_pin.sym} 20 770 0 0 {name=l93 lab=MO1}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=gO2}
C {lab_pin.sym} 20 830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l96 lab=bO2}
T {shunt stack device} 60 780 0 0 0.25 0.25 {}
T {R_g C_g 4.6 ns, R_b C_b 3.7 ns, well 4.8 ns} 380 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=RGO2 W=0.35 L=29.18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l97 lab=G}
C {lab_pin.sym} 400 830 0 0 {name=l98 lab=gO2}
C {lab_pin.sym} 380 800 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=RBO2 W=0.35 L=24.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 770 0 0 {name=l100 lab=bO2}
C {lab_pin.sym} 500 830 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 480 800 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/diode.sym} 600 800 0 0 {name=DPWO2 model=model__parasitic__diode_pw2dn area=128.8 perim=46.8 spiceprefix=X}
C {lab_pin.sym} 600 830 0 0 {name=l103 lab=bO2}
C {lab_pin.sym} 600 770 0 0 {name=l104 lab=dnO2}
C {sky130_fd_pr/diode.sym} 700 800 0 0 {name=DDNO2 model=model__parasitic__diode_ps2dn area=203.9 perim=58.2 spiceprefix=X}
C {lab_pin.sym} 700 830 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 700 770 0 0 {name=l106 lab=dnO2}
T {wells 129 and 204 um2 as drawn} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=RDNO2 W=0.35 L=59.34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 0 {name=l107 lab=VDDA}
C {lab_pin.sym} 800 830 0 0 {name=l108 lab=dnO2}
C {lab_pin.sym} 780 800 0 0 {name=l109 lab=VSS}
C {capa.sym} 900 800 0 0 {name=CWO2 m=1 value=2f}
C {lab_pin.sym} 900 770 0 0 {name=l110 lab=gO2}
C {lab_pin.sym} 900 830 0 0 {name=l111 lab=VSS}
T {wire estimates} -100 1000 0 0 0.3 0.3 {}
C {capa.sym} 0 1080 0 0 {name=CWIN m=1 value=10f}
C {lab_pin.sym} 0 1050 0 0 {name=l112 lab=IN}
C {lab_pin.sym} 0 1110 0 0 {name=l113 lab=VSS}
C {capa.sym} 100 1080 0 0 {name=CWOUT m=1 value=10f}
C {lab_pin.sym} 100 1050 0 0 {name=l114 lab=OUT}
C {lab_pin.sym} 100 1110 0 0 {name=l115 lab=VSS}
C {capa.sym} 200 1080 0 0 {name=CWAI m=1 value=5f}
C {lab_pin.sym} 200 1050 0 0 {name=l116 lab=AI}
C {lab_pin.sym} 200 1110 0 0 {name=l117 lab=VSS}
C {capa.sym} 300 1080 0 0 {name=CWAO m=1 value=5f}
C {lab_pin.sym} 300 1050 0 0 {name=l118 lab=AO}
C {lab_pin.sym} 300 1110 0 0 {name=l119 lab=VSS}
C {capa.sym} 400 1080 0 0 {name=CWG m=1 value=5f}
C {lab_pin.sym} 400 1050 0 0 {name=l120 lab=G}
C {lab_pin.sym} 400 1110 0 0 {name=l121 lab=VSS}
C {capa.sym} 500 1080 0 0 {name=CWGB m=1 value=5f}
C {lab_pin.sym} 500 1050 0 0 {name=l122 lab=GB}
C {lab_pin.sym} 500 1110 0 0 {name=l123 lab=VSS}
T {pads to substrate: poly body (0.106 fF/um2 and 0.055 fF/um of edge) and heads, half at each end} -100 1200 0 0 0.3 0.3 {}
C {capa.sym} 0 1280 0 0 {name=CRSIN m=1 value=16.4f}
C {lab_pin.sym} 0 1250 0 0 {name=lp1 lab=IN}
C {lab_pin.sym} 0 1310 0 0 {name=lp2 lab=VSS}
C {capa.sym} 100 1280 0 0 {name=CRSOUT m=1 value=16.4f}
C {lab_pin.sym} 100 1250 0 0 {name=lp3 lab=OUT}
C {lab_pin.sym} 100 1310 0 0 {name=lp4 lab=VSS}
C {capa.sym} 200 1280 0 0 {name=CRPIIN m=1 value=6.8f}
C {lab_pin.sym} 200 1250 0 0 {name=lp5 lab=IN}
C {lab_pin.sym} 200 1310 0 0 {name=lp6 lab=VSS}
C {capa.sym} 300 1280 0 0 {name=CRPIAI m=1 value=6.8f}
C {lab_pin.sym} 300 1250 0 0 {name=lp7 lab=AI}
C {lab_pin.sym} 300 1310 0 0 {name=lp8 lab=VSS}
C {capa.sym} 400 1280 0 0 {name=CRPOOUT m=1 value=6.8f}
C {lab_pin.sym} 400 1250 0 0 {name=lp9 lab=OUT}
C {lab_pin.sym} 400 1310 0 0 {name=lp10 lab=VSS}
C {capa.sym} 500 1280 0 0 {name=CRPOAO m=1 value=6.8f}
C {lab_pin.sym} 500 1250 0 0 {name=lp11 lab=AO}
C {lab_pin.sym} 500 1310 0 0 {name=lp12 lab=VSS}
