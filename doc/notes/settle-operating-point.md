# A false operating point in the settle bench on the extracted attenuator

With the extracted attenuator in the whole macro, the settle bench at tt had not finished
after 8 minutes, where it took 58 s on the schematic. A 3 ns run of the same deck showed why:
2,101 time points with 54,585 Newton iterations, against 160 and 454 on the schematic. The
func bench on the same netlist ran at its usual pace (86 time points in its first 3 ns).

The operating point was wrong. In the two reference macros of the settle bench, whose bits
are tied through 1 kohm, the bodies of the 1 dB section's shunt switches sat at 0.64 V, and
their middle nodes at 0.28 V, where every other macro had them at 0 V. No element can hold a
body there, since its only paths are R_b to VSS, the reverse-biased pw2dn junction and the
switch's own junctions. The plain Newton solve had stopped on a point whose iterates no
longer moved, and the transient then spent its time pulling the bodies back. Taking out the
pw2dn diodes of the 1 dB shunt switches alone made the run fast, and so did starting the
operating point from gmin stepping (`.option noopiter`), which finds the bodies at 0 V.

The settle deck now sets noopiter. The figure is unchanged in kind, since the bench measures
each macro against its own settled reference, and the run takes about as long as on the
schematic. A gmin of 1e-15 also found the right point but left the transient slow (1,707
time points in 3 ns).
