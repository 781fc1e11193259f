# Attenuator centred in 50 ohm, with less shunt capacitance

The attenuator is now centred between 50 ohm ports on its own, so that a source or load
other than 50 ohm moves every state alike. The earlier tilt towards more attenuation, which
cancelled the driver's low output impedance (atten-corner-centring.md), is gone. At the same
time its shunt capacitance was cut, because with a good driver the attenuator's own
reflection sets S22 at RFOUT at the top of the band.

The pads and MIMs have since been centred again for the whole macro with the reworked driver
as source; atten-centring-macro.md gives the sizes now drawn and the figures.

All figures here are from extracted layouts. "heads" is build/layout/atten_heads.spice, the
netlist that signoff/atten.toml simulates (well junctions as Magic's plates, each arm's ground
resistance in its pad's r, no rails). "diodes" is build/layout/atten_sim.spice, the netlist
of the whole macro (the kit's well diodes, rail and ground resistors). Both are written by
scripts/extracted.tcl.

## What set the reflection

In the reference state the attenuator is four bypass switches in series with a string of
shunt capacitances along the RF path. At 2.5 GHz the pi equivalent of state 0 held 1083 fF of
shunt capacitance at tt on the heads netlist of the old layout, which gives S11 of -8.8 dB.
We took groups of capacitance out of copies of that netlist and reran the attsp circuit
(scratch ngspice runs, not kept):

| Group | fF of the 1083 | S11 of state 0 without it (dB) |
|---|---|---|
| pad bodies over the substrate | 363 | -12.1 |
| Magic's RF-to-substrate capacitance (pad heads about 190, rails and plates about 137) | 326 | -11.6 |
| well plates of the switches | 154 | -10.0 |
| shunt arm nodes (stack plates and fingers) | 101 | -9.5 |
| off shunt stacks | 103 | -9.5 |
| MIMs, bleed resistors, gate runs | under 20 | -8.8 to -9.0 |

The series pads were the largest part. Their long, wide stripes had been chosen to keep the
contact heads a small share of each pad (atten-pad-heads.md), and they carried about 480 fF
of poly between bodies and heads.

## Pad bodies were missing from the extraction

Magic's sky130A tech leaves resistor bodies out of its parasitic capacitance on purpose
("Do not extract parasitics from resistors"), and the kit's res_generic_po card has none. So
neither extracted netlist carried the 367 fF of poly under the pads, although the schematic
had carried an estimate of it (CRS and CRP, which the LVS netlist drops). The attenuator alone
had read S11 of -10.7 to -12.2 dB when it was nearer -8.2 to -8.9 dB. scripts/extracted.tcl now
adds each stripe's body to VSS, half at each end, with the area and perimeter capacitance of
the tech file's nominal style (106.13 aF/um2, 55.27 aF/um), in both netlists. signoff's pex
check accepts the extra capacitors. tests/measure/extracted.test covers them.

## Changes

| Item | Before | Now | Why |
|---|---|---|---|
| 8 dB Rs | 8 stripes 4.10 x 33.94 um | 3 stripes 4.10 x 11.30 um | a sixth of the poly |
| 4 dB Rs | 8 stripes 4.10 x 15.04 um | 4 stripes 4.10 x 6.38 um | less poly |
| 2 dB Rs | 10 stripes 4.10 x 8.23 um | 5 stripes 4.10 x 3.29 um | less poly |
| 1 dB Rs | 14 stripes 4.10 x 4.44 um | 5 stripes 7.30 x 1.80 um, 21 contacts a head | the kit's shortest stripe is 1.65 um, and wide stripes give the fewest heads for 5 ohm |
| 8 dB Rp | 5 stripes 1.67 x 12.77 um | 4 stripes 1.67 x 9.71 um | heads 20% of the pad |
| 4 dB Rp | 4 stripes 0.99 x 11.81 um | 3 stripes 0.99 x 7.67 um | heads 27% of the pad |
| 2 dB Rp | 3 stripes 0.65 x 9.02 um | 2 stripes 0.65 x 5.26 um | heads 40% of the pad |
| 1 dB Rp | 2 stripes 0.65 x 10.46 um | 2 stripes 0.65 x 7.81 um | shorter for the larger stack Ron |
| MIM sides, 8, 4, 2, 1 dB | 7.77, 6.0, 5.58, 5.33 um | 8.25, 2.61, 4.68, 3.55 um | flatness over the band |
| bypass switches | 520 um (52 x 10) | 440 um (44 x 10) | less well and plate capacitance; Ron about 2.0 ohm by width |
| 8 dB stacks | 120 um (12 x 10) | 100 um (10 x 10) | less capacitance in the reference state |
| 1 dB stacks | 24 um (4 x 6) | 12 um (2 x 6) | Rp is large, so Ron may double |

Shorter series pads carry a larger share of heads, and rcp1 moves by +47% and -58% at the res
corners where the bodies move by +15% and -13%. A section whose series pad then scales faster
than its arms attenuates more at res high and less at res low. The arms also hold the stack
Ron and the ground wiring, which do not follow the res corner, so each shunt pad now carries a
larger share of heads than its series pad. Runs at tt with only the res and cap corner changed
showed this directly: with the series pads shortened and the old shunt pads, each section
attenuated 0.04 to 0.12 dB more at res high than at typical, and with twice the head share in
the 4 dB arm it attenuated 0.2 dB more at res low instead.

The lengths and MIM sides were then fitted together on all 16 states at the four corners, on
both netlists at once, with S11 and S22 held towards -13 dB and the state-0 loss held to its
value before. The two netlists disagree by 0.2 to 0.3 dB in state 15 (the diodes read less
attenuation. With the rails' resistors shorted the diodes netlist read the same, so the
difference lies mostly in the well junctions: the kit's diode is about twice Magic's 0.12
fF/um2 plate at 1.8 V.) The fit therefore centres between the two. A fit on the heads netlist
alone reached 0.31 dB there but read 0.59 dB at ff_hot on the diodes.

## Results

Attenuator alone between 50 ohm ports. "Before" is the layout at deb1720 and "now" the layout
of this change. The signoff figures are `signoff sim signoff/atten.toml attsp` (before) and
`signoff run signoff/atten.toml -j 2` (now). The rows with pad bodies before, and every diodes
row, are ngspice runs of the attsp circuit on the netlists that `make layout` wrote. Settling
before is `signoff sim signoff/atten.toml attsettle` on the layout at deb1720.

| Figure (dB), tt / ss_cold / ss_hot / ff_hot | Before, as simulated then | Before, with pad bodies | Now |
|---|---|---|---|
| att_err_db, heads (atten_accuracy) | 0.437 / 0.401 / 0.190 / 0.548 | 0.432 / 0.398 / 0.163 / 0.541 | 0.298 / 0.438 / 0.124 / 0.159 |
| s11_db, heads | -11.70 / -11.04 / -10.72 / -12.16 | -8.82 / -8.37 / -8.16 / -8.92 | -12.81 / -12.72 / -12.11 / -12.92 |
| s22_db, heads | -11.52 / -10.85 / -10.38 / -12.11 | -9.00 / -8.66 / -8.35 / -9.07 | -12.31 / -11.48 / -10.92 / -12.98 |
| state-0 loss, heads | 1.15 / 1.14 / 1.32 / 1.19 | 1.54 / 1.53 / 1.71 / 1.57 | 1.16 / 1.16 / 1.37 / 1.19 |
| att_err_db, diodes | 0.262 / 0.210 / 0.222 / 0.405 | 0.257 / 0.205 / 0.248 / 0.399 | 0.224 / 0.203 / 0.341 / 0.440 |
| s11_db, diodes | -11.26 / -10.32 / -9.87 / -11.91 | -9.42 / -8.81 / -8.48 / -9.78 | -12.04 / -11.64 / -11.01 / -12.57 |
| s22_db, diodes | -11.37 / -10.36 / -9.78 / -12.04 | -9.73 / -9.32 / -8.84 / -10.10 | -12.03 / -10.88 / -10.24 / -12.68 |
| atten_settling | 0.0012 / 0.0020 / 0.0006 / 0.0006 | not run | 0.0009 / 0.0015 / 0.0004 / 0.0004 |

State 0 now reads S11 of -12.8 to -12.9 dB and S22 of -12.8 to -13.0 dB on the heads
netlist at 2.5 GHz, where it read -8.8 to -9.1 with the pad bodies counted. The worst reflection is S22 in the states with only
the 8 dB section set (state 8 at ss_hot: -10.9 dB heads, -10.2 dB diodes). There the 8 dB
pad's own output, with its 8.25 um MIM, adds to the shunt capacitance of the three bypassed
sections behind it. The aim of -13 dB in every state is not reached, and neither is 0.35 dB
of state error at ss_cold (heads) and at ff_hot (diodes). The block is 137,790 um2 by
signoff's area figure, against 466.4 by 380.1 um (177,280 um2) before.

## The whole macro with the present driver

`signoff sim signoff/ovastep.toml sparam --corner C --samples 0` after `make layout`, and
`--samples 10` at tt, ss_cold and ff_hot. Before is the layout at deb1720, with and without the
pad bodies (atten_netlist pointed at each netlist).

| Figure, tt / ss_cold / ss_hot / ff_hot | Before | Before, with pad bodies | Now |
|---|---|---|---|
| accuracy (dB, at most 0.6) | 0.145 / 0.163 / 0.140 / 0.441 | 0.175 / 0.139 / 0.119 / 0.478 | 0.308 / 0.217 / 0.200 / 0.950 |
| output_match, S22 (dB, at most -10) | -9.59 / -10.11 / -9.65 / -7.62 | -8.93 / -8.34 / -8.03 / -7.44 | -9.61 / -10.65 / -10.16 / -7.59 |
| input_match, S11 (dB, at most -8) | -10.68 / -11.42 / -11.74 / -9.96 | -10.81 / -11.79 / -12.21 / -10.15 | -10.60 / -11.41 / -11.70 / -9.91 |
| gain in state 0 (dB, at least 0) | 4.85 / 4.65 / 5.09 / 3.12 | 4.62 / 4.30 / 4.76 / 3.00 | 4.90 / 4.71 / 5.11 / 3.15 |
| accuracy_mismatch, 10 samples (dB) | worst 0.202 at tt, 0.215 at ss_cold (README, run at f4c0d6b) | not run | tt 0.166 to 0.391, ss_cold 0.125 to 0.323, ff_hot 0.815 to 1.026 |

With the present driver the accuracy row now misses at ff_hot (0.950 dB, and 0.815 to 1.026
dB over the mismatch samples). The driver's output there is 15 to 16 ohm, and the attenuator
no longer leans against it. The fix is the driver's output match, which is being reworked.
S22 now meets output_match at ss_cold and ss_hot and still misses at tt and ff_hot, where the
driver sets it. op1db at ss_cold, where its margin is thinnest, reads -1.41 dBm (compress,
`--samples 0`) against -1.552 dBm in the README's run at f4c0d6b. The settle, model, stab and
func benches and compress at the other corners were not rerun on the whole macro.
