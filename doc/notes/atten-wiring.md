# Wiring resistance of the drawn attenuator

Magic's capacitance-only extraction leaves out the series resistance of the RF rails and of
the shunt arms' ground return, and its RC extraction cannot be simulated
(atten-layout-extraction.md). layout/atten.tcl therefore computes those resistances from what
it draws, with the sheet and cut values of the kit's Magic tech file (metal3 and metal4
0.047 ohm/sq, metal5 0.029 ohm/sq; via2 and via3 3.41 ohm, via4 0.38 ohm a cut), and writes
them to atten.drawn as `wire` lines. The via cuts are counted in what Magic writes, as the
pad heads are.

| Path, per section | Drawn | Ohms |
|---|---|---|
| input rail, section edge to the input arm's tap | metal3, 5 um wide | 0.42 to 0.46 |
| input rail, tap to the series switch | metal3 | 0.02 to 0.05 |
| output rail, series switch to the section edge | metal3 | 0.38 to 0.74 |
| each arm: via2 array, VSS rail to the strap, via3 array | metal3, 3 um wide | 0.92 to 1.06 |
| VSS strap, lower trunk to upper trunk past both arms | metal4, 3 um wide | 5.6 to 5.8 in all |
| strap onto each trunk | one via4 cut | 0.38 |
| each trunk, strap to strap | metal5, 3.2 um | 0.83 to 1.18 |

The through path from IN to OUT thus carries about 4.4 ohm of rail, and each arm's ground
return 2.6 to 4.9 ohm to the VSS port (with the other arms open). The through path's
vias, the switches' own drain and source plates, and the MIM's metal4 lead are left out: each
is a wide array or a plate a fraction of a square long.

scripts/extracted.tcl places the wires in build/layout/atten_sim.spice, which the whole macro
simulates: it moves each section's series switch and pad stripes onto nodes of their own
along the rails, each arm's pad and MIM onto the arm's tap, and each arm's grounded switch
onto its own ground node, and joins them with the computed resistors; the straps and trunks
form a ladder to VSS. The wiring capacitance stays on the net where Magic put it.
signoff/atten.toml's extracted netlist must stay an extraction of the cell and takes no
resistor of its own, so there each arm's ground resistance to VSS is added to the card r of
the arm's pad stripes (stripes times it, as they are in parallel), and the rails are left
out; the script writes the values in the netlist's header.

## Effect on accuracy, and the re-centring

`signoff sim signoff/ovastep.toml sparam`, whole core (bias, driver and the extracted attenuator), worst state error in dB from 0.4 to 2.5 GHz:

| Run | tt | ss_cold | ss_hot | ff_hot | ff_high_cold | ff_highpass | ss_lowpass |
|---|---|---|---|---|---|---|---|
| pads as centred before, no wires | 0.277 | 0.428 | 0.275 | 0.250 | 0.851 | 0.899 | 0.251 |
| same pads, wires in | 0.246 | 0.156 | 0.173 | 0.613 | 0.308 | not run | not run |
| pads tilted for the wires (first try) | 0.197 | 0.337 | 0.232 | 0.296 | 0.585 | 0.723 | 0.403 |
| pads as drawn then | 0.111 | 0.188 | 0.141 | 0.476 | 0.411 | 0.561 | 0.583 |
| driver resized (driver-headroom-crossings.md), 8 dB Rs with fewer heads for its value (atten-series-heads-crossings.md) | 0.145 | 0.163 | 0.140 | 0.441 | 0.397 | 0.525 | 0.543 |

The last three columns are crossing corners (crossings/crossings.toml) run with `--samples 0`;
the mismatch samples are in the README. The wires lower the gain in state 0 by 0.48 dB at
tt (5.18 to 4.70 dB) and take attenuation off every set bit, since each shunt arm's ground
return adds to its impedance: at ff_hot every state attenuated too little (state 15 by 0.60
dB), where before the pads had been centred without them.

The first re-centring tilted the pads towards more attenuation (0.045, 0.04, 0.05 and 0.19
dB more for the 1, 2, 4 and 8 dB sections, from the ideal pi pad with the stack Ron held).
It brought ff_hot to 0.296 dB, but the attenuator alone between 50 ohm ports
(signoff/atten.toml, row atten_accuracy, at most 0.6 dB) then read 0.905 dB at ff_hot on the
netlist without the wires, and 0.679 at ff_hot, 0.621 at tt and 0.614 at ss_cold once each
arm's ground resistance was in the card r. The crossing ff_highpass read 0.723 dB.

The two rows pull apart: with the driver as source, the attenuator must attenuate more than
its code at fast process and low passives, because the driver's output is far from 50 ohm
there (atten-corner-centring.md), while between 50 ohm ports every tilt shows as error. The
pads as drawn then took back most of the tilt (1 and 2 dB sections as before, 4 dB +0.05 and
8 dB +0.26 dB over the ideal pad): the attenuator alone read 0.437, 0.437, 0.192 and 0.479
dB at tt, ss_cold, ss_hot and ff_hot, and the whole core's worst was ff_hot at 0.476 dB. Both
margins are thin, and the lasting fix is the driver's output match. The last row of the table
keeps those pads but for the 8 dB series pad, which has fewer heads for its value, with the
driver resized for headroom in between (atten-series-heads-crossings.md): the attenuator
alone then reads 0.437, 0.401, 0.190 and 0.5475 dB.
