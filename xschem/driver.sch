v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {Complementary shunt-feedback stage} 0 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN
L=0.18
W=264
nf=48
mult=1
ad=38.28
pd=277.92
as=39.875
ps=289.5
nrd=0.0013 nrs=0.0013
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l8 lab=drain}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=VSS}
T {264 um in 5.5 um fingers, L = 0.18 for a lower output conductance at ff_hot. Its Vgs sets the drain, and the width trades NMOS headroom at ff with high passives against PMOS headroom at ff, 1.62 V, 85 C} 140 50 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP
L=0.17
W=700
nf=140
mult=1
ad=101.5
pd=740.6
as=102.95
ps=751.18
nrd=0.0005 nrs=0.0005
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l12 lab=drain}
C {lab_pin.sym} 180 -200 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 220 -230 0 1 {name=l14 lab=vdd_sw}
C {lab_pin.sym} 220 -200 0 1 {name=l15 lab=VDDA}
T {mirror of M6 (x28), sets the stage current; 700 um for a low Vdsat at ss_hot, L = 0.17 between the output conductance (S22 at ff_hot) and Vdsat (headroom at ff, 1.62 V, 85 C)} 140 -150 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 -450 0 0 {name=MLS
L=0.18
W=80
nf=16
mult=1
ad=11.6
pd=84.64
as=13.05
ps=95.22
nrd=0.0036 nrs=0.0036
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -420 0 1 {name=l16 lab=gate}
C {lab_pin.sym} 180 -450 0 0 {name=l17 lab=IBIAS}
C {lab_pin.sym} 220 -480 0 1 {name=l18 lab=vdd_sw}
C {lab_pin.sym} 220 -450 0 1 {name=l19 lab=VDDA}
T {80 um in 5 um fingers like the replica, about 0.85 mA through RF holds the drain 0.15 V below the NMOS gate: PMOS headroom at 1.62 V against NMOS headroom at ss_hot and ff_hot, where the drawn source and drain wiring takes 10 to 20 mV (doc/notes/driver-wiring-resistance.md). L = 0.18 against the replica L = 0.17 makes the current fall as RF rises over the res corners, so the shift holds} 140 -400 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 500 -100 0 0 {name=RF
W=5.73
L=1.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -130 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 500 -70 0 0 {name=l21 lab=drain}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=VSS}
T {about 190 ohm: Zout = ro || (Rf + 50)/(1 + gm 50) near 50 ohm while S11 holds at 2.5 GHz; res_high_po like RB so gm Rf holds over the res corners} 440 -50 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 500 -300 0 0 {name=RPB
W=0.35
L=0.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -330 0 0 {name=l23 lab=IBIAS}
C {lab_pin.sym} 500 -270 0 0 {name=l24 lab=pgate}
C {lab_pin.sym} 480 -300 0 0 {name=l25 lab=VSS}
T {1.8 kohm, with CP a 50 MHz corner, fast enough for wake-up} 440 -250 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 500 -520 0 0 {name=MPG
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 -490 0 1 {name=l26 lab=pgate}
C {lab_pin.sym} 480 -520 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 520 -550 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} 520 -520 0 1 {name=l29 lab=VDDA}
T {turns MP off within a few ns of EN falling, before the header drains the bypass} 440 -470 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CP1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 800 -270 0 0 {name=l31 lab=gate}
T {one piece, 1.8 pF against 0.6 pF of PMOS Cgs. Two pieces slowed bias start-up to 114 ns at ss_cold} 740 -250 0 0 0.22 0.22 {layer=4}
T {PMOS gate coupling} 800 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CVB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l32 lab=VDDA}
C {lab_pin.sym} 800 -70 0 0 {name=l33 lab=IBIAS}
T {AC ground for RPB, worth 0.16 dB of gain} 740 -50 0 0 0.22 0.22 {layer=4}
T {Coupling caps in 30 x 30 um pieces (largest MIM the kit generates), drawn stacked: each cap_mim_m3_2 over a cap_mim_m3_1, metal3 bottom and metal5 top plates on the port side} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CIN1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 0 430 0 0 {name=l35 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=COUT1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l36 lab=drain}
C {lab_pin.sym} 0 630 0 0 {name=l37 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 400 0 0 {name=CIN2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 120 430 0 0 {name=l39 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 600 0 0 {name=COUT2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l40 lab=drain}
C {lab_pin.sym} 120 630 0 0 {name=l41 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=CIN3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 240 430 0 0 {name=l43 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 600 0 0 {name=COUT3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l44 lab=drain}
C {lab_pin.sym} 240 630 0 0 {name=l45 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 400 0 0 {name=CIN4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l46 lab=gate}
C {lab_pin.sym} 360 430 0 0 {name=l47 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 600 0 0 {name=COUT4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l48 lab=drain}
C {lab_pin.sym} 360 630 0 0 {name=l49 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=CIN5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l50 lab=gate}
C {lab_pin.sym} 480 430 0 0 {name=l51 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 600 0 0 {name=COUT5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l52 lab=drain}
C {lab_pin.sym} 480 630 0 0 {name=l53 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CIN6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l54 lab=gate}
C {lab_pin.sym} 600 430 0 0 {name=l55 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=COUT6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l56 lab=drain}
C {lab_pin.sym} 600 630 0 0 {name=l57 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=CIN7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l58 lab=gate}
C {lab_pin.sym} 720 430 0 0 {name=l59 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=COUT7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l60 lab=drain}
C {lab_pin.sym} 720 630 0 0 {name=l61 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 840 400 0 0 {name=CIN8 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l62 lab=IN}
C {lab_pin.sym} 840 430 0 0 {name=l63 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 600 0 0 {name=COUT8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 0 {name=l64 lab=drain}
C {lab_pin.sym} 840 630 0 0 {name=l65 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 960 400 0 0 {name=CIN9 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l66 lab=IN}
C {lab_pin.sym} 960 430 0 0 {name=l67 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 600 0 0 {name=COUT9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l68 lab=drain}
C {lab_pin.sym} 960 630 0 0 {name=l69 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1080 400 0 0 {name=CIN10 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 370 0 0 {name=l70 lab=IN}
C {lab_pin.sym} 1080 430 0 0 {name=l71 lab=gate}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1080 600 0 0 {name=COUT10 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 570 0 0 {name=l72 lab=OUT}
C {lab_pin.sym} 1080 630 0 0 {name=l73 lab=drain}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 400 0 0 {name=CIN11 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l74 lab=IN}
C {lab_pin.sym} 1200 430 0 0 {name=l75 lab=gate}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 600 0 0 {name=COUT11 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l76 lab=OUT}
C {lab_pin.sym} 1200 630 0 0 {name=l77 lab=drain}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1320 400 0 0 {name=CIN12 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l78 lab=IN}
C {lab_pin.sym} 1320 430 0 0 {name=l79 lab=gate}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1320 600 0 0 {name=COUT12 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l80 lab=OUT}
C {lab_pin.sym} 1320 630 0 0 {name=l81 lab=drain}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1440 400 0 0 {name=CIN13 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 370 0 0 {name=l82 lab=IN}
C {lab_pin.sym} 1440 430 0 0 {name=l83 lab=gate}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1440 600 0 0 {name=COUT13 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 570 0 0 {name=l84 lab=OUT}
C {lab_pin.sym} 1440 630 0 0 {name=l85 lab=drain}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1560 400 0 0 {name=CIN14 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l86 lab=IN}
C {lab_pin.sym} 1560 430 0 0 {name=l87 lab=gate}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1560 600 0 0 {name=COUT14 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l88 lab=OUT}
C {lab_pin.sym} 1560 630 0 0 {name=l89 lab=drain}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1680 600 0 0 {name=COUT15 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=lc15a lab=OUT}
C {lab_pin.sym} 1680 630 0 0 {name=lc15b lab=drain}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1800 600 0 0 {name=COUT16 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=lc16a lab=OUT}
C {lab_pin.sym} 1800 630 0 0 {name=lc16b lab=drain}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1920 600 0 0 {name=COUT17 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=lc17a lab=OUT}
C {lab_pin.sym} 1920 630 0 0 {name=lc17b lab=drain}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2040 600 0 0 {name=COUT18 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2040 570 0 0 {name=lc18a lab=OUT}
C {lab_pin.sym} 2040 630 0 0 {name=lc18b lab=drain}
T {1.82 pF pieces: 14 at the input (25.5 pF, 22.5 at cap low), 18 at the output, whose reactance sets S22 at 0.4 GHz. Pieces 1 to 7 of CIN and 1 to 9 of COUT are the lower MIMs, the rest the upper ones, which halves the metal3 plate on each port} 0 470 0 0 0.25 0.25 {layer=4}
T {Supply header and decoupling} 1200 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MH1
L=0.15
W=672
nf=42
mult=1
ad=97.44
pd=684.18
as=102.08
ps=716.76
nrd=0.0004 nrs=0.0004
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l90 lab=vdd_sw}
C {lab_pin.sym} 1280 -200 0 0 {name=l91 lab=en_b}
C {lab_pin.sym} 1320 -230 0 1 {name=l92 lab=VDDA}
C {lab_pin.sym} 1320 -200 0 1 {name=l93 lab=VDDA}
T {2016 um in three pieces, because the model bins stop at 1 mm; the third piece gives MP about 10 mV at ff, 1.62 V} 1240 -150 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -200 0 0 {name=MH2
L=0.15
W=672
nf=42
mult=1
ad=97.44
pd=684.18
as=102.08
ps=716.76
nrd=0.0004 nrs=0.0004
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1570 -170 0 1 {name=l94 lab=vdd_sw}
C {lab_pin.sym} 1530 -200 0 0 {name=l95 lab=en_b}
C {lab_pin.sym} 1570 -230 0 1 {name=l96 lab=VDDA}
C {lab_pin.sym} 1570 -200 0 1 {name=l97 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -500 0 0 {name=MH3
L=0.15
W=672
nf=42
mult=1
ad=97.44
pd=684.18
as=102.08
ps=716.76
nrd=0.0004 nrs=0.0004
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1570 -470 0 1 {name=l994 lab=vdd_sw}
C {lab_pin.sym} 1530 -500 0 0 {name=l995 lab=en_b}
C {lab_pin.sym} 1570 -530 0 1 {name=l996 lab=VDDA}
C {lab_pin.sym} 1570 -500 0 1 {name=l997 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MIP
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
C {lab_pin.sym} 1320 30 0 1 {name=l98 lab=en_b}
C {lab_pin.sym} 1280 0 0 0 {name=l99 lab=EN}
C {lab_pin.sym} 1320 -30 0 1 {name=l100 lab=VDDA}
C {lab_pin.sym} 1320 0 0 1 {name=l101 lab=VDDA}
T {drives the 2.4 pF header gate} 1240 50 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MIN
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
C {lab_pin.sym} 1320 120 0 1 {name=l102 lab=en_b}
C {lab_pin.sym} 1280 150 0 0 {name=l103 lab=EN}
C {lab_pin.sym} 1320 180 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1320 150 0 1 {name=l105 lab=VSS}
T {half of MIP, a light load for the EN cell} 1240 200 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=CD1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=l106 lab=vdd_sw}
C {lab_pin.sym} 1800 -170 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -200 0 0 {name=CD2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l108 lab=vdd_sw}
C {lab_pin.sym} 1920 -170 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -200 0 0 {name=CD3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2040 -230 0 0 {name=l110 lab=vdd_sw}
C {lab_pin.sym} 2040 -170 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -200 0 0 {name=CD4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 -230 0 0 {name=l112 lab=vdd_sw}
C {lab_pin.sym} 2160 -170 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 -200 0 0 {name=CD5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 -230 0 0 {name=l114 lab=vdd_sw}
C {lab_pin.sym} 2280 -170 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -200 0 0 {name=CD6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 0 {name=l116 lab=vdd_sw}
C {lab_pin.sym} 2400 -170 0 0 {name=l117 lab=VSS}
T {Header bypass, 11 pF, returns the PMOS signal current locally} 1800 -290 0 0 0.25 0.25 {layer=4}

T {Replica of MP and its header} 1200 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=M6
L=0.17
W=25
nf=5
mult=1
ad=4.35
pd=31.74
as=4.35
ps=31.74
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=lb29 lab=IBIAS}
C {lab_pin.sym} 1280 900 0 0 {name=lb30 lab=IBIAS}
C {lab_pin.sym} 1320 870 0 1 {name=lb31 lab=vdd_rep}
C {lab_pin.sym} 1320 900 0 1 {name=lb32 lab=VDDA}
T {MP/28, five of its 5 um fingers, same L} 1240 950 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=MHR
L=0.15
W=72
nf=4
mult=1
ad=10.44
pd=73.16
as=15.66
ps=109.74
nrd=0.006 nrs=0.006
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=lb33 lab=vdd_rep}
C {lab_pin.sym} 1280 700 0 0 {name=lb34 lab=en_b}
C {lab_pin.sym} 1320 670 0 1 {name=lb35 lab=VDDA}
C {lab_pin.sym} 1320 700 0 1 {name=lb36 lab=VDDA}
T {header/28 (72 um), copies its drop} 1240 750 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MPD3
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
C {lab_pin.sym} 1620 930 0 1 {name=lb69 lab=IBIAS}
C {lab_pin.sym} 1580 900 0 0 {name=lb70 lab=EN}
C {lab_pin.sym} 1620 870 0 1 {name=lb71 lab=VDDA}
C {lab_pin.sym} 1620 900 0 1 {name=lb72 lab=VDDA}
T {parks IBIAS at VDDA in sleep} 1540 950 0 0 0.22 0.22 {layer=4}
