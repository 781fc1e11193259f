# Accuracy at the low-passive crossings: the 8 dB series pad's heads

## Failure

With the resized driver (driver-headroom-crossings.md), `make crossings` read accuracy 0.6015
dB at ss_lowpass (ss, 1.62 V, -40 C, low passives) and 0.621 dB at ff_hot_vdda_low, against at
most 0.6, and function 0.615 dB at ff_hot_vdda_low. The locked corners passed, ff_hot at
0.507 dB.

## Cause

The signed error of each state (attenuation minus code, relative to state 0) splits the
corners by their passives, not by their transistors. With low passives every set bit
attenuates too little: state 15 by 0.60 dB at ss_lowpass, 0.51 at ff_hot and 0.62 at
ff_hot_vdda_low, all at 2.5 GHz. With high passives every set bit attenuates too much:
+0.575 dB at ff_highpass, +0.34 at ss_cold_vdda_high. Typical passives give 0.13 to 0.22 dB.
The 8 dB section carries about half of it at every corner.

Two things add up:

- The driver is a low-impedance source. An sp run of the driver and bias schematics into a
  50 ohm port gives an output resistance of 14.5 to 16 ohm at ff_hot, 20 to 22.5 at tt and 29 to
  32 at ss_cold (|S22| 0.59, 0.46 and 0.30 at 0.4 GHz). The gain into the attenuator then
  follows its input resistance Zin as 8.686 (1/(Zin + 50) - 1/(Zin + Zd)) dB per ohm, about
  -0.05 dB/ohm at ff_hot and -0.02 at ss_cold.
- The attenuator's input is the 8 dB section's pad whenever bit 3 is set, and that pad's
  impedance scales with the res corner. Between 50 ohm ports, state 15 reads 38.6 ohm at
  ss_lowpass, 48 at tt and 59 at ff_highpass (0.4 GHz); state 0, through the series switches,
  reads 54 to 56 ohm at all three.

A pi pad whose resistors all scale together keeps its attenuation between 50 ohm ports
within 0.04 dB at the res corners (ideal pads, computed), so the driver's side alone turns the
scaling into error. The series pad's heads made it worse: rcp1 moves by -58% and +47% where
the body moves by -13% and +15%, and the 8 dB Rs carried 9% heads.

## Attempts

Each variant was a copy of build/layout/atten_sim.spice with the 8 dB pads changed at the same
value at tt (body length and head r of each stripe), run with ngspice on the sparam deck's
circuit at each corner with a control block that prints each state's signed error (the
decks were working copies, not committed). "Alone" is the attenuator between 50 ohm ports
on the same netlist at ff_hot. Worst state error in dB, 0.4 to 2.5 GHz:

| Variant | tt | ss_cold | ss_hot | ff_hot | ss_lowpass | ff_highpass | ff_hot_vdda_low | ss_cold_vdda_high | ff_high_cold | alone, ff_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| as drawn before | 0.133 | 0.188 | 0.144 | 0.507 | 0.601 | 0.575 | 0.621 | 0.367 | 0.405 | 0.341 |
| 1. Rp heads twice the share | 0.134 | 0.167 | 0.144 | 0.373 | 0.372 | 0.484 | 0.420 | 0.280 | 0.399 | 0.645 |
| 2. Rs 3% higher | 0.156 | 0.307 | 0.230 | 0.373 | 0.480 | 0.696 | 0.487 | 0.482 | 0.531 | 0.455 |
| 3. Rp 3% lower | 0.108 | 0.265 | 0.174 | 0.437 | 0.521 | 0.635 | 0.550 | 0.440 | 0.479 | 0.448 |
| 4. Rs heads 0.3 of their share | 0.134 | 0.167 | 0.144 | 0.373 | 0.469 | 0.501 | 0.477 | 0.300 | 0.403 | 0.464 |
| 5. Rs heads 0.625 of their share, with the longer pad's poly capacitance (+35 fF a side) | 0.138 | 0.163 | 0.143 | 0.432 | 0.540 | 0.554 | 0.547 | 0.335 | 0.411 | 0.406 |
| drawn as 5, extracted | 0.145 | 0.163 | 0.140 | 0.441 | 0.543 | 0.525 | 0.556 | 0.326 | 0.397 | 0.404 |

1 narrows the spread most, but makes the shunt arms scale faster than the series pad, so the
attenuator alone over-attenuates at low passives (0.645 dB, against the 0.6 of
atten_accuracy). 2 and 3 only shift the spread: one end misses as the other heals. 4 would
need a pad some 12 times larger, with its capacitance on the RF rails. 5 is what fits: the
series pad with fewer heads for its value, so that it scales like its body, and the shunt
arms as they were.

## Fix

The 8 dB Rs is now 8 stripes of 4.10 x 33.94 um, 12 contacts a head (body 50.57 + heads 3.02
ohm, heads 5.6% of the pad, against 5 stripes of 4.10 x 20.45 um and 9%). Its area grows from
about 500 to 1254 um2 with the heads, its estimate of poly capacitance from 26.5 to 66.5 fF a
side, and its mismatch falls from 0.59% to 0.36%. The section grew 12.9 um wider. The
heads now sit beyond the RF rail, so layout/atten.tcl draws each head plate over the whole
rail: the first drawing left the plate short of the via2 array and LVS found the pad
unconnected (port IN lacking a res_generic_po end).

On the extracted attenuator, `signoff sim` gives accuracy_mismatch 0.2015 dB at tt and 0.214
at ss_cold (10 samples each; 0.233 at ss_cold before), op1db -1.552 dBm at ss_cold (-1.528
before), settling 0.0008 dB and model 0.0182 dB at tt, and on the attenuator alone
(signoff/atten.toml) atten_accuracy 0.437, 0.401, 0.190 and 0.5475 dB at tt, ss_cold, ss_hot
and ff_hot (0.479 at ff_hot before) and atten_settling 0.0012 dB at tt. The atten_accuracy
margin at ff_hot is the cost: 0.05 dB. The lasting fix remains a driver whose output is
nearer 50 ohm (atten-wiring.md).
