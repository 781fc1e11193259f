# Driver

The driver is one complementary current-reuse common-source stage (MN and MP) with a
res_high_po feedback resistor RF from `drain` to `gate`. The input resistance is
(Rf + RL)/(1 + gm RL), so with RF at 130 ohm the input sits near 50 ohm with no coil. The
NMOS gate takes its DC through RF. The PMOS gate (`pgate`) is AC coupled from `gate` by CP
and biased from IBIAS through RPB, so MP is a 28:1 mirror of the replica M6, which the bias
block's current sink feeds, and sets the stage current. MH1 to MH3 form the supply header.
They are switches only and the NMOS source sits directly on VSS, because a footer with the
same drop would degenerate the NMOS, and the header alone already cuts the only DC path. The
11 pF bypass CD returns the PMOS signal current locally.

MLS sources 1.0 mA from the switched supply into `gate`. That current flows through RF into
the drain, so the drain sits 0.13 V below the NMOS gate. Without it the drain follows the
NMOS Vgs, which rises at ss_cold while the supply falls, and MP runs out of headroom.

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

The netlist is `.subckt driver IN OUT IBIAS EN VDDA VSS`. The stability bench can break
the loop at the `gate` end of XRF.

## Sleep

EN low turns the header off through the local inverter (MIP, MIN), and MPG pulls `pgate` to
VDDA at the same moment. MPD3 parks IBIAS at VDDA as well, so MP stays off in series with
the header. With the 280 um MP the stack leaked 0.53 uA at ff_hot.

## Key sizes

| Device | Size | Reason |
|---|---|---|
| MN | 240/0.15 um, 48 fingers | gm for the match, a drain low enough for MP, and a low Vdsat at ff, 1.62 V, 85 C |
| MP | 700/0.15 um, 140 fingers | 28 times M6 (25 um) in the bias, wide for a low Vdsat at ff, 1.62 V, 85 C |
| RF | res_high_po 5.73 x 1.0 um, 130 ohm | input match, tracks RB over the res corners |
| MLS | 70/0.15 um | level shift through RF (1.0 mA at tt with the earlier 66 um) |
| CP, RPB | 1.8 pF, 1.8 kohm | one MIM piece, so wake-up stays short |
| MH1, MH2, MH3 | 3 x 672/0.15 um | the third piece gives MP about 10 mV at ff, 1.62 V, 85 C; MHR in the bias is 72 um, 1/28 of it |
| CIN, COUT | 14 and 18 x 30 x 30 um, stacked in pairs | 0.15 dB or less each at 0.4 GHz at cap low |
| CD | 6 x 30 x 30 um | header bypass |

The header is split in two because the pfet model bins stop at a total width of about 1 mm.

## Results

The table below is for the earlier sizes (MN 220 um, MP 560 um, MLS 66 um, two header
pieces). The present sizes came from the headroom attempts at the crossings
(driver-headroom-crossings.md), whose figures are there.

Figures from `signoff sim signoff/ovastep.toml BENCH --corner CORNER --samples 0` on the
schematic. The headroom, sparam, compress and stab benches see the driver with its bias
and the attenuator in state 0 (sparam over all states), so gain and S11 are those of the
whole core. The headroom margin is the least Vds - Vdsat over a cycle with 0.36 V peak at
the drain (the headroom note has the attempts that led here). The whole circuit with the
sequencer gives func.err_db of 0.135 dB at tt.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| MN headroom margin (V) | 0.187 | 0.223 | 0.159 | 0.114 |
| MP headroom margin (V) | 0.321 | 0.230 | 0.112 | 0.344 |
| Level shift, gate to drain (V) | 0.132 | 0.073 | 0.131 | 0.210 |
| VDDA current, RF core (mA) | 10.89 | 5.31 | 9.29 | 20.33 |
| sparam.gain0_db | 5.12 | 4.96 | 5.33 | 3.33 |
| sparam.s11_db | -11.4 | -12.2 | -12.5 | -10.7 |
| compress.op1db_dbm | +2.88 | -1.52 | +1.21 | +4.94 |
| stab.pm_deg | 141 | 133 | 137 | 140 |
| start.settle_ns | 41.3 | 68.1 | 54.9 | 26.0 |

The loop gain comes from a Tian probe (a 0 V source in series and a 0 A current source, two
AC runs) at the `gate` end of XRF, swept from 1 MHz to 20 GHz with the real coupling caps.

## Open points

- OP1dB at ss_cold is -1.52 dBm, 0.48 dB above the row. The constant-gm bias gives the stage
  only 5.3 mA there, and the compression is current-limited.
- The least headroom margins are MP at ss_hot and MN at ff_hot, 12 and 14 mV above the row.
- The crossings outside the locked corners gave an MP margin of 0.05 V at ff, 1.62 V, 85 C
  and S11 of -9.5 dB at ff, 1.98 V, -40 C with the 280 um MP and the operating-point margin.
  They have not been rerun with the headroom bench or the present sizes.
- Driver current at ff_hot is 20 mA, the constant-gm spread (0.52 to 1.78 of tt).
- S22 was -8.3 dB at tt and -6.1 dB at ff_hot with the 280 um MP, and has not been rerun.
  The attenuator sees this source.
- The sleep current of the driver (0.53 uA at ff_hot with the 280 um MP) has not been
  measured with the present sizes.
