* driver, extracted by Magic with resistance: a cut-down case for scripts/driver_sim.tcl
* VSS: the port, an inner node n0, two source terminals of MN (t1, t2) and its body (t0);
* OUT: the port, inner nodes n1 and n2, and a MIM's pin t0; n3 is a stub on MN's body.
.subckt driver IN OUT IBIAS EN VDDA VSS
X0 VSS__t1 gate drain VSS__t0 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.8 as=0.6 ps=5.2 w=5.5 l=0.18
X1 drain gate VSS__t2 VSS__t0 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=0.9 ps=6 w=5.5 l=0.18
X2 drain OUT__t0 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Rw0 VSS VSS__n0 1.0
Rw1 VSS__n0 VSS__t1 2.0
Rw2 VSS__n0 VSS__t2 2.0
Rw3 VSS__n0 VSS__t0 4.0
Rw4 OUT OUT__n1 3.0
Rw5 OUT__n1 OUT__n2 2.0
Rw6 OUT__n2 OUT__t0 3.0
Rw7 VSS__t0 VSS__n3 1.0
C0 OUT__n1 VSS__n3 1f
.ends
