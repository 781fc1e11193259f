# Real-number model

model/ovastep_model.sv holds two modules. `ovastep_core_model` gives the RF core's S21 at
2.45 GHz between 50 ohm ports for a code B and, in differential mode, its gain at OUTP - OUTN,
following the bias's and the balun's start-ups and the switches' settling. `ovastep_model`
puts the sequencing rules of the macro around it, written as behaviour and not taken from
rtl/ovastep_seq.sv. Both compile with `iverilog -g2012` and pass Verilator's lint.

## Ports

| Module | Port | Direction | Meaning |
|---|---|---|---|
| ovastep_core_model | bias_en | input | bias and driver enable |
| | b[3:0] | input | switch bits, b[3] the 8 dB section |
| | gain_db | output real | S21 in dB, NaN while bias_en or b is unknown |
| ovastep_model | clk, rst_n, en, d[3:0], diff | input | as CLK, RST_N, EN, D and DIFF of the macro |
| | bias_en, bal_en, b[3:0] | output | as BIAS_EN, BAL_EN and B of the sequencer |
| | gain_db | output real | the core model's gain |

`ovastep_model` has the parameter N_HOLD (default 4), as the RTL. Its bal_en takes diff at
the wake edge and drops at the edge that drops the bias, as in the RTL. The core model does
not see it, so gain_db is that of the single-ended path in either mode. The core model reads its
parameters at time 0 from the file named by `+model_params=PATH`. Without it, it uses
defaults pasted from the tt run of the model bench.

The core model's differential mode adds two ports after these:

| Port | Direction | Meaning |
|---|---|---|
| bal_en | input, 0 when left unconnected | balun enable (BAL_EN) |
| diff_gain_db | output real | OUTP - OUTN over the incident wave at RFIN in dB, -inf while the balun sleeps |

With bal_en high, gain_db is RFOUT over the incident wave with RFOUT open and the balun
terminating it. Both outputs are NaN while bal_en is unknown too. An instance that leaves
bal_en unconnected stays in single-ended mode.

## Equations

The driver with its bias is a Thevenin source. Its open-circuit voltage Voc (per volt of the
50 ohm source's EMF) and output impedance Zs are complex. Each attenuator section is an ABCD
matrix at 2.45 GHz in its reference state and in its attenuating state. The code selects one
matrix per section, and the model chains them in the drawn order from the driver (8, 2, 1
and 4 dB) between the two wire estimates of the top level (Cw_drv and Cw_rfout), each a
shunt matrix [1 0; jwC 1]:

    T = S(Cmid) T8 T2 T1 T4 S(Cout)
    Zin = (A + B YL) / (C + D YL)
    V1 = Voc Zin / (Zin + Zs)
    V2 = V1 / (A + B YL)
    S21 = 2 V2
    (OUTP - OUTN) / incident wave = 2 V2 y (Hp - Hn)

The balun on RFOUT is a load with two ratios. Asleep its admittance Ysleep sits beside the
50 ohm load. Awake, RFOUT is open and the balun's termination Yawake is the whole load, and
OUTP and OUTN are Hp V2 and Hn V2. Hp and Hn are complex and taken apart, so the amplitude
and phase balance of the block run are carried. With y the share of the awake balun,

    YL = (1 - y) (1/50 + Ysleep) + y Yawake

All arithmetic is on real and imaginary parts. The input wire estimate (Cw_rfin) sits between
the 50 ohm source and the driver, so it is in the driver's run and in Voc and Zs.

The sections are not quite independent, because their shunt arms return to VSS through a
shared ladder of straps and trunks (atten-wiring.md). An arm's current lifts the ground of
the other sections, so a section's matrix moves a little with the state of the others. The
model adds, for each other section that is set, the change that section makes to it:

    Tk = Tk(own state) + sum over set j of [Tk(own state, j set) - Tk(own state)]

This is the first-order term of that coupling. States with three or four bits set are
predicted from it, none is copied.

The bias start-up is an exponential in the share x of the awake bias, x = 1 - exp(-t/tau_on)
after bias_en rises and x = exp(-t/tau_off) after it falls, each starting from the share at
the edge. Voc and Zs move linearly with x between their asleep and awake values. The balun's
share y follows bal_en in the same way with its own two time constants, so the differential
gain settles after BAL_EN rises. In the macro BAL_EN rises with BIAS_EN, and the two
start-ups then multiply. A changed bit
moves every section's matrix from where it was towards its new value as exp(-t/tau_switch)
of the slowest changed bit, because the coupling terms move too. The output is stepped every
2 ns while anything moves and held once everything has settled to 1e-6.

## Parameters

The model bench (benches/model.tcl, bench `model` in signoff/ovastep.toml) takes every
parameter from block runs at the corner it is run at, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the attenuator is the flat extraction build/layout/atten_sim.spice and
the driver and bias are their schematics.

| Record | Meaning | Run |
|---|---|---|
| source on, source off | Voc and Zs, awake and asleep | driver with its bias from 50 ohm with Cw_rfin, into 50 ohm, once driven and once with 1 A into its output (AC, 2.45 GHz) |
| wire | Cw_drv and Cw_rfout | read from ovastep_core in spice/ovastep.spice |
| section | each section's ABCD in both states | attenuator in state 0 and with each single bit set, between 50 ohm ports, driven from each end (AC) |
| coupling | change of each section's ABCD with each other section set | attenuator with each pair of bits set, driven from each end (AC) |
| bias | tau_on from the 2% settling of the bias supply current, tau_off from its fall to 10% | bias loaded by the driver, EN through 1k, up at 5 ns and down at 205 ns (transient, 400 ns) |
| switch | each section's gate time constant from the later 2% settling of its series and first shunt gate, both edges | attenuator with B through 1k in the same transient |
| balun off, balun on | the balun's admittance at IN asleep and awake, and awake OUTP / IN and OUTN / IN | balun with its own bias awake (the driver as the bias's load), IN from 50 ohm, 0.3 pF with Cw_outp and Cw_outn on each output, BAL_EN through 1k low and high (AC, 2.45 GHz) |
| balun_start | tau_on and tau_off from the 2% settling of the envelope of OUTP - OUTN, one carrier period a point, after BAL_EN rises and falls | the same balun with a 20 mV tone through 50 ohm, BAL_EN up at 10 ns and down at 310 ns (transient, 460 ns) |

A section's port voltages are those at IN, n1, n2, n3 and OUT. Its port currents are the
terminations' at IN and OUT, and between sections the current through the wire resistor
from n1, n2 or n3 into the next section (RWIRE19, RWIRE30 and RWIRE41), read as the voltage
across it over its value in the netlist. With the forward and reverse runs the matrix
follows from [V1 V1'; I1 I1'] = T [V2 V2'; I2 I2']. The bench stops when a resistor, a
vector or a file it needs is missing, and the model stops on a missing, repeated, short or
unknown record (tests/measure/twoport.test).

The envelope cannot resolve a start-up shorter than one carrier period (0.41 ns), so
balun_start reads no less than that over ln 50. The bench stops when OUTP - OUTN before
BAL_EN falls is under a tenth of what the AC run predicts for the tone (a balun that never
started), and when either edge settles only in the last fifth of its window.

The cuts need the flat extraction's wire resistors. On the hierarchical schematic of the
attenuator (`-D atten_netlist=build/netlist/atten.spice` or `--schematic`) the bench stops at
the first missing resistor, and no model figure is made there.

The bench then runs the model in Icarus for all 16 states in both modes
(benches/model_states.sv) and runs ovastep_core from spice/ovastep.spice in all 16 states at
2.45 GHz in both modes. Single-ended, RFOUT has 50 ohm and the balun sleeps. Differential,
RFOUT is open and BAL_EN is high. In both, OUTP and OUTN carry the PA's 0.3 pF and RFIN is
driven from 50 ohm with a 0.5 V incident wave. The bench prints err_db, the worst difference
of any state's attenuation against state 0 at RFOUT, and diff_err_db, the same at OUTP -
OUTN, with each mode's gain in state 0 from the model and the core. Because ovastep_core holds
the balun, the bench's `cell` list must name it beside driver, bias and atten. One corner
takes about 50 s.

## Results

`signoff sim signoff/ovastep.toml model --corner CORNER --out build/model_CORNER`, model
against the whole core with the extracted attenuator and the schematic driver and bias:

| Corner | err_db | Worst state | Gain in state 0, model and core | Zs awake | tau_on, tau_off | tau_switch (8 dB) |
|---|---|---|---|---|---|---|
| tt | 0.014 dB | 15 | 4.734, 4.730 dB | 23.5 - j1.1 ohm | 10.5, 6.4 ns | 6.8 ns |
| ss_cold | 0.016 dB | 15 | 4.624, 4.624 dB | 33.0 - j2.6 ohm | 17.4, 12.2 ns | 7.2 ns |
| ss_hot | 0.014 dB | 15 | 4.981, 4.981 dB | 31.0 - j2.5 ohm | 15.3, 8.3 ns | 7.6 ns |
| ff_hot | 0.020 dB | 15 | 3.036, 3.036 dB | 17.1 - j1.4 ohm | 7.2, 4.0 ns | 6.3 ns |

The specification allows 0.2 dB and the plan budgets 0.1 dB. Against 50 ohm, the awake Zs
above is a reflection of -6.2 dB at ff_hot and -8.9 dB at tt.

With the planted fault tests/faults/top_bits_swapped.patch (B2 and B3 swapped where
ovastep_core connects the attenuator) the tt run read 4.08 dB in state 9 and the ff_hot run 4.06 dB in state 11.

## Problems met

The first version chained only the single-bit matrices. It read 0.130 dB at tt, 0.088 dB at
ss_cold and 0.189 dB at ff_hot, always worst in state 15, so it met the specification's limit
but not the budget. At ff_hot, the same chain against the attenuator alone between 50 ohm ports
(all 16 states simulated once outside the bench) erred by 0.198 dB in state 15. With the
seven trunk resistors set to 1 uohm in a copy of the netlist, that error fell to 0.069 dB.
The rest was not traced further. A likely path is the wiring capacitance from each rail node
to the next section's gate and body nets, which the cut at the wire resistor leaves with the
section before. The coupling terms above take in whatever the path, and the same check then
read 0.020 dB.

The first model also printed each state's gain one state late. Its output process woke on
the same change of B as the process that stores B, and ran first. The input processes now
store the new state and then trigger an event on which the output process waits.

Inputs given a value in their declaration, before time 0, raise no event, so the core model
kept its initial B = 1111 and bias off until they first changed. It now takes both inputs once
after reading its parameters (tests/cases/model_wake_tb.sv).

The record flags stopped at 41 while the coupling records of the 8 dB section are numbered
41 to 48. Icarus drops a write past the end of an array, so a missing or repeated coupling
record of that section went unnoticed, and a missing one left its coupling at zero. The
flags now cover every record, and tests/measure/twoport.test drops and repeats one of them
(twoport-6.13).

Icarus 13 takes no unpacked array as a task or function port and no unpacked array
parameter, so the matrices are module arrays and the section order is a function.
