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
function at one now miss by 0.0015 to 0.021 dB. These stand in signoff/pending under
crossings. The miss at ss_lowpass is new and has no attempt of its own yet.

Eleven of the 32 current runs of this crossing run were killed by the kernel's
out-of-memory killer (each run holds about 1.8 GB, and a CI run was running alongside), so
current has no figure for some extra points at ff_low_hot, ss_lowpass, ff_high_cold,
ff_highpass and ss_cold_vdda_high; doc/crossings.md lists what was measured. Those runs were
not repeated. Every current figure that was measured is under 3.4 uA asleep against 5.
