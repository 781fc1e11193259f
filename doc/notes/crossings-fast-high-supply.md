# Accuracy and headroom at the crossings outside the locked corners

`make crossings` (doc/crossings.md) runs sparam, headroom, start and current at eight
crossings of the ranges and func where VDDA and VDDD sit apart, with the attenuator as its
extraction (pad heads, well diodes, wiring resistance), the driver and bias as schematics and
the routed sequencer.

## Before the driver was resized

With MN 220 um, MP 560 um, MLS 66 um and two header pieces, the crossings gave:

| Crossing | accuracy (dB) | function (dB) | driver_headroom (V) |
|---|---|---|---|
| ff_hot_vdda_low (ff, low passives, 85 C, VDDA 1.62 V) | 0.601, misses 0.6 | 0.600, misses 0.6 | 0.066, misses 0.1 |
| ff_highpass (ff, high passives, 85 C, 1.98 V) | 0.561 | | 0.092, misses 0.1 |
| ff_low_hot (ff, typical passives, 85 C, 1.62 V) | 0.212 | | 0.1003 |
| ss_lowpass (ss, low passives) | 0.583 | | 0.147 |

The accuracy miss had three recorded attempts on the pads (atten-wiring.md).

## After

The headroom attempts (driver-headroom-crossings.md) widened MP and MN, added a third header
piece and raised the level shift. The crossing run made with those sizes gave:

| Crossing | accuracy (dB) | function (dB) | driver_headroom (V) |
|---|---|---|---|
| ff_hot_vdda_low | 0.621, misses 0.6 | 0.615, misses 0.6 | 0.101 |
| ff_highpass | 0.575 | | 0.103 |
| ff_low_hot | 0.224 | | 0.111 |
| ss_lowpass | 0.6015, misses 0.6 | | 0.181 |
| ff_high_cold | 0.405 | | 0.208 |
| ff_hot_vdda_high | 0.507 | 0.482 | 0.126 |

Headroom now holds at every crossing, and the locked corners keep every row, but the larger
drain capacitance moved the driver's output impedance, and accuracy at two crossings and
function at one now miss by 0.0015 to 0.021 dB. These stood in signoff/pending under
crossings until the 8 dB series pad was redrawn (below). The miss at ss_lowpass is new and has no attempt of its own yet.

Eleven of the 32 current runs of this crossing run were killed by the kernel's
out-of-memory killer (each run holds about 1.8 GB, and a CI run was running alongside), so
current has no figure for some extra points at ff_low_hot, ss_lowpass, ff_high_cold,
ff_highpass and ss_cold_vdda_high; doc/crossings.md lists what was measured. Those runs were
not repeated. Every current figure that was measured is under 3.4 uA asleep against 5.

## After the 8 dB series pad was redrawn

The 8 dB series pad now has fewer heads for its value (atten-series-heads-crossings.md).
`make crossings` (at c2af620; extracted attenuator, schematic driver and bias, routed
sequencer) then ran all 32 runs to a figure, four at a time with two ngspice processes
each (the target now passes `-j 2`, so no run was killed for memory):

| Crossing | accuracy (dB) | function (dB) | driver_headroom (V) |
|---|---|---|---|
| ff_hot_vdda_low | 0.556 | 0.553 | 0.101 |
| ss_lowpass | 0.543 | | 0.181 |
| ff_highpass | 0.525 | | 0.103 |
| ff_hot_vdda_high | 0.441 | 0.419 | 0.126 |
| ff_high_cold | 0.397 | | 0.208 |
| ss_cold_vdda_high | 0.326 | 0.403 | 0.270 |
| ff_low_hot | 0.237 | | 0.111 |
| ss_cold_vdda_low | 0.163 | 0.219 | 0.236 |

Every row holds at every crossing. Asleep the macro draws at most 3.32 uA (ff_highpass, VDDD
1.98 V) against 5. supply_current reads 21.4 mA at ff_hot_vdda_high (ff, 1.98 V, 85 C) and
5.3 to 15.2 mA at the others; its limit of 17 mA is the specification's at 1.8 V, 27 C and
typical process only, so these are recorded, not judged.
