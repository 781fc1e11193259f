* driver, extracted by Magic: a cut-down case for scripts/driver_sim.tcl
.subckt driver IN OUT IBIAS EN VDDA VSS
X0 VSS gate drain VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.8 as=0.6 ps=5.2 w=5.5 l=0.18
X1 drain gate VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=0.9 ps=6 w=5.5 l=0.18
X2 VSS gate drain VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.8 as=0.6 ps=5.2 w=5.5 l=0.18
X3 drain pgate vdd_sw VDDA sky130_fd_pr__pfet_01v8 ad=1.5k pd=5.3 as=0.75 ps=5.3 w=5 l=0.17
X4 drain OUT sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 drain gate VSS sky130_fd_pr__res_high_po_5p73 l=1.6
C0 drain VSS 2.3f
.ends
