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
                  ▲ VBP          Rbl                                   Rbl
   [ bias: constant-gm, start-up, power-down, replica ]     [ gatedrv x4 ] ▲ B[3:0]
                  ▲ BIAS_EN                                        │
                  └───[ level shifters, VDDD to VDDA ]─────────────┘
  EN, RST_N, D[3:0], CLK ──[ ovastep_seq on VDDD, sky130_fd_sc_hd ]──┘
```

## Results

The table below is from the last complete clean-clone CI run, made before the whole macro
moved to the extracted attenuator with its wiring resistance and before the model, the logic
bench and the OpenROAD flow went in. Since then only single `signoff sim` runs and an
unfinished clean-clone run have been made: accuracy on the extracted attenuator reads 0.111,
0.188, 0.141 and 0.476 dB at tt, ss_cold, ss_hot and ff_hot (doc/notes/atten-wiring.md),
model.err_db 0.020 dB worst (doc/notes/model.md), logic failures and unknown outputs 0, and
the flow routes clean with 15.33 ns setup and 0.098 ns hold slack (doc/notes/seq-flow.md).
signoff/pending lists what is open, including the full CI run itself.

The figures below come from one clean-clone run of `.ci/run` (`make test`), which runs
`signoff run` on signoff/ovastep.toml (the whole macro) and signoff/atten.toml (the drawn
attenuator) side by side. In the whole macro the attenuator, driver and bias are xschem
schematics with estimated wire loads and the kit's well diodes, and the sequencer and level
shifters are sky130_fd_sc_hd cells extracted from their layouts with capacitance. The
attenuator rows of signoff/atten.toml are simulated on its extracted layout. Corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ss_hot (1.62 V, 85 C) with high passives, and
ff_hot (1.98 V, 85 C) with low passives. The verdicts were SIGNOFF PASS for the drawn attenuator and SIGNOFF OPEN for the whole macro, with every open item
in `signoff/pending`.

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| accuracy, every state against its code, 0.4 to 2.5 GHz | at most 0.6 dB | 0.148 dB | 0.377 dB | ff_hot |
| accuracy_mismatch, 10 samples at tt and at ss_cold | at most 0.6 dB | 0.250 dB | 0.433 dB | ss_cold, sample 4 |
| gain, S21 in state 0 | at least 0 dB | 5.12 dB | 3.33 dB | ff_hot |
| input_match, S11 over all states | at most -8 dB | -11.4 dB | -10.7 dB | ff_hot |
| op1db, state 0 at 2.45 GHz, 40 ns steps | at least -2 dBm | +2.88 dBm | -1.52 dBm | ss_cold |
| settling, from 60 ns after the 8 dB edge to the next edge | at most 0.2 dB | 0.003 dB | 0.034 dB | ss_hot |
| wake, from 250 ns after EN, EN just after a clock edge | at most 0.5 dB | 0.011 dB | 0.019 dB | ff_hot |
| wake_late (own row), EN just before a clock edge | at most 0.5 dB | 0.019 dB | 0.039 dB | ss_cold |
| supply_current, awake in state 0 | at most 17 mA | 10.9 mA | | tt only |
| powerdown_current at 85 C, clock running, VDDD 1.62 and 1.98 V | at most 5 uA | 1.17 uA | 3.10 uA | ff_hot, VDDD 1.98 V |
| powerdown_clock_stopped at 85 C (own row) | at most 5 uA | 0.65 uA | 2.57 uA | ff_hot |
| powerdown_reset_held at 85 C (own row) | at most 5 uA | 0.68 uA | 2.68 uA | ff_hot |
| function_tt and function, whole circuit with the sequencer | at most 0.6 dB | 0.135 dB | 0.350 dB | ff_hot |
| stability, worst phase margin | at least 45 deg | 141 deg | 133 deg | ss_cold |
| startup, bias within 2% | at most 150 ns | 41 ns | 68 ns | ss_cold |
| driver_headroom (own row), least Vds - Vdsat at 0.36 V peak | at least 0.1 V | 0.187 V | 0.112 V | ss_hot |
| atten_accuracy (own row, drawn attenuator alone) | at most 0.6 dB | 0.469 dB | 0.553 dB | ff_hot |
| atten_settling (own row, drawn attenuator alone) | at most 0.2 dB | 0.001 dB | 0.002 dB | ss_cold |
| atten_p1db (stretch, drawn attenuator alone) | at least +12 dBm | +22 dBm or more | +22 dBm or more | every corner |

The run took 27 minutes on 8 cores. The planted faults were caught: the driver's RF ten
times too narrow by input_match, the 8 dB gate resistors ten times too long in the schematic
by settling, the same slip in layout/atten.tcl by lvs, and the deep n-well left out under one
switch by lvs.

The stretch row is a lower bound. The attenuator has not compressed by 1 dB at the bench's
top step of +22 dBm at any corner, and above it the kit's well-diode cards stop the run
(doc/notes/attp1db-well-junctions.md), so the post prints that step with compressed = 0.
The model, the logic bench and reset test, and the OpenROAD flow are not built yet, so their
rows are open. At the crossings of the ranges outside the locked corners (doc/crossings.md)
accuracy misses at fast process and 1.98 V with typical or high passives, and the driver's
headroom misses by a few mV at two hot fast crossings (doc/notes/crossings-fast-high-supply.md).

### Drawn attenuator

layout/atten.tcl draws the attenuator with its gate drivers from the kit's device generators,
453.5 by 380.1 um. Each switch sits in its own deep n-well with a p-tap ring for the body and
an n-tap ring for the deep n-well, the shunt arms are mirrored about the series switch, and
each pad is drawn as the schematic's stripes, every stripe with its own contact heads. It is
clean in the KLayout deck and Magic's full rules and matches its schematic in LVS, with the
well diodes and the capacitance estimates left out of the LVS netlist.

scripts/extracted.tcl adds to signoff's capacitance extraction what Magic leaves out: the
contact heads of each pad stripe (rcp1 over the counted contacts) and each switch's well
diodes with their drawn areas. signoff/atten.toml simulates the extraction with the heads,
and the wells as Magic's plate capacitance, because signoff requires its extracted netlist to
match a schematic that cannot hold the well diodes. The netlist with the diodes made the
whole macro's transients 2.7 times slower, which took CI past its time, so the whole macro
still simulates the schematic attenuator (signoff/pending, extracted_macro). Single
`signoff sim` runs of the sparam bench with the extracted netlist, heads and diodes included,
gave:

| Figure | Corner | Schematic (CI run) | Extracted (single run) |
|---|---|---|---|
| accuracy | tt | 0.148 dB | 0.277 dB |
| accuracy | ss_cold | 0.335 dB | 0.428 dB |
| accuracy | ss_hot | 0.249 dB | 0.275 dB |
| accuracy | ff_hot | 0.377 dB | 0.250 dB |
| gain | ss_cold | 4.96 dB | 5.01 dB |
| gain | ff_hot | 3.33 dB | 3.41 dB |
| input_match | ff_hot | -10.7 dB | -10.8 dB |

The drawing costs accuracy at tt and ss_cold. Each series switch's finger strips and plates
add about 100 fF between the RF nodes on either side, and each RF node between sections
carries about 30 fF where the schematic estimated 15 fF. The series resistance of the RF and
shunt-ground paths is not in either simulated netlist yet (signoff/pending, atten_wiring).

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
make layout   # the attenuator drawn in Magic, its LVS netlist and its two simulated netlists
make crossings  # each block's shortest bench at the crossings of the ranges (outside CI)
make test     # measurement tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Debian packages it needs and calls `make test` with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: atten_1db to atten_8db, gatedrv, driver, bias |
| layout/ | atten.tcl, the Magic script that draws the attenuator with its gate drivers |
| spice/ | atten.spice (sections and gate drivers), ovastep.spice (core and top) |
| rtl/ | ovastep_seq.sv and its clock gate |
| flow/ | the sequencer's configuration, constraints and hook for the stock OpenROAD flow |
| scripts/ | synthesis, the sequencer's flow run, checks and routed SPICE view, netlist collection, results and corner tables, the attenuator's LVS and extracted netlists |
| benches/ | ngspice decks, the stability and model benches, the post scripts, the sequencer's Icarus bench and reset test (benches/logic.tcl, benches/logic/), the flow bench |
| model/ | ovastep_model.sv, the real-number model |
| plots/ | the datasheet's plot decks and scripts (`make plots`) |
| measure/ | raw-file reader, envelope, compression, loop gain, edge and two-port measurements, the logic bench's and the flow's report readers |
| tests/ | tcltest tests of measure/, with their ngspice decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | ovastep.toml (the whole macro), atten.toml (the drawn attenuator), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners that `make crossings` runs outside CI |
| doc/ | design review table and design notes |
