v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -260 0 0 {name=p2 lab=OUTP}
C {opin.sym} -400 -220 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=BAL_EN}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=IBAL}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
T {Termination, on in differential mode} -60 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=MT
L=0.15
W=110
nf=11
mult=1
ad=17.4
pd=123.48
as=17.4
ps=123.48
nrd=0.002636 nrs=0.002636
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 -340 0 0 {name=l2 lab=gt}
C {lab_pin.sym} 20 -310 0 1 {name=l3 lab=nt}
C {lab_pin.sym} 20 -340 0 1 {name=l4 lab=bt}
T {switch on the RF side, Ron 8 ohm at tt;} -60 -290 0 0 0.22 0.22 {layer=4}
T {110 um keeps the sleeping load under} -60 -270 0 0 0.22 0.22 {layer=4}
T {100 fF} -60 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_generic_po.sym} 420 -340 0 0 {name=RT[1:0] W=5 L=4.7 model=res_generic_po spiceprefix=X mult=1 r="\{rcp1/14+rcp1/14\}"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@mult r=@r"}
C {lab_pin.sym} 420 -370 0 0 {name=l5 lab=nt}
C {lab_pin.sym} 420 -310 0 0 {name=l6 lab=VSS}
T {two 5 x 4.7 um stripes, 14 contacts a} 360 -290 0 0 0.22 0.22 {layer=4}
T {head: 33 ohm at tt} 360 -270 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 840 -340 0 0 {name=RGT
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -370 0 0 {name=l7 lab=BAL_EN}
C {lab_pin.sym} 840 -310 0 0 {name=l8 lab=gt}
C {lab_pin.sym} 820 -340 0 0 {name=l9 lab=VSS}
T {R_g 31 kohm, R_g C_g 6 ns} 780 -290 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1260 -340 0 0 {name=RBT
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 -370 0 0 {name=l10 lab=bt}
C {lab_pin.sym} 1260 -310 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1240 -340 0 0 {name=l12 lab=VSS}
T {R_b 31 kohm, well above 5/(2 pi 0.4 GHz} 1200 -290 0 0 0.22 0.22 {layer=4}
T {C_b)} 1200 -270 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/diode.sym} 1680 -340 0 0 {name=DPWT model=model__parasitic__diode_pw2dn area=150 perim=50 spiceprefix=X}
C {lab_pin.sym} 1680 -310 0 0 {name=l13 lab=bt}
C {lab_pin.sym} 1680 -370 0 0 {name=l14 lab=dnt}
C {sky130_fd_pr/diode.sym} 1780 -340 0 0 {name=DDNT model=model__parasitic__diode_ps2dn area=240 perim=62 spiceprefix=X}
C {lab_pin.sym} 1780 -310 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1780 -370 0 0 {name=l16 lab=dnt}
T {wells 150 and 240 um2, estimated} 1620 -290 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 2100 -340 0 0 {name=RDNT
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -370 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 2100 -310 0 0 {name=l18 lab=dnt}
C {lab_pin.sym} 2080 -340 0 0 {name=l19 lab=VSS}
T {21 kohm, as the attenuator's wells} 2040 -290 0 0 0.22 0.22 {layer=4}
T {Rt with Ron is 41 ohm at tt, 47 at ss_cold, 55 at ss_hot and} 360 -60 0 0 0.22 0.22 {layer=4}
T {34 at ff_hot. It is below 50 at tt by choice: the pads rise} 360 -40 0 0 0.22 0.22 {layer=4}
T {with Rt at the high res corner, and accuracy at ss_hot set} 360 -20 0 0 0.22 0.22 {layer=4}
T {the value.} 360 0 0 0 0.22 0.22 {layer=4}
T {Enable and the bias current} -60 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MIP
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l20 lab=enb}
C {lab_pin.sym} -20 340 0 0 {name=l21 lab=BAL_EN}
C {lab_pin.sym} 20 310 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 20 340 0 1 {name=l23 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MIN
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l24 lab=enb}
C {lab_pin.sym} -20 680 0 0 {name=l25 lab=BAL_EN}
C {lab_pin.sym} 20 710 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l27 lab=VSS}
T {minimum inverter} -60 730 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 420 340 0 0 {name=MB
L=0.15
W=8
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l28 lab=vbp}
C {lab_pin.sym} 400 340 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 440 310 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 440 340 0 1 {name=l31 lab=VDDA}
T {IBAL's diode, 1:14 to MPP and MPN} 360 390 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 680 0 0 {name=MBS
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l32 lab=vbp}
C {lab_pin.sym} 400 680 0 0 {name=l33 lab=BAL_EN}
C {lab_pin.sym} 440 710 0 1 {name=l34 lab=IBAL}
C {lab_pin.sym} 440 680 0 1 {name=l35 lab=VSS}
T {blocks IBAL with BAL_EN low} 360 730 0 0 0.22 0.22 {layer=4}
T {First stage bias} 780 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 340 0 0 {name=MRS
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l36 lab=rr}
C {lab_pin.sym} 820 340 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 860 310 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 860 340 0 1 {name=l39 lab=VDDA}
T {cuts RREF in sleep} 780 390 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 840 680 0 0 {name=RREF
W=0.69
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 650 0 0 {name=l40 lab=rr}
C {lab_pin.sym} 840 710 0 0 {name=l41 lab=vy}
C {lab_pin.sym} 820 680 0 0 {name=l42 lab=VSS}
T {3.4 kohm: 0.22 mA in MD at tt} 780 730 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 840 1020 0 0 {name=MD
L=0.5
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 990 0 1 {name=l43 lab=vy}
C {lab_pin.sym} 820 1020 0 0 {name=l44 lab=vy}
C {lab_pin.sym} 860 1050 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 860 1020 0 1 {name=l46 lab=VSS}
T {tail reference, 1:9.5 to MAT} 780 1070 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1020 0 0 {name=MDP
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 990 0 1 {name=l47 lab=vy}
C {lab_pin.sym} 1240 1020 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1280 1050 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1280 1020 0 1 {name=l50 lab=VSS}
T {holds vy low in sleep} 1200 1070 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1020 0 0 {name=CY model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 990 0 0 {name=l51 lab=vy}
C {lab_pin.sym} 1680 1050 0 0 {name=l52 lab=VSS}
T {keeps the tail gate quiet} 1620 1070 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1260 340 0 0 {name=RX
W=0.69
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 310 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1260 370 0 0 {name=l54 lab=vx}
C {lab_pin.sym} 1240 340 0 0 {name=l55 lab=VSS}
T {2.9 kohm} 1200 390 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1260 680 0 0 {name=RX2
W=0.69
L=13
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 650 0 0 {name=l56 lab=vx}
C {lab_pin.sym} 1260 710 0 0 {name=l57 lab=vcas}
C {lab_pin.sym} 1240 680 0 0 {name=l58 lab=VSS}
T {6.6 kohm} 1200 730 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1020 0 0 {name=MX
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 990 0 1 {name=l59 lab=vcas}
C {lab_pin.sym} 2080 1020 0 0 {name=l60 lab=vy}
C {lab_pin.sym} 2120 1050 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2120 1020 0 1 {name=l62 lab=VSS}
T {its copy of the reference puts vx 0.15 V} 2040 1070 0 0 0.22 0.22 {layer=4}
T {under VDDA and the cascode gate 0.35 V} 2040 1090 0 0 0.22 0.22 {layer=4}
T {under vx at tt} 2040 1110 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 340 0 0 {name=CX model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 310 0 0 {name=l63 lab=vx}
C {lab_pin.sym} 1680 370 0 0 {name=l64 lab=VDDA}
T {AC ground for MA2's gate} 1620 390 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 680 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 650 0 0 {name=l65 lab=vcas}
C {lab_pin.sym} 1680 710 0 0 {name=l66 lab=VSS}
T {cascode gate to ground} 1620 730 0 0 0.22 0.22 {layer=4}
T {The first stage runs on (VDDA - Vgs)/RREF rather} 2040 300 0 0 0.22 0.22 {layer=4}
T {than on IBAL, so that the drop on RA holds over} 2040 320 0 0 0.22 0.22 {layer=4}
T {the corners. On the constant-gm current it} 2040 340 0 0 0.22 0.22 {layer=4}
T {spread 3.7:1 and left the pair in triode at} 2040 360 0 0 0.22 0.22 {layer=4}
T {ff_hot.} 2040 380 0 0 0.22 0.22 {layer=4}
T {First stage: the differential pair, one gate AC grounded} 2880 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 3360 -680 0 0 {name=RA1
W=2.85
L=5.22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3360 -710 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 3360 -650 0 0 {name=l68 lab=a1}
C {lab_pin.sym} 3340 -680 0 0 {name=l69 lab=VSS}
T {740 ohm, 2.85 um wide for matching} 3300 -630 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 3780 -680 0 0 {name=RA2
W=2.85
L=5.22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3780 -710 0 0 {name=l70 lab=VDDA}
C {lab_pin.sym} 3780 -650 0 0 {name=l71 lab=a2}
C {lab_pin.sym} 3760 -680 0 0 {name=l72 lab=VSS}
T {equal to RA1} 3720 -630 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 -340 0 0 {name=CS model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 -370 0 0 {name=l73 lab=IN}
C {lab_pin.sym} 2940 -310 0 0 {name=l74 lab=g1}
T {350 fF, bottom plate on g1: 1.4 dB of} 2880 -290 0 0 0.22 0.22 {layer=4}
T {loss into the gate} 2880 -270 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 2940 0 0 0 {name=RG1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2940 -30 0 0 {name=l75 lab=vx}
C {lab_pin.sym} 2940 30 0 0 {name=l76 lab=g1}
C {lab_pin.sym} 2920 0 0 0 {name=l77 lab=VSS}
T {51 kohm, 9 MHz with CS} 2880 50 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -340 0 0 {name=MA1
L=0.15
W=32
nf=8
mult=1
ad=4.64
pd=34.32
as=5.8
ps=42.9
nrd=0.009062 nrs=0.009062
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3380 -370 0 1 {name=l78 lab=a1}
C {lab_pin.sym} 3340 -340 0 0 {name=l79 lab=g1}
C {lab_pin.sym} 3380 -310 0 1 {name=l80 lab=ta}
C {lab_pin.sym} 3380 -340 0 1 {name=l81 lab=VSS}
T {gm for the gain; narrower raised Vgs} 3300 -290 0 0 0.22 0.22 {layer=4}
T {into the tail's headroom} 3300 -270 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3780 -340 0 0 {name=MA2
L=0.15
W=32
nf=8
mult=1
ad=4.64
pd=34.32
as=5.8
ps=42.9
nrd=0.009062 nrs=0.009062
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3800 -370 0 1 {name=l82 lab=a2}
C {lab_pin.sym} 3760 -340 0 0 {name=l83 lab=vx}
C {lab_pin.sym} 3800 -310 0 1 {name=l84 lab=ta}
C {lab_pin.sym} 3800 -340 0 1 {name=l85 lab=VSS}
T {equal to MA1} 3720 -290 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3360 0 0 0 {name=MATC
L=0.15
W=52
nf=13
mult=1
ad=8.12
pd=60.06
as=8.12
ps=60.06
nrd=0.005577 nrs=0.005577
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 1 {name=l86 lab=ta}
C {lab_pin.sym} 3340 0 0 0 {name=l87 lab=vcas}
C {lab_pin.sym} 3380 30 0 1 {name=l88 lab=sc}
C {lab_pin.sym} 3380 0 0 1 {name=l89 lab=VSS}
T {cascode: the tail's output resistance} 3300 50 0 0 0.22 0.22 {layer=4}
T {sets the balance below 1 GHz} 3300 70 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3360 340 0 0 {name=MAT
L=0.5
W=152
nf=38
mult=1
ad=22.04
pd=163.02
as=23.2
ps=171.6
nrd=0.001908 nrs=0.001908
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3380 310 0 1 {name=l90 lab=sc}
C {lab_pin.sym} 3340 340 0 0 {name=l91 lab=vy}
C {lab_pin.sym} 3380 370 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 3380 340 0 1 {name=l93 lab=VSS}
T {tail, 1.9 mA at tt; wide for a low Vdsat} 3300 390 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 0 0 0 {name=CNT model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3780 -30 0 0 {name=l94 lab=g1}
C {lab_pin.sym} 3780 30 0 0 {name=l95 lab=ta}
T {10 fF into the tail node} 3720 50 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 0 0 0 {name=CFA model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 0 {name=l96 lab=g1}
C {lab_pin.sym} 4200 30 0 0 {name=l97 lab=a1}
T {10 fF into a1} 4140 50 0 0 0.22 0.22 {layer=4}
T {CNT and CFA cancel the common-mode error that} 3720 300 0 0 0.22 0.22 {layer=4}
T {the tail node's capacitance and MA1's gate-drain} 3720 320 0 0 0.22 0.22 {layer=4}
T {capacitance leave at 2.5 GHz, to within 0.2 dB} 3720 340 0 0 0.22 0.22 {layer=4}
T {and 2 degrees.} 3720 360 0 0 0.22 0.22 {layer=4}
T {Second stage: complementary stages, a1 drives OUTP and a2 OUTN} 4560 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4620 -680 0 0 {name=CNP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 4620 -710 0 0 {name=l98 lab=a1}
C {lab_pin.sym} 4620 -650 0 0 {name=l99 lab=np}
T {0.5 pF to the NMOS gate} 4560 -630 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4620 -340 0 0 {name=CPP model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 4620 -370 0 0 {name=l100 lab=a1}
C {lab_pin.sym} 4620 -310 0 0 {name=l101 lab=pp}
T {1.15 pF to the PMOS gate} 4560 -290 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 5040 -680 0 0 {name=RFP
W=0.35
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5040 -710 0 0 {name=l102 lab=OUTP}
C {lab_pin.sym} 5040 -650 0 0 {name=l103 lab=np}
C {lab_pin.sym} 5020 -680 0 0 {name=l104 lab=VSS}
T {8.4 kohm self-bias} 4980 -630 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 5040 -340 0 0 {name=RPP
W=0.35
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5040 -370 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} 5040 -310 0 0 {name=l106 lab=pp}
C {lab_pin.sym} 5020 -340 0 0 {name=l107 lab=VSS}
T {6.4 kohm from vbp} 4980 -290 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 5460 -680 0 0 {name=MNP
L=0.15
W=28
nf=7
mult=1
ad=4.64
pd=34.32
as=4.64
ps=34.32
nrd=0.01036 nrs=0.01036
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5480 -710 0 1 {name=l108 lab=OUTP}
C {lab_pin.sym} 5440 -680 0 0 {name=l109 lab=np}
C {lab_pin.sym} 5480 -650 0 1 {name=l110 lab=vf}
C {lab_pin.sym} 5480 -680 0 1 {name=l111 lab=VSS}
T {strength matched to MPP's, so that their} 5400 -630 0 0 0.22 0.22 {layer=4}
T {square-law terms cancel} 5400 -610 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 5460 -340 0 0 {name=MPP
L=0.15
W=112
nf=28
mult=1
ad=16.24
pd=120.12
as=17.4
ps=128.7
nrd=0.002589 nrs=0.002589
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5480 -310 0 1 {name=l112 lab=OUTP}
C {lab_pin.sym} 5440 -340 0 0 {name=l113 lab=pp}
C {lab_pin.sym} 5480 -370 0 1 {name=l114 lab=VDDA}
C {lab_pin.sym} 5480 -340 0 1 {name=l115 lab=VDDA}
T {mirror of MB, 1.24 mA at tt} 5400 -290 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 5880 -340 0 0 {name=MUP
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5900 -310 0 1 {name=l116 lab=OUTP}
C {lab_pin.sym} 5860 -340 0 0 {name=l117 lab=BAL_EN}
C {lab_pin.sym} 5900 -370 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 5900 -340 0 1 {name=l119 lab=VDDA}
T {holds OUTP at VDDA in sleep} 5820 -290 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 -680 0 0 {name=CNN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 -710 0 0 {name=l120 lab=a2}
C {lab_pin.sym} 6300 -650 0 0 {name=l121 lab=nn}
T {0.5 pF to the NMOS gate} 6240 -630 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 -340 0 0 {name=CPN model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 -370 0 0 {name=l122 lab=a2}
C {lab_pin.sym} 6300 -310 0 0 {name=l123 lab=pn}
T {1.15 pF to the PMOS gate} 6240 -290 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 6720 -680 0 0 {name=RFN
W=0.35
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 6720 -710 0 0 {name=l124 lab=OUTN}
C {lab_pin.sym} 6720 -650 0 0 {name=l125 lab=nn}
C {lab_pin.sym} 6700 -680 0 0 {name=l126 lab=VSS}
T {8.4 kohm self-bias} 6660 -630 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 6720 -340 0 0 {name=RPN
W=0.35
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 6720 -370 0 0 {name=l127 lab=vbp}
C {lab_pin.sym} 6720 -310 0 0 {name=l128 lab=pn}
C {lab_pin.sym} 6700 -340 0 0 {name=l129 lab=VSS}
T {6.4 kohm from vbp} 6660 -290 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 7140 -680 0 0 {name=MNN
L=0.15
W=28
nf=7
mult=1
ad=4.64
pd=34.32
as=4.64
ps=34.32
nrd=0.01036 nrs=0.01036
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 7160 -710 0 1 {name=l130 lab=OUTN}
C {lab_pin.sym} 7120 -680 0 0 {name=l131 lab=nn}
C {lab_pin.sym} 7160 -650 0 1 {name=l132 lab=vf}
C {lab_pin.sym} 7160 -680 0 1 {name=l133 lab=VSS}
T {strength matched to MPN's, so that their} 7080 -630 0 0 0.22 0.22 {layer=4}
T {square-law terms cancel} 7080 -610 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 7140 -340 0 0 {name=MPN
L=0.15
W=112
nf=28
mult=1
ad=16.24
pd=120.12
as=17.4
ps=128.7
nrd=0.002589 nrs=0.002589
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 7160 -310 0 1 {name=l134 lab=OUTN}
C {lab_pin.sym} 7120 -340 0 0 {name=l135 lab=pn}
C {lab_pin.sym} 7160 -370 0 1 {name=l136 lab=VDDA}
C {lab_pin.sym} 7160 -340 0 1 {name=l137 lab=VDDA}
T {mirror of MB, 1.24 mA at tt} 7080 -290 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 7560 -340 0 0 {name=MUN
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 7580 -310 0 1 {name=l138 lab=OUTN}
C {lab_pin.sym} 7540 -340 0 0 {name=l139 lab=BAL_EN}
C {lab_pin.sym} 7580 -370 0 1 {name=l140 lab=VDDA}
C {lab_pin.sym} 7580 -340 0 1 {name=l141 lab=VDDA}
T {holds OUTN at VDDA in sleep} 7500 -290 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 5460 340 0 0 {name=MFT
L=0.5
W=240
nf=60
mult=1
ad=34.8
pd=257.4
as=35.96
ps=265.98
nrd=0.001208 nrs=0.001208
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 5480 310 0 1 {name=l142 lab=vf}
C {lab_pin.sym} 5440 340 0 0 {name=l143 lab=BAL_EN}
C {lab_pin.sym} 5480 370 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 5480 340 0 1 {name=l145 lab=VSS}
T {footer, 9 ohm: 22 mV at tt} 5400 390 0 0 0.22 0.22 {layer=4}
T {Asleep, MFT opens and MUP and MUN lift both} 5820 300 0 0 0.22 0.22 {layer=4}
T {outputs to VDDA, so that MPP and MPN see no} 5820 320 0 0 0.22 0.22 {layer=4}
T {drain voltage; to grounded gates they leaked} 5820 340 0 0 0.22 0.22 {layer=4}
T {9 uA at ff_hot. L = 0.5 keeps MFT's own leakage} 5820 360 0 0 0.22 0.22 {layer=4}
T {low, and its drop only shifts the outputs, since} 5820 380 0 0 0.22 0.22 {layer=4}
T {the PMOS set the current.} 5820 400 0 0 0.22 0.22 {layer=4}
T {Wire and plate estimates, until the balun is drawn} -60 1560 0 0 0.4 0.4 {}
C {capa.sym} 0 1700 0 0 {name=CWIN m=1 value=3f}
C {lab_pin.sym} 0 1670 0 0 {name=l146 lab=IN}
C {lab_pin.sym} 0 1730 0 0 {name=l147 lab=VSS}
C {capa.sym} 150 1700 0 0 {name=CWG1 m=1 value=3f}
C {lab_pin.sym} 150 1670 0 0 {name=l148 lab=g1}
C {lab_pin.sym} 150 1730 0 0 {name=l149 lab=VSS}
C {capa.sym} 300 1700 0 0 {name=CWTA m=1 value=3f}
C {lab_pin.sym} 300 1670 0 0 {name=l150 lab=ta}
C {lab_pin.sym} 300 1730 0 0 {name=l151 lab=VSS}
C {capa.sym} 450 1700 0 0 {name=CWA1 m=1 value=5f}
C {lab_pin.sym} 450 1670 0 0 {name=l152 lab=a1}
C {lab_pin.sym} 450 1730 0 0 {name=l153 lab=VSS}
C {capa.sym} 600 1700 0 0 {name=CWA2 m=1 value=5f}
C {lab_pin.sym} 600 1670 0 0 {name=l154 lab=a2}
C {lab_pin.sym} 600 1730 0 0 {name=l155 lab=VSS}
C {capa.sym} 750 1700 0 0 {name=CWNP m=1 value=6f}
C {lab_pin.sym} 750 1670 0 0 {name=l156 lab=np}
C {lab_pin.sym} 750 1730 0 0 {name=l157 lab=VSS}
C {capa.sym} 900 1700 0 0 {name=CWNN m=1 value=6f}
C {lab_pin.sym} 900 1670 0 0 {name=l158 lab=nn}
C {lab_pin.sym} 900 1730 0 0 {name=l159 lab=VSS}
C {capa.sym} 1050 1700 0 0 {name=CWPP m=1 value=10f}
C {lab_pin.sym} 1050 1670 0 0 {name=l160 lab=pp}
C {lab_pin.sym} 1050 1730 0 0 {name=l161 lab=VSS}
C {capa.sym} 1200 1700 0 0 {name=CWPN m=1 value=10f}
C {lab_pin.sym} 1200 1670 0 0 {name=l162 lab=pn}
C {lab_pin.sym} 1200 1730 0 0 {name=l163 lab=VSS}
C {capa.sym} 1350 1700 0 0 {name=CWOP m=1 value=5f}
C {lab_pin.sym} 1350 1670 0 0 {name=l164 lab=OUTP}
C {lab_pin.sym} 1350 1730 0 0 {name=l165 lab=VSS}
C {capa.sym} 1500 1700 0 0 {name=CWON m=1 value=5f}
C {lab_pin.sym} 1500 1670 0 0 {name=l166 lab=OUTN}
C {lab_pin.sym} 1500 1730 0 0 {name=l167 lab=VSS}
T {The coupling caps' bottom plates (12.4 aF/um2) are in CWG1 and CWNP to CWPN.} -60 1760 0 0 0.22 0.22 {layer=4}
