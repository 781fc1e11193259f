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
  EN, RST_N, D[3:0], CLK ──[ ovastep_seq, sky130_fd_sc_hd ]────────┘
```

## Results

The figures below come from `make test` (the `.ci/run` run, `signoff run signoff/ovastep.toml`)
on the schematic netlists: the leaves are xschem netlists with estimated wire loads and kit
junction diodes, and the sequencer is the Yosys netlist of sky130_fd_sc_hd cells extracted
from their layouts with capacitance. The table is from before the attenuator was drawn. Corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) with high passives, and ff_hot (1.98 V, 85 C)
with low passives. The verdict of that run is SIGNOFF OPEN, with every open item in
`signoff/pending`.

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| accuracy, every state against its code, 0.4 to 2.5 GHz | at most 0.6 dB | 0.137 dB | 0.399 dB | ss_cold |
| accuracy_mismatch, 10 samples at tt | at most 0.6 dB | | 0.297 dB | sample 2 |
| gain, S21 in state 0 | at least 0 dB | 4.94 dB | 2.88 dB | ff_hot |
| input_match, S11 over all states | at most -8 dB | -12.4 dB | -11.5 dB | ff_hot |
| op1db, state 0 at 2.45 GHz | at least -2 dBm | +2.49 dBm | -1.42 dBm | ss_cold |
| settling, 60 ns after the 8 dB edge | at most 0.2 dB | 0.001 dB | 0.003 dB | ss_hot |
| wake, 250 ns after EN | at most 0.5 dB | 0.001 dB | 0.035 dB | ff_hot |
| supply_current, awake in state 0 | at most 17 mA | 10.8 mA | | tt only |
| powerdown_current at 85 C, clock running | at most 5 uA | 1.12 uA | 3.16 uA | ff_hot |
| powerdown_clock_stopped at 85 C (own row) | at most 5 uA | 0.64 uA | 2.61 uA | ff_hot |
| function_tt and function, whole circuit with the sequencer | at most 0.6 dB | 0.131 dB | 0.404 dB | ss_cold |
| stability, worst phase margin | at least 45 deg | 137 deg | 130 deg | ss_cold |
| startup, bias within 2% | at most 150 ns | 41 ns | 67 ns | ss_cold |
| atten_p1db (stretch), attenuator alone | at least +12 dBm | not measured | | |

The stretch row is not measured because the attenuator does not compress by 1 dB within the
bench's steps. At tt it compresses 0.74 dB at +22 dBm available, and above that the kit's
well-diode cards stop the run (doc/notes/attp1db-well-junctions.md). The model, the logic bench
and reset test, and the OpenROAD flow are not built yet, so their rows are open.

### Drawn attenuator

layout/atten.tcl draws the attenuator with its gate drivers from the kit's device
generators. It is clean in the KLayout deck and Magic's full rules and matches its schematic
in LVS, with the well diodes and wire estimates left out of the LVS netlist. The whole-macro
benches now simulate Magic's extraction with capacitance only. The well junctions, the pad
heads and the wiring resistance are not in that netlist yet, because signoff refuses the
netlist that carries them (doc/notes/atten-layout-extraction.md, signoff/pending). Single
runs of `signoff sim` at each corner, and the clean run that signoff's fault check makes, gave
(the schematic's settling, op1db and function figures are from the table above):

| Figure | Corner | Schematic | Extracted (capacitance) |
|---|---|---|---|
| accuracy | tt | 0.136 dB | 0.308 dB |
| accuracy | ss_cold | 0.417 dB | 0.555 dB |
| accuracy | ss_hot | 0.204 dB | 0.314 dB |
| accuracy | ff_hot | 0.312 dB | 0.162 dB |
| gain | tt | 4.98 dB | 5.01 dB |
| input_match | tt | -12.2 dB | -12.5 dB |
| settling | tt | 0.001 dB | 0.0007 dB |
| settling, worst | | 0.003 dB (ss_hot) | 0.0014 dB (ss_cold) |
| op1db | tt | +2.49 dBm | +2.57 dBm |
| op1db | ss_cold | -1.42 dBm | -1.27 dBm |
| function | tt | 0.131 dB | 0.308 dB |
| function | ss_cold | 0.404 dB | 0.553 dB |

Most of the change comes from the series switches. Their drawn finger strips and drain and
source plates add about 100 fF between the RF nodes on either side of each switch, on top of
the device's own off capacitance, and each RF node between sections carries about 30 fF to
VSS where the schematic estimated 15 fF.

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
| VDDD | supply | 1.62 to 1.98 V | sequencer cells |
| VSS | ground | | substrate |

The sequencer needs two clock edges after EN falls: the first sets B to 1111 and the second
drops BIAS_EN. A radio that stops CLK together with EN would leave the driver biased through
sleep, so the clock may only stop after those two edges (the current bench checks this case).
On EN the code is loaded at the fifth rising edge, 125 to 156 ns after EN depending on its
phase. An EN within two edges of reset release waits up to two more edges for the reset
synchroniser.

## Build and test

The tools are those of the chip image: ngspice, xschem, Yosys, Magic, netgen, tclsh with
tcllib, and the sky130A PDK under `$PDK_ROOT`. Sign-off needs `signoff`, the project's
sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

```
make          # netlists, synthesis and the datasheet benches at typical, with a results table
make layout   # the attenuator drawn in Magic, its LVS netlist and its extracted netlist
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
| scripts/ | synthesis, the sequencer's SPICE writer, netlist collection, results table, the attenuator's LVS and extracted netlists |
| benches/ | ngspice decks, the stability bench and the post scripts |
| measure/ | raw-file reader, envelope, compression, loop gain and edge measurements |
| tests/ | tcltest tests of measure/, with their ngspice decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | ovastep.toml, the locked limits and the pending list |
| doc/ | design review table and design notes |
