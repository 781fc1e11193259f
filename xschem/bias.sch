v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {opin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 100 0 0 {name=p6 lab=IBAL}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {Constant-gm core} 0 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=1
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
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VSS}
T {long L keeps DIBL out of the gm loop} -60 50 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2
L=1
W=16
nf=4
mult=1
ad=4.64
pd=34.32
as=4.64
ps=34.32
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l10 lab=vbpc}
C {lab_pin.sym} 230 0 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 270 30 0 1 {name=l12 lab=nsrc}
C {lab_pin.sym} 270 0 0 1 {name=l13 lab=VSS}
T {K = 4, fingers split about M1} 190 50 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 270 150 0 0 {name=RB
W=1.41
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 270 120 0 0 {name=l14 lab=nsrc}
C {lab_pin.sym} 270 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 250 150 0 0 {name=l16 lab=VSS}
T {2.9 kohm, 45 uA a branch at tt} 210 200 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 250 -200 0 0 {name=M3
L=0.5
W=10
nf=2
mult=1
ad=2.9
pd=21.16
as=2.9
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 270 -170 0 1 {name=l17 lab=vbpc}
C {lab_pin.sym} 230 -200 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 270 -230 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 270 -200 0 1 {name=l20 lab=VDDA}
T {L = 0.5 for matching, wide for low Vsg at ss_cold} 190 -150 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M4
L=0.5
W=10
nf=2
mult=1
ad=2.9
pd=21.16
as=2.9
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 20 -230 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 20 -200 0 1 {name=l24 lab=VDDA}
T {equal to M3, fingers M4 M3 M3 M4} -60 -150 0 0 0.22 0.22 {layer=4}
T {Output currents to the driver's replica and the balun} 600 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5
L=1
W=32
nf=8
mult=1
ad=9.28
pd=68.64
as=9.28
ps=68.64
nrd=0.0091 nrs=0.0091
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=IBIAS}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
T {8 x M1, 370 uA into the driver} 540 50 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=M6
L=1
W=8
nf=2
mult=1
ad=2.32
pd=17.16
as=2.32
ps=17.16
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l29 lab=IBAL}
C {lab_pin.sym} 830 0 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 870 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 870 0 0 1 {name=l32 lab=VSS}
T {2 x M1, 95 uA to the balun; the end fingers of the row, where the dummies were} 790 50 0 0 0.22 0.22 {layer=4}
T {Start-up} 1200 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MS1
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l37 lab=sense}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 1220 -230 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=VDDA}
T {pulls sense high once the core runs} 1140 -150 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS2
L=8
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=sense}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VSS}
T {weak pull-down, loses to MS1} 1140 50 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -200 0 0 {name=MS3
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
C {lab_pin.sym} 1470 -170 0 1 {name=l45 lab=sense}
C {lab_pin.sym} 1430 -200 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 1470 -230 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1470 -200 0 1 {name=l48 lab=VDDA}
T {holds sense high in sleep} 1390 -150 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MSU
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
C {lab_pin.sym} 1720 -170 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 1680 -200 0 0 {name=l50 lab=sense}
C {lab_pin.sym} 1720 -230 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1720 -200 0 1 {name=l52 lab=VDDA}
T {kicks vbn while the core is off, off once sense rises} 1640 -150 0 0 0.22 0.22 {layer=4}
T {Power-down} 1200 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MIP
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
C {lab_pin.sym} 1220 430 0 1 {name=l53 lab=enb}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 1220 370 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1220 400 0 1 {name=l56 lab=VDDA}
T {minimum inverter, drives small gates only} 1140 450 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MIN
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
C {lab_pin.sym} 1220 520 0 1 {name=l57 lab=enb}
C {lab_pin.sym} 1180 550 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1220 580 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 550 0 1 {name=l60 lab=VSS}
T {minimum size} 1140 600 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1450 400 0 0 {name=MPD1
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
C {lab_pin.sym} 1470 370 0 1 {name=l61 lab=vbn}
C {lab_pin.sym} 1430 400 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 1470 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1470 400 0 1 {name=l64 lab=VSS}
T {parks the core at zero current} 1390 450 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=MPD2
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
C {lab_pin.sym} 1720 430 0 1 {name=l65 lab=vbpc}
C {lab_pin.sym} 1680 400 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 1720 370 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1720 400 0 1 {name=l68 lab=VDDA}
T {parks vbpc at VDDA} 1640 450 0 0 0.22 0.22 {layer=4}