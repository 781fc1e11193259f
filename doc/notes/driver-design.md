# Driver

The driver is one complementary current-reuse common-source stage (MN and MP) with a
res_high_po feedback resistor RF from `drain` to `gate`. The input resistance is
(Rf + RL || ro)/(1 + gm (RL || ro)), so with RF near 180 ohm the input sits near 50 ohm with no
coil, and the output impedance ro || (Rf + RS)/(1 + gm RS) is as high as the input match and
the headroom allow (driver-output-match.md). The
NMOS gate takes its DC through RF. The PMOS gate (`pgate`) is AC coupled from `gate` by CP
and biased from IBIAS through RPB, so MP is a 28:1 mirror of the replica M6, which the bias
block's current sink feeds, and sets the stage current. MH1 to MH3 form the supply header.
They are switches only and the NMOS source sits directly on VSS, because a footer with the
same drop would degenerate the NMOS, and the header alone already cuts the only DC path. The
11 pF bypass CD returns the PMOS signal current locally.

MLS sources about 0.85 mA from the switched supply into `gate` (1 mA before the drawn wiring
was simulated, driver-wiring-resistance.md). That current flows through RF into the drain, so
the drain sits about 0.15 V below the NMOS gate. Without it the drain
follows the NMOS Vgs, which rises at ss_cold while the supply falls, and MP runs out of
headroom. MLS has a channel 0.01 um longer than the replica it mirrors, so its current falls
where RF rises over the res corners and the shift holds.

The coupling caps are pieces of cap_mim_m3_1 and cap_mim_m3_2 at 30 x 30 um, the largest
size the kit's MIM generator draws: 14 at the input (25.5 pF at nominal, 22.5 pF at cap low)
and 18 at the output. Each pair of pieces is drawn stacked on one footprint, with the metal3
bottom plate and the metal5 top plate on the port (driver-layout.md). The wire estimates
CW1 to CW5 left the schematic once the driver was drawn, since its extraction carries the
wiring.

## Ports

| Port | Direction | Notes |
|---|---|---|
| IN | input | RFIN, 50 ohm source, AC coupled |
| OUT | output | to the attenuator input, AC coupled, rests at 0 V through its bleed |
| IBIAS | input | the bias block's sink current into the replica M6 (gate and drain), decoupled to VDDA by CVB1 |
| EN | input | high is on, from a sky130_fd_sc_hd output on VDDD |
| VDDA | supply | |
| VSS | ground | |

The netlist is `.subckt driver IN OUT IBIAS EN VDDA VSS`. The stability bench breaks the
loop at the `gate` end of the one res_high_po between `drain` and `gate` (XRF in the
schematic).

## Sleep

EN low turns the header off through the local inverter (MIP, MIN), and MPG pulls `pgate` to
VDDA at the same moment. MPD3 parks IBIAS at VDDA as well, so MP stays off in series with
the header.

## Key sizes

| Device | Size | Reason |
|---|---|---|
| MN | 264/0.18 um, 48 fingers | L = 0.18 for a lower output conductance at ff_hot; its Vgs sets the drain, so the width trades NMOS against PMOS headroom at the crossings |
| MP | 700/0.17 um, 140 fingers | 28 times M6 (25/0.17 um), wide for a low Vdsat at ss_hot; L between output conductance and Vdsat |
| RF | res_high_po 5.73 x 1.6 um | about 180 ohm at tt, the output match against S11 at 2.5 GHz; tracks RB over the res corners |
| MLS | 80/0.18 um, 16 fingers of 5 um | level shift of about 0.15 V through RF at every corner; 95 um until the drawn wiring took NMOS headroom (driver-wiring-resistance.md) |
| CP, RPB | 1.8 pF, 1.8 kohm | one MIM piece, so wake-up stays short |
| MH1, MH2, MH3 | 3 x 672/0.15 um | switch header, about 30 mV at ff, 1.62 V, 85 C; MHR is 72 um, 1/28 of it |
| CIN, COUT | 14 and 18 pieces of 30 x 30 um, stacked in pairs | 0.15 dB or less each at 0.4 GHz at cap low; COUT sets S22 at 0.4 GHz |
| CD | 6 x 30 x 30 um | header bypass |

The header is split in three because the pfet model bins stop at a total width of about 1 mm.

## Results

Schematic figures from `signoff sim signoff/ovastep.toml sparam headroom compress stab start
--schematic --samples 0` at the four corners, with the bias schematic and the attenuator's
extraction (build/layout/atten_sim.spice) and no wire estimates in the driver. The headroom,
sparam, compress and stab benches see the driver with its bias and the attenuator, so gain
and the matches are those of the whole core. The drawn driver's figures are in
driver-layout.md and the README.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| MN headroom margin (V) | 0.171 | 0.230 | 0.110 | 0.123 |
| MP headroom margin (V) | 0.357 | 0.260 | 0.168 | 0.405 |
| sparam.gain0_db | 6.98 | 6.59 | 6.55 | 6.46 |
| sparam.s11_db | -10.15 | -10.10 | -10.30 | -9.76 |
| sparam.s22_db | -11.09 | -10.69 | -10.18 | -9.23 |
| compress.op1db_dbm | +3.11 | -0.03 | +1.87 | +4.08 |
| stab.pm_deg | 136 | 130 | 131 | 138 |
| start.settle_ns (bias output) | 18.1 | 19.5 | 21.6 | 15.6 |
| start.settle_stage_ns (stage current) | 59.1 | 89.1 | 75.4 | 40.2 |

The loop gain comes from a Tian probe (a 0 V source in series and a 0 A current source, two
AC runs) at the `gate` end of RF, swept from 1 MHz to 20 GHz with the real coupling caps.

## Open points

- OP1dB at ss_cold is current-limited: the constant-gm bias gives the stage about 5.5 mA
  there, against 20 mA at ff_hot (the constant-gm spread).
- The least headroom margins are MN at ss_hot (0.110 V) and MP at ff, 1.62 V, 85 C with low
  passives (0.106 V, driver-output-match.md).
- The output impedance stays at 20 ohm at ff_hot and 26 ohm at tt (driver alone), so the
  attenuator still leans against it (atten-centring-macro.md).
