# Sequencer flow

The synthesised sequencer (seq-sequencer.md) is placed and routed by the stock
OpenROAD-flow-scripts flow for sky130hd. The routed netlist with its extracted wire
capacitance replaces the synthesised one in the current, func, wake and wake_late benches,
and the hand-written writer of the synthesised view (scripts/seq_spice.tcl) is gone.
`make views` runs the flow through

```
tclsh scripts/flow.tcl
```

which calls the flow's own Makefile with flow/config.mk, WORK_HOME under build/flow/, and two
cores. It then reads the routed database once more in OpenROAD (scripts/flow_checks.tcl) for
the slack at each corner, the antenna check and a CDL netlist in the kit's SPICE pin order,
and scripts/flow_spice.tcl writes build/seq/ovastep_seq_routed.spice from that netlist and the
flow's SPEF. A whole run takes about one minute. The flow bench (benches/flow.tcl) prints
the figures from these reports, and a missing or garbled report fails it. Its violations
figure adds the detailed router's last count and the antenna check's violating pins.

## Floorplan and constraints

| Item | Setting |
|---|---|
| Die | 80 by 80 um |
| Core | 60 by 60 um at (10, 10), 756 um2 of cells, 22% used |
| Placement density | 0.4 |
| Clock | CLK, 31.25 ns (32 MHz), propagated after the tree is built |
| Inputs | EN, D, DIFF and RST_N at 10 ns (late) and 0.5 ns (early) after the CLK edge, driven by buf_2 |
| Outputs | BIAS_EN, BAL_EN and B with 5 ns (late) and 0 ns (early) after the edge, 20 fF each |
| Derate | 0.95 early, 1.05 late |
| Hold margin | 0.1 ns |
| Cells not used | the platform's list, and the delay cells (dlygate, clkdlybuf, dlymetal) |

The flow starts from the Yosys netlist (SYNTH_NETLIST_FILES), so the six buf_4 output
buffers of scripts/synth.tcl are in it from the start. They are marked dont_touch and the
flow does not buffer the ports (DONT_BUFFER_PORTS), because in the first run the flow dropped
the buf_4 cells and drove the outputs with clkdlybuf4s15_1 delay cells instead.

## Corners

The flow loads both corners (CORNERS = slow fast) and repairs against both.

| Corner | Liberty | Covers |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | VDDD 1.62 V, 85 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | VDDD 1.98 V, -40 C |

The slow Liberty is 20 mV and 15 C beyond the slow end of the range. The fast one is the
kit's fastest view, 30 mV short of 1.98 V.

## What the flow inserted

The routed sequencer has 72 cells with devices, against 48 after synthesis. Before BAL_EN
it had 67 against 45, with a clkbuf_1 as the tree's dummy load and 18 hold buffers.

| Cells | Where | Why |
|---|---|---|
| 3 clkbuf_8 | behind the clock gate, a root and two leaves for the 12 flops | clock tree |
| 1 clkinv_1 | on one leaf, output open | the tree builder's dummy load that balances the leaves |
| 20 clkbuf_2 | RST_N (eight in series), EN (two), D0 to D3, DIFF, the D input of each B flop and one internal net | hold repair at the fast corner |
| 46 tapvpwrvgnd_1, 373 fill cells | rows | well taps and filler |

The tree builder reported `Net "CLK" has 1 sinks. Skipping...`, so CLK goes from its pin to
the dlclkp's CLK pin on one wire (5.0 fF) with nothing in between. scripts/flow_spice.tcl
stops the build unless CLK reaches that pin and no other. The tree behind the gate toggles
only while the gate is open. No antenna diode was needed.

The tap and fill cells hold no device in the kit's SPICE library, so the view leaves them
out (write_cdl drops the fill cells itself, and flow_spice.tcl drops every cell whose kit
netlist is empty and lists them in the view's header). Every other cell is a [[cell]] with
parasitics = "c" in signoff/ovastep.toml. Each net gets its total capacitance from the SPEF
as one capacitor to VSS, coupling included, 186 fF over 79 nets (162 fF over 73 nets
before BAL_EN). The synthesised view's
estimate was 110 fF over 52 nets, with 1.5 fF on CLK.

## Results

From `tclsh scripts/flow.tcl` (OpenSTA on the routed layout with the flow's own extraction,
run by `make build/seq/ovastep_seq_routed.spice`) and `signoff sim signoff/ovastep.toml flow
--corner tt` on the design with DIFF and BAL_EN. The figures before them are those of the
previous routed build, read by the same flow bench.

| Figure | slow | fast | Before, slow | Before, fast | Row |
|---|---|---|---|---|---|
| Worst setup slack | 15.34 ns | 15.96 ns | 15.33 ns | 15.96 ns | flow_setup, at least 0 |
| Worst hold slack | 0.141 ns | 0.102 ns | 0.137 ns | 0.098 ns | flow_hold, at least 0 |
| Router DRC violations | 0 | | 0 | | flow_violations, at most 0 |
| Antenna violations | 0 | | 0 | | flow_violations |

The worst hold path is the reset synchroniser's second stage into the removal check of a
flop's RESET_B at the fast corner.

## Sleep current before and after

Before the whole-macro current bench ran on the routed view (see the problem below), the
comparison was made on the sequencer alone. A hand deck (not kept) drove each
view with CLK at 32 MHz, RST_N released at 63.5 ns and EN from 104.75 to 448.5 ns through
buf_4 cells on their own supply, code 0, and 10 fF on each output. It ran at tt, 1.8 V and
85 C under ngspice 45 with signoff's .spiceinit and with the kit cells as signoff extracted
them (the cells.spice of build/flow_current). The averages are those of the current bench's
windows.

| View | VDDD current asleep, CLK running | VDDD current awake | B loaded | BIAS_EN up |
|---|---|---|---|---|
| synthesised, wire estimates | 0.481 uA | 10.8 uA | 261.2 ns | 105.2 ns |
| routed, wires from the SPEF | 0.487 uA | 18.0 uA | 261.2 ns | 105.2 ns |

Asleep the routed view draws 6 nA more. Awake, with its clock tree behind the gate and its
hold buffers, it draws 7 uA more, and the timing of B and BIAS_EN is unchanged to 0.1 ns.

For the whole macro on the synthesised view, a hand run of the current bench's 85 C deck
(ngspice without signoff's .spiceinit, extracted attenuator) gave 1.06 uA asleep with CLK
running, 0.59 uA with CLK stopped and 0.69 uA with RST_N held, and 14.5 mA awake. The last
clean-clone CI run, on the schematic attenuator, gave 1.17 uA asleep at tt and 85 C.

## Problems met

The current bench stops on the routed view. Under `signoff sim signoff/ovastep.toml current
--corner tt --out build/flow_current`, the tt run ended at 33.07 ns and the 85 C run of the
first attempt at 31.4 ns with "Timestep too small ... trouble with node ven#branch", while
the inputs are static between clock edges. The same tt deck ran cleanly to 80 ns with the
synthesised view. Cut to 45 ns and run by hand, the routed view stopped at the same 33.07 ns,
and it ran past it with its wire capacitors left out or with every one under 1 fF raised to
1 fF. Gear integration stopped at once. With 100 ohm in series with Ven alone it stopped at
the same time on vrst#branch, and with 100 ohm in series with each of Vclk, Vclk_stop, Vrst
and Ven it ran past 42 ns, where the run was cut. The routed view alone runs cleanly, so the
cause is not found yet. It looks like a fragile step-size history of the whole macro rather than a
fault of one net.

It was the well-diode cards. Once scripts/extracted.tcl wrote them without their 1e-12 ohm
rs and the current bench integrated with Gear (bench-integration.md), `signoff sim` of the
current bench on the routed view ran at ff_hot to the end: 3.25 uA asleep at 85 C with VDDD
at 1.98 V (3.23 uA on the synthesised view in the same conditions), 2.71 uA with CLK stopped
and 2.95 uA with RST_N held. wake at tt read 0.0274 dB on the routed view (0.0287 dB on the
synthesised one). The benches then moved to the routed view, and the CI run's figures are
on it.

The first dont_touch mark was set before the power grid step. global_connect skips cells
marked dont_touch, so the five output buffers had no VPWR, VGND, VPB or VNB in the routed
database, and write_cdl gave their supply pins nets of their own. The supply check of
scripts/flow_spice.tcl stopped the build on it. The mark is now set in POST_PDN_TCL, after
global_connect has tied every cell.

With the platform's cell list, hold repair used eight dlygate4sd3_1 delay cells on EN, D
and RST_N. Their long-channel stages (l = 0.5 um) made the whole macro very slow to
simulate. In `signoff sim signoff/ovastep.toml current --corner tt` three of the four runs
had not finished after 60 minutes on the shared machine, and the 85 C run stopped at 31.4 ns
with a timestep too small. Hand runs of that 85 C deck with ngspice, without signoff's
.spiceinit, compared the views. The synthesised view ran to the end in under 16 minutes, the
routed view had reached 66 ns after four and a half minutes, and a copy with the delay cells
swapped for buf_4 (a diagnosis only) reached 120 ns in two minutes. The flow now leaves the
delay cells out, as synthesis already did, and repairs hold with clkbuf_2.

The OpenROAD release on this machine names corners as scenes: report_worst_slack takes no
corner, so scripts/flow_checks.tcl reads each corner's worst slack from
`report_checks -scenes CORNER -format slack_only`.
