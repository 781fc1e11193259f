# Sequencer

The sequencer turns EN, the attenuation code D and the mode bit DIFF into the bias enable,
the balun enable and the four switch bits of the attenuator. It runs on the radio's 32 MHz
clock, but only while it has something to do. In sleep a single latch clock gate
(sky130_fd_sc_hd__dlclkp_1) is the only cell that sees CLK, so the logic costs almost nothing
in power-down.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| CLK | input | 32 MHz clock, may run in sleep |
| RST_N | input | reset, asserted asynchronously, released through a two-flop synchroniser |
| EN | input | high is awake, launched on a rising edge of CLK |
| D[3:0] | input | attenuation code, D3 is the 8 dB bit |
| DIFF | input | differential output mode, launched on a rising edge of CLK, taken at wake |
| BIAS_EN | output | bias enable, through sky130_fd_sc_hd__buf_4 |
| BAL_EN | output | balun enable, a register output, through sky130_fd_sc_hd__buf_4 |
| B[3:0] | output | switch bits (1 attenuates), each through sky130_fd_sc_hd__buf_4 |

| Parameter | Default | Meaning |
|---|---|---|
| N_HOLD | 4 | edges with B held at 1111 before the code is loaded |

The outputs are at the VDDD level. In the macro each passes a level shifter into VDDA before
it reaches the bias or a gate driver (see level-shifters.md).

## Operation

Idle is the reset state: B = 1111, BIAS_EN and BAL_EN low, hold counter clear, and the reset
synchroniser released. The clock gate is enabled by EN, or by RST_N high together with any
state other than idle.
Because EN itself (not a registered copy) opens the gate and EN is stable while CLK is low,
the first rising edge after EN already reaches the flops.

BIAS_EN is EN ORed with a register, so it rises with EN and the bias starts at once. B stays
at 1111 for N_HOLD edges and takes D at the fifth rising edge after EN. That is 156 ns after
an EN launched just after an edge and about 127 ns after an EN that arrives 2 ns before one.

From then on every edge applies one rule. If D has a bit that B lacks, B becomes B | D,
otherwise B becomes D. For example, going from code 8 to code 7 passes through 1111, and if
D moves to 1 during that step the next edge goes straight from 1111 to 0001. No edge ever
sets and clears bits at the same time, so the code order never raises the settled gain. The
gate drivers' switching kick as bits set is another matter and is listed as unmet in
signoff/pending (function_phase).

When EN falls, the next edge sets B to 1111 and the one after drops BIAS_EN. The logic is
then idle and the gate closes. The reset synchroniser sits behind the same gate, which is
open from the release of RST_N until the synchroniser has released, so it gets exactly the
two edges it needs. While RST_N is low every flop is held by its asynchronous reset and the
gate stays closed, so a macro kept in reset with CLK running sleeps like an idle one.

BAL_EN switches the balun on in differential mode. DIFF is taken at the wake edge, the first
gated edge with EN high while the register `awake` is still low, which is also the edge that
starts the hold count. BAL_EN therefore rises at the first edge after BIAS_EN, four periods
(125 ns) before B takes D. It then holds while awake, so a change of DIFF waits for the next
wake, and it is cleared at the edge that drops BIAS_EN. EN falling and rising again before
that edge is a new wake and takes DIFF again. BAL_EN is a register output with no gate after
it but its buffer, so it cannot glitch. It is part of the idle term, so a stray BAL_EN keeps
the gate open until an edge has cleared it. In reset it is low, and with EN high through a
reset the first wake is the third edge after the release.

| Edge | EN | DIFF | BIAS_EN | BAL_EN | B |
|---|---|---|---|---|---|
| asleep | 0 | any | 0 | 0 | 1111 |
| EN rises, between edges | 1 | 1 | 1 | 0 | 1111 |
| 1 (wake) | 1 | 1 | 1 | 1 | 1111 |
| 2 to 4 (hold) | 1 | any | 1 | 1 | 1111 |
| 5 | 1 | any | 1 | 1 | D |
| first after EN falls | 0 | any | 1 | 1 | 1111 |
| second after EN falls | 0 | any | 0 | 0 | 1111 |

Each row gives the outputs just after that edge. With DIFF low at the wake edge, BAL_EN stays
low throughout.

The update rule is fixed in the RTL. The one-step update that the logic bench must catch is
a patch applied to a copy (tests/faults/seq_one_step.patch), never a parameter of the product.
The bench itself is described in logic-bench.md.

## Implementation

The clock gate is kept in its own module (rtl/ovastep_clkgate.sv). Under `SYNTHESIS` it is
the kit's dlclkp cell, and in simulation it is a behavioural latch and AND. The synthesis
script wraps the core in a top level that adds the output buffers, so the RTL names no
kit cell apart from the clock gate.

```
yosys -c scripts/synth.tcl -- build/seq/ovastep_seq.v
tclsh scripts/flow.tcl
```

The synthesised netlist is placed and routed by the stock OpenROAD flow, and the benches
simulate `build/seq/ovastep_seq_routed.spice`, written from the routed netlist and its
extracted wire capacitance (seq-flow.md). Earlier the benches simulated the synthesised
netlist with a wire estimate on each net, from a hand-written writer that is now gone. The
view is
`.subckt ovastep_seq CLK RST_N EN D0 D1 D2 D3 DIFF BIAS_EN BAL_EN B0 B1 B2 B3 VDDD VSS`, with
VPWR and VPB on VDDD and VGND and VNB on VSS. The deck must include the kit cells itself.

Synthesis maps the design to 48 cells: 8 dfrtp_1, 4 dfstp_1, 1 dlclkp_1, 6 buf_4, 1 conb_1
(the synchroniser's constant) and 28 gates (a211o_1, a21o_1, a21oi_1, and2_0, and4b_1,
clkinv_1, nand2_1, nand2b_1, nand3_1, nand3b_1, nor2_1, nor2b_1, nor3b_1, nor4b_1, o2111ai_1,
o21ai_0, or2_0), 553 um2 by the tt Liberty (`make build/seq/ovastep_seq.v` with BAL_EN in
the RTL; the design before it took 45 cells and 505 um2). The flow adds its clock tree behind
the gate and hold buffers (seq-flow.md). Every cell of the routed view is a [[cell]] with
parasitics = "c" in signoff/ovastep.toml, so a change in the mapping must be carried there.

## First-cut results

These come from testbenches that are not kept in the repository. Icarus ran the RTL and
the gate netlist (kit Verilog models, unit delays) through reset, wake at both EN phases,
codes 0 15 7 8 7 5 10, D changing during an update, 200 random codes and EN falling back to
idle. Both passed, with no gated clock edge and no flop change while idle and no unknown
output after reset. With the update rule switched off (then a parameter) the same bench
reported 108 failures.

After the reset fix below, a second bench that is not kept either ran the RTL and the gate
netlist (kit Verilog models, unit delays) with RST_N held low for 20 clock edges at the
start and again for 20 edges in sleep, and with EN raised while RST_N was low. The gated
clock gave no edge while RST_N was low and exactly two after each release, B stayed at 1111
while reset was held, and the bench's own wake-up, code 7 to 8 and EN-fall checks passed.
The RTL before the fix let every one of the 20 clock edges through while reset was held,
at the start and in sleep alike.

ngspice ran the synthesised SPICE view (1 fF a net plus 0.5 fF a cell input, written by a
script since replaced by the flow's view) with the kit cells, 1 ns source edges through sky130_fd_sc_hd__buf_2
drivers on their own supply and a sky130_fd_sc_hd__inv_4 load on every output.

| Corner | B loaded after EN (late, early phase) | Idle current, CLK running | Awake current |
|---|---|---|---|
| tt, 1.8 V, 27 C | 154.4 ns, 127.2 ns | 0.28 uA | 7.5 uA |
| ff, 1.98 V, 85 C | 154.2 ns, 127.0 ns | 0.36 uA | 9.8 uA |

The idle figure is averaged over eight clock periods, including two changes of D.

## Problems met

Yosys treats words after `-c script` as input files, so the netlist path has to follow
`--`. Without it the run stops on a missing input file.

`splitnets -ports` turned D and B into escaped single-bit ports (`\D[0]`), which a testbench
cannot connect by vector. We dropped it and the SPICE writer expands vector ports instead.

The gate netlist bench first failed on every code because it read the outputs 0.5 ns after
the edge, well within the unit delays of the clock gate, flop and buffer. Reading them 6 ns
after the edge and launching D and EN 3 ns after it fixed the bench, not the design.

## Reset held in sleep

The first clock gate was enabled by EN or not idle, and idle needs the synchronised reset.
With RST_N held low in sleep and CLK running, idle was never reached, so the gate stayed
open and all 11 flops were clocked at 32 MHz, some 10 uA at ff, 85 C by Liberty's clock-pin
energy. No bench held reset in sleep, so nothing showed it.

The enable is now EN or (RST_N and not idle). A flop held by its asynchronous reset needs no
clock, and once RST_N rises the gate opens for the synchroniser's two edges and closes again
in idle. The change in the gate logic moved the mapping from or3_1 to nor4_1. The current
bench now keeps a third macro asleep with RST_N low and CLK running from the start
(current.ipd_reset_ua, row powerdown_reset_held). Its gated clock stays below 1 mV, and at
85 C it draws 0.63 to 0.72 uA at tt and 2.51 to 2.63 uA at ff_hot with VDDD at 1.62 or
1.98 V.
