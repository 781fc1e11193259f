# ovastep datasheet

ovastep is a transmit driver with a 4-bit digital step attenuator for the radio of a
multi-band microcontroller, a hard macro in SKY130. The driver is an inductorless
complementary current-reuse shunt-feedback stage, matched to 50 ohm from 0.4 to 2.5 GHz,
biased by a constant-gm cell. The attenuator that follows has four switched pi sections of
8, 2, 1 and 4 dB from input to output, so it covers 0 to 15 dB in 1 dB steps. A sequencer on
the radio's 32 MHz clock wakes the macro in a fixed number of cycles and applies codes so
that the gain never overshoots. Between packets the macro sleeps at a few microamps.

Every attenuator switch is an nfet_01v8 in its own isolated p-well inside deep n-well, with
its gate, body and deep n-well tied off through res_high_po resistors. The junctions then
ride with the RF swing instead of clamping it, and a +22 dBm tone passes the attenuator
without 1 dB of compression.

```
             Cin 25 pF               Cc 25 pF
  RFIN ──||──┬─[ driver ]─┬──||──┬─[ 8 dB ]─[ 2 dB ]─[ 1 dB ]─[ 4 dB ]─┬── RFOUT (0 V DC)
             └──── RF ────┘      │  body-floated nfet_01v8 in deep n-well │
                  ▲ IBIAS        Rbl                                   Rbl
   [ bias: constant-gm, start-up, power-down ]              [ gatedrv x4 ] ▲ B[3:0]
                  ▲ BIAS_EN                                        │
                  └───[ level shifters, VDDD to VDDA ]─────────────┘
  EN, RST_N, D[3:0], CLK ──[ ovastep_seq on VDDD, sky130_fd_sc_hd ]──┘
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| RFIN | input | 50 ohm | AC coupled inside the driver |
| RFOUT | output | 50 ohm, rests at 0 V | a load with its own DC level must be AC coupled |
| EN | input | CMOS, VDDD | launched on a rising edge of CLK, high is awake |
| CLK | input | CMOS, VDDD, 32 MHz | may run in sleep; after the edge that drops EN it must give two more rising edges |
| RST_N | input | CMOS, VDDD | asserted asynchronously, released synchronously, two or more CLK edges before EN |
| D3..D0 | input | CMOS, VDDD | attenuation code in dB, launched on CLK, D3 is the 8 dB bit |
| VDDA | supply | 1.62 to 1.98 V | driver, bias, level shifters' output stage, gate drivers, deep n-wells |
| VDDD | supply | 1.62 to 1.98 V | sequencer; may sit above or below VDDA |
| VSS | ground | | substrate |

## Operating conditions

| Parameter | Range |
|---|---|
| VDDA, VDDD | 1.62 to 1.98 V each, in either order |
| Junction temperature | -40 to 85 C |
| RF frequency | 0.4 to 2.5 GHz |
| Source and load | 50 ohm |
| CLK | 32 MHz |

The macro is signed off at four corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and
ss_hot (ss, 1.62 V, 85 C) with high resistors and capacitors, and ff_hot (ff, 1.98 V, 85 C)
with low ones. VDDD equals VDDA there, and the sleep current is also judged with VDDD at
1.62 and 1.98 V at 85 C.

## Sleep and wake-up

| Event | What happens | Timing |
|---|---|---|
| EN rises | BIAS_EN rises with it, the bias starts, B stays 1111 (15 dB) | bias within 2% in 41.8 ns at tt, 69.1 ns at ss_cold (CI run) |
| fifth rising CLK edge after EN | B takes D | 125 to 156 ns after EN, depending on its phase |
| 250 ns after EN | gain within 0.5 dB of its final value | |
| D changes while awake | bits that D adds are set at one edge, the others cleared at the next | one or two CLK periods |
| EN falls | the next edge sets B to 1111, the one after drops BIAS_EN | two CLK edges |
| idle, or RST_N held low | only the clock gate sees CLK | CLK may then stop |

An example: at code 8 the radio asks for 7. The next edge sets B to 1111 (15 dB) and the one
after clears bit 3 (7 dB), so the gain passes 8, 15 and 7 dB and never rises above the
gain at 8 dB. An EN within two edges of the release of RST_N waits up to two more edges for
the reset synchroniser.

## Electrical characteristics

Every figure below is from one clean-clone CI run (`.ci/run`, `make test`, 2026-12-23, commit f4c0d6b), which
ran `signoff run` on signoff/ovastep.toml and signoff/atten.toml; both gave SIGNOFF PASS. The table
was written by scripts/corner_table.tcl from that run's values.csv files, the worst value of
each row at each corner over its mismatch samples and extra points. Sources: the rows from
accuracy to driver_headroom simulate the whole macro with the attenuator as its extraction
(pad heads, well diodes, wiring resistance), the driver and bias as schematics and the
sequencer as its routed netlist; model compares the real-number model with that circuit;
logic_bench and logic_reset run the RTL in Icarus; the flow rows come from OpenROAD on the
routed sequencer; the atten_ rows simulate the extracted attenuator alone between 50 ohm
ports. Supply current is stated at tt only, the power-down rows at 85 C, and atten_p1db is
a lower bound (no 1 dB compression up to the bench's top step of +22 dBm).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| accuracy | at most 0.6 dB | 0.1454 | 0.1633 | 0.1396 | 0.441 |
| accuracy_mismatch | at most 0.6 dB | 0.2015 | 0.2145 |  |  |
| gain | at least 0 dB | 4.85 | 4.646 | 5.085 | 3.121 |
| input_match | at most -8 dB | -10.68 | -11.42 | -11.74 | -9.959 |
| op1db | at least -2 dBm | 2.762 | -1.552 | 1.132 | 4.734 |
| settling | at most 0.2 dB | 0.0008 | 0.0016 | 0.001 | 0.0004 |
| wake | at most 0.5 dB | 0.0275 | 0.0047 | 0.0119 | 0.0244 |
| supply_current | at most 17 mA | 11.23 |  |  |  |
| powerdown_current | at most 5 uA | 1.171 | 1.02 | 1.02 | 3.247 |
| function_tt | at most 0.6 dB | 0.1099 |  |  |  |
| function | at most 0.6 dB | 0.1099 | 0.4179 | 0.1372 | 0.4193 |
| stability | at least 45 deg | 143.2 | 135.4 | 141.1 | 141.5 |
| startup | at most 150 ns | 41.82 | 69.13 | 55.3 | 26.41 |
| model | at most 0.2 dB | 0.0182 | 0.0163 | 0.0142 | 0.0207 |
| logic_bench | at most 0  | 0 |  |  |  |
| logic_reset | at most 0  | 0 |  |  |  |
| flow_violations | at most 0  | 0 |  |  |  |
| flow_setup | at least 0 ns | 15.33 |  |  |  |
| flow_hold | at least 0 ns | 0.0979 |  |  |  |
| powerdown_clock_stopped | at most 5 uA | 0.6572 | 0.5188 | 0.5188 | 2.709 |
| wake_late | at most 0.5 dB | 0.0242 | 0.0295 | 0.0256 | 0.0164 |
| driver_headroom | at least 0.1 V | 0.202 | 0.2358 | 0.1509 | 0.1257 |
| powerdown_reset_held | at most 5 uA | 0.7044 | 0.427 | 0.427 | 2.95 |
| atten_p1db | at least 12 dBm | 22 | 22 | 22 | 22 |
| atten_accuracy | at most 0.6 dB | 0.4371 | 0.401 | 0.1902 | 0.5475 |
| atten_settling | at most 0.2 dB | 0.0012 | 0.002 | 0.0006 | 0.0006 |

## Curves

The plots come from `make plots`, which runs the benches through `signoff sim` with the
attenuator as its extraction (pad heads, well diodes and wiring resistance) and the driver and
bias as schematics. plots/curves.tcl turns the runs into tables and plots/curves.gp draws them.

![S21 of all states](plots/s21_states.png)

![State error at the corners](plots/state_error.png)

![S11 and S22](plots/match.png)

![Compression in state 0](plots/compression.png)

![Settling after the 8 dB bit](plots/settle.png)

![Wake-up](plots/wake.png)

## Layout

The attenuator with its gate drivers is drawn by layout/atten.tcl in Magic, 466.4 by 380.1 um
(0.177 mm2). Its four sections sit side by side from IN on the left to OUT on the right, each
with its series switch on the RF rail, its shunt arms mirrored above and below, its gate,
body and well resistors in columns on the left and its gate driver under them. VSS and VDDA
run on metal5 trunks along the top and bottom edges.

![Attenuator layout](plots/layout.png)

The driver, the bias and the sequencer are not drawn yet. The plots above were drawn by `make plots` (plots/curves.tcl and plots/curves.gp over `signoff sim` runs at tt and the corners; the layout by plots/layout.py in KLayout) on 2026-12-23 at commit c2af620 (the legend set without gnuplot's enhanced text, so that corner names print as written).
