# Driver headroom at the crossings

## What failed

`make crossings` with the earlier sizes (MN 220 um, MP 560 um, M6 20 um, MLS 66 um, two
header pieces) gave the headroom bench's least Vds - Vdsat (row driver_headroom, at least
0.1 V) below the row at two crossings:

| Crossing | MN (V) | MP (V) |
|---|---|---|
| ff_hot_vdda_low (ff, low passives, 85 C, VDDA 1.62 V, VDDD 1.98 V) | 0.113 | 0.066 |
| ff_highpass (ff, high passives, 85 C, 1.98 V) | 0.092 | 0.470 |
| ff_low_hot (ff, typical passives, 85 C, 1.62 V), just met | 0.100 | 0.130 |

At ff_hot_vdda_low the two margins add to 0.179 V, so no level shift could give both 0.1 V:
the sum itself had to grow. At ff_highpass the shift through the high RF takes MN's margin.

## Attempts

Each attempt was a copy of the tree with the schematic changed, run with `signoff sim` on the
headroom bench at the three crossings (crossings/crossings.toml) and the four locked corners
(signoff/ovastep.toml), the attenuator as its extraction.

| Attempt | Change from the earlier sizes |
|---|---|
| 1 | MP 560 to 700 um and M6 20 to 25 um (the 28:1 mirror kept) |
| 2 | 1, and a third 672 um header piece, with the bias replica header MHR 48 to 72 um |
| 3 | 2, and MN 220 to 240 um |
| 4 | 2, and MLS 66 to 74 um |
| 5 | 3, and MLS 66 to 70 um (kept) |

Least margin MN / MP (V):

| Corner | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| ff_hot_vdda_low | 0.135 / 0.074 | 0.137 / 0.083 | 0.129 / 0.097 | 0.126 / 0.090 | 0.124 / 0.101 |
| ff_highpass | 0.119 / 0.470 | 0.119 / 0.474 | 0.110 / 0.489 | 0.104 / 0.485 | 0.102 / 0.494 |
| ff_low_hot | 0.121 / 0.138 | 0.123 / 0.144 | 0.116 / 0.157 | 0.113 / 0.152 | 0.111 / 0.161 |
| tt | 0.213 / 0.333 | 0.215 / 0.338 | 0.207 / 0.351 | 0.204 / 0.347 | 0.202 / 0.356 |
| ss_cold | 0.239 / 0.240 | 0.245 / 0.244 | 0.238 / 0.255 | 0.239 / 0.250 | 0.236 / 0.258 |
| ss_hot | 0.183 / 0.121 | 0.191 / 0.133 | 0.183 / 0.147 | 0.181 / 0.142 | 0.178 / 0.151 |
| ff_hot | 0.144 / 0.345 | 0.144 / 0.354 | 0.133 / 0.371 | 0.129 / 0.365 | 0.125 / 0.377 |

Attempt 5 meets 0.1 V at every corner run, with 1 mV to spare at ff_hot_vdda_low and 2 mV at
ff_highpass. Its other rows in single `signoff sim` runs on the extracted attenuator:

| Figure | tt | ss_cold | ss_hot | ff_hot | Earlier sizes, worst |
|---|---|---|---|---|---|
| sparam.att_err_db (dB) | 0.127 | 0.191 | 0.147 | 0.508 | 0.476 (ff_hot) |
| sparam.gain0_db (dB) | 4.85 | 4.65 | 5.08 | 3.14 | 2.93 (ff_hot) |
| sparam.s11_db (dB) | -10.66 | -11.41 | -11.72 | -9.95 | -10.57 |
| compress.op1db_dbm (dBm) | | -1.526 | | | -1.753 (ss_cold) |
| start.settle_ns (ns) | | 69.1 | | | 68 (ss_cold) |
| stab.pm_deg (deg) | | 135.5 | | 141.4 | |
| current.idd_ma (mA) | 11.22 | | | | 10.9 (tt) |
| current.ipd_ua at 85 C, worst VDDD (uA) | 1.16 | | | 3.23 | 3.10 (ff_hot) |

The wider MN helps OP1dB at ss_cold here, against the earlier finding that it costs it
(driver-headroom.md): with the wider MP and the third header piece, MN's overdrive at ss_cold
is no longer the limit. The cost is at ff_hot: the larger drain capacitance moves the
driver's output impedance, and accuracy there reads 0.032 dB worse and S11 0.6 dB worse,
both still met. The whole CI run and `make crossings` give the figures of record.
