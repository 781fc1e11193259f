# Function row missed again on the switching kick: the gate drivers' edges

The clean-clone CI run at commit 2b020f3, the first with the driver's wiring resistance in the
whole macro (driver-wiring-resistance.md), missed the function row at ss_cold: 0.6804 dB
against 0.6, with ss_hot at 0.4973 dB. Every settled code was within 0.30 dB. The miss was
an excursion after EN falls, where B goes from 1010 to 1111, the same event as in
atten-gate-injection.md: a gate-driver edge pushes a short current step through R_g and the
switch's gate capacitance into the RF rails, and the one-period envelope at 2.45 GHz reads the
step's edge as carrier. Lengthening R_g again was not open, since R_g C_g is 9.5 ns against
the plan's 10 ns.

Scratch runs of signoff's func deck at ss_cold (ngspice outside the sign-off on copies of the
CI run's netlists, read with benches/post/func.tcl, which also printed each window's
excursion):

| Netlist | overshoot at ss_cold (dB) |
|---|---|
| as in CI (8 dB shunt MIMs 8.5 um) | 0.680 |
| 8 dB shunt MIMs back at 5.5 um | 0.646 |
| driver's capacitance extraction of the layout at 93697f3 in place of the reduced one | 0.512 |
| GB pull-down 0.42 um and G pull-up 0.84 um in the four gate drivers | 0.033 |

The MIMs were not the cause, and the lower gain with the wiring resistance made the same
kick read larger against the carrier. The weak drivers removed it, but a separate run of the
attenuator with B0 stepped, at ss_cold, read GB falling in 7.0 ns and G rising in 2.6 ns (10
to 90%), far over the plan's 1 ns. Widths between gave (GB fall, G rise, ns): 0.5 and 1.0 um,
4.4 and 1.8; 0.6 and 1.2 um, 2.1 and 1.3; 0.8 and 1.5 um, 0.30 and 0.91. The other two
edges (GB rise, G fall) stay at 0.13 and 0.09 ns with the 6 um and 3 um devices; weakening
them too slowed GB's rise to 6 to 14 ns, so they were left alone.

With the GB pull-down at 0.8 um and the G pull-up at 1.5 um, both edges under 1 ns at ss_cold
(the slowest corner), the func deck read overshoot 0.030 dB at ss_cold, 0.023 dB at ss_hot
and 0.030 dB at ff_hot, and function 0.250, 0.194 and 0.399 dB, set now by the settled codes.
These are the sizes in xschem/gatedrv.sch and layout/atten.tcl. The order of the edges holds:
B still reaches GB through three inversions and G through four, so the bypass opens before the
shunt arms close. The figures of the full run are in README.md.
