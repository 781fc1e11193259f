# Driver as a 50 ohm source

The signed-off driver was a poor 50 ohm source. Its output impedance sat at 20 ohm at tt and
15 ohm at ff_hot (real part, 0.4 to 2.5 GHz), and the whole macro read S22 of -9.6 dB at tt and
-7.6 dB at ff_hot in state 0. The attenuator was then centred off its own optimum to cancel
that source (atten-corner-centring.md).

## Where the low impedance came from

The plan put the low impedance down to the output conductance of the 0.15 um devices. The
operating point says otherwise. At tt the stage had gm of 82 mS (MN) and 68 mS (MP, about
three quarters of it reaching the gate through CP), so G is near 0.13 S, and the output
conductance was 14 mS (72 ohm). With RF at 130 ohm and a 50 ohm source,

    Zout = ro || (Rf + 50)/(1 + G 50) = 72 || 24 = 18 ohm

so the feedback term set it, and ro came second. The input sees the load in parallel with ro,
which is why S11 was still good: (Rf + 50 || ro)/(1 + G (50 || ro)) gave about 32 ohm.
Raising Rf raises both impedances, and at ff_hot (G up and Rf down with the res corner, ro
down with the 20 mA stage current) ro matters as much as the feedback.

Two things limit how far Rf can go. The Miller capacitance of the wide devices grows with the
gain, and S11 at 2.5 GHz is the first row to suffer. And the level shift that keeps the PMOS
out of triode is the MLS current through RF, so a longer RF makes the shift follow the res
corner more, which takes NMOS headroom at ff with high passives.

## Attempts

`signoff sim signoff/ovastep.toml sparam headroom compress --samples 0` at the four corners,
driver and bias as schematics, attenuator as its extraction (build/layout/atten_sim.spice),
and `signoff sim crossings/crossings.toml headroom` at the crossings. S22 and S11 are the
worst over all 16 states and the band.

| Attempt | Change |
|---|---|
| 0 | the signed-off driver: RF 130 ohm, MN 240/0.15, MP 700/0.15, MLS 70/0.15, 14 output pieces |
| 1 | RF 2.4 um long (about 210 ohm), MLS 36 um |
| 2 | RF 1.6 um, MN and MP at L = 0.18, MLS 36 um, 18 output pieces |
| 3 | as 2 with MN 264/0.18, MP and replica at L = 0.17, MLS 90/0.18 (kept) |

| Figure | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| S22, tt / ss_cold / ss_hot / ff_hot (dB) | -9.59 / -10.11 / -9.65 / -7.62 | -10.51 / -9.34 / -9.37 / -8.87 | -11.04 / -9.97 / -9.45 / -10.96 | -11.07 / -9.99 / -9.48 / -10.23 |
| S11, worst corner (dB) | -9.96 (ff_hot) | -8.66 (ss_cold) | -9.71 (ss_cold) | -9.47 (ss_cold) |
| gain0_db, worst corner | 3.12 (ff_hot) | 5.66 (ff_hot) | 5.77 (ss_hot) | 5.94 (ff_hot) |
| accuracy, ff_hot (dB) | 0.441 | 0.363 | 0.259 | 0.272 |
| OP1dB at ss_cold (dBm) | -1.55 | -0.94 | -0.92 | -0.89 |
| headroom, locked corners (V) | 0.126 | 0.149 | 0.119 | 0.121 |
| headroom, crossings (V) | 0.101 | not run | 0.064 (MP, ff_hot_vdda_low) | 0.108 (MP, ff_hot_vdda_low) |

Attempt 1 fixed tt but gave too little at ff_hot and cost S11 at 2.5 GHz. Longer channels
(attempt 2) halved the output conductance and fixed ff_hot, and the more feedback resistance
needed less of it. But they missed the headroom row at two crossings: MN kept 0.082 V at ff
with high passives and 1.98 V, and MP 0.064 V at ff, 1.62 V, 85 C with low passives. The
shift there was 0.218 and 0.175 V. The MLS current was nearly equal at the two crossings,
because its short channel raises it with the higher supply as much as the higher RF lowers
the bias current, so the shift simply followed RF.

Attempt 3 gives MLS a channel 0.01 um longer than the replica it mirrors. Its current then
falls where RF rises (0.99 mA with high passives and 1.98 V, 1.27 mA with low passives and
1.62 V, from the operating point), and the shift is 0.20 V at both, so one width serves both
ends. MN's width moves margin from MN to MP, and
MP at L = 0.17 sits between its output conductance and its Vdsat. Every headroom figure is
then 0.108 V or more at the locked corners and the eight crossings.

The output_match row still misses at ss_cold (-9.99 dB) and ss_hot (-9.48 dB). There the
driver alone is better than -14 dB, and the miss is the attenuator's own reflection at
2.5 GHz (about -10.5 dB in state 0 alone between 50 ohm ports at ss_cold), which the driver
had partly cancelled before. That is the attenuator's part of the work (atten-centring-50ohm.md).
