# Extracting the drawn attenuator

layout/atten.tcl draws the attenuator flat against the schematic and passes the KLayout deck
and Magic's full rules. Three things went wrong on the way, and two of them are still open.

The first extraction had IN and OUT shorted. Each section's input and output rails ran
across the whole section, and because every other section is flipped, one section's input
rail met the next one's output rail at the same height. Now the input rail runs from the
left edge to the series pad and the output rail from the series switch to the right edge.

The first DRC run found the unused gate contacts of the nf=1 gate-driver devices under the
metal1 minimum area, the lone B landing under the metal3 minimum area, the body stub 0.25 um
from the large drain and source plates (met2.3a wants 0.28), and the MIMs 0.8 um from the
unrelated input rail (capm.11 wants 1.34 um). Each was fixed in the script.

Magic's RC extraction (parasitics = "rc") is not usable on this layout. It gave 10,464
resistors, read 50 to 100 ohm between two pad terminals on one RF net (n2), and the sparam
bench at tt read a state error of 9.7 dB where the capacitance-only extraction reads 0.31 dB.
The settle bench on it did not finish within signoff's 30 minutes. Most of that resistance
sits in the pad heads and the finger strips, which the tech meshes with unsilicided poly
(48 ohm/sq) and diffusion (120 ohm/sq). The whole-macro benches therefore simulate the
extraction with capacitance only, and the series resistance of the RF and shunt-ground
paths is not in the simulated netlist yet. Resistors computed from the drawn rails and
plates would close that.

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
