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

@@RESULTS@@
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

The tools are those of the chip image: ngspice, xschem, Yosys, Magic, netgen, KLayout, tclsh with
tcllib, and the sky130A PDK under `$PDK_ROOT`. Sign-off needs `signoff`, the project's
sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

```
make          # netlists, synthesis and the datasheet benches at typical, with a results table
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
| scripts/ | synthesis, the sequencer's SPICE writer, netlist collection, results table, the attenuator's LVS and extracted netlists |
| benches/ | ngspice decks, the stability bench and the post scripts |
| measure/ | raw-file reader, envelope, compression, loop gain and edge measurements |
| tests/ | tcltest tests of measure/, with their ngspice decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | ovastep.toml (the whole macro), atten.toml (the drawn attenuator), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners that `make crossings` runs outside CI |
| doc/ | design review table and design notes |
