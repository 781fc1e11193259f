# The drawn driver's wiring resistance in the whole macro

Until this change the whole macro simulated the drawn driver's capacitance extraction with its
fingers merged, and the wiring resistance reached only the driver alone (signoff/driver.toml).
Magic's resistance extraction splits the driver into some 11,000 resistors; with it in place a
sparam run took 80 s instead of 10 s and a compress run at ss_cold did not finish in 54
minutes (driver-layout.md), which CI cannot carry.

## The reduced netlist

scripts/driver_sim.tcl now starts from the resistance and capacitance extraction of
signoff/driver.toml (`make layout` runs `signoff extract signoff/driver.toml driver`). It
merges each device's fingers as before, ties the terminals of a device's fingers on one net
into one node, and reduces each net's resistor network exactly, at DC, to resistors among
those tied terminals and the port (Kron reduction: the inner nodes are eliminated one at a
time, fewest neighbours first). The drawn driver comes out as 13 devices, about 250
resistors among the terminals (15 to 17 paths over 1 Mohm left out) and the 200 coupling
capacitors, each moved from an inner node to the terminal fewest resistors away. What the tie
leaves out is the resistance between fingers of one device, which it shorts. A MOSFET's
terminals are named by its kind and whole width (MN's drain is drain_n264, MP's source
vdd_sw_p700), which benches/headroom.sp reads; benches/stab.tcl finds RF by its pins on the
drain and gate nets. tests/measure/driver_sim.test holds the cases (a star of 1, 1 and 4 ohm
that must come out as its delta of 2.25, 9 and 9 ohm, a series chain, a capacitor moved from
an inner node, a garbled value and two ports on one net, which must fail).

The reduction was checked on the driver alone, with signoff's tt deck of driver_sp run by
ngspice outside the sign-off on three netlists of the layout at commit 93697f3:

| Driver netlist | S21 (dB) | S11 (dB) | S22 (dB) |
|---|---|---|---|
| Magic's resistance extraction, as signed off (`signoff sim signoff/driver.toml driver_sp --corner tt`) | 6.834 | -9.51 | -10.94 |
| the same, reduced by scripts/driver_sim.tcl | 6.759 | -9.38 | -10.90 |
| capacitance extraction, fingers merged (the whole macro's netlist before this change) | 7.900 | -8.00 | -9.18 |

The reduced netlist errs by 0.08 dB of gain and 0.13 dB of S11, both on the pessimistic side,
where the capacitance extraction alone read 1.07 dB more gain and an S11 1.5 dB higher. A
whole-macro sparam run at tt with its ten samples took 5 s of wall time (17 s of CPU), and the func run at tt took 12 m 57 s
(one run beside two others) against 12 m 10 s for the capacitance netlist in the last full run.

The DC resistance of the paths that carry the stage current, from the reduced netlist (the
nodes at each end, all other terminals open):

| Path | Ohm |
|---|---|
| VSS port to MN's sources | 1.20 |
| MN's drains to MP's drains | 2.44 |
| MP's sources to the header's drains (vdd_sw) | 1.55 |
| VDDA port to the header's sources | 0.30 |

## What it cost, and the repairs

`signoff sim signoff/ovastep.toml sparam` (four corners, ten mismatch samples each) on the
reduced netlist, before any repair (layout at commit 93697f3), against the capacitance
netlist (the figures of the last full run on that commit):

| Figure | Driver netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| accuracy (dB) | capacitance | 0.300 | 0.365 | 0.426 | 0.431 |
| accuracy (dB) | with resistance | 0.369 | 0.376 | 0.482 | 0.444 |
| accuracy_mismatch, worst of 10 (dB) | with resistance | 0.465 | 0.482 | 0.580 | 0.534 |
| gain (dB) | capacitance | 6.22 | 5.58 | 5.59 | 5.84 |
| gain (dB) | with resistance | 4.95 | 4.29 | 4.26 | 4.71 |
| S11 (dB) | capacitance | -8.59 | -8.20 | -8.39 | -8.35 |
| S11 (dB) | with resistance | -9.74 | -8.92 | -8.92 | -9.72 |
| S22 (dB) | capacitance | -10.83 | -9.70 | -10.05 | -10.03 |
| S22 (dB) | with resistance | -9.91 | -8.85 | -9.23 | -10.51 |

Of the 1.3 dB of gain, MN's source path, which degenerates the stage, holds the largest share (driver-layout.md). The same
degeneration lowers the input conductance, so S11 gains 0.5 to 1.4 dB, while the driver's
output moves further from 50 ohm at tt and the ss corners. accuracy_mismatch held its row
with 0.02 dB to spare at ss_hot, and driver_headroom missed: 0.095 V at ss_hot and ff_hot
(MN in both) against 0.1 V.

### Accuracy: the 8 dB section's shunt MIMs

The worst state was 12 at every corner, about 0.1 dB short of its code at 0.4 GHz and 0.48 dB
short at 2.5 GHz at ss_hot: the 8 dB section attenuates less towards the top of the band.
Its shunt MIMs (CPI and CPO, across each shunt pad) add shunt conductance with frequency. In
scratch ngspice runs of signoff's sparam decks, with only the two MIMs' sides edited in a copy
of build/layout/atten_sim.spice (the plate's own capacitance to the substrate not scaled):

| 8 dB MIM side (um) | tt | ss_cold | ss_hot | ff_hot | ss_hot sample 5 | ff_hot sample 5 |
|---|---|---|---|---|---|---|
| 5.5 (drawn) | 0.369 | 0.376 | 0.482 | 0.444 | 0.580 | 0.531 |
| 6.5 | 0.340 | 0.351 | 0.429 | 0.431 | 0.526 | 0.518 |
| 7.5 | 0.305 | 0.351 | 0.363 | 0.415 | 0.459 | 0.502 |
| 8.5 | 0.261 | 0.351 | 0.284 | 0.396 | 0.379 | 0.483 |
| 9.5 | 0.209 | 0.351 | 0.263 | 0.373 | 0.282 | 0.458 |

ss_cold stays at 0.351 dB, set by state 7 (the 1, 2 and 4 dB sections together). Between
50 ohm ports the attenuator alone (signoff's attsp decks, the same edit) read 0.450, 0.478,
0.270 and 0.516 dB at 5.5 um and 0.452, 0.481, 0.266 and 0.517 dB at 8.5 um, so its own row
does not move; its S22 at ss_hot falls from -11.35 to -10.70 dB, which no row judges. The
side is now 8.5 um in layout/atten.tcl and xschem/atten_8db.sch; the block's area is
unchanged, and its DRC and LVS pass.

### Headroom: the level shift

driver_headroom reads Vds - Vdsat of MN and MP at their own terminals now, so the wiring
between the terminals and the ports is outside Vds. In scratch runs of the headroom decks,
with one net's reduced resistors divided by 10,000 at a time (margin of MN / MP in V):

| Netlist | ss_hot | ff_hot | ff, 1.62 V, 85 C, low passives |
|---|---|---|---|
| reduced, as extracted | 0.095 / 0.149 | 0.095 / 0.370 | 0.107 / 0.073 |
| no wiring resistance | 0.114 / 0.193 | 0.126 / 0.428 | 0.137 / 0.124 |
| VSS without resistance | 0.103 / 0.178 | 0.099 / 0.399 | 0.116 / 0.103 |
| drain without resistance | 0.105 / 0.155 | 0.116 / 0.382 | 0.122 / 0.081 |
| vdd_sw without resistance | 0.101 / 0.149 | 0.092 / 0.359 | 0.112 / 0.070 |

At 10 to 19 mA, the 2.44 ohm between the two drains and the 1.2 ohm under MN's sources take
most of the 60 to 90 mV of the sum of the two margins that the wiring costs. MP had room at ss_hot
and ff_hot, so MLS, which sets the drain's shift below the NMOS gate through RF, went from 19
fingers (95 um) to 16 (80 um): about 0.85 mA instead of 1 mA, the drain some 25 mV higher.
Scratch runs with 17, 16 and 15 fingers gave MN / MP at ss_hot 0.109 / 0.137, 0.116 / 0.131
and 0.123 / 0.125 V; 16 leaves the two nearly even there and MP 0.35 V at ff_hot.

A second repair was tried and not kept: MN's and MP's source stripes with metal1 over the
whole finger (the generator's viasrc at 100), so that the current of the far half reaches
metal1 without the li. It gained 1 to 4 mV of margin and cost 0.17 dB of S22 at tt and 0.15
dB at ss_cold (the sources' metal1 then faces the drains' over their half), so the diffusion
contacts, not the li, hold most of that resistance.

## Result

With both repairs, `signoff sim signoff/ovastep.toml sparam` (ten samples a corner):
accuracy 0.259, 0.350, 0.280 and 0.394 dB at tt, ss_cold, ss_hot and ff_hot, and
accuracy_mismatch 0.500 dB at worst (ff_hot, sample 6). `signoff sim signoff/ovastep.toml
headroom`: 0.177, 0.225, 0.117 and 0.124 V (MN at each corner). The figures of the full run
are in README.md.

## The crossings

`make crossings` on this tree (doc/crossings.md, 36 runs, 39.6 minutes on 8 cores) reads
every row within its limit at every crossing but two, both own figures outside CI:

- accuracy 0.630 dB at ff_high_cold (ff, 1.98 V, -40 C), where every section attenuates too
  much (state 15 +0.53 to +0.63 dB over the band), while ff_hot_vdda_low (ff, 1.62 V, 85 C,
  low passives) reads -0.586 dB the other way, mostly in the 8 dB section. The two sit 1.22
  dB apart in state 15; with the driver's schematic they read 0.397 and 0.556 dB
  (`make crossings` at commit c2af620). In scratch runs of the crossing decks with the 8 dB MIM
  at 5.5, 7.0 and 8.5 um, ff_high_cold read 0.623, 0.626 and 0.630 dB and ff_hot_vdda_low
  0.636, 0.615 and 0.586 dB, so the MIM does not reach ff_high_cold, whose error is flat over
  the band;
- driver_headroom 0.055 V for MP at ff_hot_vdda_low (MN 0.131 V), against the row's 0.1 V; it
  read 0.073 V before MLS was narrowed.

function reads 0.589 dB at ff_hot_vdda_low against 0.6 dB. Both misses stand in
signoff/pending (crossings). The lever for the headroom is the wiring itself, a drain join
between MN and MP along MP's whole row, and for the accuracy the spread between the two
crossings, which the driver's output impedance widens (output_match stands at -8.82 dB at
ss_cold in signoff/pending) and wider shunt stacks narrow (atten-centring-macro.md). Neither
was drawn here.
