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
  RFIN ──||──┬─[ driver ]─┬──||──┬─[ 8 dB ]─[ 2 dB ]─[ 1 dB ]─[ 4 dB ]─┬── RFOUT (0 V DC)
             └──── RF ────┘      │  body-floated nfet_01v8 in deep n-well │
                  ▲ IBIAS        Rbl                                   Rbl
   [ bias: constant-gm, start-up, power-down ]              [ gatedrv x4 ] ▲ B[3:0]
                  ▲ BIAS_EN                                        │
                  └───[ level shifters, VDDD to VDDA ]─────────────┘
  EN, RST_N, D[3:0], CLK ──[ ovastep_seq on VDDD, sky130_fd_sc_hd ]──┘
```

## Results

The figures below come from one clean-clone run of `.ci/run` (`make test`) on 2026-12-23, at
commit f4c0d6b, which ran `signoff run` on signoff/ovastep.toml (the whole macro) and
signoff/atten.toml (the drawn attenuator alone) side by side in 23.8 minutes on 8 cores. Both
gave SIGNOFF PASS. The table is scripts/corner_table.tcl over that run's values.csv, the worst
value of each row at each corner. In the whole macro the attenuator is its extraction with the
pad heads, each switch's well diodes at their drawn areas and the wiring resistance
(build/layout/atten_sim.spice), the driver and bias are xschem schematics, and the sequencer is
its routed netlist from the stock OpenROAD flow with the flow's wire capacitance. Corners are
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ss_hot (1.62 V, 85 C) with high passives, and
ff_hot (1.98 V, 85 C) with low passives; the power-down rows are at 85 C, with VDDD at 1.62 and
1.98 V for powerdown_current.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| accuracy | at most 0.6 dB | 0.1454 | 0.1633 | 0.1396 | 0.441 | extracted attenuator, schematic driver and bias |
| accuracy_mismatch | at most 0.6 dB | 0.2015 | 0.2145 |  |  | extracted attenuator, schematic driver and bias |
| gain | at least 0 dB | 4.85 | 4.646 | 5.085 | 3.121 | extracted attenuator, schematic driver and bias |
| input_match | at most -8 dB | -10.68 | -11.42 | -11.74 | -9.959 | extracted attenuator, schematic driver and bias |
| op1db | at least -2 dBm | 2.762 | -1.552 | 1.132 | 4.734 | extracted attenuator, schematic driver and bias |
| settling | at most 0.2 dB | 0.0008 | 0.0016 | 0.001 | 0.0004 | extracted attenuator, schematic driver and bias |
| wake | at most 0.5 dB | 0.0275 | 0.0047 | 0.0119 | 0.0244 | extracted attenuator, schematic driver and bias |
| supply_current | at most 17 mA | 11.23 |  |  |  | extracted attenuator, schematic driver and bias |
| powerdown_current | at most 5 uA | 1.171 | 1.02 | 1.02 | 3.247 | extracted attenuator, schematic driver and bias |
| function_tt | at most 0.6 dB | 0.1099 |  |  |  | extracted attenuator, schematic driver and bias |
| function | at most 0.6 dB | 0.1099 | 0.4179 | 0.1372 | 0.4193 | extracted attenuator, schematic driver and bias |
| stability | at least 45 deg | 143.2 | 135.4 | 141.1 | 141.5 | extracted attenuator, schematic driver and bias |
| startup | at most 150 ns | 41.82 | 69.13 | 55.3 | 26.41 | extracted attenuator, schematic driver and bias |
| model | at most 0.2 dB | 0.0182 | 0.0163 | 0.0142 | 0.0207 | model against the extracted attenuator |
| logic_bench | at most 0  | 0 |  |  |  | RTL in Icarus |
| logic_reset | at most 0  | 0 |  |  |  | RTL in Icarus |
| flow_violations | at most 0  | 0 |  |  |  | OpenROAD, routed sequencer |
| flow_setup | at least 0 ns | 15.33 |  |  |  | OpenROAD, routed sequencer |
| flow_hold | at least 0 ns | 0.0979 |  |  |  | OpenROAD, routed sequencer |
| powerdown_clock_stopped | at most 5 uA | 0.6572 | 0.5188 | 0.5188 | 2.709 | extracted attenuator, schematic driver and bias |
| wake_late | at most 0.5 dB | 0.0242 | 0.0295 | 0.0256 | 0.0164 | extracted attenuator, schematic driver and bias |
| driver_headroom | at least 0.1 V | 0.202 | 0.2358 | 0.1509 | 0.1257 | extracted attenuator, schematic driver and bias |
| powerdown_reset_held | at most 5 uA | 0.7044 | 0.427 | 0.427 | 2.95 | extracted attenuator, schematic driver and bias |
| atten_p1db | at least 12 dBm | 22 | 22 | 22 | 22 | extracted attenuator alone |
| atten_accuracy | at most 0.6 dB | 0.4371 | 0.401 | 0.1902 | 0.5475 | extracted attenuator alone |
| atten_settling | at most 0.2 dB | 0.0012 | 0.002 | 0.0006 | 0.0006 | extracted attenuator alone |

`signoff run --release` on each configuration, run in the built tree of that same clean clone
at commit f4c0d6b, gave SIGNOFF PASS for both. The clone has no ../shared, so its lock check
read N/A there; `signoff lock` in the working tree gave LOCK PASS. signoff/pending lists only
the tool row for the well diodes.

atten_p1db is a lower bound: the attenuator has not compressed by 1 dB at the bench's top step
of +22 dBm at any corner (doc/notes/attp1db-well-junctions.md).

The six planted faults were caught in that run: the driver's RF ten times too narrow by
input_match, the 8 dB gate resistors ten times too long in layout/atten.tcl (redrawn and
re-extracted) by settling, the 4 dB and 8 dB code bits swapped in the top netlist by model,
a new code applied in one step in the sequencer by logic_bench, and in signoff/atten.toml the
same gate-resistor slip and the deep n-well left out under one switch by lvs.

Outside CI, `make crossings` ran each block's shortest bench at eight crossings of the ranges
(doc/crossings.md, doc/notes/crossings-fast-high-supply.md), all 32 runs to a figure, on the
extracted attenuator with the schematic driver and bias and the routed sequencer. Every
row holds at every crossing: accuracy 0.556 dB worst (ff, 1.62 V, 85 C with low passives),
function 0.553 dB there, driver_headroom 0.101 V there, and at most 3.32 uA asleep. The
accuracy at the low-passive crossings had missed by up to 0.021 dB until the 8 dB series pad
was redrawn with fewer contact heads for its value
(doc/notes/atten-series-heads-crossings.md). signoff/pending holds only the tool row for the
well diodes.

### Drawn attenuator

layout/atten.tcl draws the attenuator with its gate drivers from the kit's device generators,
466.4 by 380.1 um. Each switch sits in its own deep n-well with a p-tap ring for the body and
an n-tap ring for the deep n-well, the shunt arms are mirrored about the series switch, and
each pad is drawn as the schematic's stripes, every stripe with its own contact heads. It is
clean in the KLayout deck and Magic's full rules and matches its schematic in LVS, with the
well diodes left out of the LVS netlist. The script also computes the resistance of the RF
rails and shunt grounds from the drawn metal and via cuts.

![Attenuator layout, drawn by layout/atten.tcl; picture by plots/layout.py (KLayout) from build/layout/atten.gds](doc/plots/layout.png)

### Drawn bias

layout/bias.tcl draws the bias from the kit's device generators, 32.8 by 25.1 um. The
constant-gm pair and the output copy M5 share one centroid in a row of equal fingers with a
dummy at each end, M3 and M4 are interleaved, and RB is the middle stripe of three.
signoff/bias.toml judges the drawn bias alone on its capacitance extraction, with the
driver's schematic as its load (doc/notes/bias-layout.md). The whole macro still simulates
the bias schematic.

![Bias layout, drawn by layout/bias.tcl; picture by plots/layout.py (KLayout) from build/layout/bias.gds](doc/plots/bias_layout.png)

scripts/extracted.tcl adds to signoff's capacitance extraction what Magic leaves out: the
contact heads of each pad stripe (rcp1 over the counted contacts), each switch's pw2dn and
ps2dn well diodes with their drawn areas (the kit's cards, read from PDK_ROOT, with their
1e-12 ohm series resistance left out, doc/notes/bench-integration.md), and the wiring
resistance. signoff/atten.toml simulates the extraction with the heads and the wells as
Magic's plate capacitance, because signoff requires its extracted netlist to match a
schematic that cannot hold the well diodes (signoff/pending, atten_well_diodes).

### Drawn driver

layout/driver.tcl draws the driver from the kit's device generators, 308.7 by 108.2 um. Each
coupling cap is drawn as stacked pairs, a cap_mim_m3_2 over a cap_mim_m3_1 on each footprint
with the outer plates on the port, which halves the metal3 plate on IN and OUT. The stage
current runs on metal2 plates and metal3 bands between the header, MP and MN rows, and the
decoupling bank under the core carries vdd_sw and VSS on its plates. signoff/driver.toml
judges the drawn driver alone on Magic's resistance extraction, with the bias schematic as
the source of IBIAS. In `signoff run signoff/driver.toml` (SIGNOFF PASS) its own row, S21
between 50 ohm ports, reads 6.28 dB at worst (ss_cold, extracted) against 3.5 dB, 1.2 to
1.6 dB under the schematic (doc/notes/driver-layout.md). The whole macro still simulates the
driver's schematic, which no longer carries wire estimates.

![Driver layout, drawn by layout/driver.tcl; picture by plots/layout.py (KLayout) from build/layout/driver.gds](doc/plots/driver_layout.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| RFIN | input | 50 ohm | AC coupled inside the driver |
| RFOUT | output | 50 ohm, rests at 0 V | a load with its own DC level must be AC coupled |
| EN | input | CMOS | launched on a rising edge of CLK, high is awake |
| CLK | input | CMOS, 32 MHz | may run in sleep; after the edge that drops EN it must give at least two more rising edges |
| RST_N | input | CMOS | asserted asynchronously, released synchronously; release it two or more CLK edges before EN |
| D3..D0 | input | CMOS | attenuation code, launched on CLK, D3 is the 8 dB bit |
| VDDA | supply | 1.62 to 1.98 V | driver, bias, gate drivers, deep n-well |
| VDDD | supply | 1.62 to 1.98 V | sequencer cells and the shifters' input stage; may sit above or below VDDA |
| VSS | ground | | substrate |

The sequencer needs two clock edges after EN falls: the first sets B to 1111 and the second
drops BIAS_EN. A radio that stops CLK together with EN would leave the driver biased through
sleep, so the clock may only stop after those two edges (the current bench checks this case).
On EN the code is loaded at the fifth rising edge, 125 to 156 ns after EN depending on its
phase. An EN within two edges of reset release waits up to two more edges for the reset
synchroniser.

## Build and test

The tools are those of the chip image: ngspice, xschem, Yosys, Magic, netgen, KLayout, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh with tcllib, and the sky130A PDK under
`$PDK_ROOT`. Sign-off needs `signoff`, the project's
sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

```
make          # netlists, synthesis, the sequencer's flow and the datasheet benches at typical, with a results table
make layout   # the attenuator, the bias and the driver drawn in Magic, the attenuator's LVS netlist and its two simulated netlists
make crossings  # each block's shortest bench at the crossings of the ranges (outside CI)
make plots    # the datasheet's plots from tt and corner runs (outside CI; gnuplot and KLayout)
make test     # measurement tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Debian packages it needs and calls `make test` with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: atten_1db to atten_8db, gatedrv, driver, bias |
| layout/ | atten.tcl, bias.tcl and driver.tcl, the Magic scripts that draw the attenuator with its gate drivers, the bias and the driver |
| spice/ | atten.spice (sections and gate drivers), ovastep.spice (core and top) |
| rtl/ | ovastep_seq.sv and its clock gate |
| flow/ | the sequencer's configuration, constraints and hook for the stock OpenROAD flow |
| scripts/ | synthesis, the sequencer's flow run, checks and routed SPICE view, netlist collection, results and corner tables, the attenuator's LVS and extracted netlists |
| benches/ | ngspice decks, the stability and model benches, the post scripts, the sequencer's Icarus bench and reset test (benches/logic.tcl, benches/logic/), the flow bench |
| model/ | ovastep_model.sv, the real-number model |
| plots/ | the datasheet's plot decks and scripts (`make plots`) |
| measure/ | raw-file reader, envelope, compression, loop gain, edge and two-port measurements, the logic bench's and the flow's report readers |
| tests/ | tcltest tests of measure/, with their ngspice decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | ovastep.toml (the whole macro), atten.toml (the drawn attenuator), bias.toml (the drawn bias), driver.toml (the drawn driver), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners that `make crossings` runs outside CI |
| doc/ | design review table and design notes |
