# PMOS headroom at 1.62 V

With the NMOS gate tied to the drain through RF, the drain sits at the NMOS Vgs. With the
stage at 10 mA at tt, that put the drain near 0.9 V at ss_cold, which left MP with
Vds - Vdsat - 0.36 V of only 0.09 V while MN had more than 0.4 V to spare. Widening MN to
300 um lowered the drain by only 30 mV.

MLS (gate on VBP) sources current into `gate`, which flows through RF to the drain, so the
drain sits below the NMOS gate. At 24 um (0.7 mA) it fixed ss_cold but left MP with 0.03 V
at ss_hot, where the stage runs at 9.8 mA from 1.62 V. At 48 um (1.5 mA, 0.19 V of shift at
tt) the operating-point margins were at least 0.10 V for both devices at tt, ss_cold, ss_hot
and ff_hot.

## Margin at each instant

Those figures subtracted the 0.36 V peak from the operating point's Vds - Vdsat. The
headroom bench (driver with bias, attenuator in state 0, 50 ohm load, 0.36 V peak at the
drain) takes Vdsat at each instant instead. Vdsat rises when the gate swings up, so the
margin is lower, and the 48 um design failed at two corners:

| Corner | MN (V) | MP (V) | Level shift (V) | VDDA current, RF core (mA) |
|---|---|---|---|---|
| tt | 0.141 | 0.250 | 0.183 | 10.8 |
| ss_cold | 0.175 | 0.168 | 0.106 | 5.5 |
| ss_hot | 0.110 | 0.033 | 0.184 | 9.4 |
| ff_hot | 0.054 | 0.261 | 0.276 | 19.3 |

The level shift only moves margin between the two devices. Their sum is the switched supply
less twice the swing and the two peak Vdsat values, and at ss_hot that sum was 0.14 V, so no
shift could give both 0.1 V. MP was the larger part: it ran at Vsg = 1.10 V at ss_hot and
its peak Vdsat was near 0.47 V. At ff_hot the shift had grown with the stage current and RF
to 0.28 V and taken MN's margin.

So we widened MP (and M6 with it, to keep the 28:1 mirror and the stage current) and cut
the level shift. Four attempts were run with `signoff sim` on the schematic. In the tables,
"base" is the 48 um design above.

| Attempt | Change |
|---|---|
| 1 | MP 280 to 560 um, M6 10 to 20 um, MLS 48 to 72 um (0.75 of the old shift), CP two pieces (3.6 pF) |
| 2 | as 1 with CP back to one piece (1.8 pF) |
| 3 | as 2 with MN 200 to 240 um and MLS 72 to 60 um |
| 4 | as 2 with MN 200 to 220 um and MLS 72 to 66 um (kept) |

Headroom margin, MN / MP (V):

| Corner | base | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| tt | 0.141 / 0.250 | 0.195 / 0.307 | 0.185 / 0.314 | 0.188 / 0.328 | 0.187 / 0.321 |
| ss_cold | 0.175 / 0.168 | 0.242 / 0.198 | 0.226 / 0.221 | 0.222 / 0.238 | 0.223 / 0.230 |
| ss_hot | 0.110 / 0.033 | 0.171 / 0.096 | 0.158 / 0.103 | 0.162 / 0.120 | 0.159 / 0.112 |
| ff_hot | 0.054 / 0.261 | 0.115 / 0.326 | 0.112 / 0.333 | 0.118 / 0.352 | 0.114 / 0.344 |

The other rows at tt / ss_cold / ss_hot / ff_hot:

| Figure | base | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| sparam.gain0_db | 4.79 / 4.78 / 4.97 / 2.84 | 5.19 / 5.08 / 5.38 / 3.39 | 4.93 / 4.82 / 5.14 / 3.08 | 5.28 / 5.08 / 5.49 / 3.55 | 5.12 / 4.96 / 5.33 / 3.33 |
| sparam.s11_db | -12.4 / -14.8 / -14.7 / -11.6 | -11.1 / -11.9 / -12.2 / -10.4 | -11.7 / -12.4 / -12.7 / -11.0 | -11.1 / -11.9 / -12.2 / -10.4 | -11.4 / -12.2 / -12.5 / -10.7 |
| sparam.att_err_db | 0.142 / 0.326 / 0.219 / 0.323 | 0.160 / 0.345 / 0.252 / 0.373 | 0.148 / 0.331 / 0.239 / 0.363 | 0.147 / 0.339 / 0.257 / 0.389 | 0.148 / 0.335 / 0.249 / 0.377 |
| compress.op1db_dbm | +2.15 / -2.14 / +0.41 / +4.02 | not run / -0.22 / +1.76 / +5.13 | +3.03 / -1.28 / +1.34 / +4.94 | not run / -1.73 / not run / +4.94 | +2.88 / -1.52 / +1.21 / +4.94 |
| stab.pm_deg | 137 / 131 / 133 / 137 | 141 / 134 / 137 / 139 | 139 / 132 / 135 / 139 | 142 / 134 / 138 / 140 | 141 / 133 / 137 / 140 |
| start.settle_ns | 40.8 / 66.8 / 54.7 / 25.9 | 70.2 / 114 / 91.7 / 45.8 | 41.4 / 68.2 / 55.2 / 26.3 | 41.1 / 68.0 / 54.8 / 25.7 | 41.3 / 68.1 / 54.9 / 26.0 |
| func.err_db (tt) | | | 0.135 | | 0.135 |

Attempt 1 nearly closed ss_hot, but the second CP piece slowed start-up to 114 ns at
ss_cold. EN low parks `pgate` at VDDA, and on wake the charge on CP and the PMOS gate has to
come out through RPB and VBP, which M5 sinks at only 0.26 mA at ss_cold. With one piece
(attempt 2) the start-up is back at its old figures and every corner meets 0.1 V, but MP at
ss_hot keeps only 3 mV over the row.

A wider MN lowers its Vgs and with it the drain, so it moves margin from MN to MP much as
the level shift does, and it also lowers MN's own Vdsat, which raises the sum by about
20 mV at ss_hot. Attempt 3 took the most of this. It costs OP1dB at ss_cold, because MN then
runs at a lower overdrive and leaves class A sooner, and each extra 5 mV of headroom costs
about 0.1 dB of OP1dB there. Attempt 4 sits between 2 and 3 and is what the schematic now
holds. Its least margins are 12 mV (MP at ss_hot) and 14 mV (MN at ff_hot) over the row, with
0.48 dB left on OP1dB at ss_cold.

A third header piece was also tried on attempt 2. It moved the MP margin at ss_hot by under
1 mV, because the header drops only 30 mV there, so it was left out.

The base design already missed op1db at ss_cold (-2.14 dBm) once compress moved to 40 ns
steps. The compression there was partly a headroom limit, and every attempt brings it back
above -2 dBm.

For attempt 4, wake and wake_late were also run at ss_cold (0.024 and 0.039 dB) and at
ff_hot (0.018 and 0.018 dB), against 0.5 dB. The driver's RF fault still fails input_match at
all four corners (S11 of -0.9 to -2.3 dB).

The supply current bench was not run. `signoff sim` refuses it (SIGNOFF ERROR: the deck of
bench current never uses {vddd}), because benches/current.sp feeds VDDD from {vdd} while the
powerdown_current row sets vddd. The VDDA current of the RF core (bias, driver and attenuator) at
the headroom bench's operating point is 10.9 mA at tt for attempt 4 (10.8 mA for base), well under 17 mA. Sleep
current with the wider MP and M6 was not measured for the same reason. Mismatch runs were not
made, and the att_err_db rise at ss_cold (0.326 to 0.335 dB nominal) eats into the margin of
accuracy_mismatch there.
