# Extracting the drawn attenuator

layout/atten.tcl draws the attenuator flat against the schematic and passes the KLayout deck
and Magic's full rules. A few things went wrong on the way, and some of them are still open.

Every pad is drawn as its schematic's stripes (atten-pad-heads.md), one generator call with nx
stripes 0.21 um apart, each stripe with its own two heads. The series stripes' heads land on
one metal2 plate at each end, which a via2 array ties to the 5 um metal3 RF rail. Each shunt
stripe has its own via stack to the RF rail at one end, and its other head is on a metal2
plate shared with the other stripes under the AI or AO strap. The script counts the contacts
of every stripe's heads in the cut layer that Magic writes, and atten.drawn has one heads line
for each stripe. The block is now 453.5 by 380.1 um (0.172 mm2), against 316.9 by 397.4 um
before. The series pads make it wider (the 1 dB one is 14 stripes, 60 um across), and the
shorter 1 dB shunt pad makes it a little lower.

The first extraction had IN and OUT shorted. Each section's input and output rails ran
across the whole section, and because every other section is flipped, one section's input
rail met the next one's output rail at the same height. Now the input rail runs from the
left edge to the series pad and the output rail from the series switch to the right edge.

The first DRC run found the unused gate contacts of the nf=1 gate-driver devices under the
metal1 minimum area, the lone B landing under the metal3 minimum area, the body stub 0.25 um
from the large drain and source plates (met2.3a wants 0.28), and the MIMs 0.8 um from the
unrelated input rail (capm.11 wants 1.34 um). Each was fixed in the script.

The first DRC run on the striped pads found the lower via stacks of the narrow shunt stripes
0.105 um (met2.2) and 0.275 um (met2.3b) from the series switch's wide drain or source plate.
Both are the arm's RF net, so a metal2 bar now joins the stacks to the plate.

signoff's lvs then stopped before it compared, because the schematic's pad capacitance
estimates (CRSIN, CRPIAI and the rest) are ideal capacitors and scripts/lvs_netlist.tcl took
out only the wire estimates (CW*). It now drops both, and lvs matches.

Magic's RC extraction (parasitics = "rc") is not usable on this layout. It gave 10,464
resistors, read 50 to 100 ohm between two pad terminals on one RF net (n2), and the sparam
bench at tt read a state error of 9.7 dB where the capacitance-only extraction reads 0.31 dB.
The settle bench on it did not finish within signoff's 30 minutes. Most of that resistance
sits in the pad heads and the finger strips, which the tech meshes with unsilicided poly
(48 ohm/sq) and diffusion (120 ohm/sq). Both simulated netlists therefore start from the
capacitance-only extraction, and the series resistance of the RF and shunt-ground paths is
not in them yet. Resistors computed from the drawn rails and plates would close that.

The well junctions and the pad heads are not in the simulated netlist either.
scripts/extracted.tcl writes a netlist that has them, but signoff refuses it in both places
where it could be used. As `extracted` in signoff/atten.toml the pex check says:

    build/layout/atten_sim.spice is not an extraction of this cell:
    model__parasitic__diode_ps2dn: 20 in the layout, 0 in the schematic (parallel ones as one);
    model__parasitic__diode_pw2dn: 20 in the layout, 0 in the schematic (parallel ones as one);
    in the layout, port VSS also has 20 model__parasitic__diode_ps2dn pin 1

and `signoff sim` on signoff/ovastep.toml with the same key stops every run with that
message. The LVS schematic cannot carry the diodes instead, because Magic's sky130A tech has
no device for them; with the diodes in the schematic, lvs fails with the same counts the
other way round. With the diodes in both, pex also refuses the head resistors written with
the kit's corner parameter (`cannot read the value in 'RHEAD_XS4_RPI ... mrcp1
r={rcp1/5+rcp1/5}'`) and reads them only as plain numbers, which cannot follow the res
corners.

## What is simulated now

Both netlists now also carry each pad stripe's body capacitance to the substrate, which
Magic's tech leaves out (atten-centring-50ohm.md).

The heads are accepted when they are written on each stripe's own card, as
r={rcp1/N1+rcp1/N2}, in place of a separate resistor. scripts/extracted.tcl therefore writes
two netlists from signoff's extraction. build/layout/atten_heads.spice (with -nowells) has the
heads and keeps Magic's well plates, and signoff/atten.toml simulates it as its extracted
netlist, which pex accepts; each shunt arm's ground resistance is in its stripes' r there
(atten-wiring.md). build/layout/atten_sim.spice has the heads, the diodes and the wires.

Magic also writes each finger of a multi-finger device as a device of its own, about 300 for
the switches. The script joins fingers with the same gate, body, length and diffusion nets
into one device with nf fingers, as the schematic has them, which moved the accuracy at tt
from 0.323 to 0.277 dB on the whole macro.

The whole macro (signoff/ovastep.toml) simulated atten_sim.spice through its netlist key for
a while, but its transients ran 2.7 times slower than on the schematic (the first 150 ns of
func at tt took 183 s against 67 s), and with every capacitor taken out it still took over
134 s. Those runs were made before the fingers were merged. With the merged netlist the same
150 ns of func at tt took 66 s against 54 s on the schematic, in one thread each on this
machine: 19,012 Newton iterations over 4,051 time points against 14,588 over 3,918, so the
unmerged fingers were the cause, and the 22% that stays comes from the extra iterations. The
whole macro now simulates atten_sim.spice in every bench, with the wiring resistance of
atten-wiring.md in it.
