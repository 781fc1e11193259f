# Attenuator sections and gate drivers

The attenuator is four pi sections in the order 8, 2, 1 and 4 dB from RFIN side to RFOUT,
each driven by its own gatedrv. Every section has a bypass nfet across its series pad Rs and
a two-device stack in each shunt arm under the pad Rp. In the reference state the bypass is
on and the stacks are off. When a bit is set, G rises, GB falls, the bypass opens and the
stacks pull the arms down. The pads are res_generic_po, and every gate, body and deep n-well
resistor is res_high_po (W = 0.35 um, about 995 ohm per um of length plus 960 ohm of heads).

Each switch sits in its own isolated p-well and deep n-well. Its gate is fed through R_g,
its body goes to VSS through R_b and its deep n-well goes to VDDA through R_dn. All three RC
time constants are between 4 and 6.5 ns. That is more than 2 ns, which keeps each node's
pole five times below 0.4 GHz, and under 10 ns, so a state change settles well inside 60 ns.
The p-well junction is the kit's diode_pw2dn and the well-to-substrate junction is
diode_ps2dn, with areas estimated from a drawn outline (active plus 1.3 um for the tap ring,
then 1.5 um for the n-well ring). The kit diodes take area in um2 and perimeter in um. A
1000 um2 pw2dn reads 0.27 pF at 1.8 V reverse in an .ac test, and ps2dn reads 0.12 pF.

We float the deep n-well through R_dn instead of tying it to VDDA. Its junction to the
substrate then sits in series with the p-well junction, which cuts the shunt capacitance
that each body adds to the RF line. With the wells tied straight to VDDA the reference loss
at 2.5 GHz rose from 1.04 to 1.22 dB and the worst state error from 0.02 to 0.08 dB.

## Devices

The bypass switches, the 8 dB and 1 dB stacks, the pads and the MIMs have since been resized.
atten-centring-50ohm.md gives the switch sizes now drawn, and atten-centring-macro.md the pads
and MIMs.

| Switch | W (um), nf | Ron at tt (ohm) | R_g | R_b | R_dn | R_g C_g (ns) |
|---|---|---|---|---|---|---|
| bypass, every section | 520, 52 | 1.71 | 8 k | 6 k | 25 k | 6.3 |
| 8 dB shunt, 2 in series | 120, 12 | 14.8 for the stack | 30 k | 25 k | 60 k | 5.5 |
| 4 dB shunt | 70, 7 | 25.5 | 45 k | 40 k | 70 k | 5.0 |
| 2 dB shunt | 40, 4 | 44.5 | 75 k | 45 k | 75 k | 5.0 |
| 1 dB shunt | 24, 4 | 74.7 | 110 k | 90 k | 100 k | 5.0 |

The bypass Coff is 0.17 pF (Ron Coff about 290 fs). The 8 dB gate resistors are held above
5 ns on purpose, so that a tenfold R_g is caught by the settling figure. In a scratch run
with the 8 dB R_g lengths made ten times longer, the error 60 ns after the edge was 2.3 dB.

| Section | Rs (ohm) | Rp (ohm) | Cp (fF) |
|---|---|---|---|
| 1 dB | 5.51 | 569.6 | 60 |
| 2 dB | 12.23 | 340.9 | 66 |
| 4 dB | 25.24 | 189.9 | 76 |
| 8 dB | 52.69 | 92.0 | 126 |

Rp is the pad alone. The stack Ron comes on top of it. Every pad value includes its contact heads, and atten-pad-heads.md gives the stripes that make it up. Cp is a MIM cap across each Rp. It
lowers the arm impedance at the top of the band and offsets the bypass Coff that shunts Rs.
The values came from a network fit on switch S-parameters simulated at tt. Each section was
first fitted alone in 50 ohm, for its step relative to its own bypass state. Then all twelve
values were refined together on the 16-state error, with each section held to 0.06 dB of
its own step error and -20 dB of match. A fit on the chain error alone reached 0.012 dB but
left the 2 dB section with Rp 30% low, matched only because of its neighbours. We kept the
constrained fit, because the model composes states from per-section figures. The fitted
pads were then tilted towards more attenuation (0.05, 0.05, 0.02 and 0.15 dB for the 1, 2, 4
and 8 dB sections) to centre the corner spread with the driver as source; see
atten-corner-centring.md.

The bleed resistors Rbl at IN and OUT are 25 kohm. The wire estimates are 15 fF on each RF
junction, 10 fF on each G and GB run, 10 fF on the section ports and 5 fF inside the arms.

## Gate driver

gatedrv is a chain of five inverters on VDDA. B sees one 0.42/0.84 um inverter (about 2 fF),
which drives a 1/2 um buffer. That buffer drives the 3/6 um GB inverter and a splitter, and
the splitter drives the 3/6 um G inverter. GB thus switches one stage before G, so the bypass
opens before the shunt arms close and the gain moves monotonically in both directions.

## Results

These are the first-cut figures, before the corner centring, from scratch decks under ngspice 45, schematic netlists with wire estimates, 50 ohm ports.
Accuracy is the worst |attenuation - code| over 16 states, 22 points from 0.4 to 2.5 GHz.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| worst state error (dB) | 0.020 | 0.172 | 0.151 | 0.245 |
| state 0 loss at 0.4 / 2.5 GHz (dB) | 0.80 / 1.04 | 0.95 / 1.24 | 0.79 / 1.06 | 0.86 / 1.05 |
| worst S11 or S22 over 16 states (dB) | -14.1 | -12.2 | -13.0 | -15.0 |
| settling error 60 ns after B3 rises / falls (dB) | -0.005 / +0.008 | +0.012 / +0.008 | not run | not run |
| time to settle within 0.2 dB, rise / fall (ns) | 8.0 / 6.6 | 9.4 / 7.3 | not run | not run |
| G3 and GB3 edges, 10 to 90% (ps) | 60 to 100 | 90 to 160 | not run | not run |
| bypass Ron (ohm) | 1.71 | 2.29 | not run | not run |

Ron(ss_hot)/Ron(tt) is 1.34 for the bypass and for every shunt stack. The worst error at
ss_hot is state 15 at 0.4 GHz, where the higher Ron of both switch types reads as less
attenuation. At ff_hot it is state 15 at 2.5 GHz.

The settling deck drives B3 from a sky130_fd_sc_hd__buf_2 on its own VDDD supply, with a
2.45 GHz carrier at 0 dBm available. The envelope is taken cycle by cycle from the output and
compared with its mean 150 to 195 ns after the same edge. The compression deck holds state 0
and steps a 2.45 GHz tone from 0 to +18 dBm available in 20 ns steps. Gain compression is
0.04 dB at +12 dBm and 0.35 dB at +18 dBm, so the input P1dB is above +18 dBm at tt. It was
not run at other corners. Mismatch was not run.
