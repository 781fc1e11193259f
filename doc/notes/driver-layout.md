# Drawn driver

layout/driver.tcl draws the driver of xschem/driver.sch with the kit's device generators and
wires it by coordinates, as layout/atten.tcl and layout/bias.tcl do. The block is 314.9 by
108.2 um (34,074 um2, signoff's driver.area_um2). Two thirds of it is the 24 MIM footprints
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
schematic was not changed with them, and they were not drawn again after the stage was
redrawn for less capacitance (below).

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

The port plates set most of the wiring capacitance on IN and OUT: a lone three by three bank
of merged pairs, extracted by Magic outside the sign-off, has 129 fF from its metal3 plates to
the substrate. Drawn unstacked, the 14 input pieces alone would be 12,600 um2 of metal3 (some
156 fF at Magic's 12.4 aF/um2). The middle plates add about 14 fF to the substrate along the
bank's outer edges, where nothing lies under the metal4 but the substrate. That lands on the
drain for the output bank and on the gate for the input bank.

## Stage current and straps

Every stage device lands its drains and sources on two metal2 plates, one over each half of
its fingers, and metal3 joins the rows: VDDA over the header's upper half into the top
strap, vdd_sw from the header's lower half to MP's upper half, drain over MP's lower half and
MN's upper half, VSS from MN's lower half down to the decoupling bank. The decoupling bank is
the pair of straps between vdd_sw and VSS: its metal3 bottom plates, merged, carry MN's source
current to the VSS strap, and its metal4 top plates, merged, are fed with vdd_sw by a 4 um
metal4 strap from the band between the header and MP, which crosses the drain on metal5. MIP,
MPD3 and MPG take VDDA from the n-well's tap ring, MIN takes VSS from the p-tap under MN.

signoff's pex runs Magic's resistance extraction on this block (parasitics = "rc"), so the
wiring of the stage current is in the netlist that signoff/driver.toml simulates. A DC solve
of that extraction's resistors, made outside the sign-off with ngspice, with the terminals of
each group tied together, gives the paths below. Before is the extraction of `signoff sim
signoff/driver.toml driver_sp` at commit 8b29a0f, before the stage was redrawn, after is that
of the final `signoff run signoff/driver.toml` on the tree of this note.

| Path | Before (ohm) | After (ohm) |
|---|---|---|
| VDDA label to the header's sources | 0.29 | 0.29 |
| decoupling bank's lower plates to the VSS label | 0.13 | 0.13 |
| MN's sources to the VSS label | 0.91 | 1.21 |
| MP's sources to the decoupling bank's upper plates | 1.11 | 1.92 |
| header's drains to MP's sources | 1.24 | 1.55 |
| MN's and MP's drains to COUT's middle plates | 0.88 | 1.39 |
| CIN's middle plates to RF's gate head | 0.84 | 0.84 |

The supply straps were not changed, and at 20 mA they drop 5.7 mV (VDDA) and 2.5 mV (VSS),
within the plan's 10 mV. The paths that end at device terminals are dominated by the
diffusion contacts, which Magic's tech file gives 185 ohm each on n+ and 585 ohm on p+. They
grew with the narrower plates and with the metal1 that now covers half of each stripe
(below). What that costs the stage is in the results.

## Parasitic capacitance of the stage

The stage is drawn to keep its drain away from AC ground and from the two gates. In the first
drawing most of the drain's capacitance lay inside MP and MN themselves: the generator puts li and metal1 over every diffusion contact for the whole
finger, so each drain stripe runs 0.25 um from a source stripe over its full length. MP's 140
fingers gave 107 fF from drain to vdd_sw that way, and MN's 48 gave 40 fF from drain to VSS
(Magic's extraction of the generator cells alone, outside the sign-off). The redrawn stage
differs in these points:

- Each drain and source stripe of MP, M6, MN and MLS carries metal1 only over the half of the
  finger under its own plate (the generator's viasrc and viadrn at 50 %, anchored at
  opposite ends), so drain and source face each other in li alone. MP's own drain to source
  capacitance falls to 54 fF and MN's to 20 fF.
- The plates of these devices start 0.7 um from the middle of the fingers (0.25 before), and
  metal3 covers the plates only. The drain's metal3 crosses the n-well's edge and the two
  drain-side buses only over MN's width, where it joins MN to MP, not along the whole row,
  and the vdd_sw band crosses MP's and the header's gate buses on 2 um straps about 11 um
  apart instead of a sheet.
- The gate buses on the drain side (MN's upper one, MP's lower one) are metal1 alone and join
  the other bus at both ends of the row. MP's is also fed on metal2 from the pgate spine at
  its west end. The generator alternates the gate contacts of fingers this short between the
  two sides whatever topc and botc say, so a bus on the drain side cannot be left out.
- The drain runs east to the output bank on metal3 and metal4 3 um high, and MP's drain band
  is doubled on metal4 for its resistance. The vdd_sw strap to the decoupling bank is 4 um
  wide (8 um before) and crosses the drain on metal5.

Wiring capacitance from Magic's Cw cards in build/layout/driver_sim.spice (the capacitance
extraction that the whole macro simulates), summed by net pair. Before is `make views layout`
at commit 8b29a0f, after is the tree of this note:

| Between | Before (fF) | After (fF) |
|---|---|---|
| drain and vdd_sw | 155 | 72 |
| drain and VSS | 71 | 42 |
| drain and VDDA | 9 | 8 |
| drain and pgate | 31 | 21 |
| drain and gate | 13 | 9 |
| gate and VSS | 51 | 49 |
| gate and vdd_sw | 20 | 10 |
| gate and VDDA | 9 | 9 |
| gate and pgate (across CP1) | 85 | 84 |
| pgate and vdd_sw | 30 | 27 |
| IN and VSS | 117 | 117 |
| OUT and VSS | 149 | 149 |

The drain now has 122 fF to AC ground (235 before), 30 fF of Miller capacitance (44) and the
gate 67 fF to ground (80). The aims of under 100, 20 and 30 fF were not reached, and most of
what is left belongs to the devices and the plates, not to the routing:

| Part | fF |
|---|---|
| MP's drain to its source (in li) and to its n-well | 58 |
| MN's drain to its source, in li | 20 |
| COUT's middle plates to the substrate | 14 |
| MP's and MN's gates to their drain stripes | 15 |
| CP1's bottom plate (gate) to the substrate | 16 |
| CIN's middle plates to the substrate | 11 |
| MN's gate to its source and the substrate | 10 |
| MLS's drain (gate) to its source (vdd_sw), in li | 7 |

These come from Magic's extraction of the generator cells and of lone MIM tiles outside the
sign-off (CIN's share scaled from the nine-pair bank to seven pairs). They make up 92 of the
drain's 122 fF to AC ground, 15 of the 30 fF of Miller capacitance and 44 of the gate's 67 fF. CP1 is a cap_mim_m3_1 with
the gate on its bottom plate in the schematic, which the layout must follow. IN and OUT sit at
what their bottom plates allow: narrowing the port strips at the edges from 4 to 2.6 um saved
2 fF on each and broke the MIM rules (see below).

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
47.8 s wall clock (78.2 s user and 3.6 s system time), no DRC violation in the KLayout deck or
in Magic's full rules, LVS matches 54 devices and 6 ports, and the planted fault is caught. The
row driver_gain (S21 at least 3.5 dB from 0.4 to 2.5 GHz between 50 ohm ports, with the bias
schematic as the source of IBIAS) holds at every corner on the extraction with resistance.

Before and after the stage was redrawn, from `signoff sim signoff/driver.toml driver_sp
--corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2` at commit 8b29a0f and on the tree of this
note (runs driver_base and driver_after under build/signoff), on the extraction with
resistance. S11 and S22 are the highest over the band, S21 the lowest.

| Figure | Tree | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| S21, the row (dB) | before | 6.85 | 6.41 | 6.59 | 6.51 |
| S21, the row (dB) | after | 6.83 | 6.43 | 6.61 | 6.46 |
| S11 (dB) | before | -9.35 | -8.49 | -8.31 | -9.59 |
| S11 (dB) | after | -9.51 | -8.69 | -8.51 | -9.72 |
| S22 (dB) | before | -10.39 | -12.26 | -11.88 | -7.75 |
| S22 (dB) | after | -10.94 | -13.93 | -13.43 | -8.18 |

The row is not run under mismatch. S21 holds within 0.05 dB because the resistance that the
narrower plates and the half-covered stripes add takes back about what the capacitance gave.
To see that, the tt deck of each run was simulated again with ngspice outside the sign-off,
with the wiring resistors of one net at a time set to 1 uohm (S21 at 2.5 GHz, in dB):

| Netlist | Before | After |
|---|---|---|
| extracted | 6.85 | 6.83 |
| resistors of VSS at 1 uohm | 7.46 | 7.51 |
| resistors of vdd_sw at 1 uohm | 7.05 | 7.07 |
| resistors of pgate at 1 uohm | 6.98 | 6.97 |
| resistors of gate at 1 uohm | 6.96 | 6.94 |
| resistors of drain at 1 uohm | 6.87 | 6.90 |
| every resistor at 1 uohm | 7.83 | 7.97 |

Without resistance the redrawn stage gains 0.15 dB at 2.5 GHz, and its wiring resistance costs
1.14 dB where the old one cost 0.97 dB. MN's source path is still the largest share.

## Whole macro

signoff/ovastep.toml simulates the driver's capacitance extraction with its fingers merged
(build/layout/driver_sim.spice), the bias's capacitance extraction and the attenuator's
extraction with the pad heads, the well diodes and the wiring resistance
(build/layout/atten_sim.spice). The runs are `signoff sim signoff/ovastep.toml sparam compress
headroom --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2`, at commit 8b29a0f (run base) and
on the tree of this note (run after). S11 and S22 are the worst over the 16 states and the
band, and the headroom margins are the least Vds - Vdsat of MN and MP over a cycle with +1 dBm
at the drain.

| Figure | Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| att_err_db | base | 0.374 | 0.215 | 0.366 | 0.843 |
| att_err_db | after | 0.339 | 0.216 | 0.345 | 0.812 |
| gain0_db | base | 5.96 | 5.26 | 5.28 | 5.64 |
| gain0_db | after | 6.19 | 5.54 | 5.55 | 5.81 |
| s11_db | base | -8.59 | -8.02 | -8.08 | -8.40 |
| s11_db | after | -8.69 | -8.22 | -8.34 | -8.45 |
| s22_db | base | -10.13 | -9.02 | -9.42 | -9.91 |
| s22_db | after | -10.74 | -9.64 | -9.84 | -9.95 |
| op1db_dbm | base | 2.11 | -1.88 | 0.85 | 3.56 |
| op1db_dbm | after | 2.30 | -1.52 | 1.05 | 3.64 |
| margin_mn_v | base | 0.172 | 0.218 | 0.114 | 0.126 |
| margin_mn_v | after | 0.173 | 0.220 | 0.114 | 0.126 |
| margin_mp_v | base | 0.381 | 0.282 | 0.196 | 0.430 |
| margin_mp_v | after | 0.379 | 0.279 | 0.193 | 0.428 |

At ss_cold the rows input_match (at most -8 dB), op1db (at least -2 dBm) and output_match (at
most -10 dB) moved from -8.02 to -8.22 dB, from -1.88 to -1.52 dBm and from -9.02 to -9.64 dB.
With the driver's schematic (driver-output-match.md, attempt 3) they read -9.47 dB, -0.89 dBm
and -9.99 dB. output_match still misses at ss_cold, ss_hot and ff_hot, as it did on the
schematic at ss_cold and ss_hot, and accuracy misses at ff_hot through the attenuator.

The whole macro of these runs left out the driver's wiring resistance, which it now carries
(driver-wiring-resistance.md). To check that the redrawn stage still comes out ahead with it, the
sparam decks of run after were simulated again with ngspice outside the sign-off, with the
driver's extraction with resistance from each tree (build/signoff/driver_base and
build/signoff/driver_after) in place of driver_sim.spice:

| Figure | Driver netlist | tt | ss_cold |
|---|---|---|---|
| gain0_db | before, with resistance | 4.97 | 4.25 |
| gain0_db | after, with resistance | 5.01 | 4.34 |
| s11_db | before, with resistance | -9.70 | -8.68 |
| s11_db | after, with resistance | -9.94 | -9.00 |
| s22_db | before, with resistance | -9.51 | -8.45 |
| s22_db | after, with resistance | -10.02 | -8.89 |

The compress deck was started the same way at ss_cold and stopped after 54 minutes without
a result, so OP1dB with the wiring resistance was not measured. Against the capacitance
extraction alone, the resistance costs the whole macro 1.0 to 1.2 dB of gain and 0.6 to 0.75 dB
of S22 and gives it 0.7 to 1.3 dB of S11 at these two corners, for both drawings. That is for
the reduced netlist of driver-wiring-resistance.md to settle.

## Planted fault

tests/faults/driver_rf_narrow_layout.patch narrows RF tenfold in the script's table (0.573 for
5.73 um), and the [[fault]] in signoff/driver.toml redraws the layout with `make
build/layout/driver.gds`. lvs catches it ("XRF is res_high_po W=5.73 L=1.6 in the schematic
and W=0.57 L=1.6 in the layout"), because signoff compares the drawn resistor's width, and it
stops before the bench is simulated on that layout. The row would catch it too: the bench on
the schematic with RF at 0.573 um, run once with ngspice at tt, reads S21 of -2.4 to -4.0 dB,
since MLS's 0.5 mA through a tenfold RF moves the gate far above the drain and the stage
leaves its operating point. The whole macro plants the same slip in the schematic and the
script together (tests/faults/driver_rf_narrow_extracted.patch), so that the redrawn layout
still matches and its extraction reaches the benches. Both patches were refreshed for the
script's new lines. A `signoff run signoff/ovastep.toml --only faults -j 2` on this tree was
stopped after its clean runs had gone on for 20 minutes, so the check gave no verdict. The
logs of its faulted sparam runs read S11 of -0.50 dB at tt, -1.51 dB at ss_cold, -0.55 dB at
ss_hot and -0.74 dB at ff_hot, far over input_match's -8 dB.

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

Redrawing the stage for less capacitance met these:

- The generator ignores topc and botc for fingers shorter than a poly contact and alternates
  the contacts between the two sides. The first redraw dropped the drain-side buses, which
  left every other finger of MN, MP and M6 without a gate, and LVS read "nfet_01v8: 26 in the
  layout, 2 in the schematic". The drain-side buses came back on metal1 alone.
- The signs of viasrc and viadrn were first built with expr, which turned "+50" into 50. Half
  of the stripes then got metal1 centred on the finger, and MP's drain to source capacitance
  stayed at 65 fF. The signs are now written out as strings.
- Narrowing the port strips at the bank edges from 4 to 2.6 um saved 2 fF on IN and on OUT,
  but their via3 and via4 brought metal4 within 1.34 um of the pairs' upper MIMs and within 0.4
  um of the wide middle plates (cap2m.11, met4.2, met4.5b in Magic, cap2m.11 and m4.5ab in
  KLayout). The strips stay 4 um wide.
- With MP's drain-side bus fed only through the metal1 joins at the row's ends, pgate's
  resistance cost 0.03 to 0.05 dB of S21 (tt, ss_cold and ff_hot, extraction with
  resistance). The bus is now also fed on metal2 from the pgate spine at its west end.

Two other changes lowered the capacitance further and were not kept, because S21 on the
extraction with resistance fell by more than the capacitance was worth: metal1 over 40 % of
each stripe, cut back 0.7 um at the drain's end (9 fF less on the drain, 0.10 to 0.15 dB less
S21), and the p-tap under MN moved 0.35 um down (2 fF less on the gate, 0.02 dB less S21). The
other way, plates left at 0.25 um from the middle of the fingers gave 0.04 dB more S21 for
12 fF more on the drain, and the lower capacitance was kept.
