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
commit e54bfc5, which ran `signoff run` on the four configurations side by side in 32.0
minutes on 8 cores and 207 CPU-minutes of user time (the clean-clone run at commit 2b020f3,
before the last change to the gate drivers, took 23.8 and 150): signoff/ovastep.toml (the
whole macro), signoff/atten.toml, signoff/driver.toml and signoff/bias.toml (each drawn block
alone). The three blocks gave
SIGNOFF PASS and the whole macro SIGNOFF OPEN, its one failure being the project's own row
output_match, which stands in signoff/pending. The table is scripts/corner_table.tcl over that
run's values.csv files, the worst value of each row at each corner over its mismatch samples
and extra points. Every block is simulated from its drawn layout: in the whole macro the
attenuator is its extraction with the pad heads, each switch's well diodes at their drawn
areas and the wiring resistance (build/layout/atten_sim.spice), the driver is its resistance
and capacitance extraction with each device's fingers merged and each net's wiring reduced to
the devices' terminals (build/layout/driver_sim.spice, doc/notes/driver-wiring-resistance.md),
the bias is its capacitance extraction, and the sequencer is its routed netlist from the stock
OpenROAD flow with the flow's wire capacitance. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C) and ss_hot (1.62 V, 85 C) with high passives, and ff_hot (1.98 V, 85 C) with low
passives; the power-down rows are at 85 C, with VDDD at 1.62 and 1.98 V for
powerdown_current.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| accuracy | at most 0.6 dB | 0.2601 | 0.348 | 0.2814 | 0.3961 | extracted attenuator, driver and bias |
| accuracy_mismatch | at most 0.6 dB | 0.3861 | 0.4027 | 0.3991 | 0.5305 | extracted attenuator, driver and bias |
| gain | at least 0 dB | 4.949 | 4.265 | 4.255 | 4.743 | extracted attenuator, driver and bias |
| input_match | at most -8 dB | -9.921 | -8.963 | -8.989 | -9.91 | extracted attenuator, driver and bias |
| op1db | at least -2 dBm | 2.241 | -1.457 | 0.952 | 3.261 | extracted attenuator, driver and bias |
| settling | at most 0.2 dB | 0.0013 | 0.0024 | 0.0016 | 0.0005 | extracted attenuator, driver and bias |
| wake | at most 0.5 dB | 0.0634 | 0.0299 | 0.0422 | 0.0468 | extracted attenuator, driver and bias |
| supply_current | at most 17 mA | 10.25 |  |  |  | extracted attenuator, driver and bias |
| powerdown_current | at most 5 uA | 1.13 | 1.028 | 1.028 | 2.767 | extracted attenuator, driver and bias |
| function_tt | at most 0.6 dB | 0.1835 |  |  |  | extracted attenuator, driver and bias |
| function | at most 0.6 dB | 0.1835 | 0.2501 | 0.1941 | 0.3986 | extracted attenuator, driver and bias |
| stability | at least 45 deg | 130.7 | 125.3 | 126.5 | 131.9 | extracted attenuator, driver and bias |
| startup | at most 150 ns | 22.76 | 25.7 | 28 | 18.95 | extracted attenuator, driver and bias |
| model | at most 0.2 dB | 0.0178 | 0.015 | 0.0147 | 0.0213 | model against the extracted attenuator, driver and bias |
| logic_bench | at most 0  | 0 |  |  |  | RTL in Icarus |
| logic_reset | at most 0  | 0 |  |  |  | RTL in Icarus |
| flow_violations | at most 0  | 0 |  |  |  | OpenROAD, routed sequencer |
| flow_setup | at least 0 ns | 15.33 |  |  |  | OpenROAD, routed sequencer |
| flow_hold | at least 0 ns | 0.0979 |  |  |  | OpenROAD, routed sequencer |
| powerdown_clock_stopped | at most 5 uA | 0.617 | 0.5276 | 0.5276 | 2.23 | extracted attenuator, driver and bias |
| wake_late | at most 0.5 dB | 0.0463 | 0.0495 | 0.0438 | 0.0504 | extracted attenuator, driver and bias |
| driver_headroom | at least 0.1 V | 0.1771 | 0.2247 | 0.117 | 0.1242 | extracted attenuator, driver and bias |
| powerdown_reset_held | at most 5 uA | 0.6239 | 0.4161 | 0.4161 | 2.4 | extracted attenuator, driver and bias |
| output_match | at most -10 dB | -9.875 | -8.819 | -9.2 | -10.48 | extracted attenuator, driver and bias |
| startup_mismatch | at most 150 ns |  | 27.82 |  | 20.16 | extracted attenuator, driver and bias |
| atten_p1db | at least 12 dBm | 22 | 22 | 22 | 22 | extracted attenuator alone |
| atten_accuracy | at most 0.6 dB | 0.4492 | 0.4781 | 0.2627 | 0.5143 | extracted attenuator alone |
| atten_settling | at most 0.2 dB | 0.0011 | 0.0019 | 0.0011 | 0.0004 | extracted attenuator alone |
| driver_gain | at least 3.5 dB | 6.833 | 6.412 | 6.61 | 6.494 | extracted driver alone (with resistance), bias schematic |
| bias_startup | at most 150 ns | 22.65 | 25.87 | 27.97 | 18.89 | extracted bias alone, driver schematic as load |

`signoff lock` in the working tree gave LOCK PASS (the four locked files unchanged); the
clone has no ../shared, so its lock check read N/A. signoff/pending holds the tool row for the
well diodes, output_match with its best figure after three recorded attempts, the crossings
below, and the two parts not built yet (the differential mode and the hard macro).

output_match, the project's own row on S22, misses at three corners: the driver's output
stays at 20 to 37 ohm within its headroom and S11 (doc/notes/driver-output-match.md).
atten_p1db is a lower bound: the attenuator has not compressed by 1 dB at the bench's top step
of +22 dBm at any corner (doc/notes/attp1db-well-junctions.md).

The planted faults were caught in that run: in the whole macro, the driver's RF drawn ten
times too narrow in layout/driver.tcl and its schematic by input_match, the 8 dB gate
resistors ten times too long in layout/atten.tcl by settling, the bias current net misspelt in
the top netlist by gain, the 4 dB and 8 dB code bits swapped in the top netlist by model, and
a new code applied in one step in the sequencer by logic_bench; in signoff/atten.toml the same
gate-resistor slip and the deep n-well left out under one switch, and in signoff/driver.toml
the narrow RF in the script alone, each by lvs.

Outside CI, `make crossings` ran each block's shortest bench at eight crossings of the ranges
on the three extracted blocks (doc/crossings.md, 36 runs, all to a figure, 39.6 minutes on 8
cores, at commit 2b020f3 with the gate drivers of that commit). Two figures miss there:
accuracy 0.630 dB at ff, 1.98 V, -40 C, where every section attenuates too much, and
driver_headroom 0.055 V for MP at ff, 1.62 V, 85 C with low passives. Both stand in
signoff/pending (crossings), with their analysis in doc/notes/driver-wiring-resistance.md.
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
dummy at each end, M3 and M4 are interleaved, and RB is the middle stripe of three.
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
| VDDD | supply | 1.62 to 1.98 V | sequencer cells and the shifters' input stage; may sit above or below VDDA |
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
