# Bias

The bias is a constant-gm core (M1 to M4 with RB), an output sink M5, a start-up circuit
(MS1 to MSU) and power-down switches. M1 is diode
connected, M2 is four times wider with RB in its source, and the PMOS mirror M3, M4 forces
equal branch currents, so gm of M1 is set by RB alone. At tt each branch carries 45 uA and
RB is 2.9 kohm of res_high_po. The core NMOS devices use L = 1 um. With L = 0.15 um the
drain-induced barrier lowering differs between M1 and M2 by about as much as the whole
gate-voltage difference that RB sets, and the core drifts far from constant gm at the
corners.

M5 copies M1 eight times and sinks about 340 uA at tt from the IBIAS port. The bias hands
the driver this current, not a gate voltage: the diode-connected replica M6 and its header
MHR sit in the driver leaf beside MP, which mirrors M6 28 times, so the mirror is drawn in
one cell (doc/notes/driver-output-match.md has the driver's side). The driver current
therefore follows the core, and gm Rf stays close to constant because RF and RB are both
res_high_po. Until the replica moved into the driver, M6, MHR and the sleep pull-up on its
gate (now MPD3 in the driver) were part of this block, and its port VBP carried M6's gate.

## Start-up and power-down

When EN is high and the core is dead, vbpc sits at VDDA, MS1 is off, and the weak MS2 pulls
`sense` low. MSU then pushes current into vbn until the core runs and MS1 pulls `sense` back
up to within 0.1 V of VDDA, after which MSU carries under a nanoamp at tt.

EN low parks the core at zero current (MPD1 holds vbn at VSS, MPD2 holds vbpc at VDDA), so
M5 sinks nothing and the driver's MPD3 parks IBIAS at VDDA. The same EN turns MS2 off and
MS3 holds `sense` at VDDA, so MSU stays off and nothing fights a power-down switch in sleep.

| Port | Direction | Notes |
|---|---|---|
| EN | input | BIAS_EN, high is on |
| IBIAS | output | sinks the driver's replica current, about 340 uA at tt, none in sleep |
| VDDA | supply | |
| VSS | ground | |

The netlist is `.subckt bias EN IBIAS IBAL VDDA VSS`. IBAL is M6, a two-finger copy of M1
(about 97 uA at tt), which the balun's second stage mirrors in differential mode
(doc/notes/balun-design.md).

## Results

The table below is for the block as it was with the replica inside it. The drawn block's
figures, with the replica in the driver, are in bias-layout.md.

Schematic figures from development ngspice decks, not kept in the repository, with the driver
as load. EN comes from a sky130_fd_sc_hd__buf_2 on its own
supply. The reference is the VDDA current of the bias at the operating point with EN high,
and the settling time is measured from the EN edge to the last time the current is more
than 2% away from it. The ramp case takes the supplies and EN from 0 to VDDA in 1 us.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Bias current, EN high (uA) | 467 | 281 | 421 | 771 |
| Settling after EN rises (ns) | 40 | 66 | 53 | 26 |
| Settled by the end of the VDDA ramp | yes | yes | yes | yes |
| Sleep current, bias (uA) | | | | 0.10 |

At ff_hot the sleep current of driver and bias together is 0.63 uA at the operating point
and 0.73 uA averaged from 1.4 to 1.9 us after EN falls.
