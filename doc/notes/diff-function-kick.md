# Differential function and the switching kick

## Failure

The first run of dfunc at tt on the balun's schematic read diff_function 0.82 dB against its
0.6 dB row: every settled code was within 0.14 dB, but one carrier period after the edge that
returns B from 1010 to 1111 on EN falling read 0.82 dB above the code-10 gain. The same
period on RFOUT read 0.8 dB below it. The kick is the attenuator's: when the 1 dB and 4 dB
sections switch, their gate drivers inject charge into the RF line for a fraction of a
nanosecond, and at the bench's -20 dBm the one-period envelope sees it as a gain change of
about 10% of the carrier. The single-ended func has the same kick at the same code change
(a one-period dip of 1.3 dB at tt) and reads it downwards only. The clean-clone CI run at
commit f6c25bd read 0.82 dB at tt and 1.59 dB at ff_hot, both at that edge, with every
settled code within 0.27 dB.

## Diagnosis

A short deck (the RF core at code 10, the 1 dB and 4 dB bits set at one instant, against a
core held at code 10, 75 ns at tt, scratch runs outside the repository) shifted the edge over
one carrier period in eight steps of 51 ps and took the highest one-period envelope after it:

| Mode | highest one-period excursion above code 10 (dB), by edge phase |
|---|---|
| differential, OUTP - OUTN | 0.62 to 0.65 over all eight phases |
| single-ended, RFOUT | 0.51, 0.03, 0.29, 0.83 at phases 0, 2, 4, 6 |

The differential output reads the kick at about 0.64 dB whatever its phase, because the
splitter spreads it over more than one period. The single-ended output reads anywhere from
0.03 to 0.83 dB, so the function row's single-ended figure depends on where the bench's
edges fall on the carrier. That is outside the locked row as judged, which the bench meets,
but it is a figure we do not meet at every phase, and it stands in signoff/pending
(function_phase).

## Attempts

Each attempt changed the gate drivers of all four sections in a scratch copy of the extracted
attenuator (build/layout/atten_sim.spice, through `-D atten_netlist=`) and ran the short deck
at tt:

| Attempt | Change | differential (phase 0) | single-ended, worst of four phases |
|---|---|---|---|
| 0 | as drawn: GB pull-down 0.8 um, G pull-up 1.5 um | 0.64 | 0.83 |
| 1 | GB pull-down 0.42 um | 0.56 | 0.42 |
| 2 | G pull-up 0.75 um | 0.68 | 0.89 |
| 3 | both | 0.56 | 0.50 |

A slower GB fall (the bypass switch turning off) halves the single-ended kick, and the G
edge barely matters. None brings the differential reading under 0.5 dB, which the full
transient (level-shifted B edges, the balun's own delay) puts some 0.2 dB higher. The
product is unchanged: the lever left is the series switch's gate charge itself (R_g and the
switch width against the bypass loss), which moves every row of the attenuator and needs its
layout redrawn, so diff_function stands in signoff/pending with its figure.
