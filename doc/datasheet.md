# ovastep datasheet

ovastep is a transmit driver with a 4-bit digital step attenuator for the radio of a
multi-band microcontroller, a hard macro in SKY130. The driver is an inductorless
complementary current-reuse shunt-feedback stage, matched to 50 ohm from 0.4 to 2.5 GHz,
biased by a constant-gm cell. The attenuator that follows has four switched pi sections of
8, 2, 1 and 4 dB from input to output, so it covers 0 to 15 dB in 1 dB steps. A sequencer on
the radio's 32 MHz clock wakes the macro in a fixed number of cycles and applies codes in an
order that never raises the settled gain. The gate drivers' switching kick of about one
carrier period as bits set, up to 0.83 dB on RFOUT at tt (a short deck on the extracted
attenuator, doc/notes/diff-function-kick.md), is listed as unmet in signoff/pending
(function_phase). Between packets the macro sleeps at a few microamps.

Every attenuator switch is an nfet_01v8 in its own isolated p-well inside deep n-well, with
its gate, body and deep n-well tied off through res_high_po resistors. The junctions then
ride with the RF swing instead of clamping it, and a +22 dBm tone passes the attenuator
without 1 dB of compression.

```
             Cin 25 pF               Cc 25 pF
  RFIN ──||──┬─[ driver ]─┬──||──┬─[ 8 dB ]─[ 2 dB ]─[ 1 dB ]─[ 4 dB ]─┬──┬── RFOUT (0 V DC)
             └──── RF ────┘      │  body-floated nfet_01v8 in deep n-well │  │
                  ▲ IBIAS        Rbl                                   Rbl [ balun ]── OUTP
   [ bias: constant-gm, start-up, power-down ]──IBAL──────────────────────▶[       ]── OUTN
                  ▲ BIAS_EN                     [ gatedrv x4 ] ▲ B[3:0]        ▲ BAL_EN
                  └───[ level shifters, VDDD to VDDA ]─────────┴───────────────┘
  EN, RST_N, D[3:0], DIFF, CLK ──[ ovastep_seq on VDDD, sky130_fd_sc_hd ]──┘
```

The macro has two output modes. In single-ended mode the balun sleeps and RFOUT drives a 50
ohm load. In differential mode, chosen by DIFF at wake, RFOUT is left open: the balun
terminates the attenuator with its own resistor through a body-floated switch, and a
splitter fed through a small capacitor drives OUTP and OUTN into a balanced on-chip PA.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| RFIN | input | 50 ohm | AC coupled inside the driver |
| RFOUT | output | 50 ohm, rests at 0 V | single-ended mode; left open in differential mode; a load with its own DC level must be AC coupled |
| EN | input | CMOS, VDDD | launched on a rising edge of CLK, high is awake |
| CLK | input | CMOS, VDDD, 32 MHz | may run in sleep; after the edge that drops EN it must give two more rising edges |
| RST_N | input | CMOS, VDDD | asserted asynchronously, released synchronously, two or more CLK edges before EN |
| D3..D0 | input | CMOS, VDDD | attenuation code in dB, launched on CLK, D3 is the 8 dB bit |
| DIFF | input | CMOS, VDDD | output mode, launched on CLK like EN and taken at the first rising edge after EN; high is differential |
| OUTP, OUTN | output | balanced, DC level of the balun's own | differential mode; into the PA's input, 0.3 pF from each to VSS; the PA couples its own input |
| VDDA | supply | 1.62 to 1.98 V | driver, bias, level shifters' output stage, gate drivers, deep n-wells |
| VDDD | supply | 1.62 to 1.98 V | sequencer; either supply may be the higher; VDDD must be up whenever VDDA is (first, or with it), because with VDDD down the level shifters drive BIAS_EN, BAL_EN and B high and the macro wakes |
| VSS | ground | | substrate |

## Operating conditions

| Parameter | Range |
|---|---|
| VDDA, VDDD | 1.62 to 1.98 V each; either supply may be the higher; VDDD must be up whenever VDDA is (first, or with it), because with VDDD down the level shifters drive BIAS_EN, BAL_EN and B high and the macro wakes |
| Junction temperature | -40 to 85 C |
| RF frequency | 0.4 to 2.5 GHz |
| Source and load | 50 ohm |
| CLK | 32 MHz |

Accuracy misses the specification's 0.6 dB at ff, 1.98 V, -40 C (0.630 dB single-ended in
the crossings run, `make crossings` at commit 2b020f3 on the extracted attenuator, driver
and bias, doc/crossings.md), and the differential mode's accuracy misses there as well; the
project's differential benches have not been run at the crossings.

The macro is signed off at four corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and
ss_hot (ss, 1.62 V, 85 C) with high resistors and capacitors, and ff_hot (ff, 1.98 V, 85 C)
with low ones. VDDD equals VDDA there, and the sleep current is also judged with VDDD at
1.62 and 1.98 V at 85 C.

## Sleep and wake-up

| Event | What happens | Timing |
|---|---|---|
| EN rises | BIAS_EN rises with it, the bias starts, B stays 1111 (15 dB) | bias within 2% in 22.8 ns at tt, 25.7 ns at ss_cold (CI run) |
| first rising CLK edge after EN | DIFF is taken; in differential mode BAL_EN rises and the balun starts | 0 to 31 ns after EN |
| fifth rising CLK edge after EN | B takes D | 125 to 156 ns after EN, depending on its phase |
| 250 ns after EN | gain within 0.5 dB of its final value | |
| D changes while awake | bits that D adds are set at one edge, the others cleared at the next | one or two CLK periods |
| EN falls | the next edge sets B to 1111, the one after drops BIAS_EN and BAL_EN | two CLK edges |
| DIFF changes while awake | nothing until the next wake | |
| idle, or RST_N held low | only the clock gate sees CLK | CLK may then stop |

An example: at code 8 the radio asks for 7. The next edge sets B to 1111 (15 dB) and the one
after clears bit 3 (7 dB), so the settled gain passes 8, 15 and 7 dB and the code order never
raises it above the gain at 8 dB. The edge to 1111 sets the 4, 2 and 1 dB bits, and the gate
drivers' switching kick of about one carrier period as bits set is the unmet figure named in
the introduction. An EN within two edges of the release of RST_N waits up to two more edges
for the reset synchroniser.

## Electrical characteristics

Every figure below is from one clean-clone CI run (`.ci/run`, `make test`, 2026-12-24, commit
f6c25bd), which ran `signoff run` on signoff/ovastep.toml, signoff/atten.toml,
signoff/driver.toml and signoff/bias.toml. The three blocks gave SIGNOFF PASS and the whole
macro SIGNOFF FAIL: its spec failures are the project's own rows output_match and
diff_function (signoff/pending), and one planted fault ended in a simulator error rather than
a failed row (README.md). The table was written by scripts/corner_table.tcl from that run's
values.csv files, the worst value of each row at each corner over its mismatch samples and
extra points. The whole macro simulates the attenuator, driver and bias from their drawn
layouts (extractions as in README.md), the balun on its schematic, and the sequencer as its
routed netlist; model and diff_model compare the real-number model with that circuit;
logic_bench and logic_reset run the RTL in Icarus; the flow rows come from OpenROAD; the
atten_ rows, driver_gain and bias_startup judge each drawn block alone. Supply current is
stated at tt with DIFF high (the differential mode, 14.78 mA; the single-ended mode draws
10.25 mA), the power-down rows at 85 C, and atten_p1db is a lower bound. The rows from
diff_accuracy to mode_change judge the differential mode at OUTP - OUTN, each output into
0.3 pF, with RFOUT open; dfunc's rows run at tt and ff_hot in CI and at every corner in
`make diff-corners` (doc/diff-corners.md).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| accuracy | at most 0.6 dB | 0.2875 | 0.3446 | 0.3131 | 0.4207 |
| accuracy_mismatch | at most 0.6 dB | 0.412 | 0.3991 | 0.4292 | 0.5543 |
| gain | at least 0 dB | 4.865 | 4.154 | 4.143 | 4.682 |
| input_match | at most -8 dB | -9.924 | -8.929 | -8.954 | -9.913 |
| op1db | at least -2 dBm | 2.128 | -1.626 | 0.823 | 3.21 |
| settling | at most 0.2 dB | 0.0013 | 0.0037 | 0.0024 | 0.0026 |
| wake | at most 0.5 dB | 0.0395 | 0.0421 | 0.0487 | 0.0561 |
| supply_current | at most 17 mA | 14.78 |  |  |  |
| powerdown_current | at most 5 uA | 1.186 | 1.084 | 1.084 | 2.958 |
| function_tt | at most 0.6 dB | 0.213 |  |  |  |
| function | at most 0.6 dB | 0.213 | 0.2026 | 0.22 | 0.4232 |
| stability | at least 45 deg | 130.7 | 125.3 | 126.5 | 131.9 |
| startup | at most 150 ns | 25.51 | 29.1 | 31.4 | 21.36 |
| model | at most 0.2 dB | 0.0178 | 0.0159 | 0.0145 | 0.0212 |
| logic_bench | at most 0  | 0 |  |  |  |
| logic_reset | at most 0  | 0 |  |  |  |
| flow_violations | at most 0  | 0 |  |  |  |
| flow_setup | at least 0 ns | 15.34 |  |  |  |
| flow_hold | at least 0 ns | 0.1022 |  |  |  |
| powerdown_clock_stopped | at most 5 uA | 0.6766 | 0.5818 | 0.5818 | 2.422 |
| wake_late | at most 0.5 dB | 0.0276 | 0.0424 | 0.0416 | 0.0365 |
| driver_headroom | at least 0.1 V | 0.1769 | 0.2234 | 0.1163 | 0.124 |
| powerdown_reset_held | at most 5 uA | 0.69 | 0.5231 | 0.5231 | 2.548 |
| output_match | at most -10 dB | -9.281 | -8.218 | -8.537 | -9.977 |
| diff_accuracy | at most 0.6 dB | 0.3021 | 0.3717 | 0.405 | 0.2271 |
| diff_accuracy_mismatch | at most 0.6 dB | 0.3533 | 0.4223 | 0.5139 | 0.3565 |
| diff_gain | at least 0 dB | 17.55 | 14.86 | 15.11 | 16.76 |
| diff_amplitude | at most 0.5 dB | 0.1049 | 0.1045 | 0.1299 | 0.1787 |
| diff_amplitude_mismatch | at most 0.5 dB | 0.2387 | 0.2348 | 0.2504 | 0.2997 |
| diff_phase | at most 5 deg | 0.8551 | 1.077 | 0.8445 | 1.117 |
| diff_phase_mismatch | at most 5 deg | 1.53 | 1.812 | 1.478 | 1.712 |
| diff_input_match | at most -8 dB | -9.874 | -8.829 | -9.098 | -9.88 |
| balun_sleep_load | at most 100 fF | 85.08 | 91.51 | 93.82 | 78.66 |
| diff_op1db | at least 0.5 V | 0.8763 | 0.5307 | 0.6019 | 0.876 |
| diff_supply_current | at most 17 mA | 14.78 |  |  |  |
| diff_function | at most 0.6 dB | 0.82 |  |  | 1.593 |
| diff_wake | at most 0.5 dB | 0.1521 |  |  | 0.1187 |
| diff_model | at most 0.2 dB | 0.0179 | 0.0159 | 0.0144 | 0.0218 |
| mode_change | at most 0.5 dB | 0.0703 |  |  | 0.0429 |
| startup_mismatch | at most 150 ns |  | 31.62 |  | 22.76 |
| atten_p1db | at least 12 dBm | 22 | 22 | 22 | 22 |
| atten_accuracy | at most 0.6 dB | 0.4492 | 0.4781 | 0.2627 | 0.5143 |
| atten_settling | at most 0.2 dB | 0.0011 | 0.0019 | 0.0011 | 0.0004 |
| driver_gain | at least 3.5 dB | 6.833 | 6.412 | 6.61 | 6.494 |
| bias_startup | at most 150 ns | 25.45 | 29.27 | 31.37 | 21.4 |

## Curves

The plots come from `make plots`, which runs the benches through `signoff sim` on the same
netlists as the whole macro's rows above: the attenuator, driver and bias from their drawn
layouts. plots/curves.tcl turns the runs into tables and plots/curves.gp draws them.

![S21 of all states](plots/s21_states.png)

![State error at the corners](plots/state_error.png)

![S11 and S22](plots/match.png)

![Compression in state 0](plots/compression.png)

![Settling after the 8 dB bit](plots/settle.png)

![Wake-up](plots/wake.png)

The plot of OUTP and OUTN over the band (plots/curves_diff.sp, diff.png) is drawn by
`make plots`, which has not been run since the balun was added; the curves above are from
the run before it, without the sleeping balun on RFOUT.

## Layout

The attenuator with its gate drivers is drawn by layout/atten.tcl in Magic, 367.9 by 375.3 um
(0.138 mm2). Its four sections sit side by side from IN on the left to OUT on the right, each
with its series switch on the RF rail, its shunt arms mirrored above and below, its gate,
body and well resistors in columns and its gate driver beside them. VSS and VDDA run on
metal5 trunks along the top and bottom edges.

![Attenuator layout](plots/layout.png)

The driver is drawn by layout/driver.tcl, 313.5 by 108.2 um: the input and output coupling
banks of stacked MIM pairs at the two ends, the header, MP, its replica and MN in rows in the
middle over the decoupling bank.

![Driver layout](plots/driver_layout.png)

The bias is drawn by layout/bias.tcl, 32.8 by 25.1 um, the constant-gm pair and its output
copy on one centroid.

![Bias layout](plots/bias_layout.png)

The sequencer is placed and routed by the stock OpenROAD flow as a block of its own; the macro
is not assembled yet. The plots above were drawn by `make plots` (plots/curves.tcl and
plots/curves.gp over `signoff sim` runs at tt and the corners; the layouts by plots/layout.py
in KLayout) on 2026-12-24 on the tree of commit e54bfc5.
