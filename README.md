# ovastep

ovastep is a SKY130 hard macro for the transmit path of a multi-band microcontroller radio. A
0.4 to 2.5 GHz driver, matched to 50 ohm without a coil, is followed by a 4-bit digital step
attenuator (0 to 15 dB in 1 dB steps) and a sequencer clocked at 32 MHz. Between packets the
macro sleeps at about a microamp. On EN it starts its bias, holds full attenuation for a
counted number of cycles and then loads the programmed code.

The attenuator switches are what sets the design apart. Every nfet_01v8 switch sits in its own
isolated p-well inside deep n-well, and its gate and body are tied off through large
res_high_po resistors. The source and drain junctions therefore ride with the RF swing
instead of clamping it.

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

In single-ended mode the balun sleeps and RFOUT drives its 50 ohm load. In differential mode
(DIFF high at wake) RFOUT is left open, the balun terminates the attenuator with its own
resistor through a body-floated switch, and a splitter drives OUTP and OUTN into a balanced
on-chip PA.

## Results

The figures below come from one clean-clone run of `.ci/run` (`make test`) on 2026-12-24, at
commit f6c25bd, which took 51.2 minutes on 8 cores and 248 CPU-minutes of user time (a
`make diff-corners` run shared the machine for its last 13 minutes). signoff/atten.toml,
signoff/driver.toml and signoff/bias.toml gave SIGNOFF PASS. signoff/ovastep.toml gave
SIGNOFF FAIL: its two spec failures are the project's own rows output_match and diff_function,
both in signoff/pending, and one planted fault (atten_gate_long_extracted) crashed on the last
step of its settle run at ss_cold instead of failing its row. The bench now stops at 186 ns
(benches/settle.sp); a run of the faults group alone (`signoff run --only faults`) then took
that fault's settle to a figure at all four corners (4.57 to 5.24 dB against 0.2 dB). A
clean-clone run of `.ci/run` on 2026-12-25 at commit 91e8d0e (37.8 minutes on 8 cores, CPU
time not recorded) gave SIGNOFF PASS on the three blocks and SIGNOFF OPEN on
signoff/ovastep.toml, whose only failures were the two pending rows, and caught all six of
its planted faults (atten_gate_long_extracted by settling, 4.57 to 5.24 dB). Its table
matches the one below in every cell but settling at ss_cold, 0.0042 dB there against 0.0037.
The table is scripts/corner_table.tcl over the f6c25bd run's values.csv files, the worst
value of each row at each corner over its mismatch samples and extra points. In the whole
macro the attenuator is its extraction with the pad heads, each switch's well diodes at
their drawn areas and the wiring resistance (build/layout/atten_sim.spice), the driver is its
resistance and capacitance extraction with each device's fingers merged and each net's wiring
reduced to the devices' terminals (build/layout/driver_sim.spice,
doc/notes/driver-wiring-resistance.md), the bias is its capacitance extraction, the balun is
its schematic (asleep in the single-ended rows, with the PA's 0.3 pF on OUTP and OUTN), and
the sequencer is its routed netlist from the stock OpenROAD flow with the flow's wire
capacitance. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ss_hot (1.62 V, 85 C)
with high passives, and ff_hot (1.98 V, 85 C) with low passives; the power-down rows are at
85 C with VDDD at 1.62 and 1.98 V. The current bench ties DIFF high, so supply_current and
diff_supply_current are the differential mode's 14.78 mA; the single-ended mode draws 10.25
mA at tt (dfunc's single-ended wake). The rows from diff_accuracy to mode_change judge the
differential mode at OUTP - OUTN with RFOUT open.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| accuracy | at most 0.6 dB | 0.2875 | 0.3446 | 0.3131 | 0.4207 | extracted attenuator, driver and bias, sleeping balun schematic |
| accuracy_mismatch | at most 0.6 dB | 0.412 | 0.3991 | 0.4292 | 0.5543 | extracted attenuator, driver and bias, sleeping balun schematic |
| gain | at least 0 dB | 4.865 | 4.154 | 4.143 | 4.682 | extracted attenuator, driver and bias, sleeping balun schematic |
| input_match | at most -8 dB | -9.924 | -8.929 | -8.954 | -9.913 | extracted attenuator, driver and bias, sleeping balun schematic |
| op1db | at least -2 dBm | 2.128 | -1.626 | 0.823 | 3.21 | extracted attenuator, driver and bias, sleeping balun schematic |
| settling | at most 0.2 dB | 0.0013 | 0.0037 | 0.0024 | 0.0026 | extracted attenuator, driver and bias, sleeping balun schematic |
| wake | at most 0.5 dB | 0.0395 | 0.0421 | 0.0487 | 0.0561 | extracted attenuator, driver and bias, sleeping balun schematic |
| supply_current | at most 17 mA | 14.78 |  |  |  | extracted attenuator, driver and bias, balun schematic |
| powerdown_current | at most 5 uA | 1.186 | 1.084 | 1.084 | 2.958 | extracted attenuator, driver and bias, balun schematic |
| function_tt | at most 0.6 dB | 0.213 |  |  |  | extracted attenuator, driver and bias, sleeping balun schematic |
| function | at most 0.6 dB | 0.213 | 0.2026 | 0.22 | 0.4232 | extracted attenuator, driver and bias, sleeping balun schematic |
| stability | at least 45 deg | 130.7 | 125.3 | 126.5 | 131.9 | extracted attenuator, driver and bias, sleeping balun schematic |
| startup | at most 150 ns | 25.51 | 29.1 | 31.4 | 21.36 | extracted attenuator, driver and bias, sleeping balun schematic |
| model | at most 0.2 dB | 0.0178 | 0.0159 | 0.0145 | 0.0212 | model against the extracted blocks and the balun schematic |
| logic_bench | at most 0  | 0 |  |  |  | RTL in Icarus |
| logic_reset | at most 0  | 0 |  |  |  | RTL in Icarus |
| flow_violations | at most 0  | 0 |  |  |  | OpenROAD on the routed sequencer |
| flow_setup | at least 0 ns | 15.34 |  |  |  | OpenROAD on the routed sequencer |
| flow_hold | at least 0 ns | 0.1022 |  |  |  | OpenROAD on the routed sequencer |
| powerdown_clock_stopped | at most 5 uA | 0.6766 | 0.5818 | 0.5818 | 2.422 | extracted attenuator, driver and bias, balun schematic |
| wake_late | at most 0.5 dB | 0.0276 | 0.0424 | 0.0416 | 0.0365 | extracted attenuator, driver and bias, sleeping balun schematic |
| driver_headroom | at least 0.1 V | 0.1769 | 0.2234 | 0.1163 | 0.124 | extracted attenuator, driver and bias, sleeping balun schematic |
| powerdown_reset_held | at most 5 uA | 0.69 | 0.5231 | 0.5231 | 2.548 | extracted attenuator, driver and bias, balun schematic |
| output_match | at most -10 dB | -9.281 | -8.218 | -8.537 | -9.977 | extracted attenuator, driver and bias, sleeping balun schematic |
| diff_accuracy | at most 0.6 dB | 0.3021 | 0.3717 | 0.405 | 0.2271 | extracted attenuator, driver and bias, balun schematic |
| diff_accuracy_mismatch | at most 0.6 dB | 0.3533 | 0.4223 | 0.5139 | 0.3565 | extracted attenuator, driver and bias, balun schematic |
| diff_gain | at least 0 dB | 17.55 | 14.86 | 15.11 | 16.76 | extracted attenuator, driver and bias, balun schematic |
| diff_amplitude | at most 0.5 dB | 0.1049 | 0.1045 | 0.1299 | 0.1787 | extracted attenuator, driver and bias, balun schematic |
| diff_amplitude_mismatch | at most 0.5 dB | 0.2387 | 0.2348 | 0.2504 | 0.2997 | extracted attenuator, driver and bias, balun schematic |
| diff_phase | at most 5 deg | 0.8551 | 1.077 | 0.8445 | 1.117 | extracted attenuator, driver and bias, balun schematic |
| diff_phase_mismatch | at most 5 deg | 1.53 | 1.812 | 1.478 | 1.712 | extracted attenuator, driver and bias, balun schematic |
| diff_input_match | at most -8 dB | -9.874 | -8.829 | -9.098 | -9.88 | extracted attenuator, driver and bias, balun schematic |
| balun_sleep_load | at most 100 fF | 85.08 | 91.51 | 93.82 | 78.66 | extracted attenuator, driver and bias, balun schematic |
| diff_op1db | at least 0.5 V | 0.8763 | 0.5307 | 0.6019 | 0.876 | extracted attenuator, driver and bias, balun schematic |
| diff_supply_current | at most 17 mA | 14.78 |  |  |  | extracted attenuator, driver and bias, balun schematic |
| diff_function | at most 0.6 dB | 0.82 |  |  | 1.593 | extracted attenuator, driver and bias, balun schematic |
| diff_wake | at most 0.5 dB | 0.1521 |  |  | 0.1187 | extracted attenuator, driver and bias, balun schematic |
| diff_model | at most 0.2 dB | 0.0179 | 0.0159 | 0.0144 | 0.0218 | model against the extracted blocks and the balun schematic |
| mode_change | at most 0.5 dB | 0.0703 |  |  | 0.0429 | extracted attenuator, driver and bias, balun schematic |
| startup_mismatch | at most 150 ns |  | 31.62 |  | 22.76 | extracted attenuator, driver and bias, sleeping balun schematic |
| atten_p1db | at least 12 dBm | 22 | 22 | 22 | 22 | extracted attenuator alone |
| atten_accuracy | at most 0.6 dB | 0.4492 | 0.4781 | 0.2627 | 0.5143 | extracted attenuator alone |
| atten_settling | at most 0.2 dB | 0.0011 | 0.0019 | 0.0011 | 0.0004 | extracted attenuator alone |
| driver_gain | at least 3.5 dB | 6.833 | 6.412 | 6.61 | 6.494 | extracted driver alone, bias schematic |
| bias_startup | at most 150 ns | 25.45 | 29.27 | 31.37 | 21.4 | extracted bias alone |

`signoff lock` in the working tree gave LOCK PASS (the four locked files unchanged); the
clone has no ../shared, so its lock check read N/A. signoff/pending holds the tool row for the
well diodes, output_match and diff_function with their best figures after three recorded
attempts, the crossings below, the switching kick read over the carrier's phase
(function_phase), and the hard macro, which is not built yet.

output_match, the project's own row on S22, misses at every corner: the driver's output
stays at 20 to 37 ohm within its headroom and S11 (doc/notes/driver-output-match.md), and the
sleeping balun's 79 to 94 fF on RFOUT cost about 0.6 dB more. diff_function misses at one
carrier period after B returns to 1111 on EN falling, where the attenuator's gate drivers kick
the RF line (doc/notes/diff-function-kick.md); every settled code is within 0.27 dB, and
diff_wake and mode_change are met. `make diff-corners` ran the same transient at all four
corners (doc/diff-corners.md): diff_function 0.82 to 2.50 dB (ss_cold worst), diff_wake at
most 0.179 dB and mode_change at most 0.070 dB. atten_p1db is a lower bound: the attenuator
has not compressed by 1 dB at the bench's top step of +22 dBm at any corner
(doc/notes/attp1db-well-junctions.md).

In that run the planted faults were caught in signoff/atten.toml (the 8 dB gate resistors ten
times too long, and the deep n-well left out under one switch) and signoff/driver.toml (the
narrow RF in the script alone, by lvs). In the whole macro five of six were caught: the
driver's RF drawn ten times too narrow by input_match, the bias current net misspelt by gain,
the 4 dB and 8 dB code bits swapped by model, a new code applied in one step by logic_bench,
and the balun's enable wired to BIAS_EN (top_balun_enable) by accuracy. The sixth,
atten_gate_long_extracted, stopped with a timestep error on the last step of settle at
ss_cold; the run at 91e8d0e caught it (see above).

Outside CI, `make crossings` ran each block's shortest bench at eight crossings of the ranges
on the three extracted blocks (doc/crossings.md, 36 runs, all to a figure, 39.6 minutes on 8
cores, at commit 2b020f3 with the gate drivers of that commit). Two figures miss there:
accuracy 0.630 dB single-ended against the specification's 0.6 dB at ff, 1.98 V, -40 C,
where every section attenuates too much, and driver_headroom 0.055 V for MP at ff, 1.62 V,
85 C with low passives. Both stand in signoff/pending (crossings), with their analysis in
doc/notes/driver-wiring-resistance.md. The differential mode's accuracy misses at ff, 1.98 V,
-40 C as well; the project's differential benches have not been run at the crossings.
function there read 0.589 dB at worst, before the gate drivers of doc/notes/atten-gate-edges.md.

### Drawn attenuator

layout/atten.tcl draws the attenuator with its gate drivers from the kit's device generators,
367.9 by 375.3 um. Each switch sits in its own deep n-well with a p-tap ring for the body and
an n-tap ring for the deep n-well, the shunt arms are mirrored about the series switch, and
each pad is drawn as the schematic's stripes, every stripe with its own contact heads. It is
clean in the KLayout deck and Magic's full rules and matches its schematic in LVS, with the
well diodes left out of the LVS netlist. The script also computes the resistance of the RF
rails and shunt grounds from the drawn metal and via cuts.

![Attenuator layout, drawn by layout/atten.tcl; picture by plots/layout.py (KLayout) from build/layout/atten.gds](doc/plots/layout.png)

scripts/extracted.tcl adds to signoff's capacitance extraction what Magic leaves out: the
contact heads of each pad stripe (rcp1 over the counted contacts), each stripe's body
capacitance, each switch's pw2dn and ps2dn well diodes with their drawn areas (the kit's
cards, read from PDK_ROOT, with their 1e-12 ohm series resistance left out,
doc/notes/bench-integration.md), and the wiring resistance. signoff/atten.toml simulates the
extraction with the heads and the wells as Magic's plate capacitance, because signoff
requires its extracted netlist to match a schematic that cannot hold the well diodes
(signoff/pending, atten_well_diodes).

### Drawn bias

layout/bias.tcl draws the bias from the kit's device generators, 32.8 by 25.1 um. The
constant-gm pair and the output copy M5 share one centroid in a row of equal fingers with a
copy M6 for the balun at each end, M3 and M4 are interleaved, and RB is the middle stripe of three.
signoff/bias.toml judges the drawn bias alone on its capacitance extraction, with the
driver's schematic as its load (doc/notes/bias-layout.md), and the whole macro simulates the
same extraction.

![Bias layout, drawn by layout/bias.tcl; picture by plots/layout.py (KLayout) from build/layout/bias.gds](doc/plots/bias_layout.png)

### Drawn driver

layout/driver.tcl draws the driver from the kit's device generators, 313.5 by 108.2 um. Each
coupling cap is drawn as stacked pairs, a cap_mim_m3_2 over a cap_mim_m3_1 on each footprint
with the outer plates on the port, which halves the metal3 plate on IN and OUT. The replica
of MP and its header sit in the driver beside MP and the header, so the bias hands the driver
a current. The stage current runs on metal2 plates and metal3 bands between the header, MP
and MN rows, and the decoupling bank under the core carries vdd_sw and VSS on its plates.
signoff/driver.toml judges the drawn driver alone on Magic's resistance extraction, with the
bias schematic as the source of IBIAS (doc/notes/driver-layout.md). The whole macro simulates
the same extraction reduced by scripts/driver_sim.tcl: 347 fingers as 13 devices and some
11,000 wiring resistors as about 250 among the devices' terminals. On the driver alone at tt
the reduced netlist reads S21 0.08 dB lower and S11 0.13 dB higher than the full extraction,
where the capacitance extraction alone read S21 1.07 dB higher and S11 1.5 dB higher
(doc/notes/driver-wiring-resistance.md).

![Driver layout, drawn by layout/driver.tcl; picture by plots/layout.py (KLayout) from build/layout/driver.gds](doc/plots/driver_layout.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| RFIN | input | 50 ohm | AC coupled inside the driver |
| RFOUT | output | 50 ohm, rests at 0 V | single-ended mode; left open in differential mode; a load with its own DC level must be AC coupled |
| EN | input | CMOS | launched on a rising edge of CLK, high is awake |
| CLK | input | CMOS, 32 MHz | may run in sleep; after the edge that drops EN it must give at least two more rising edges |
| RST_N | input | CMOS | asserted asynchronously, released synchronously; release it two or more CLK edges before EN |
| D3..D0 | input | CMOS | attenuation code, launched on CLK, D3 is the 8 dB bit |
| DIFF | input | CMOS | output mode, launched on CLK like EN; taken at the first rising edge after EN (the wake edge), high is differential |
| OUTP, OUTN | output | balanced, DC level of the balun's own | differential mode only; into the PA's input, 0.3 pF from each to VSS; the PA couples its own input |
| VDDA | supply | 1.62 to 1.98 V | driver, bias, gate drivers, deep n-well |
| VDDD | supply | 1.62 to 1.98 V | sequencer cells and the shifters' input stage; either supply may be the higher; VDDD must be up whenever VDDA is (first, or with it), because with VDDD down the level shifters drive BIAS_EN, BAL_EN and B high and the macro wakes |
| VSS | ground | | substrate |

The sequencer needs two clock edges after EN falls: the first sets B to 1111 and the second
drops BIAS_EN. A radio that stops CLK together with EN would leave the driver biased through
sleep, so the clock may only stop after those two edges (the current bench checks this case).
On EN the code is loaded at the fifth rising edge, 125 to 156 ns after EN depending on its
phase. DIFF is taken at the first rising edge after EN, where BAL_EN rises in differential
mode, four periods before the code is loaded; BAL_EN falls at the same edge as BIAS_EN. A
change of DIFF while awake waits for the next wake. An EN within two edges of reset release waits up to two more edges for the reset
synchroniser.

## Build and test

The tools are those of the chip image: ngspice, xschem, Yosys, Magic, netgen, KLayout, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh with tcllib, and the sky130A PDK under
`$PDK_ROOT`. Sign-off needs `signoff`, the project's
sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

```
make          # netlists, synthesis, the sequencer's flow and the datasheet benches at typical, with a results table
make layout   # the attenuator, the bias and the driver drawn in Magic, the attenuator's LVS netlist and its two simulated netlists, the driver's reduced netlist
make crossings  # each block's shortest bench at the crossings of the ranges (outside CI)
make diff-corners  # the differential transient dfunc at every corner (outside CI, doc/diff-corners.md)
make plots    # the datasheet's plots from tt and corner runs (outside CI; gnuplot and KLayout)
make test     # measurement tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Debian packages it needs and calls `make test` with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: atten_1db to atten_8db, gatedrv, driver, bias, balun |
| layout/ | atten.tcl, bias.tcl and driver.tcl, the Magic scripts that draw the attenuator with its gate drivers, the bias and the driver |
| spice/ | atten.spice (sections and gate drivers), ovastep.spice (core and top) |
| rtl/ | ovastep_seq.sv and its clock gate |
| flow/ | the sequencer's configuration, constraints and hook for the stock OpenROAD flow |
| scripts/ | synthesis, the sequencer's flow run, checks and routed SPICE view, netlist collection, results and corner tables, the attenuator's LVS and extracted netlists, the driver's reduced netlist (driver_sim.tcl) |
| benches/ | ngspice decks, the stability and model benches, the post scripts, the sequencer's Icarus bench and reset test (benches/logic.tcl, benches/logic/), the flow bench |
| model/ | ovastep_model.sv, the real-number model |
| plots/ | the datasheet's plot decks and scripts (`make plots`) |
| measure/ | raw-file reader, envelope, compression, loop gain, edge, two-port and function measurements, the logic bench's and the flow's report readers |
| tests/ | tcltest tests of measure/, with their ngspice decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | ovastep.toml (the whole macro), atten.toml (the drawn attenuator), bias.toml (the drawn bias), driver.toml (the drawn driver), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners that `make crossings` runs outside CI |
| doc/ | design review table and design notes |
