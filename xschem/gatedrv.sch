v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=B}
C {opin.sym} -300 -260 0 0 {name=p2 lab=G}
C {opin.sym} -300 -220 0 0 {name=p3 lab=GB}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VSS}
T {B to GB: three inversions, B to G: four, so the bypass opens before the shunt arms close} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPIN L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X as=0.244}
C {lab_pin.sym} 20 -170 0 0 {name=l6 lab=BN}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=B}
C {lab_pin.sym} 20 -230 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 20 -200 0 0 {name=l9 lab=VDDA}
T {input stage, about 2 fF on B} 60 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNIN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X as=0.122}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=BN}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=B}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPBUF L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X as=0.58}
C {lab_pin.sym} 320 -170 0 0 {name=l14 lab=BB}
C {lab_pin.sym} 280 -200 0 0 {name=l15 lab=BN}
C {lab_pin.sym} 320 -230 0 0 {name=l16 lab=VDDA}
C {lab_pin.sym} 320 -200 0 0 {name=l17 lab=VDDA}
T {fan-out of 4} 360 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNBUF L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X as=0.29}
C {lab_pin.sym} 320 -30 0 0 {name=l18 lab=BB}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=BN}
C {lab_pin.sym} 320 30 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPGB L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X as=1.74}
C {lab_pin.sym} 620 -170 0 0 {name=l22 lab=GB}
C {lab_pin.sym} 580 -200 0 0 {name=l23 lab=BB}
C {lab_pin.sym} 620 -230 0 0 {name=l24 lab=VDDA}
C {lab_pin.sym} 620 -200 0 0 {name=l25 lab=VDDA}
T {GB driver into R_g; its 0.8 um pull-down gives GB a 0.3 ns fall at ss_cold, which takes the switching kick off the carrier (doc/notes/atten-gate-edges.md)} 660 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNGB L=0.15 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X as=0.232}
C {lab_pin.sym} 620 -30 0 0 {name=l26 lab=GB}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=BB}
C {lab_pin.sym} 620 30 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPMID L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X as=0.58}
C {lab_pin.sym} 920 -170 0 0 {name=l30 lab=BN2}
C {lab_pin.sym} 880 -200 0 0 {name=l31 lab=BB}
C {lab_pin.sym} 920 -230 0 0 {name=l32 lab=VDDA}
C {lab_pin.sym} 920 -200 0 0 {name=l33 lab=VDDA}
T {splitter} 960 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNMID L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X as=0.29}
C {lab_pin.sym} 920 -30 0 0 {name=l34 lab=BN2}
C {lab_pin.sym} 880 0 0 0 {name=l35 lab=BB}
C {lab_pin.sym} 920 30 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPG L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X as=0.435}
C {lab_pin.sym} 1220 -170 0 0 {name=l38 lab=G}
C {lab_pin.sym} 1180 -200 0 0 {name=l39 lab=BN2}
C {lab_pin.sym} 1220 -230 0 0 {name=l40 lab=VDDA}
C {lab_pin.sym} 1220 -200 0 0 {name=l41 lab=VDDA}
T {G driver into R_g; its 1.5 um pull-up gives G a 0.9 ns rise at ss_cold, under the 1 ns budget, so that the shunt arms close without a kick in band} 1260 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNG L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X as=0.87}
C {lab_pin.sym} 1220 -30 0 0 {name=l42 lab=G}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=BN2}
C {lab_pin.sym} 1220 30 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l45 lab=VSS}
T {wire estimates} 0 200 0 0 0.3 0.3 {}
C {capa.sym} 0 250 0 0 {name=CWB m=1 value=2f}
C {lab_pin.sym} 0 220 0 0 {name=l46 lab=B}
C {lab_pin.sym} 0 280 0 0 {name=l47 lab=VSS}
C {capa.sym} 200 250 0 0 {name=CWBN m=1 value=2f}
C {lab_pin.sym} 200 220 0 0 {name=l48 lab=BN}
C {lab_pin.sym} 200 280 0 0 {name=l49 lab=VSS}
C {capa.sym} 400 250 0 0 {name=CWBB m=1 value=2f}
C {lab_pin.sym} 400 220 0 0 {name=l50 lab=BB}
C {lab_pin.sym} 400 280 0 0 {name=l51 lab=VSS}
C {capa.sym} 500 250 0 0 {name=CWBN2 m=1 value=1f}
C {lab_pin.sym} 500 220 0 0 {name=l52 lab=BN2}
C {lab_pin.sym} 500 280 0 0 {name=l53 lab=VSS}
C {capa.sym} 700 250 0 0 {name=CWG m=1 value=3f}
C {lab_pin.sym} 700 220 0 0 {name=l54 lab=G}
C {lab_pin.sym} 700 280 0 0 {name=l55 lab=VSS}
C {capa.sym} 900 250 0 0 {name=CWGB m=1 value=3f}
C {lab_pin.sym} 900 220 0 0 {name=l56 lab=GB}
C {lab_pin.sym} 900 280 0 0 {name=l57 lab=VSS}
