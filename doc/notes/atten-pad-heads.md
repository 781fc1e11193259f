# Attenuator pads with their contact heads

The kit's res_generic_po card is the body alone: its resistance is rp1 L/(W - 0.056 um) plus
the card's r parameter, and nothing for the contacts. Each poly contact adds rcp1, a global
parameter of the kit's res and cap corner files (145.28 ohm at typical, 213.88 at res high,
61.28 at res low). The first pads left the heads out. The 1 dB section's Rs, 8 um wide with
one row of 23 contacts at each head, would have read 5.5 + 12.6 ohm on silicon. By the same
count the other old pads were 10% (1 dB Rp) to 140% (2 dB Rs) above their design values.

## Contacts per head

The kit's Magic generator (sky130::sky130_fd_pr__res_generic_po_draw) draws one row of
0.17 um licon cuts at 0.34 um pitch across each end of each stripe. Drawn in Magic in batch
mode and counted in the written GDS (licon inside poly), a stripe of width w gets

    N(w) = floor((w + 0.01 um) / 0.34 um)

contacts at each head. This held for every width we drew: 1 contact at w = 0.33, 0.5, 0.65
and 0.66 um, 2 at 0.72, 0.99 and 1.0, 4 at 1.5, 1.67 and 1.68, 5 at 2.0, 8 at 3.0, 11 at 4.0,
12 at 4.1 and 4.11, and 23 at 8.0. With nx stripes and no snake, every stripe has its own two heads, and
its poly runs L + 4.3 um.

Each stripe is one instance in the schematic, written as an xschem vector (RS[4:0] for five
stripes), so that ngspice gets one kit resistor per stripe with its own mismatch draw. Each
stripe carries r = {rcp1/N + rcp1/N}, which follows the res corner. The kit symbol's format
line has no r, so each pad instance overrides format with the same line plus r=@r.

## Head share

For a stripe well above the minimum width the heads cost about 2 x 145 ohm x 0.34 um / w and
the body 48.2 ohm x L / w, so the heads' share of a stripe depends on L alone: about
2.05 / (2.05 + L) with L in um. A low resistor with a small head share is therefore large.
At 5% heads, the 1 dB Rs (5.5 ohm) would need some 14000 um2 of poly, with its capacitance
on the RF line.

What matters to accuracy is not the share itself but how it differs between a section's
series and shunt pads. rcp1 moves by +47% and -58% at the res corners while the bodies move
by +15% and -13%. If Rs and Rp of a section carry the same share, the corner scales the
section's impedance and leaves its step alone. If Rs carries more, the step grows at res high
and shrinks at res low, on top of the error from the driver's output match, which already
goes the same way (see atten-corner-centring.md). Scaling every pad by 4% moved the
worst error by 0.08 dB at ss_cold and 0.11 dB at ff_hot, so this error is large.

A first sizing gave the series and shunt pads of each section about the same share (9% to
31%) and read 0.468 dB at ss_cold and 0.581 dB at ff_hot. Giving the shunt pads a few
points more share than their series pad read 0.381 and 0.349 dB. The final pads also use
narrow shunt stripes with one or two contacts each, which gives the same share with two to
four times the area, for less mismatch: 0.326 and 0.323 dB.

## Mismatch

The kit's generic poly mismatch is 12% / sqrt(W L) with W and L in um, applied to the whole
r_tot of each instance (heads included). The old pads were 7 to 46 um2, so 1.8% to 4.5% each,
and by hand the 8 dB section alone spread its step by about 0.13 dB (one sigma). In the worst
ss_cold sample of the first circuit (0.535 dB), setting the pad mismatch to zero gave 0.401 dB
against 0.399 dB without mismatch. Setting the nfet_01v8 threshold mismatch to zero moved it
by 0.003 dB, and the MIM mismatch by less than 0.001 dB. The switches are wide enough (24 to 520 um at 0.15 um) that their
threshold mismatch of 3.4 mV um is a fraction of a percent of Ron. We therefore kept every
transistor and MIM size and gave the pads area.

## Pads

The pads below have since been resized for less shunt capacitance and for 50 ohm on their
own (atten-centring-50ohm.md), then centred again with the driver as source.
atten-centring-macro.md gives the sizes now drawn.

Values at tt. Each shunt pad is repeated in both arms of its section. C is the estimate of
poly to substrate (0.106 fF/um2, the kit's cap_p2ps figure, area only and heads included),
carried in the schematic as half at each end of the pad.

| Pad | w (um) | L (um) | nx | N a head | body (ohm) | heads (ohm) | heads (%) | area (um2) | mismatch (%) | C (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 8 dB Rs | 4.10 | 20.07 | 5 | 12 | 47.84 | 4.84 | 9.2 | 411 | 0.59 | 53.0 |
| 8 dB Rp | 1.67 | 12.97 | 5 | 4 | 77.47 | 14.53 | 15.8 | 108 | 1.15 | 15.3 |
| 4 dB Rs | 4.10 | 14.91 | 8 | 12 | 22.21 | 3.03 | 12.0 | 489 | 0.54 | 66.8 |
| 4 dB Rp | 0.99 | 11.92 | 4 | 2 | 153.79 | 36.32 | 19.1 | 47 | 1.75 | 6.8 |
| 2 dB Rs | 4.10 | 8.23 | 10 | 12 | 9.81 | 2.42 | 19.8 | 337 | 0.65 | 54.5 |
| 2 dB Rp | 0.65 | 9.02 | 3 | 1 | 243.98 | 96.85 | 28.4 | 18 | 2.86 | 2.8 |
| 1 dB Rs | 4.10 | 4.44 | 14 | 12 | 3.78 | 1.73 | 31.4 | 255 | 0.75 | 53.2 |
| 1 dB Rp | 0.65 | 10.46 | 2 | 1 | 424.39 | 145.28 | 25.5 | 14 | 3.25 | 2.0 |

Body and heads are the whole pad (the stripes in parallel). Every pad's total at tt is the
value that the sections were fitted to (atten-sections.md), so nothing else moved.

The 8 dB Rs has since been redrawn as 8 stripes of 4.10 x 33.94 um (body 50.57 + heads 3.02
ohm, heads 5.6%, 1254 um2, mismatch 0.36%, 66.5 fF a side) for the low-passive crossings;
see atten-series-heads-crossings.md.

## Results

sparam through `signoff sim`, schematic netlists with wire and pad estimates, whole circuit
with the driver as source. Mismatch is 10 fixed-seed samples; the figure is the worst.

| Figure | before | after |
|---|---|---|
| accuracy at tt / ss_cold / ss_hot / ff_hot (dB) | 0.137 / 0.399 / 0.221 / 0.348 | 0.142 / 0.326 / 0.219 / 0.323 |
| accuracy, mismatch at tt / ss_cold (dB) | 0.297 / 0.535 | 0.245 / 0.424 |
| accuracy, mismatch at ss_hot / ff_hot (dB) | not run | 0.306 / 0.339 |
| gain in state 0 at tt / ss_cold / ss_hot / ff_hot (dB) | 4.94 / 5.00 / 5.19 / 2.88 | 4.79 / 4.78 / 4.97 / 2.84 |
| S11 at tt / ss_cold / ss_hot / ff_hot (dB) | -12.4 / -14.4 / -14.6 / -11.5 | -12.4 / -14.8 / -14.7 / -11.6 |
| settling at tt (dB) | 0.001 | 0.002 |

The "before" figures have no heads and so were optimistic. The gain lost 0.15 to 0.22 dB,
mostly to the pads' capacitance. The worst state at ss_cold is still state 15 at 2.5 GHz,
and at ff_hot it is now state 7 at 0.4 GHz (state 15 before).

Part of the corner compensation rides on rcp1, because the shunt pads carry the larger share.
The fixed corners move rcp1 with the body, but the kit also lets rcp1 vary on its own in a
process Monte Carlo run, which no row here exercises. The card also gives the heads the
body's temperature coefficient. The drawn core must carry the same r on each extracted pad,
from the counted contacts, or it will read the heads as missing.
