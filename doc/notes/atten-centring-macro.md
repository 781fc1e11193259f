# Attenuator centred for the whole macro

The attenuator leans against the driver again. Its pads and MIMs are centred for the whole
macro with the reworked driver as source, while the attenuator alone between 50 ohm ports
keeps a margin on its own row. The attenuator centred in 50 ohm on its own
(atten-centring-50ohm.md) left the whole macro at 0.778 dB at ff_hot, over the 0.6 dB of the
accuracy row.

All figures are from extracted layouts, with the driver and bias as schematics in the whole
macro. "Macro" runs simulate build/layout/atten_sim.spice (the kit's well diodes, rail and
ground resistors), and "alone" runs simulate build/layout/atten_heads.spice between 50 ohm
ports, as signoff/atten.toml does. "Before" is the layout at cdf5a71 and "now" the layout of
this change, each extracted by `make layout`.

## Why the driver matters

The driver's output is about 20 ohm at ff_hot, 26 ohm at tt and 32 to 37 ohm at the ss
corners. With a source reflection Gs, each state k reads an extra error of
20 log |(1 - Gs G0) / (1 - Gs Gk)| dB against the 50 ohm figure, where Gk is the attenuator's
input reflection in state k. In state 0 the input is the chain of bypass switches into the
load, which hardly moves with the res corner. In the attenuating states it is the first set
section's pad (the 8 dB pad whenever bit 3 is set), whose impedance scales with the res corner. So with low passives every set bit attenuates
less in the macro than between 50 ohm ports, and with high passives more.

Before this change, state 15 read -0.78 dB at ff_hot in the macro. The same netlist between
50 ohm ports read -0.44 dB there (scratch ngspice run on the signoff deck's circuit), so the
driver took about 0.34 dB and the attenuator's own low-passive error the rest.

The lever is the head share of the pads. rcp1 moves by -58% and +47% at the res corners
while the bodies move by -13% and +15%. A shunt pad with more of its value in heads drops
faster at res low than its series pad, so the section attenuates more there, which is where
the driver takes attenuation back. Between 50 ohm ports the attenuator then over-attenuates
at low passives, and its own row (atten_accuracy) sets how far we can lean.

## What the pads cannot fix

Temperature moves every state in the same direction in the macro and between 50 ohm ports
alike. On the whole macro's netlist between 50 ohm ports, at ff with typical passives and
1.62 V, state 15 read +0.39 to +0.60 dB at -40 C, -0.03 to +0.19 dB at 27 C and -0.37 to
-0.15 dB at 85 C, and the state-0 loss 1.28, 1.44 and 1.58 dB (scratch runs, layout at
cdf5a71). This is the switches' Ron. A cold, fast switch lowers the reference loss and the
shunt arms' resistance together, and both read as more attenuation. Heads and bodies share
the card's temperature coefficient, so no choice of pads cancels it.

This spread sets the floor at the crossings. ff_high_cold (1.98 V, -40 C) and
ff_hot_vdda_low (1.62 V, 85 C, low passives) sit about 1.15 dB apart in state 15, so the best
centring leaves each near 0.57 dB. In scratch runs on the fitted pads, shunt stacks 1.5 times
wider narrowed that span to 0.92 dB and twice as wide to 0.80 dB, at a cost of 0.3 and
0.6 dB of S22 at ss_cold. A bypass 1.3 times wider changed it by 0.02 dB. The switches were
left as they are here.

## Fit

We copied signoff's own decks (run.sp, cells.spice and its .spiceinit) out of
build/signoff, edited pad lengths, stripe counts and MIM sides in copies of the two extracted
netlists, regenerated each stripe's body capacitance as scripts/extracted.tcl does, and ran
ngspice on them. The scratch decks reproduced `signoff sim` to the last printed digit. The
fit minimised the worst error, each case over its own aim, over all 16 states at 22
frequencies in these cases:

- the macro at the four corners (aim 0.45 dB) and at ss_lowpass, ff_high_cold, ff_highpass,
  ff_low_hot and ff_hot_vdda_low (aim 0.58 dB, since the temperature spread rules out 0.55),
- the same nine with 100 fF more at the attenuator's input,
- the attenuator alone on the heads netlist at the four corners (aim 0.5 dB),

with S22 at RFOUT held towards -10.3 dB, and -10 dB with the extra 100 fF.

A first fit with the contact counts free and the pad capacitance held, without the 100 fF
cases, reached 0.56 dB at the crossings and 0.51 dB alone. It wanted the 8 dB series pad at
10% heads, which takes 2.4 times its poly area and its capacitance on the RF line. The drawn fit keeps the series stripes and gives the 8 dB and 4 dB shunt pads more head
share with fewer or narrower stripes. The lengths and MIM sides were then fitted on that
structure and drawn. A refit on the drawn extraction gained 0.006 of the weighted worst case
and was not taken.

## Changes

| Pad | Before | Now |
|---|---|---|
| 8 dB Rs | 3 x 4.10 x 11.30 um, 52.97 ohm, heads 15% | 3 x 4.10 x 11.44 um, 53.52 ohm, heads 15% |
| 8 dB Rp | 4 x 1.67 x 9.71 um, 90.7 ohm, heads 20% | 3 x 1.67 x 6.85 um, 92.4 ohm, heads 26% |
| 2 dB Rs | 5 x 4.10 x 3.29 um, 12.69 ohm, heads 38% | 5 x 4.10 x 3.78 um, 13.85 ohm, heads 35% |
| 2 dB Rp | 2 x 0.65 x 5.26 um, 358.7 ohm, heads 41% | 2 x 0.65 x 5.36 um, 362.7 ohm, heads 40% |
| 1 dB Rs | 5 x 7.30 x 1.80 um, 5.16 ohm, heads 54% | 5 x 7.30 x 2.19 um, 5.68 ohm, heads 49% |
| 1 dB Rp | 2 x 0.65 x 7.81 um, 462.2 ohm, heads 31% | 2 x 0.65 x 7.63 um, 454.8 ohm, heads 32% |
| 4 dB Rs | 4 x 4.10 x 6.38 um, 25.06 ohm, heads 24% | 4 x 4.10 x 6.91 um, 26.64 ohm, heads 23% |
| 4 dB Rp | 3 x 0.99 x 7.67 um (2 contacts a head), 180.4 ohm, heads 27% | 4 x 0.65 x 5.85 um (1 contact a head), 191.3 ohm, heads 38% |

Values are at tt with the heads, stack Ron not included. The MIM sides are now 5.50, 5.71,
3.80 and 2.71 um for the 8, 2, 1 and 4 dB sections (8.25, 4.68, 3.55 and 2.61 um before).
The smaller 8 dB MIM cuts the output capacitance in the states with only the 8 dB section
set, which set S22 at ss_hot. The series pads rose in value by 1% to 10%, and the block is
138,110 um2 by signoff's area figure (137,790 um2 before). The 8 dB MIM went back up to 8.5 um
once the driver's wiring resistance reached the whole macro (driver-wiring-resistance.md).

## Failure: rpm.1a in the 8 dB section

The first drawing of these pads failed KLayout's DRC with one rpm.1a error (rpm narrower than
1.27 um) in the 8 dB section. The shorter 8 dB shunt pad moved the upper arm's switches down,
and the R_g column of the first arm switch then overlapped the bypass R_dn column beside it
by only 0.56 um of height. Magic merges the implant of neighbouring res_high_po columns across
the 1.6 um pitch, and the merged shape had a 0.56 um neck. layout/atten.tcl now checks each
column against the one before it and, where they would share between 0 and 1.3 um of height,
hangs the later resistor lower on a metal1 strap from its pin. Here that moved one resistor
down by 0.74 um and nothing else. DRC and LVS then passed.

A second trap was in the scratch decks. Run without signoff's .spiceinit, which sets
`ngbehavior=hsa`, the whole-macro deck read S11 0.45 dB better and the gain 0.68 dB higher
at ss_cold. Every scratch run used that .spiceinit.

## Results

Whole macro, `signoff sim signoff/ovastep.toml sparam --corner tt,ss_cold,ss_hot,ff_hot
--samples 10 -j 2`, before and after `make layout`. Figures are tt / ss_cold / ss_hot /
ff_hot.

| Figure | Before | Now |
|---|---|---|
| accuracy (dB, at most 0.6) | 0.293 / 0.215 / 0.304 / 0.778 | 0.242 / 0.368 / 0.367 / 0.388 |
| accuracy_mismatch, 10 samples (dB, at most 0.6) | 0.189-0.339 / 0.186-0.310 / 0.215-0.356 / 0.675-0.832 | 0.220-0.317 / 0.292-0.454 / 0.354-0.444 / 0.317-0.494 |
| output_match, S22 (dB, at most -10) | -11.59 / -10.50 / -9.96 / -10.20 | -11.68 / -10.83 / -10.28 / -10.24 |
| input_match, S11 (dB, at most -8) | -9.78 / -9.51 / -9.74 / -9.38 | -9.62 / -9.42 / -9.64 / -9.24 |
| gain in state 0 (dB, at least 0) | 6.54 / 6.10 / 6.08 / 6.00 | 6.54 / 6.11 / 6.09 / 5.99 |

The ranges are the least and worst of the ten samples at each corner. At ff_hot state 15 now
reads -0.39 to -0.33 dB over the band, where it read -0.78 to -0.72 dB.

Crossings, `signoff sim crossings/crossings.toml sparam --samples 0`:

| Corner | Before | Now |
|---|---|---|
| ss_lowpass | 0.882 | 0.528 |
| ff_high_cold | 0.425 | 0.586 |
| ff_highpass | 0.393 | 0.592 |
| ff_low_hot | 0.422 | 0.316 |
| ff_hot_vdda_low | 0.948 | 0.564 |
| ss_cold_vdda_low | not run | 0.368 |
| ss_cold_vdda_high | not run | 0.498 |
| ff_hot_vdda_high | not run | 0.388 |

Every crossing is under 0.6 dB. ff_high_cold, ff_highpass and ff_hot_vdda_low miss the
0.55 dB that we aimed at, for the reason given above.

Attenuator alone. Before is `signoff sim signoff/atten.toml attsp`, with settling from
atten-centring-50ohm.md (the same attenuator). Now is `signoff run signoff/atten.toml -j 2`,
which gave SIGNOFF PASS in 57 s (zero DRC errors, LVS match, both rows met at every corner,
both faults caught).

| Figure, tt / ss_cold / ss_hot / ff_hot | Before | Now |
|---|---|---|
| atten_accuracy (dB, at most 0.6) | 0.298 / 0.438 / 0.124 / 0.159 | 0.450 / 0.483 / 0.269 / 0.507 |
| state-0 loss (dB) | 1.16 / 1.16 / 1.37 / 1.19 | 1.15 / 1.15 / 1.36 / 1.19 |
| S11 (dB) | -12.81 / -12.72 / -12.11 / -12.92 | -12.99 / -12.53 / -11.84 / -13.10 |
| S22 (dB) | -12.31 / -11.48 / -10.92 / -12.98 | -13.04 / -12.20 / -11.43 / -13.13 |
| atten_settling (dB, at most 0.2) | 0.0009 / 0.0015 / 0.0004 / 0.0004 | 0.0009 / 0.0015 / 0.0004 / 0.0004 |

atten_accuracy at ff_hot is 0.507 dB, just over the 0.5 dB we aimed at. It is the price of the
lean, which is largest at low passives.

On the whole macro after this change, `signoff sim signoff/ovastep.toml settle model
--corner tt,ff_hot --samples 0` gave settling 0.0007 and 0.0003 dB and model 0.0179 and
0.0211 dB, and `signoff sim signoff/ovastep.toml compress --corner ss_cold --samples 0`
gave op1db -0.709 dBm. These were not run before the change. The stab, func, wake and
current benches were not rerun.

## With the drawn driver

The drawn driver will add up to about 100 fF on its output, at the attenuator's input. We
added 100 fF from IN to VSS in copies of the extracted netlist (scratch runs on the sparam
deck's circuit, same corners).

| Figure, tt / ss_cold / ss_hot / ff_hot | Before, +100 fF | Now, +100 fF |
|---|---|---|
| accuracy (dB) | 0.319 / 0.215 / 0.325 / 0.799 | 0.270 / 0.368 / 0.391 / 0.410 |
| S22 (dB) | -11.11 / -10.17 / -9.90 / -10.15 | -11.19 / -10.26 / -10.21 / -10.19 |
| S11 (dB) | -10.10 / -9.71 / -9.90 / -9.67 | -9.95 / -9.65 / -9.90 / -9.53 |

The extra capacitance adds at most 0.034 dB of state error at any corner, before and after.
At the crossings it read 0.562, 0.581, 0.592, 0.342 and 0.590 dB (ss_lowpass, ff_high_cold,
ff_highpass, ff_low_hot, ff_hot_vdda_low), so ff_hot_vdda_low moves from 0.564 to 0.590 dB
and stays under 0.6. Ten mismatch samples with the extra 100 fF read 0.198-0.331,
0.322-0.484, 0.296-0.443 and 0.303-0.442 dB at the four corners. These scratch netlists
list the stripes in another order than the extraction, so each sample draws its mismatch
differently from signoff's sample of the same seed. S22 keeps at least 0.19 dB of margin on
output_match with the extra capacitance.
