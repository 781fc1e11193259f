# Long transients at tt on the extracted well diodes

## What failed

The clean-clone CI run of 2026-12-23 (82 minutes) gave no figure at tt for current, func, wake
and wake_late: signoff stopped each ngspice run at its time-out (60 minutes for current and
func, 30 for wake and wake_late). The same benches finished at ss_cold, ss_hot and ff_hot.

## What was measured

Each deck was cut short and run by hand with one thread and the .spiceinit that signoff writes
(ngbehavior=hsa among others), counting Newton iterations with `rusage`.

The current bench, cut to 300 ns at tt:

| Variant | Iterations | Analysis time (s) |
|---|---|---|
| as in CI | 13602 | 177 |
| no .spiceinit | 4183 | 34 |
| schematic attenuator | 4168 | 62 |
| extracted, no well diodes | 4169 | 84 |
| extracted, pw2dn only | 7982 | 118 |
| extracted, ps2dn only | 4169 | 66 |
| vntol=1e-5 | 12201 | 162 |
| method=gear | 4771 | 72 |
| noopiter | did not end in 260 s | |

The wake deck, cut to 60 ns at tt:

| Variant | Iterations | Analysis time (s) |
|---|---|---|
| as in CI | 23136 | 168 |
| method=gear | did not end in 300 s | |
| method=gear, no well diodes | 4718 | 40 |
| noopiter | 6423 | 36 |
| method=gear, noopiter | 10721 | 54 |

## Cause

Two faults, both from the kit's well-diode cards that scripts/extracted.tcl adds to every
switch (p-well to deep n-well, pw2dn, and substrate to deep n-well, ps2dn):

- The cards carry rs = 900e-12 scaled by an area given in um2, an internal node behind about
  1e-12 ohm (the same card stopped attp1db above +22 dBm, attp1db-well-junctions.md). A test
  deck with one pw2dn and one ps2dn tied off through 500 kohm finds no operating point with
  the cards as the kit gives them, and converges once a local copy leaves out the rs line.
  The wake deck cut to 200 ns took 119 s without the diodes and had not ended after 540 s with
  them, noopiter included.
- In wake and func, plain Newton iteration at tt lands on an operating point with the reference
  macro's 1 dB shunt bodies near 0.64 V (seen in the CI run's logs), and the run then crawls
  while the bodies drain through their resistors. settle met the same case earlier
  (settle-operating-point.md).

## Fix

- scripts/extracted.tcl writes the two cards after the cell as ovastep_pw2dn and
  ovastep_ps2dn, read from the kit's models_diodes.spice under $PDK_ROOT at build time, with
  the rs line left out and every other line as the kit has it; the instances keep their drawn
  areas and perimeters. sparam at ff_hot moved by 0.0008 dB in accuracy and 0.001 dB in gain
  against the kit's cards with rs (single runs), so no figure feels the resistance.
- func, wake and wake_late (benches/wake_body.inc) take `.option noopiter`: gmin stepping
  finds the true operating point, with every body within a microvolt of 0 V.
- current integrates with Gear (`.option method=gear`), which cut its iterations to the level
  of the run without diodes before the cards changed. It carries no carrier, and its rows are
  supply currents averaged over 125 ns.

With these, single `signoff sim` runs at tt took under 5 minutes for wake and for current
(four runs side by side).
