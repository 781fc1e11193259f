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
T {Termination, on in differential mode} 0 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MT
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
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=gt}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=nt}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=bt}
T {switch on the RF side, Ron 7 ohm at tt; 110 um keeps the sleeping load under 100 fF} -60 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_generic_po.sym} 0 -80 0 0 {name=RT[1:0] W=5 L=4.7 model=res_generic_po spiceprefix=X mult=1 r="\{rcp1/14+rcp1/14\}"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@mult r=@r"}
C {lab_pin.sym} 0 -110 0 0 {name=l5 lab=nt}
C {lab_pin.sym} 0 -50 0 0 {name=l6 lab=VSS}
T {two 5 x 4.7 um stripes, 14 contacts a head: 33 ohm at tt} -60 -30 0 0 0.22 0.22 {layer=4}
T {Rt with Ron: 40 ohm at tt, 46 at ss_cold, 54 at ss_hot, 33 at ff_hot. Below 50 at tt by choice:} -60 10 0 0 0.22 0.22 {layer=4}
T {the pads rise with Rt at the high res corner, and accuracy at ss_hot set the value} -60 30 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RGT
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -330 0 0 {name=l7 lab=BAL_EN}
C {lab_pin.sym} 300 -270 0 0 {name=l8 lab=gt}
C {lab_pin.sym} 280 -300 0 0 {name=l9 lab=VSS}
T {R_g 31 kohm, R_g C_g 6 ns} 240 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 450 -300 0 0 {name=RBT
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 -330 0 0 {name=l10 lab=bt}
C {lab_pin.sym} 450 -270 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 430 -300 0 0 {name=l12 lab=VSS}
T {R_b 31 kohm} 390 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/diode.sym} 600 -300 0 0 {name=DPWT model=model__parasitic__diode_pw2dn area=150 perim=50 spiceprefix=X}
C {lab_pin.sym} 600 -270 0 0 {name=l13 lab=bt}
C {lab_pin.sym} 600 -330 0 0 {name=l14 lab=dnt}
C {sky130_fd_pr/diode.sym} 700 -300 0 0 {name=DDNT model=model__parasitic__diode_ps2dn area=240 perim=62 spiceprefix=X}
C {lab_pin.sym} 700 -270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 700 -330 0 0 {name=l16 lab=dnt}
T {wells 150 and 240 um2, estimated} 560 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 800 -300 0 0 {name=RDNT
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -330 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 800 -270 0 0 {name=l18 lab=dnt}
C {lab_pin.sym} 780 -300 0 0 {name=l19 lab=VSS}
T {21 kohm, as the attenuator's wells} 740 -250 0 0 0.22 0.22 {layer=4}
T {Enable and the bias current} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MIP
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
C {lab_pin.sym} 20 530 0 1 {name=l20 lab=enb}
C {lab_pin.sym} -20 500 0 0 {name=l21 lab=BAL_EN}
C {lab_pin.sym} 20 470 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 20 500 0 1 {name=l23 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MIN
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
C {lab_pin.sym} 20 670 0 1 {name=l24 lab=enb}
C {lab_pin.sym} -20 700 0 0 {name=l25 lab=BAL_EN}
C {lab_pin.sym} 20 730 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l27 lab=VSS}
T {minimum inverter} -60 750 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=MB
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
C {lab_pin.sym} 270 530 0 1 {name=l28 lab=vbp}
C {lab_pin.sym} 230 500 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 270 470 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 270 500 0 1 {name=l31 lab=VDDA}
T {IBAL's diode; 1:14 to MPP and MPN} 190 550 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 250 700 0 0 {name=MBS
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
C {lab_pin.sym} 270 670 0 1 {name=l32 lab=vbp}
C {lab_pin.sym} 230 700 0 0 {name=l33 lab=BAL_EN}
C {lab_pin.sym} 270 730 0 1 {name=l34 lab=IBAL}
C {lab_pin.sym} 270 700 0 1 {name=l35 lab=VSS}
T {blocks IBAL with BAL_EN low} 190 750 0 0 0.22 0.22 {layer=4}
T {First stage bias} 700 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MRS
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
C {lab_pin.sym} 720 530 0 1 {name=l36 lab=rr}
C {lab_pin.sym} 680 500 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 720 470 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 720 500 0 1 {name=l39 lab=VDDA}
T {cuts RREF in sleep} 640 550 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 700 700 0 0 {name=RREF
W=0.69
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 670 0 0 {name=l40 lab=rr}
C {lab_pin.sym} 700 730 0 0 {name=l41 lab=vy}
C {lab_pin.sym} 680 700 0 0 {name=l42 lab=VSS}
T {3.4 kohm} 640 750 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MD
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
C {lab_pin.sym} 720 870 0 1 {name=l43 lab=vy}
C {lab_pin.sym} 680 900 0 0 {name=l44 lab=vy}
C {lab_pin.sym} 720 930 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 720 900 0 1 {name=l46 lab=VSS}
T {tail reference, 1:9.5 to MAT} 640 950 0 0 0.22 0.22 {layer=4}
T {The first stage runs on (VDDA - Vgs)/RREF rather than IBAL, so that RA's drop} 640 980 0 0 0.22 0.22 {layer=4}
T {holds over the corners: on the constant-gm current it spread 3:1 and left the pair} 640 1000 0 0 0.22 0.22 {layer=4}
T {in triode at ff_hot} 640 1020 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 950 900 0 0 {name=MDP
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
C {lab_pin.sym} 970 870 0 1 {name=l47 lab=vy}
C {lab_pin.sym} 930 900 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 970 930 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 970 900 0 1 {name=l50 lab=VSS}
T {holds vy low in sleep} 890 950 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 900 0 0 {name=CY model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 870 0 0 {name=l51 lab=vy}
C {lab_pin.sym} 1150 930 0 0 {name=l52 lab=VSS}
T {quiet tail gate} 1090 950 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1350 500 0 0 {name=RX
W=0.69
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1350 470 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1350 530 0 0 {name=l54 lab=vx}
C {lab_pin.sym} 1330 500 0 0 {name=l55 lab=VSS}
T {2.9 kohm} 1290 550 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1350 700 0 0 {name=RX2
W=0.69
L=13
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1350 670 0 0 {name=l56 lab=vx}
C {lab_pin.sym} 1350 730 0 0 {name=l57 lab=vcas}
C {lab_pin.sym} 1330 700 0 0 {name=l58 lab=VSS}
T {6.6 kohm} 1290 750 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1350 900 0 0 {name=MX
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
C {lab_pin.sym} 1370 870 0 1 {name=l59 lab=vcas}
C {lab_pin.sym} 1330 900 0 0 {name=l60 lab=vy}
C {lab_pin.sym} 1370 930 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1370 900 0 1 {name=l62 lab=VSS}
T {vx 0.1 V under VDDA, the cascode gate 0.3 V under vx} 1290 950 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=CX model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l63 lab=vx}
C {lab_pin.sym} 1600 530 0 0 {name=l64 lab=VDDA}
T {AC ground for MA2's gate} 1540 550 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l65 lab=vcas}
C {lab_pin.sym} 1600 730 0 0 {name=l66 lab=VSS}
T {cascode gate to ground} 1540 750 0 0 0.22 0.22 {layer=4}
T {First stage: the differential pair, one gate AC grounded} 1100 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=CS model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l67 lab=IN}
C {lab_pin.sym} 1100 -270 0 0 {name=l68 lab=g1}
T {350 fF, bottom plate on g1: 1.4 dB into the gate} 1040 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1100 -100 0 0 {name=RG1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -130 0 0 {name=l69 lab=vx}
C {lab_pin.sym} 1100 -70 0 0 {name=l70 lab=g1}
C {lab_pin.sym} 1080 -100 0 0 {name=l71 lab=VSS}
T {51 kohm, 9 MHz with CS} 1040 -50 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MA1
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
C {lab_pin.sym} 1420 -330 0 1 {name=l72 lab=a1}
C {lab_pin.sym} 1380 -300 0 0 {name=l73 lab=g1}
C {lab_pin.sym} 1420 -270 0 1 {name=l74 lab=ta}
C {lab_pin.sym} 1420 -300 0 1 {name=l75 lab=VSS}
T {gm for the gain; narrower raised Vgs into the tail's headroom} 1340 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MA2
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
C {lab_pin.sym} 1720 -330 0 1 {name=l76 lab=a2}
C {lab_pin.sym} 1680 -300 0 0 {name=l77 lab=vx}
C {lab_pin.sym} 1720 -270 0 1 {name=l78 lab=ta}
C {lab_pin.sym} 1720 -300 0 1 {name=l79 lab=VSS}
T {equal to MA1} 1640 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -80 0 0 {name=MATC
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
C {lab_pin.sym} 1570 -110 0 1 {name=l80 lab=ta}
C {lab_pin.sym} 1530 -80 0 0 {name=l81 lab=vcas}
C {lab_pin.sym} 1570 -50 0 1 {name=l82 lab=sc}
C {lab_pin.sym} 1570 -80 0 1 {name=l83 lab=VSS}
T {cascode: the tail's output resistance sets the balance below 1 GHz} 1490 -30 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1550 140 0 0 {name=MAT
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
C {lab_pin.sym} 1570 110 0 1 {name=l84 lab=sc}
C {lab_pin.sym} 1530 140 0 0 {name=l85 lab=vy}
C {lab_pin.sym} 1570 170 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1570 140 0 1 {name=l87 lab=VSS}
T {tail, 1.8 mA at tt; wide for a low Vdsat} 1490 190 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -80 0 0 {name=CNT model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -110 0 0 {name=l88 lab=g1}
C {lab_pin.sym} 1900 -50 0 0 {name=l89 lab=ta}
T {10 fF into the tail node} 1840 -30 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 -80 0 0 {name=CFA model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2050 -110 0 0 {name=l90 lab=g1}
C {lab_pin.sym} 2050 -50 0 0 {name=l91 lab=a1}
T {10 fF into a1} 1990 -30 0 0 0.22 0.22 {layer=4}
T {CNT and CFA cancel the common-mode error that the tail node's capacitance and} 1840 -10 0 0 0.22 0.22 {layer=4}
T {MA1's gate-drain capacitance leave at 2.5 GHz: within 0.2 dB and 2 degrees} 1840 10 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1400 -550 0 0 {name=RA1
W=2.85
L=5.22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -580 0 0 {name=l92 lab=VDDA}
C {lab_pin.sym} 1400 -520 0 0 {name=l93 lab=a1}
C {lab_pin.sym} 1380 -550 0 0 {name=l94 lab=VSS}
T {740 ohm; 2.85 um wide for matching} 1340 -500 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1700 -550 0 0 {name=RA2
W=2.85
L=5.22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -580 0 0 {name=l95 lab=VDDA}
C {lab_pin.sym} 1700 -520 0 0 {name=l96 lab=a2}
C {lab_pin.sym} 1680 -550 0 0 {name=l97 lab=VSS}
T {equal to RA1} 1640 -500 0 0 0.22 0.22 {layer=4}
T {Second stage: complementary stages, a1 drives OUTP and a2 OUTN} 2400 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -300 0 0 {name=CNP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -330 0 0 {name=l98 lab=a1}
C {lab_pin.sym} 2400 -270 0 0 {name=l99 lab=np}
T {0.5 pF to the NMOS gate} 2340 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -80 0 0 {name=CPP model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -110 0 0 {name=l100 lab=a1}
C {lab_pin.sym} 2400 -50 0 0 {name=l101 lab=pp}
T {1.15 pF to the PMOS gate} 2340 -30 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 2650 -300 0 0 {name=RFP
W=0.35
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2650 -330 0 0 {name=l102 lab=OUTP}
C {lab_pin.sym} 2650 -270 0 0 {name=l103 lab=np}
C {lab_pin.sym} 2630 -300 0 0 {name=l104 lab=VSS}
T {8.4 kohm self-bias} 2590 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 2650 -80 0 0 {name=RPP
W=0.35
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2650 -110 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} 2650 -50 0 0 {name=l106 lab=pp}
C {lab_pin.sym} 2630 -80 0 0 {name=l107 lab=VSS}
T {6.4 kohm from vbp} 2590 -30 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -300 0 0 {name=MNP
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
C {lab_pin.sym} 2970 -330 0 1 {name=l108 lab=OUTP}
C {lab_pin.sym} 2930 -300 0 0 {name=l109 lab=np}
C {lab_pin.sym} 2970 -270 0 1 {name=l110 lab=vf}
C {lab_pin.sym} 2970 -300 0 1 {name=l111 lab=VSS}
T {28 um: its strength matches MPP's, so that the two square-law terms cancel} 2890 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -80 0 0 {name=MPP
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
C {lab_pin.sym} 2970 -50 0 1 {name=l112 lab=OUTP}
C {lab_pin.sym} 2930 -80 0 0 {name=l113 lab=pp}
C {lab_pin.sym} 2970 -110 0 1 {name=l114 lab=VDDA}
C {lab_pin.sym} 2970 -80 0 1 {name=l115 lab=VDDA}
T {mirror of MB, 1.2 mA at tt} 2890 -30 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2950 150 0 0 {name=MUP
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
C {lab_pin.sym} 2970 180 0 1 {name=l116 lab=OUTP}
C {lab_pin.sym} 2930 150 0 0 {name=l117 lab=BAL_EN}
C {lab_pin.sym} 2970 120 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 2970 150 0 1 {name=l119 lab=VDDA}
T {holds OUTP at VDDA in sleep} 2890 200 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -300 0 0 {name=CNN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -330 0 0 {name=l120 lab=a2}
C {lab_pin.sym} 3300 -270 0 0 {name=l121 lab=nn}
T {0.5 pF to the NMOS gate} 3240 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -80 0 0 {name=CPN model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -110 0 0 {name=l122 lab=a2}
C {lab_pin.sym} 3300 -50 0 0 {name=l123 lab=pn}
T {1.15 pF to the PMOS gate} 3240 -30 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 3550 -300 0 0 {name=RFN
W=0.35
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3550 -330 0 0 {name=l124 lab=OUTN}
C {lab_pin.sym} 3550 -270 0 0 {name=l125 lab=nn}
C {lab_pin.sym} 3530 -300 0 0 {name=l126 lab=VSS}
T {8.4 kohm self-bias} 3490 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 3550 -80 0 0 {name=RPN
W=0.35
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3550 -110 0 0 {name=l127 lab=vbp}
C {lab_pin.sym} 3550 -50 0 0 {name=l128 lab=pn}
C {lab_pin.sym} 3530 -80 0 0 {name=l129 lab=VSS}
T {6.4 kohm from vbp} 3490 -30 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3850 -300 0 0 {name=MNN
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
C {lab_pin.sym} 3870 -330 0 1 {name=l130 lab=OUTN}
C {lab_pin.sym} 3830 -300 0 0 {name=l131 lab=nn}
C {lab_pin.sym} 3870 -270 0 1 {name=l132 lab=vf}
C {lab_pin.sym} 3870 -300 0 1 {name=l133 lab=VSS}
T {28 um: its strength matches MPN's, so that the two square-law terms cancel} 3790 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3850 -80 0 0 {name=MPN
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
C {lab_pin.sym} 3870 -50 0 1 {name=l134 lab=OUTN}
C {lab_pin.sym} 3830 -80 0 0 {name=l135 lab=pn}
C {lab_pin.sym} 3870 -110 0 1 {name=l136 lab=VDDA}
C {lab_pin.sym} 3870 -80 0 1 {name=l137 lab=VDDA}
T {mirror of MB, 1.2 mA at tt} 3790 -30 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3850 150 0 0 {name=MUN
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
C {lab_pin.sym} 3870 180 0 1 {name=l138 lab=OUTN}
C {lab_pin.sym} 3830 150 0 0 {name=l139 lab=BAL_EN}
C {lab_pin.sym} 3870 120 0 1 {name=l140 lab=VDDA}
C {lab_pin.sym} 3870 150 0 1 {name=l141 lab=VDDA}
T {holds OUTN at VDDA in sleep} 3790 200 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2950 300 0 0 {name=MFT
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
C {lab_pin.sym} 2970 270 0 1 {name=l142 lab=vf}
C {lab_pin.sym} 2930 300 0 0 {name=l143 lab=BAL_EN}
C {lab_pin.sym} 2970 330 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 2970 300 0 1 {name=l145 lab=VSS}
T {footer, 10 ohm at ss_cold} 2890 350 0 0 0.22 0.22 {layer=4}
T {Asleep, MFT opens and MUP, MUN lift both outputs to VDDA, so that MPP and MPN see} 2890 380 0 0 0.22 0.22 {layer=4}
T {no drain voltage: they leaked 9 uA at ff_hot to the grounded gates. L = 0.5 for MFT's} 2890 400 0 0 0.22 0.22 {layer=4}
T {own leakage; its drop only shifts the outputs, since the PMOS set the current} 2890 420 0 0 0.22 0.22 {layer=4}
T {Wire and plate estimates, until the balun is drawn} 0 1200 0 0 0.4 0.4 {}
C {capa.sym} 0 1300 0 0 {name=CWIN m=1 value=3f}
C {lab_pin.sym} 0 1270 0 0 {name=l146 lab=IN}
C {lab_pin.sym} 0 1330 0 0 {name=l147 lab=VSS}
C {capa.sym} 100 1300 0 0 {name=CWG1 m=1 value=3f}
C {lab_pin.sym} 100 1270 0 0 {name=l148 lab=g1}
C {lab_pin.sym} 100 1330 0 0 {name=l149 lab=VSS}
C {capa.sym} 200 1300 0 0 {name=CWTA m=1 value=3f}
C {lab_pin.sym} 200 1270 0 0 {name=l150 lab=ta}
C {lab_pin.sym} 200 1330 0 0 {name=l151 lab=VSS}
C {capa.sym} 300 1300 0 0 {name=CWA1 m=1 value=5f}
C {lab_pin.sym} 300 1270 0 0 {name=l152 lab=a1}
C {lab_pin.sym} 300 1330 0 0 {name=l153 lab=VSS}
C {capa.sym} 400 1300 0 0 {name=CWA2 m=1 value=5f}
C {lab_pin.sym} 400 1270 0 0 {name=l154 lab=a2}
C {lab_pin.sym} 400 1330 0 0 {name=l155 lab=VSS}
C {capa.sym} 500 1300 0 0 {name=CWNP m=1 value=6f}
C {lab_pin.sym} 500 1270 0 0 {name=l156 lab=np}
C {lab_pin.sym} 500 1330 0 0 {name=l157 lab=VSS}
C {capa.sym} 600 1300 0 0 {name=CWNN m=1 value=6f}
C {lab_pin.sym} 600 1270 0 0 {name=l158 lab=nn}
C {lab_pin.sym} 600 1330 0 0 {name=l159 lab=VSS}
C {capa.sym} 700 1300 0 0 {name=CWPP m=1 value=10f}
C {lab_pin.sym} 700 1270 0 0 {name=l160 lab=pp}
C {lab_pin.sym} 700 1330 0 0 {name=l161 lab=VSS}
C {capa.sym} 800 1300 0 0 {name=CWPN m=1 value=10f}
C {lab_pin.sym} 800 1270 0 0 {name=l162 lab=pn}
C {lab_pin.sym} 800 1330 0 0 {name=l163 lab=VSS}
C {capa.sym} 900 1300 0 0 {name=CWOP m=1 value=5f}
C {lab_pin.sym} 900 1270 0 0 {name=l164 lab=OUTP}
C {lab_pin.sym} 900 1330 0 0 {name=l165 lab=VSS}
C {capa.sym} 1000 1300 0 0 {name=CWON m=1 value=5f}
C {lab_pin.sym} 1000 1270 0 0 {name=l166 lab=OUTN}
C {lab_pin.sym} 1000 1330 0 0 {name=l167 lab=VSS}
T {the coupling caps' bottom plates (12.4 aF/um2) are in CWG1 and CWNP to CWPN} 0 1360 0 0 0.22 0.22 {layer=4}
