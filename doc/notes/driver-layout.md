# Drawn driver

layout/driver.tcl draws the driver of xschem/driver.sch with the kit's device generators and
wires it by coordinates, as layout/atten.tcl and layout/bias.tcl do. The block is 308.7 by
108.2 um (33,399 um2, signoff's driver.area_um2). Two thirds of it is the 24 MIM footprints
of 30 by 30 um.

![Driver layout, drawn by layout/driver.tcl; picture by plots/layout.py (KLayout) from build/layout/driver.gds](../plots/driver_layout.png)

Every size is read from one table at the top of the script (W, L and fingers of each
transistor, W and L of RF and RPB, and the number of MIM pieces), in the schematic's terms.
The rows, the plates and the spacings follow from what the generators draw, so a new size is
one edit there. To check this, three copies with the tunable sizes moved were drawn and run
through Magic's full rules and the KLayout deck, all with zero errors: MN 300/0.18, MP
850/0.2, M6 30/0.2, MLS 44, RF 2.2 um long and 24 output pieces; MN 200/0.15, MP 560/0.15,
M6 20/0.15, MLS 28, RF 1.2 um and 14 output pieces; MP 910, M6 32.5, RF 2.0 um and 19 output
pieces (an odd piece is drawn as a lone cap_mim_m3_1). Their LVS was not run, since the
schematic was not changed with them.

## Floorplan

From west to east:

- the input bank, three by three MIM footprints: the seven stacked pairs of CIN, with CP1 and
  CVB1 in the two lower footprints on the core side;
- the device column (MLS, MIP, MPD3, MPG in the n-well, MIN and RPB below it) and five
  vertical metal3 spines (gate, pgate, IBIAS, EN, en_b);
- the core: the header row (MHR, MH1 to MH3, a dummy at each end), the MP row (M6, MP, a dummy
  at each end) and the MN row (RF, MN), with the decoupling bank CD1 to CD6 under them;
- the output bank, the nine stacked pairs of COUT.

The VSS strap runs along the bottom edge and the VDDA strap along the top. IBIAS and EN come
in along the bottom from the west edge, under no plate, in the same order as the bias
block's pins on its east edge, so the bias can sit west of the driver's lower corner.

| Port | Layer | Place, from the lower left corner |
|---|---|---|
| IN | metal3 (and metal5) | west edge, the input bank's plates, 54.6 um up |
| OUT | metal3 (and metal5) | east edge, the output bank's plates, 54.6 um up |
| IBIAS | metal2 | west edge, 5.05 um up |
| EN | metal2 | west edge, 6.15 um up |
| VDDA | metal5 | top strap, full width, label over the header |
| VSS | metal5 | bottom strap, full width, label under MN |

## Coupling caps stacked

Each coupling cap is drawn as pairs of a cap_mim_m3_2 over a cap_mim_m3_1 on one 30 by 30 um
footprint. The metal3 bottom plate and the metal5 top plate are the port, and the metal4
between them, the lower MIM's top plate and the upper MIM's bottom plate, is the driver's
side (gate or drain). The schematic now states the pieces as drawn: CIN1 to CIN7 and COUT1 to
COUT9 are the lower MIMs (cap_mim_m3_1, c1 on the port), CIN8 to CIN14 and COUT10 to COUT18 the
upper ones (cap_mim_m3_2, c0 on the port). Both cards have the same capacitance per area, so
the values are unchanged, and the port carries half the metal3 plate over substrate.

The pairs are drawn from their layers, not by the generators, because each generator brings
its bottom plate up to its top metal at an end contact beside the MIM, which would short the
two plates of a stacked pair. The plates of neighbouring pairs merge across the 2.6 um gap,
so no metal of another net comes within the kit's 1.34 um of a MIM. Both banks pass Magic's
full rules and the KLayout deck, and LVS matches every piece by type and size. Nothing is
drawn under the port plates.

Wiring capacitance in the extraction of the final `signoff run signoff/driver.toml`
(build/signoff/driver/netlists/driver.spice, Magic's Cw cards summed by net pair), against the
estimates that the schematic carried until now:

| Net | Extracted, to VSS, VDDA and the bias nets (fF) | Of which to VSS (fF) | Also | Schematic estimate (fF) |
|---|---|---|---|---|
| IN | 131 | 117 | 1,087 to gate, beside CIN | 80 |
| OUT | 156 | 149 | 1,406 to drain, beside COUT | 80 |
| gate | 69 | 49 | 85 to pgate, 13 to drain | 30 |
| drain | 230 | 66 | 154 to vdd_sw, 31 to pgate | 30 |

IN and OUT are still over the estimates: with the merged gaps and the strip at the edge, the
seven and nine pairs leave about 7,300 and 9,500 um2 of metal3 on the ports, and the plates'
edges add fringe. Drawn unstacked, the 14 input pieces alone would be 12,600 um2 (some 156 fF
at Magic's 12.4 aF/um2). Most of the drain's share lies between drain and vdd_sw, which is
where MP's 140 fingers put their drain and source stripes 0.25 um apart over 5 um. The 85 fF
from gate to pgate lies across CP1, whose plates carry nearly the same signal.

## Stage current and straps

Every stage device lands its drains and sources on two metal2 plates, one over each half of
its fingers, and metal3 bands join the rows: VDDA over the header's upper half into the top
strap, vdd_sw between the header and MP, drain between MP and MN (and on to the output
bank), VSS from MN's lower half down to the decoupling bank. The decoupling bank is the pair
of straps between vdd_sw and VSS: its metal3 bottom plates, merged, carry MN's source current
to the VSS strap, and its metal4 top plates, merged, are fed with vdd_sw by an 8 um metal4
strap from the band between the header and MP. MIP, MPD3 and MPG take VDDA from the n-well's
tap ring, MIN takes VSS from the p-tap under MN.

signoff's pex runs Magic's resistance extraction on this block (parasitics = "rc", 11,547
resistors), so the wiring of the stage current is in the simulated netlist. A DC solve of
that extraction's resistors, made outside the sign-off between groups of device terminals,
gives:

| Path | Ohms | At 19.6 mA (ff_hot) |
|---|---|---|
| VDDA label to the header's sources | 0.32 | 6.3 mV |
| decoupling bank's lower plates to the VSS label | 0.16 | 3.1 mV |
| MN's sources to the VSS label | 1.07 | |
| MP's sources to the decoupling bank's upper plates | 1.15 | |
| header's drains to MP's sources | 1.28 | |
| MN's and MP's drains to COUT's middle plates | 1.07 | |
| CIN's middle plates to RF's gate head | 0.85 | |

The VDDA current (driver and bias) is 11.2 mA at tt and 19.6 mA at ff_hot at the bench's
operating point on the extraction. The straps meet the plan's 10 mV at 20 mA. The paths that
end at device terminals are dominated by the diffusion contacts, which Magic's tech file
gives 185 ohm each on n+ and 585 ohm on p+: MN's 25 source stripes carry some 14 contacts
each, 0.53 ohm in all, and MP's 71 source stripes about 0.59 ohm. The layout cannot shorten
these for a given W.

## Mirror and RF path

M6 is drawn at the west end of the MP row, in MP's own 5 um fingers and orientation, with a
dummy finger on its other side, and MHR at the west end of the header row above it, likewise
with a dummy. MHR's and M6's east ends line up, so vdd_rep is one metal3 island over both, and
MH1 and MP start together east of it. MHR keeps the schematic's 18 um fingers against the
header's 16 um, since 72 um in 16 um fingers is no whole number. It is a switch in deep
triode like the header, so its drop follows W/L. The row ends get dummy fingers tied to VDDA
through the tap ring.

RF stands at the west end of the MN row: its upper head lands on the drain band, its lower
head on a gate pad just west of it, where the wide metal4 strap from the input bank's pair at
the core side comes down and MN's gate buses leave. CP1's lower plate joins the gate in the
gap under that pair, and CP1's upper plate feeds pgate through its spine.

## Results

From the final `signoff run signoff/driver.toml -j 2` on the tree of this note: SIGNOFF PASS in
44.7 s wall clock (76.4 s user and 3.5 s system time), zero DRC errors in the KLayout deck and in Magic's
full rules, LVS matches 54 devices and 6 ports, and the planted fault is caught. The row
driver_gain (S21 at least 3.5 dB from 0.4 to 2.5 GHz between 50 ohm ports, with the bias
schematic as the source of IBIAS) holds at every corner on the extraction. S11 and S22 are
the highest over the band. The schematic figures come from `signoff sim signoff/driver.toml
driver_sp --corner C --schematic --samples 0` on the same tree, without the wire estimates.

| Figure | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| S21, the row (dB) | extracted | 6.76 | 6.28 | 6.43 | 6.48 |
| S11 (dB) | extracted | -9.64 | -8.69 | -8.50 | -9.88 |
| S22 (dB) | extracted | -11.28 | -12.57 | -12.23 | -8.61 |
| S21 (dB) | schematic | 8.13 | 7.84 | 8.00 | 7.65 |
| S11 (dB) | schematic | -9.48 | -9.19 | -9.05 | -9.16 |
| S22 (dB) | schematic | -10.30 | -14.56 | -14.09 | -7.78 |

The row is not run under mismatch. The extraction reads 1.2 to 1.6 dB under the schematic in
the row, whose lowest S21 falls at the top of the band. To see where that goes, the tt deck of the run was simulated again
with ngspice outside the sign-off, with some of the extraction's resistors set to 1 mohm or
its wiring capacitors taken out (S21 at 0.4 and 2.5 GHz, in dB):

| Netlist | 0.4 GHz | 2.5 GHz |
|---|---|---|
| extracted | 8.13 | 6.86 |
| resistors of VSS at 1 mohm | 8.44 | 7.46 |
| resistors of vdd_sw at 1 mohm | 8.30 | 7.05 |
| resistors of pgate at 1 mohm | 8.13 | 7.00 |
| every resistor at 1 mohm | 8.54 | 7.81 |
| wiring capacitors taken out | 8.29 | 7.49 |
| schematic | 8.53 | 8.19 |

So about 0.9 dB at 2.5 GHz is resistance, 0.6 dB of it in MN's source path through its
contacts, and about 0.6 dB is wiring capacitance, most of it on the drain. The whole macro
(signoff/ovastep.toml) still simulates the driver's schematic, which no longer carries the
estimates of 80, 30 and 30 fF. Its gain, input match and output match on the drawn driver
are still to be run once it takes the layout.

## Planted fault

tests/faults/driver_rf_narrow_layout.patch narrows RF tenfold in the script's table (0.573 for
5.73 um), and the [[fault]] in signoff/driver.toml redraws the layout with `make
build/layout/driver.gds`. lvs catches it ("XRF is res_high_po W=5.73 L=1.6 in the schematic
and W=0.57 L=1.6 in the layout"), because signoff compares the drawn resistor's width, and it
stops before the bench is simulated on that layout. The row would catch it too: the bench on
the schematic with RF at 0.573 um, run once with ngspice at tt, reads S21 of -2.4 to -4.0 dB,
since MLS's 0.5 mA through a tenfold RF moves the gate far above the drain and the stage
leaves its operating point. tests/faults/driver_rf_narrow.patch, which the whole macro plants
in the schematic until it takes the layout, was refreshed for the schematic as it is now.

## On the way

The first drawn gate left the input bank's middle plates on a single via3 onto a 0.4 um
metal3 spine, which came down through a single via2 onto MN's 0.4 um metal2 bus, with CP1
and CVB1 on the core side of the bank. The DC solve read 14 ohm from CIN's middle plates to
RF's gate head, in series with the input at the stage's summing node, and the row read 5.67 dB
at ss_cold (6.09 dB at tt). Setting the gate net's resistors of that extraction to 1 mohm
gave back 0.7 dB at 0.4 GHz. The fix put a CIN pair on the core side of the top row, with CP1
and CVB1 under it, so that the gate leaves the bank at MN's height on a 4.6 um metal4 strap
and drops through via arrays onto a pad beside RF. That path is now 0.85 ohm, and the row
gained 0.6 to 0.7 dB at every corner. CVB1 now takes IBIAS straight down from its
lower plate to the channel and VDDA up a metal5 strap beside the bank.

Magic's full rules found a few spacings that only some sizes reach: metal2 plates over 3 um
wide need 0.28 um to the gate bus beyond them, and RF must keep 0.48 um from the p-tap and
0.525 um from the n-tap ring. The plates now end 0.28 um short of the buses, and the MN row and
the n-well's lower side are placed from RF's drawn length. The via4 that takes CVB1's top plate
up to metal5 cannot lie over the MIM's own contact, so CVB1's plate reaches out east for it.
