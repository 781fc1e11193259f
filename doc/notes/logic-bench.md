# Logic bench and reset test

The sequencer's RTL (rtl/ovastep_seq.sv with its clock gate) is checked in Icarus by two
testbenches. benches/logic/logic_bench.sv drives it at 32 MHz, feeds its BIAS_EN and B into
the core model (ovastep_core_model), and runs the behavioural macro model (ovastep_model) beside
it on the same inputs, DIFF included. benches/logic/logic_reset.sv runs the RTL alone through
reset. Both are compiled and run by benches/logic.tcl, which is the `logic` bench of
signoff/ovastep.toml:

```
signoff sim signoff/ovastep.toml logic --out build/logic_run
```

It prints two figures, judged at tt only because no transistor corner bears on the RTL.

| Figure | Row | Meaning |
|---|---|---|
| logic.failures | logic_bench | failed checks of the bench |
| logic.unknown_outputs | logic_reset | outputs (BIAS_EN, BAL_EN, B3 to B0) that were unknown at any sample point after reset |

The model is read from model/ovastep_model.sv with its compiled-in tt parameters. When that
file is missing, or iverilog or vvp fails, writes to stderr or ends without its closing line,
the script stops with an error and prints no figure.

## Bench sequence

EN, D and DIFF are launched 1 ns after a rising edge of CLK, except for the wakes with the
early phase, where EN arrives 2 ns before an edge. Every wake turns DIFF over just after the
wake edge, and every EN fall turns it over with EN. The bench goes through these steps in
order:

1. RST_N falls from unknown and is held for 20 edges with CLK running and DIFF high, then is released.
2. Idle for 32 edges with D and DIFF changing at every edge.
3. Six wakes, alternating the two EN phases (codes 0, 0, 15, 5, 10 and 7, DIFF 0, 1, 1, 0, 0 and 1), each followed by EN falling.
4. A wake in differential mode, then every ordered pair of distinct codes (240 changes), waiting 1 us after each.
5. D changing again at the first edge of an update (8 to 7 then 1, 1 to 6 then 8, 5 to 10 then 5, 2 to 1 then 0).
6. 200 random codes and DIFF values, one at every edge (fixed seed).
7. DIFF low while awake, then four wakes with EN low for one edge only (DIFF 0, 1, 1, 0, at both EN phases).
8. DIFF high while awake in single-ended mode, EN falling with CLK stopped after the second edge, 3 us stopped while D and DIFF change, then a restart and a wake in differential mode.
9. RST_N asserted 10 ns after the first edge of the update from 0001 to 0110, with EN high and BAL_EN high, held for 8 edges while DIFF goes low and high again, and released.
10. BAL_EN forced high for 1 ns in idle, then 16 idle edges.

## Checks

Each check is counted in its group. The bench prints a line for every failure, then a
summary line for each group (`check code_step ran 453 failed 0`) and a closing line. The
counting in measure/logic.tcl adds one failure for a group that is missing or ran no check,
and one for every line that the bench did not print itself (a message from the model or
from vvp). Garbled or truncated output is an error.

| Group | What must hold |
|---|---|
| wake_bias | BIAS_EN is high 0.1 ns after EN rises |
| hold_code | B = 1111 after each of the first N_HOLD = 4 rising edges after EN |
| hold_count | exactly N_HOLD gated clock edges in the hold |
| wake_load | B = D and BIAS_EN high after the fifth rising edge after EN |
| code_step | if D adds bits, B = B or D at the first edge and B = D at the second, otherwise B = D at the first |
| one_direction | no change of B sets and clears bits at the same time |
| update_change | the exact sequence of B when D changes during an update, such as 1000, 1111, 0001 |
| random_codes | B at every edge follows the update rule with a random D at every edge |
| en_fall | B = 1111 with BIAS_EN high at the first edge after EN falls, BIAS_EN low at the second |
| clock_stop | B = 1111, BIAS_EN low and no gated edge while CLK is stopped, and a wake after it restarts |
| gate_idle | no gated edge in idle with CLK running, B = 1111 and BIAS_EN low |
| gate_reset | no gated edge while RST_N is low, exactly two (the synchroniser's) after the release |
| reset_update | B = 1111 at once when RST_N falls, held through reset, and D loaded at the seventh edge after the release |
| gain_code | settled gain below code 0 is within 0.6 dB (the specification's accuracy) of the code in dB |
| gain_settled | the gain moved less than 0.01 dB in the last 100 ns of each 1 us wait while awake |
| gain_overshoot | from each change of EN or D until settled, the gain never exceeds the higher of the gains before and after by more than 0.1 dB |
| model_match | B and BIAS_EN equal the macro model's at a quarter period after every rising edge |
| mode_wake | BAL_EN low just after EN rises, equal to DIFF at the wake edge from that edge through the load |
| mode_fall | BAL_EN holds at the first edge after EN falls and is low at the second, with BIAS_EN |
| mode_awake | BAL_EN keeps the mode of its wake through code changes and while DIFF moves |
| mode_rewake | with EN low for one edge, BIAS_EN stays high and BAL_EN takes the new DIFF at the next wake edge |
| mode_reset | BAL_EN low at once when RST_N falls and while it is held, DIFF taken at the third edge after the release |
| mode_gate | no gated edge and BAL_EN low in idle and with CLK stopped; a forced BAL_EN opens the gate for one edge, which clears it |
| mode_edge | BAL_EN changes only at a gated edge or when RST_N falls, and is never high while BIAS_EN is low |
| mode_model | BAL_EN equals the macro model's at a quarter period after every rising edge |

The seventh edge in reset_update comes from the two synchroniser edges ahead of the hold.
The model comparison runs from the first edge to the end, through both resets.

The forced BAL_EN in mode_gate stands for the register the idle term must include. A
forced value stays in the register after the release until the next edge writes it, so the
gate must open for that edge and close after it. mode_edge and mode_model leave out the
forced value until that edge.

The 0.1 dB margin in gain_overshoot allows for switches that are still turning on from the
previous edge when the next edge turns another off. In a run with a stand-in core whose
switches turn on with an 8 ns time constant and off with 1 ns, the change from 8 to 7 through
1111 rose 0.051 dB above its final gain, and with the fault below the worst change rose
4.46 dB above the higher gain.

The gain checks need the gain settled, so the waits are 1 us long. A change that only moves
through B without settling (the random codes, the reset) is judged by the rules on B alone.

## Reset test

The reset test starts with every register unknown, as Icarus does, and RST_N unknown. RST_N
falls at 5 ns with CLK stopped, so the first sample shows the asynchronous reset alone. DIFF
is held high, so BAL_EN is high in the hold and when the second reset arrives. Every output
is then sampled with `$isunknown` at 14 points: reset held with CLK running, each of
the two edges of the release, idle, EN rising, the hold, the loaded code, an update, a second
reset asserted in that update with EN high, its release, the reloaded code, EN falling and
idle at the end. An output counts once however many points show it unknown, and an output
missing at a point counts as unknown.

## Planted fault

tests/faults/seq_one_step.patch makes B take D at once, dropping the rule that sets added
bits first. It is the [[fault]] seq_one_step, which spec:logic_bench must catch.

## Results

The runs below used the first version of model/ovastep_model.sv, with its compiled-in tt
parameters, and the sequencer before DIFF and BAL_EN.

| Run | failures | unknown_outputs |
|---|---|---|
| `signoff sim signoff/ovastep.toml logic --out build/logic_run` | 0 | 0 |
| fault seq_one_step in `signoff run --only faults` on a configuration with the logic bench alone | 597 | |

With the fault, code_step (120), one_direction (204), update_change (5), random_codes (77),
reset_update (1) and model_match (190) fail. gain_overshoot does not, because the model's
four switches settle with one time constant (6.8 ns), so the sections of a change in one step
move together. The reset test was also run by hand on a copy of the RTL without the reset
value of B, and found all four bits unknown.

With DIFF and BAL_EN in the sequencer and the model, `signoff sim signoff/ovastep.toml logic
--corner tt` gave 0 failures and 0 unknown outputs. The bench ran these checks:

| Group | Checks | Group | Checks |
|---|---|---|---|
| wake_bias | 8 | gain_code | 277 |
| hold_code | 32 | gain_settled | 278 |
| hold_count | 8 | gain_overshoot | 286 |
| wake_load | 8 | model_match | 10301 |
| code_step | 454 | mode_wake | 48 |
| one_direction | 600 | mode_fall | 16 |
| update_change | 9 | mode_awake | 465 |
| random_codes | 200 | mode_rewake | 28 |
| en_fall | 16 | mode_reset | 18 |
| clock_stop | 3 | mode_gate | 8 |
| gate_idle | 5 | mode_edge | 10315 |
| gate_reset | 2 | mode_model | 10300 |
| reset_update | 17 | | |

The same command on a scratch copy with tests/faults/seq_one_step.patch applied gave 597
failures, in the same groups and numbers as the run before DIFF. Copies of the RTL with one
slip each in the BAL_EN register were all caught by the bench: DIFF taken at every edge while
awake, BAL_EN cleared at the first edge after EN falls, BAL_EN left out of the idle term,
DIFF not taken again when EN rises before BIAS_EN drops, and BAL_EN without its reset (which
the reset test also counts as one unknown output).

## Problems met

Icarus pads a conditional of two string literals to the wider one, so `"known"` came out
with two leading spaces and the counting rejected the line. The reset test now assigns it to
a string variable first.

A module without a `timescale` takes the one in force where it is compiled. The script
compiles the benches first so that a model file without its own directive runs in
nanoseconds and not in seconds.
