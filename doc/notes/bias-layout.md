# Drawn bias

layout/bias.tcl draws the bias of xschem/bias.sch with the kit's device generators and
wires it by coordinates, as layout/atten.tcl does for the attenuator. The block is 32.8 by
25.1 um (823 um2, signoff's bias.area_um2).

![Bias layout, drawn by layout/bias.tcl; picture by plots/layout.py (KLayout) from build/layout/bias.gds](../plots/bias_layout.png)

## Floorplan

The block is three bands between two straps. From the bottom up:

- the VSS strap, metal1 to metal3 (1.5 um wide on metal3), over the outer side of the p-tap
  ring;
- band M, with RB laid on its side at the west end and the small NMOS (MS2, MIN, MPD1) at the
  east end;
- band N, the core row of M1, M2 and M5;
- band P, an n-well with its own n-tap ring, holding the mirror row (M3, M4, MS1) and the
  small PMOS (MSU, MS3, MIP, MPD2);
- the VDDA strap, over the outer side of the n-tap ring.

One p-tap ring encloses bands M and N. Inside each band the drains and sources land on
horizontal metal2 tracks, one for each net, and the gates are metal1 buses over the poly
contacts. The nets that cross bands (vbn, vbpc, sense, EN, enb) run on vertical metal3 spines
in the free area east of the n-well, and nsrc climbs from RB's east head to the M2 sources on
a short spine of its own. The driver is meant to sit east of the block, so IBIAS and EN leave
on the east edge.

| Port | Layer | Place, from the lower left corner |
|---|---|---|
| EN | metal2 | east edge, 22.1 um up |
| IBIAS | metal2 | east edge, 12.7 um up |
| VDDA | metal3 | top strap, full width |
| VSS | metal3 | bottom strap, full width |

## Matching and dummies

Every core finger is its own device (W = 4 um, L = 1 um), so that each one sees the same
diffusion ends, and all of them point the same way. The row reads

    M6  M5 M5 M5 M5  M2 M2  M1  M2 M2  M5 M5 M5 M5  M6

so M1, M2 and M5 share one centroid. M6, the balun's copy of M1 (two fingers, IBAL), takes
the two end places where dummies stood before the differential mode, so the row keeps its
length and M6's fingers sit on the same centroid. A gradient along the row then moves M1 and M2 alike and
leaves K = 4 alone, and M5 keeps its 8:1 copy of M1. M1's drain is tied to the gate bus right
at its own finger. The mirror row reads D M4 M3 M3 M4 MS1 D with 5 um fingers, so M3 and M4
share a centroid too, and MS1 takes the same gate bus at the end of the row. RB is the middle
stripe of three 1.41 um res_high_po stripes from one generator call. The outer two are
dummies, tied to VSS at both heads.

Every dummy finger has its drain, source and gate shorted to its supply (VSS in the core row,
VDDA in the mirror row), so signoff's LVS drops it with the dummy stripes. The schematic now
states the fingers as drawn: M3 and M4 are two fingers each (nf = 2), and the junction areas
of M2 to M5 are those of separate fingers.

## Results

From `signoff run signoff/bias.toml -j 2` (SIGNOFF PASS in 15 s): zero DRC errors in the
KLayout deck and in Magic's full rules, LVS matches 14 devices and 4 ports, and the row
bias_startup holds at every corner on the capacitance extraction. The schematic figures come
from `signoff sim signoff/bias.toml bias_start --corner C --schematic --samples 0` on the
same tree. In both, the load is the driver's schematic (build/netlist/driver.spice).

| Figure | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| IBIAS awake (uA) | extracted | 340.4 | 193.5 | 304.2 | 574.6 |
| IBIAS awake (uA) | schematic | 343.0 | 199.6 | 311.2 | 572.7 |
| settling after EN rises (ns), the row | extracted | 22.5 | 26.1 | 28.1 | 18.9 |
| settling after EN rises (ns) | schematic | 18.1 | 19.9 | 21.6 | 15.5 |
| settling after a 10 ns supply ramp (ns) | extracted | 17.9 | 22.6 | 22.2 | 13.9 |
| settled before the end of a 1 us ramp (ns) | extracted | 31.1 | 27.6 | 27.2 | 29.5 |

The limit is 150 ns. The row is not run under mismatch here.

## Wiring capacitance

Magic finds 94.8 fF of wiring capacitance (bias.wiring_fF), of which 24.8 fF lies between
the two straps. The schematic carries no wire capacitance inside the bias, and
spice/ovastep.spice puts 20 fF on each of IBIAS and EN for the routing between the blocks.

| Net | Wiring (fF) | What it loads |
|---|---|---|
| vbn | 29.6 | 52 um2 of gate in the 13 core fingers |
| vbpc | 17.1 | 12 um2 of gate in M3, M4 and MS1 |
| IBIAS | 13.1 | M6, MLS's gate and CVB1 (a 30 by 30 um MIM) in the driver |
| sense | 8.9 | MSU's gate |
| EN | 8.5 | five gates in the bias |
| nsrc | 8.1 | RB and the M2 sources |
| enb | 5.3 | MPD1's gate |

The extraction settles 3 to 7 ns later after EN than the schematic (the table above), far
inside the limit. IBIAS and EN carry less inside the block than the 20 fF that the top
level allows each of them for its routing. Once signoff/ovastep.toml takes the bias layout,
the block's share comes on top of that estimate, and at 8.5 and 13.1 fF it is small beside
what the two nets already drive.

## On the way

The first configuration listed the driver as a cell without a layout so that the whole
macro's benches/start.sp could find it. start.sp runs in that configuration, but signoff
fails the row while a cell that the bench simulates has no layout ('driver has no layout
yet; met on the schematic'). benches/bias_start.sp is therefore start.sp's bench with the
driver's schematic netlist included by the deck: the same three copies (EN edge, 10 ns and
1 us supply ramps), each against its own operating point with EN high, with the same 0.1 mA
floor.

The first DRC run found two metal1 spacing errors, both at via stacks onto gate pads. The vbn
spine landed on the core gate bus 0.115 um from a finger's source contact (met1.2 wants
0.14), so the spine moved to the middle of the gap between two fingers. In an nfet drawn
with a top poly contact only, the metal1 over the diffusion contacts ends 0.16 um below the
pad's metal1 (0.205 um in the pfet), so a via centred on MPD1's pad came within 0.115 um of
it. Vias on top pads now keep 0.3 um from the contacts below.
