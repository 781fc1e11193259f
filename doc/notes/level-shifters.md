# Sequencer outputs at the VDDD level

In the first circuit B[3:0] and BIAS_EN went from the sequencer on VDDD straight into the
gate drivers and the bias on VDDA. With VDDA at 1.98 V and VDDD at 1.62 V (ff, 85 C), B = 1111
in sleep left the input PMOS of every gate driver at -0.36 V, and the macro drew 12.7 uA
asleep against the 5 uA limit, 12.3 uA of it from VDDA. Awake, BIAS_EN at 1.62 V also moved
the bias current by 4% from its value with equal supplies.

The five nets now pass the kit's low-to-high level shifters, placed in the `ovastep`
subcircuit of spice/ovastep.spice between the sequencer and the RF core, with a 10 fF wire
estimate on each sequencer output. The shifter's input inverter runs on LOWLVPWR (VDDD) and
its latch and output stage on VPWR and VPB (VDDA).

| Net | Cell | Load |
|---|---|---|
| B0 to B3 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | gate-driver input of about 2 fF, 15 fF of wire |
| BIAS_EN | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | bias power-down gates and the driver's header and footer, some 60 fF with the wire |

We took the tap variants because each carries its own p-well tap. The plain
lpflow_lsbuf_lh_isowell_4 brings its p-well out on VNB for a separate tap, and it is a
drive-4 cell that none of these loads needs. The shifter also serves VDDD above VDDA. Its
input stage then swings to VDDD, which only turns the NMOS of the VDDA latch on harder, and no
PMOS gate in the VDDA domain is driven from VDDD.

With the shifters in place, B sits at VDDA in sleep while the sequencer's own output stays at
VDDD, in both orders of the supplies, and BIAS_EN is at 0 V. The shifter adds about 0.1 ns
to the B edge at ff_hot and 0.5 ns at ss_hot (50% points), and BIAS_EN follows the EN pin
within 1.1 ns at ss_hot. Awake, the VDDA current at ff_hot is 19.33 mA with VDDD at either
1.62 or 1.98 V, so BIAS_EN no longer moves the bias. The wake bench at tt reads 0.001 dB.
The start bench drives the bias's EN from a kit buffer, not through the shifter, so its
40.8 ns at tt does not include the shifter's delay.

The current bench at 85 C gave:

| Corner | VDDA | VDDD | Asleep | Of which VDDA | Clock stopped | Reset held |
|---|---|---|---|---|---|---|
| tt | 1.8 V | 1.62 V | 1.06 uA | 0.63 uA | 0.64 uA | 0.63 uA |
| tt | 1.8 V | 1.98 V | 1.16 uA | 0.64 uA | 0.64 uA | 0.72 uA |
| ss_hot | 1.62 V | 1.62 V | 0.91 uA | 0.49 uA | 0.49 uA | 0.44 uA |
| ss_hot | 1.62 V | 1.98 V | 1.00 uA | 0.49 uA | 0.49 uA | 0.54 uA |
| ff_hot | 1.98 V | 1.62 V | 3.03 uA | 2.61 uA | 2.61 uA | 2.51 uA |
| ff_hot | 1.98 V | 1.98 V | 3.15 uA | 2.61 uA | 2.62 uA | 2.63 uA |

The VDDA share no longer depends on VDDD, and the 0.42 to 0.54 uA from VDDD is the running
clock into the clock gate, which is gone when CLK stops. The macro held in reset never woke,
so its VDDA current lacks the 0.4 to 0.5 uA that the driver's header bypass still draws
250 ns after EN falls (driver-sleep-entry.md).
