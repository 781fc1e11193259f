# Balun

The balun turns RFOUT into the balanced drive of an on-chip PA in differential mode. It
terminates the attenuator with a DC-coupled resistor Rt through a body-floated switch MT, and a
two-stage splitter behind a small coupling cap CS drives OUTP and OUTN, each loaded by the
PA's 0.3 pF. The first stage is a differential pair with one gate AC grounded, which does the
single-ended to differential conversion at a low level, and the second stage is a pair of
complementary common-source stages, one a side, which supply the output current class-AB
fashion. With BAL_EN low every current path is open and the balun loads RFOUT with 79 to
94 fF.

```
 IN ──┬─ MT ─ Rt ─ VSS                     termination, on with BAL_EN
      │
      └─ CS ─ MA1 ┐  ┌ MA2 ─ vx (AC ground)
            a1 ─┘  ta  └─ a2                first stage, RA loads, cascoded tail MATC/MAT
            │          │
   CNP,CPP ─┴─ MNP/MPP ─ OUTP     CNN,CPN ─┴─ MNN/MPN ─ OUTN     second stage
```

We chose two stages because a single pair could not meet diff_op1db at ss_cold within the
current budget (see "What failed on the way"). Balance comes from the first stage alone: its
two outputs are equal and opposite as long as its tail is a good current source, and the two
second-stage halves are copies of each other.

## Termination

MT (110 um, L = 0.15) sits between IN and Rt, its gate fed from BAL_EN through RGT and its
body tied to VSS through RBT, in its own p-well inside deep n-well like a shunt arm of the
attenuator, with the kit's pw2dn and ps2dn diodes at estimated areas. Rt is two 5 x 4.7 um
res_generic_po stripes with 14 contacts a head, 33 ohm at tt. With MT's Ron the termination
measures, as the real part at IN of the awake balun in a development deck:

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Rt + Ron (ohm) | 41.3 | 47.3 | 54.8 | 34.4 |

The value is below 50 ohm at tt on purpose. The pads, heads included, move by -22% and +32%
between ff_hot and ss_hot, and Rt moves with them. That helps at ff_hot (0.23 dB there against
0.42 dB single-ended) but hurts at ss_hot, and the whole macro's diffsp set the length:

| Rt stripe length (um) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 7.2 | 0.30 | 0.37 | 0.63 | 0.34 |
| 6.0 | 0.25 | 0.32 | 0.51 | 0.28 |
| 5.0 | 0.31 | 0.37 | 0.40 | 0.21 |
| 4.7 | 0.32 | 0.39 | 0.38 | 0.21 |

(att_err_db in dB, scratch runs of `signoff sim signoff/ovastep.toml diffsp` during the design,
on earlier sizes of the splitter and of MT; the splitter hardly moves these figures.) A wider
MT would cut Ron's own rise at ss_hot (+40% from tt), but MT's off capacitance is most of the
sleeping load, and 110 um leaves 6 fF of margin at ss_hot.

MT sits on the RF side so that Rt's plate capacitance hangs behind the open switch in sleep.

## Splitter

CS (13 x 13 um, 350 fF, bottom plate on g1) couples IN into MA1's gate, with 1.4 dB of loss
at 2.45 GHz against the gate's capacitance. MA1 and MA2 are 32 um at L = 0.15. MA2's gate is
vx, held 0.15 V under VDDA and decoupled to VDDA by CX, and MA1 takes the same DC through RG1.
Each side's load RA is 740 ohm of res_high_po, 2.85 um wide so that the two loads' mismatch
stays under 0.05 dB of amplitude balance.

The tail is a cascode, MATC (52 um, L = 0.15) over MAT (152 um, L = 0.5), 1.9 mA at tt. A
single L = 0.5 device in the 0.35 to 0.7 V that the tail gets left 0.5 to 2 dB of amplitude
imbalance below 1 GHz. The cascode gate sits 0.35 V under vx, both drops taken by MX's copy of
the reference current on RX and RX2. At 2.5 GHz the tail node's capacitance and MA1's
gate-drain capacitance leave a common-mode error that CNT (g1 to ta) and CFA (g1 to a1), both
at the kit's smallest MIM of 9.5 fF, cancel to within 0.2 dB and 2 degrees at every corner.

Each second-stage half is an NMOS of 28 um and a PMOS of 112 um, both at L = 0.15, driven in
phase from its first-stage output through 0.5 pF (CNP, CNN) and 1.15 pF (CPP, CPN). The PMOS
gates take their DC from vbp through RPP and RPN (6.4 kohm), so each PMOS mirrors MB 14:1 and
carries 1.24 mA at tt. Each NMOS gate takes its drain's DC through RFP or RFN (8.4 kohm), so
the outputs sit at one NMOS Vgs, 0.88 V at ss_cold and 0.92 V at tt. The NMOS width matches the
two devices' strength, so that their square-law terms cancel: in a development deck, a half
of these proportions with 0.6 mA at ss_cold stayed within 0.2 dB of its small-signal gain at
0.25 V peak into 0.3 pF. The NMOS sources meet at vf, which the footer MFT (240 um, L = 0.5)
ties to VSS with 22 mV of drop at tt.

## Bias and enable

The bias block's new mirror output M6 sinks IBAL, 2 x M1 or about 97 uA at tt. MB is its diode
and MBS, an NMOS pass switch on BAL_EN, opens it. The second stage tracks gm through MB.

The first stage runs on a current of its own, (VDDA - Vgs)/RREF into the diode MD, which MAT
mirrors 9.5:1. On IBAL, through a PMOS mirror into MD, it spread 3.7:1 from ss_cold to ff_hot
(the constant-gm current's 2.7:1 and the short PMOS mirror's Vds mismatch), and at ff_hot
the drop on RA pushed the pair into triode. The resistor reference spreads 0.72 to 1.34 of
tt, so a1 and a2 sit between 1.04 and 1.15 V at every corner. MRS opens RREF in sleep and MDP
holds vy at VSS.

With BAL_EN low, MBS, MRS and MFT open, MX and the tail turn off, MUP and MUN lift OUTP and
OUTN to VDDA and MT opens. With the outputs at VDDA, MPP and MPN see no drain-source voltage.
When the NMOS gates were held at VSS instead, RFP and RFN pulled the outputs down with them
and the two PMOS leaked 9.3 uA at ff_hot. vx, the cascode gate, g1, a1 and a2 go to VDDA
through their resistors, vy to VSS.

| Port | Direction | Notes |
|---|---|---|
| IN | input | RFOUT, rests at 0 V; Rt + Ron to VSS in differential mode |
| OUTP, OUTN | output | to the PA's inputs, 0.3 pF each; about 0.9 V DC awake, VDDA asleep |
| BAL_EN | input | VDDA level, high in differential mode while awake |
| IBAL | input | the bias block's sink current, drawn through MB; none with BAL_EN low |
| VDDA | supply | |
| VSS | ground | |

The netlist is `.subckt balun IN OUTP OUTN BAL_EN IBAL VDDA VSS`. Until the balun is drawn
the schematic carries wire and plate estimates (CWIN to CWON), the coupling caps' bottom
plates at 12.4 aF/um2 among them.

## Results

Whole-macro figures below are from the balun's schematic (commit cbe6de4), with the
attenuator and the driver as their extractions and the bias as the capacitance extraction of
the new layout, the configuration of signoff/ovastep.toml. Runs:

- D: `signoff sim signoff/ovastep.toml diffsp dcompress --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2`
- DM: `signoff sim signoff/ovastep.toml diffsp --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 2`
- S: `signoff sim signoff/ovastep.toml sparam compress --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2`
- SM: `signoff sim signoff/ovastep.toml sparam --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 2`

Differential mode (worst over states and 0.4 to 2.5 GHz; mismatch rows give the worst of 10
samples):

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| diff_accuracy (dB) | 0.6 | 0.302 | 0.372 | 0.405 | 0.227 | D |
| diff_accuracy_mismatch (dB) | 0.6 | 0.353 | 0.422 | 0.514 | 0.357 | DM |
| diff_gain (dB) | at least 0 | 17.55 | 14.86 | 15.11 | 16.76 | D |
| diff_amplitude (dB) | 0.5 | 0.105 | 0.105 | 0.130 | 0.179 | D |
| diff_amplitude_mismatch (dB) | 0.5 | 0.239 | 0.235 | 0.250 | 0.300 | DM |
| diff_phase (deg) | 5 | 0.86 | 1.08 | 0.84 | 1.12 | D |
| diff_phase_mismatch (deg) | 5 | 1.53 | 1.81 | 1.48 | 1.71 | DM |
| diff_input_match (dB) | -8 | -9.87 | -8.83 | -9.10 | -9.88 | D |
| balun_sleep_load (fF) | 100 | 85.1 | 91.5 | 93.8 | 78.7 | D |
| diff_op1db (V peak) | at least 0.5 | 0.876 | 0.531 | 0.602 | 0.876 | D |

Single-ended mode with the balun asleep, against the clean-clone run at e54bfc5 in the README:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| accuracy (dB) | 0.6 | 0.288 (0.260) | 0.345 (0.348) | 0.313 (0.281) | 0.421 (0.396) | S |
| accuracy_mismatch (dB) | 0.6 | 0.412 (0.386) | 0.399 (0.403) | 0.429 (0.399) | 0.554 (0.531) | SM |
| gain (dB) | at least 0 | 4.865 (4.949) | 4.154 (4.265) | 4.143 (4.255) | 4.682 (4.743) | S |
| input_match (dB) | -8 | -9.925 (-9.921) | -8.929 (-8.963) | -8.954 (-8.989) | -9.913 (-9.91) | S |
| op1db (dBm) | at least -2 | 2.128 (2.241) | -1.626 (-1.457) | 0.823 (0.952) | 3.210 (3.261) | S |
| output_match (dB), own row, pending | -10 | -9.28 (-9.88) | -8.22 (-8.82) | -8.54 (-9.20) | -9.98 (-10.48) | S |

The sleeping load costs 0.1 dB of gain, up to 0.17 dB of OP1dB and about 0.6 dB of S22, which
now misses -10 dB at ff_hot as well.

The figures below come from development ngspice decks, not kept in the repository, on the
netlist of cbe6de4: the balun with the bias's schematic (IBAL tap included) and a 50 ohm source
at IN for the block, and ovastep_core with the same extractions as above for the core.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| balun current, awake, IBAL's branch included (mA) | 4.76 | 2.73 | 3.71 | 7.86 |
| balun current, BAL_EN low (uA) | | | | 0.15 |
| 0.5 dB of settled gain after EN and BAL_EN rise, bias start included (ns) | 32 | 51 | 50 | 32 |
| core VDDA current in differential mode (mA) | 14.76 | | | |
| core VDDA current in single-ended mode (mA) | 10.23 | | | |
| core VDDA current asleep, 85 C (uA) | | | | 1.19 |

`signoff run signoff/bias.toml -j 2` gives SIGNOFF PASS with M6 drawn (bias_startup 21.4 to
31.4 ns, it was 18.9 to 28.0), and the whole macro's start bench reads 21.4 to 31.4 ns (`signoff sim
signoff/ovastep.toml start --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2`).

Not run: the current, func, dfunc, wake and wake_late benches, which stop on the sequencer's
netlist until it gains DIFF and BAL_EN, so diff_supply_current, the power-down rows and the
differential transients have no figure yet. The core's 14.76 mA above stands in for the supply
current, under 17 mA with the sequencer's share.

## What failed on the way

One resistor-loaded pair. At ss_cold the driver compresses by 1 dB at 0.27 V peak on RFOUT, so
the splitter needs a gain near 2.7 from RFOUT and has to stay linear with 0.25 V a side on
0.3 pF, 1.35 mA of peak current a side. A class-A pair on a 3 mA tail at ss_cold and 400 ohm
loads compressed by 1 dB at 0.39 V differential in a development deck, and 4 mA at ss_cold is
about 7 mA at tt on the constant-gm spread. A complementary pair (NMOS and PMOS pairs sharing
the current) halves that, but at 1.62 V its two tails get under 0.3 V each and gave 1 to 3 dB
of imbalance even with ideal biases. Fix: a small first stage for the conversion and the
complementary stages, one a side, for the current.

The first stage's tail. A plain tail left the imbalance at 0.5 to 2 dB, since its output
conductance is a large fraction of the pair's gm at that Vds. Fix: the cascode, with vx and
the cascode gate referred to VDDA.

The first stage on IBAL. See "Bias and enable": the pair went into triode at ff_hot (1.9 dB of
imbalance, 5 dB of gain lost). Fix: RREF.

Source degeneration in the first stage. 50 ohm a side linearised the pair, but cost 3 dB of
gain, so that the driver carried more of the compression: diff_op1db at ss_cold read 0.49 V
with it and 0.56 V without it, both with the cascoded tail and on the development netlist
that preceded the schematic (0.53 V on the schematic, whose junction areas are larger).

Sleep current. MPP and MPN leaked 9.3 uA at ff_hot into the grounded NMOS gates. A PMOS header
cut that to 0.25 uA, but its drop fed back on the second stage's class-AB current and took
0.2 to 0.4 dB more compression at ss_cold (diff_op1db 0.51 V with a 480 um header). Fix:
the footer MFT and the pull-ups MUP and MUN, 0.15 uA.

Start-up. At ss_cold the output took 100 ns to come within 0.5 dB: IBAL, 59 uA there, had to
pull a 0.8 pF decoupling cap on vbp and the PMOS coupling caps down from VDDA, and the NMOS
gates, kicked to -0.4 V as a1 fell, came back through 16 kohm. Fix: no cap and no sleep
pull-up on vbp, RF 8.4 kohm and RP 6.4 kohm, 32 to 51 ns.

## Open

- The differential transients, the supply current and the power-down rows wait for the
  sequencer's DIFF bit.
- Under mismatch the splitter's gain at ss_cold spreads by 0.48 dB (sigma, run DM); diff_op1db
  has no mismatch row, and its nominal margin at ss_cold is 6%.
- The balun is not drawn; MT's wells and the wire and plate loads are estimates.
