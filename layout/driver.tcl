# ovastep driver, drawn with the kit's device generators

# sizes as in xschem/driver.sch: kind, W and L in um, fingers
# MH is each of the three header pieces MH1 to MH3.
set sizes {
    MN   {nfet 264 0.18 48}
    MP   {pfet 700 0.17 140}
    M6   {pfet 25 0.17 5}
    MLS  {pfet 80 0.18 16}
    MH   {pfet 672 0.15 42}
    MHR  {pfet 72 0.15 4}
    MPG  {pfet 2 0.15 1}
    MPD3 {pfet 1 0.15 1}
    MIP  {pfet 4 0.15 1}
    MIN  {nfet 2 0.15 1}
}
# Stripes whose metal1 covers the upper half of each finger (0 even, 1 odd) in the devices on
# the RF nodes, the others covering the lower half: each drain and source stripe carries metal1
# only under its own plate, so that drain and source face each other in li alone.
set split {MN 1 MP 0 M6 0 MLS 0}
# res_high_po, W and L in um
set resistors {
    RF  {5.73 1.6}
    RPB {0.35 0.8}
}
# MIM pieces of 30 x 30 um. The coupling caps' pieces are stacked in pairs, cap_mim_m3_2 over
# cap_mim_m3_1, the outer plates on the port; an odd piece is a cap_mim_m3_1 alone.
set pieces {CIN 14 COUT 18 CD 6}
set mim 30.0

# floorplan
set mim_gap 2.6           ;# capm to capm; leaves unrelated metal3 1.34 um from a plate
set bank_rows 3           ;# coupling banks
set cd_rows 2             ;# decoupling bank under the core
set strap 4.0             ;# VSS strap along the bottom edge, VDDA along the top
set row_gap 0.6           ;# between device cells in a row
set stage_gap 0.7         ;# middle of the fingers to each plate of MP, M6, MN and MLS
set spine_pitch 0.9       ;# metal3 spines beside the device column

# writes build/layout/driver.gds and its cells
set out build/layout/driver.gds
file mkdir [file dirname $out]
cd [file dirname $out]

# ---- drawing primitives, all in um ----

proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]
    set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]
    set yb [q [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc grow {x1 y1 x2 y2 d} {
    return [list [expr {min($x1,$x2) - $d}] [expr {min($y1,$y2) - $d}] \
                [expr {max($x1,$x2) + $d}] [expr {max($y1,$y2) + $d}]]
}

# contacts painted as areas; Magic cuts the arrays
proc mcon {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 {*}[grow $x1 $y1 $x2 $y2 0.06]
}
proc via1 {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    rect metal1 {*}[grow $x1 $y1 $x2 $y2 0.03]
    rect metal2 {*}[grow $x1 $y1 $x2 $y2 0.03]
}
proc via2 {x1 y1 x2 y2} {
    rect via2 $x1 $y1 $x2 $y2
    rect metal2 {*}[grow $x1 $y1 $x2 $y2 0.05]
    rect metal3 {*}[grow $x1 $y1 $x2 $y2 0.03]
}
proc via3 {x1 y1 x2 y2} {
    rect via3 $x1 $y1 $x2 $y2
    rect metal3 {*}[grow $x1 $y1 $x2 $y2 0.03]
    rect metal4 {*}[grow $x1 $y1 $x2 $y2 0.03]
}
proc via4 {x1 y1 x2 y2} {
    rect via4 $x1 $y1 $x2 $y2
    rect metal4 {*}[grow $x1 $y1 $x2 $y2 0.03]
    rect metal5 {*}[grow $x1 $y1 $x2 $y2 0.15]
}
proc via1_at {x y} { via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2_at {x y} { via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3_at {x y} { via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

proc newcell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# a kit device drawn by its generator into a cell of its own
proc device {name kind params} {
    newcell $name
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $name
    return $name
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [q $x]um [q $y]um
}

proc port_label {name layer x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# rectangles of some layers in a saved cell, in um
proc mag_rects {name layers} {
    set handle [open $name.mag]
    set scale 0.01
    set layer ""
    set found {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer in $layers && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $found
}

# ---- devices ----

# A transistor of nf fingers from the generator, centred on its origin. The metal1 over each
# diffusion contact ({x y0 y1}, west to east) and over each poly contact ({x0 x1 y0 y1}) are
# read back from the saved cell, since their offsets depend on the size. With upper set, the
# stripes of that parity carry metal1 over the upper half of the finger only and the others
# over the lower half.
proc fet {name kind w l nf {bottom 1} {upper ""}} {
    set finger [expr {double($w) / $nf}]
    set params [list w $finger l $l nf $nf guard 0 botc $bottom]
    if {$upper ne ""} {
        # viasrc sets the even stripes and viadrn the odd ones; a plus sign anchors the metal at
        # the upper end of the stripe and a minus at the lower. The signs are written out as
        # strings, since expr would drop a plus.
        set signs [expr {$upper ? {- +} : {+ -}}]
        lappend params viasrc [lindex $signs 0]50 viadrn [lindex $signs 1]50
    }
    device $name sky130_fd_pr__${kind}_01v8 $params
    set stripes {}
    foreach r [lsort -real -index 0 [mag_rects $name {ndiffc pdiffc}]] {
        lassign $r x1 y1 x2 y2
        lappend stripes [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
    }
    set top {}
    set low {}
    foreach r [lsort -real -index 0 [mag_rects $name polycont]] {
        lassign $r x1 y1 x2 y2
        set pad [list [expr {$x1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y1 - 0.03}] [expr {$y2 + 0.03}]]
        if {$y1 > 0} { lappend top $pad } else { lappend low $pad }
    }
    set xs [lmap s $stripes {lindex $s 0}]
    set half [expr {$finger / 2.0}]
    return [dict create name $name finger $finger stripes $stripes top $top low $low \
                west [expr {[lindex $xs 0] - 0.4}] east [expr {[lindex $xs end] + 0.4}] half $half]
}

# the same geometry moved to (x, y)
proc moved {dev x y} {
    set stripes [lmap s [dict get $dev stripes] {
        lassign $s sx y0 y1
        list [expr {$x + $sx}] [expr {$y + $y0}] [expr {$y + $y1}]
    }]
    set out [dict replace $dev stripes $stripes x $x y $y \
                 west [expr {$x + [dict get $dev west]}] east [expr {$x + [dict get $dev east]}]]
    foreach side {top low} {
        dict set out $side [lmap p [dict get $dev $side] {
            lassign $p x0 x1 y0 y1
            list [expr {$x + $x0}] [expr {$x + $x1}] [expr {$y + $y0}] [expr {$y + $y1}]
        }]
    }
    return $out
}

proc put {dev x y} {
    place [dict get $dev name] $x $y
    return [moved $dev $x $y]
}

# ---- wiring of a placed transistor ----

# Drains and sources land on two metal2 plates, one over each half of the fingers: the upper
# one takes the stripes of parity up (0 for the even stripes, which include both ends), the
# lower one the others. The plates start gap um from the middle of the fingers and end 0.28 um
# short of the gate buses, the wide-metal spacing of the metal2 and of the metal3 over them.
# Returns the plates {x0 x1 y0 y1}.
proc plates {dev up {gap 0.25}} {
    set x0 [expr {[lindex [dict get $dev stripes] 0 0] - 0.2}]
    set x1 [expr {[lindex [dict get $dev stripes] end 0] + 0.2}]
    set y [dict get $dev y]
    set h [dict get $dev half]
    set k 0
    foreach s [dict get $dev stripes] {
        set x [lindex $s 0]
        if {$k % 2 == $up} {
            via1 [expr {$x - 0.13}] [expr {$y + $gap + 0.15}] [expr {$x + 0.13}] [expr {$y + $h - 0.25}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$y - $h + 0.25}] [expr {$x + 0.13}] [expr {$y - $gap - 0.15}]
        }
        incr k
    }
    set upper [list $x0 $x1 [expr {$y + $gap}] [expr {$y + $h - 0.12}]]
    set lower [list $x0 $x1 [expr {$y - $h + 0.12}] [expr {$y - $gap}]]
    foreach p [list $upper $lower] {
        lassign $p a b c d
        rect metal2 $a $c $b $d
    }
    return [list $upper $lower]
}

# a plate handed up to metal3 through a via2 array
proc plate_up {plate} {
    lassign $plate x0 x1 y0 y1
    via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# a gate bus at level y0..y1 over the pads of one side of some placed devices: metal1 from
# each pad to the bus, and the bus on metal1 from x0 to x1
proc gate_bar {devs side x0 x1 y0 y1} {
    foreach dev $devs {
        foreach p [dict get $dev $side] {
            lassign $p px0 px1 py0 py1
            rect metal1 $px0 [expr {min($py0, $y0)}] $px1 [expr {max($py1, $y1)}]
        }
    }
    rect metal1 $x0 $y0 $x1 $y1
}

# metal2 over a metal1 bar with a via1 array along it
proc bar_up {x0 x1 y0 y1} {
    via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.07}] [expr {$x1 - 0.1}] [expr {$y1 - 0.07}]
    rect metal2 $x0 $y0 $x1 $y1
}

# a dummy's drain, source and gate shorted on metal1 and carried to y_tie
proc dummy {dev y_tie} {
    lassign [dict get $dev stripes] west east
    set x0 [expr {[lindex $west 0] - 0.115}]
    set x1 [expr {[lindex $east 0] + 0.115}]
    set pads [concat [dict get $dev top] [dict get $dev low]]
    set ys [concat [list $y_tie [lindex $west 1] [lindex $west 2]] [lmap p $pads {lindex $p 2}] [lmap p $pads {lindex $p 3}]]
    rect metal1 $x0 [tcl::mathfunc::min {*}$ys] $x1 [tcl::mathfunc::max {*}$ys]
}

# ---- MIM banks ----

# Tiles on a grid of pitch mim + mim_gap from (x0, y0); each tile is {col row kind net...}.
# A pair is drawn from its layers, because the generators bring each bottom plate up to the top
# metal at an end contact, which would short a stacked pair. Tiles of the same plate nets merge
# their plates across the gap, so no unrelated metal sits near a plate. Returns each tile's
# capm box.
proc bank {x0 y0 tiles} {
    global mim mim_gap
    set pitch [expr {$mim + $mim_gap}]
    set boxes {}
    set nets {}
    foreach tile $tiles {
        lassign $tile c r kind
        dict set nets $c,$r [lrange $tile 2 end]
    }
    foreach tile $tiles {
        lassign $tile c r kind
        set xa [expr {$x0 + $c * $pitch}]
        set ya [expr {$y0 + $r * $pitch}]
        set xb [expr {$xa + $mim}]
        set yb [expr {$ya + $mim}]
        dict set boxes $c,$r [list $xa $ya $xb $yb]
        # plates reach the midline of the gap towards a neighbour of the same nets
        set reach {}
        foreach {dc dr} {-1 0 1 0 0 -1 0 1} {
            set key [expr {$c + $dc}],[expr {$r + $dr}]
            lappend reach [expr {[dict exists $nets $key] && [dict get $nets $key] eq [lrange $tile 2 end]}]
        }
        lassign $reach w e s n
        set half [expr {$mim_gap / 2.0}]
        set plate [list [expr {$xa - ($w ? $half : 0.2)}] [expr {$ya - ($s ? $half : 0.2)}] \
                       [expr {$xb + ($e ? $half : 0.2)}] [expr {$yb + ($n ? $half : 0.2)}]]
        rect mimcap $xa $ya $xb $yb
        rect mimcc [expr {$xa + 0.2}] [expr {$ya + 0.2}] [expr {$xb - 0.2}] [expr {$yb - 0.2}]
        rect metal3 {*}$plate
        rect metal4 {*}$plate
        if {$kind eq "pair"} {
            rect mimcap2 $xa $ya $xb $yb
            rect mim2cc [expr {$xa + 0.2}] [expr {$ya + 0.2}] [expr {$xb - 0.2}] [expr {$yb - 0.2}]
            set top [list [expr {$xa - ($w ? $half : -0.08)}] [expr {$ya - ($s ? $half : -0.08)}] \
                         [expr {$xb + ($e ? $half : -0.08)}] [expr {$yb + ($n ? $half : -0.08)}]]
            rect metal5 {*}$top
        }
    }
    return $boxes
}

# the tiles of a coupling cap: n pieces make pairs, an odd one a single, filled column by
# column from the port side, skipping the slots that are taken
proc coupling {n cols rows taken {from_east 0}} {
    set tiles {}
    set left $n
    for {set k 0} {$left > 0} {incr k} {
        set c [expr {$k / $rows}]
        set r [expr {$k % $rows}]
        if {$from_east} { set c [expr {$cols - 1 - $c}] }
        if {"$c,$r" in $taken} continue
        if {$c < 0 || $c >= $cols} { error "coupling: $n pieces do not fit $cols by $rows" }
        lappend tiles [list $c $r [expr {$left >= 2 ? "pair" : "single"}] port]
        incr left -2
    }
    return $tiles
}

# ---- cells ----

foreach {dev spec} $sizes {
    lassign $spec kind w l nf
    set upper [expr {[dict exists $split $dev] ? [dict get $split $dev] : ""}]
    dict set cell $dev [fet drv_[string tolower $dev] $kind $w $l $nf [expr {$nf > 1}] $upper]
}
# dummies: one finger as wide as their neighbours' and as long
foreach {dev spec} {DH MHR DHE MH DP M6 DPE MP} {
    lassign [dict get $sizes $spec] kind w l nf
    dict set cell $dev [fet drv_[string tolower $dev] $kind [expr {double($w) / $nf}] $l 1]
}
lassign [dict get $resistors RF] rf_w rf_l
lassign [dict get $resistors RPB] rpb_w rpb_l
# the 1.41 um generator draws any width; the 0.35 um one keeps the narrow stripe's heads
device drv_rf sky130_fd_pr__res_high_po_1p41 [list w $rf_w l $rf_l guard 0]
device drv_rpb sky130_fd_pr__res_high_po_0p35 [list w $rpb_w l $rpb_l guard 0]
set rf_heads [lsort -real -index 1 [mag_rects drv_rf xpolycontact]]
set rf_reach [lindex $rf_heads end 3]
set rpb_heads [lsort -real -index 1 [mag_rects drv_rpb xpolycontact]]

newcell driver

# ---- vertical plan ----

set pitch [expr {$mim + $mim_gap}]
set y_bank 7.0
set y_cd 5.5
set y_cdtop [expr {$y_cd + $cd_rows * $mim + ($cd_rows - 1) * $mim_gap + 0.2}]
set wn [dict get $cell MN finger]
set wp [dict get $cell MP finger]
set wh [expr {max([dict get $cell MH finger], [dict get $cell MHR finger])}]
# MN row over a p-tap, the n-well's lower ring side, the MP row, the header row, the upper
# ring side; each row keeps its gate buses 0.16 to 0.56 um beyond its fingers. RF sits in
# the MN row and keeps 0.48 um from the p-tap and 0.525 um from the n-tap ring.
set y_ptap [expr {$y_cdtop + 0.5}]
set yn [expr {max($y_cdtop + 0.9 + 0.56 + $wn / 2.0, $y_ptap + 0.62 + $rf_reach)}]
set y_ring_low [expr {max($yn + $wn / 2.0 + 0.56 + 0.6, $yn + $rf_reach + 0.65)}]
set yp [expr {$y_ring_low + 0.43 + 0.56 + $wp / 2.0}]
set yh [expr {$yp + $wp / 2.0 + 0.56 + 0.3 + 0.56 + $wh / 2.0}]
set y_ring_top [expr {$yh + $wh / 2.0 + 0.56 + 0.35}]
set y_top [expr {max($y_ring_top + 5.0, $y_bank + $bank_rows * $pitch - $mim_gap + 2.0 + $strap)}]
set y_vdda [expr {$y_top - $strap}]
set bus_h {0.16 0.56}

# ---- coupling banks: CIN with CP1 and CVB1 on the core side, COUT ----

set cin_cols 3
set taken {2,0 2,1}
set cin [coupling [dict get $pieces CIN] $cin_cols $bank_rows $taken]
if {"2 2 pair port" ni $cin} { error "the input bank has no pair at the core side of its top row" }
lappend cin {2 0 single vdda ibias} {2 1 single pgate gate}
set x_cin 4.0
set cin_box [bank $x_cin $y_bank $cin]
set x_cin_east [expr {$x_cin + $cin_cols * $pitch - $mim_gap}]

# ---- core: device column, spines, rows ----

set x_ring_west [expr {$x_cin_east + 1.8}]
set x_column [expr {$x_ring_west + 0.9}]
set mls [dict get $cell MLS]
set x_spine0 [expr {$x_column - [dict get $mls west] + [dict get $mls east] + 0.7}]
set spines {}
foreach net {gate pgate IBIAS EN en_b} {
    dict set spines $net [expr {$x_spine0 + [dict size $spines] * $spine_pitch}]
}
set x_rows [expr {[dict get $spines en_b] + 0.9}]

# header row D MHR MH1 MH2 MH3 DHE over MP row DP M6 MP DPE: MHR and M6 end at the same x,
# so that vdd_rep sits over both and MH1 and MP start together
set placed {}
set east_mhr [expr {$x_rows + [dict get $cell DH east] - [dict get $cell DH west] + $row_gap \
                        + [dict get $cell MHR east] - [dict get $cell MHR west]}]
set east_m6 [expr {$x_rows + [dict get $cell DP east] - [dict get $cell DP west] + $row_gap \
                       + [dict get $cell M6 east] - [dict get $cell M6 west]}]
set x_split [expr {max($east_mhr, $east_m6) + $row_gap / 2.0}]
foreach {row y order} [list header $yh {MH1 MH2 MH3 DHE} mp $yp {MP DPE}] {
    set x [expr {$x_split + $row_gap / 2.0}]
    foreach dev $order {
        set c [dict get $cell [expr {[string match MH? $dev] ? "MH" : $dev}]]
        dict set placed $dev [put $c [expr {$x - [dict get $c west]}] $y]
        set x [expr {$x - [dict get $c west] + [dict get $c east] + $row_gap}]
    }
}
foreach {dev y} [list MHR $yh M6 $yp] {
    set c [dict get $cell $dev]
    dict set placed $dev [put $c [expr {$x_split - $row_gap / 2.0 - [dict get $c east]}] $y]
}
foreach {dev next y} [list DH MHR $yh DP M6 $yp] {
    set c [dict get $cell $dev]
    set x [expr {[dict get $placed $next west] - $row_gap - [dict get $c east]}]
    dict set placed $dev [put $c $x $y]
}
set x_rows_east [expr {max([dict get $placed DHE east], [dict get $placed DPE east])}]
set x_ring_east [expr {$x_rows_east + 0.9}]

# MN row: RF under the west end of MP, then MN
set rf_half [expr {$rf_w / 2.0 + 0.2}]
set x_rf [expr {[dict get $placed MP west] + $rf_half}]
place drv_rf $x_rf $yn
set c [dict get $cell MN]
dict set placed MN [put $c [expr {$x_rf + $rf_half + 1.6 - [dict get $c west]}] $yn]

# ---- row plates and bands ----

foreach dev {MHR MH1 MH2 MH3 M6 MP MN} up {0 0 0 0 0 0 1} {
    set gap [expr {[dict exists $split $dev] ? $stage_gap : 0.25}]
    dict set plate $dev [plates [dict get $placed $dev] $up $gap]
}
foreach dev {MHR MH1 MH2 MH3 M6 MP MN} {
    foreach p [dict get $plate $dev] half {upper lower} {
        if {$dev eq "M6" && $half eq "lower"} continue
        plate_up $p
    }
}

proc span {devs} {
    global placed
    set xs {}
    foreach dev $devs {
        lappend xs [dict get $placed $dev west] [dict get $placed $dev east]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
lassign [span {MHR MH1 MH2 MH3}] hx0 hx1
lassign [span {MH1 MH2 MH3 MP}] sx0 sx1
lassign [span {MHR M6}] rx0 rx1
lassign [span {MN}] nx0 nx1
set mp_low [lindex [dict get $plate MP] 1]
set mn_up [lindex [dict get $plate MN] 0]
set mn_low [lindex [dict get $plate MN] 1]

# VDDA over the header's upper half, up into the strap
rect metal3 $hx0 [expr {$yh + 0.25}] $hx1 $y_top
# vdd_sw from the header's lower half to MP's upper half: metal3 over each, joined by straps
# across MP's and the header's gate buses so that pgate runs mostly clear of vdd_sw; vdd_rep
# between MHR and M6
set y_band0 [expr {$yp + $stage_gap}]
set y_band1 [expr {$yh - 0.25}]
set mp_up [lindex [dict get $plate MP] 0]
set mh_low [lindex [dict get $plate MH1] 1]
set x [expr {$x_split + 0.2}]
rect metal3 $x [lindex $mp_up 2] $sx1 [lindex $mp_up 3]
rect metal3 $x [lindex $mh_low 2] $sx1 $y_band1
set count [expr {int(($sx1 - $x) / 10.0)}]
for {set k 0} {$k <= $count} {incr k} {
    set xs [expr {$x + $k * ($sx1 - $x - 2.0) / $count}]
    rect metal3 $xs [lindex $mp_up 3] [expr {$xs + 2.0}] [lindex $mh_low 2]
}
rect metal3 $rx0 $y_band0 [expr {$x_split - 0.2}] $y_band1
# Drain on metal3 over MP's lower half, MN's upper half and RF's upper head, joined across
# the lower side of the n-well; it runs east to the output bank from MP's band. Only the
# plates are covered, so the drain stays clear of the gate buses and of vdd_sw.
set x_drain0 [expr {$x_rf - $rf_half}]
rect metal3 [lindex $mp_low 0] [lindex $mp_low 2] [lindex $mp_low 1] [lindex $mp_low 3]
rect metal3 $nx0 [lindex $mn_up 2] $nx1 [lindex $mp_low 2]
lassign [lindex $rf_heads end] fx0 fy0 fx1 fy1
rect metal3 $x_drain0 [expr {$yn + $fy0}] [expr {$nx0 + 0.1}] [lindex $mp_low 3]
# VSS from MN's lower half down to the decoupling bank's plate
rect metal3 $nx0 $y_cdtop $nx1 [lindex $mn_low 3]

# ---- gate buses ----

# every spine runs between its lowest and highest landing
set reach {}

lassign $bus_h b0 b1
# header: one bus above and one below, at MHR's level, over every header piece
set header [lmap dev {MHR MH1 MH2 MH3} {dict get $placed $dev}]
set hw [expr {$wh / 2.0}]
set bus_x0 [expr {[dict get $placed MHR west] + 0.2}]
set bus_x1 [expr {[dict get $placed MH3 east] - 0.2}]
foreach side {top low} s {1 -1} {
    lassign [lsort -real [list [expr {$yh + $s * ($hw + $b0)}] [expr {$yh + $s * ($hw + $b1)}]]] y0 y1
    gate_bar $header $side $bus_x0 $bus_x1 $y0 $y1
    bar_up $bus_x0 $bus_x1 $y0 $y1
    rect metal2 [dict get $spines en_b] $y0 $bus_x0 $y1
    via2_at [dict get $spines en_b] [expr {($y0 + $y1) / 2.0}]
    dict lappend reach en_b [expr {($y0 + $y1) / 2.0}]
    dict set bus header_$side [expr {($y0 + $y1) / 2.0}]
}

# MP: the bus on its vdd_sw side on metal1 and metal2, carried west over M6 on metal2. The
# generator alternates the gate contacts of short fingers between the two sides, so the drain
# side needs a bus too. That one stays on metal1, clear of the drain's plate, is fed on metal2
# from the spine at its west end and joins the first at both ends of MP. M6's own buses stay
# on metal1 and join its drain plate at its west side.
set hp [expr {$wp / 2.0}]
set mp [dict get $placed MP]
set m6 [dict get $placed M6]
set mp_x0 [expr {[dict get $mp west] + 0.2}]
set mp_x1 [expr {[dict get $mp east] - 0.2}]
set m6_join [expr {[lindex [dict get $m6 stripes] 0 0] - 0.62}]
set y0 [expr {$yp + $hp + $b0}]
set y1 [expr {$yp + $hp + $b1}]
set y2 [expr {$yp - $hp - $b1}]
set y3 [expr {$yp - $hp - $b0}]
gate_bar [list $mp] top $mp_x0 $mp_x1 $y0 $y1
bar_up $mp_x0 $mp_x1 $y0 $y1
rect metal2 [dict get $spines pgate] $y0 $mp_x0 $y1
via2_at [dict get $spines pgate] [expr {($y0 + $y1) / 2.0}]
dict lappend reach pgate [expr {($y0 + $y1) / 2.0}]
set join_w [expr {$x_split - 0.15}]
set join_e [expr {[lindex [dict get $mp stripes] end 0] + 0.55}]
gate_bar [list $mp] low $join_w [expr {$join_e + 0.3}] $y2 $y3
rect metal2 [dict get $spines pgate] $y2 [expr {$mp_x0 + 2.0}] $y3
via1 [expr {$join_w + 0.1}] [expr {$y2 + 0.07}] [expr {$mp_x0 + 1.9}] [expr {$y3 - 0.07}]
via2_at [dict get $spines pgate] [expr {($y2 + $y3) / 2.0}]
dict lappend reach pgate [expr {($y2 + $y3) / 2.0}]
rect metal1 $join_w $y0 $mp_x0 $y1
rect metal1 $mp_x1 $y0 [expr {$join_e + 0.3}] $y1
foreach x [list $join_w $join_e] {
    rect metal1 $x $y2 [expr {$x + 0.3}] $y1
}
foreach side {top low} y [list $y0 $y2] {
    gate_bar [list $m6] $side $m6_join [expr {[dict get $m6 east] - 0.2}] $y [expr {$y + $b1 - $b0}]
}
set m6_low [lindex [dict get $plate M6] 1]
lassign $m6_low px0 px1 py0 py1
rect metal1 $m6_join $y2 [expr {$m6_join + 0.3}] $y1
rect metal2 [dict get $spines IBIAS] $py0 $px1 $py1
via1 [expr {$m6_join + 0.02}] [expr {$py0 + 0.1}] [expr {$m6_join + 0.28}] [expr {$py1 - 0.1}]
dict lappend reach IBIAS [expr {($py0 + $py1) / 2.0}]
via2_at [dict get $spines IBIAS] [expr {($py0 + $py1) / 2.0}]

# MN: the bus on its VSS side on metal1 and metal2, which also carries the gate west past RF,
# and the one on its drain side on metal1 alone, joined to it at both ends
set mn [dict get $placed MN]
set hn [expr {$wn / 2.0}]
set mn_x0 [expr {[dict get $mn west] - 0.5}]
set mn_x1 [expr {[dict get $mn east] + 0.5}]
set gy0 [expr {$yn - $hn - $b1}]
set gy1 [expr {$yn - $hn - $b0}]
gate_bar [list $mn] low $mn_x0 $mn_x1 $gy0 $gy1
bar_up $mn_x0 $mn_x1 $gy0 $gy1
set y1 [expr {$yn + $hn + $b1}]
gate_bar [list $mn] top $mn_x0 $mn_x1 [expr {$yn + $hn + $b0}] $y1
foreach x [list $mn_x0 $mn_x1] {
    rect metal1 $x $gy0 [expr {$x + 0.3}] $y1
}
dict set bus mn_low [list $gy0 $gy1]

# RF: its lower head on the gate bus, its upper head on the drain band
lassign [lindex $rf_heads 0] fx0 fy0 fx1 fy1
via1 [expr {$x_rf + $fx0 + 0.1}] [expr {$yn + $fy0 + 0.1}] [expr {$x_rf + $fx1 - 0.1}] [expr {$yn + $fy1 - 0.1}]
rect metal2 [expr {$x_rf + $fx0}] $gy0 [expr {$x_rf + $fx1}] [expr {$yn + $fy1}]
lassign [lindex $rf_heads end] fx0 fy0 fx1 fy1
via1 [expr {$x_rf + $fx0 + 0.1}] [expr {$yn + $fy0 + 0.1}] [expr {$x_rf + $fx1 - 0.1}] [expr {$yn + $fy1 - 0.1}]
via2 [expr {$x_rf + $fx0 + 0.1}] [expr {$yn + $fy0 + 0.1}] [expr {$x_rf + $fx1 - 0.1}] [expr {$yn + $fy1 - 0.1}]

# ---- dummies, well ring and taps ----

foreach {dev y} [list DH $y_ring_top DHE $y_ring_top DP $y_ring_low DPE $y_ring_low] {
    dummy [dict get $placed $dev] $y
}

# n-well over both PMOS rows and the device column, its n-tap ring on VDDA
proc ring {x0 y0 x1 y1} {
    foreach x [list $x0 $x1] {
        mcon [expr {$x - 0.085}] [expr {$y0 + 0.4}] [expr {$x + 0.085}] [expr {$y1 - 0.4}]
        rect metal1 [expr {$x - 0.145}] [expr {$y0 - 0.145}] [expr {$x + 0.145}] [expr {$y1 + 0.145}]
    }
    foreach y [list $y0 $y1] {
        mcon [expr {$x0 + 0.4}] [expr {$y - 0.085}] [expr {$x1 - 0.4}] [expr {$y + 0.085}]
        rect metal1 [expr {$x0 - 0.145}] [expr {$y - 0.145}] [expr {$x1 + 0.145}] [expr {$y + 0.145}]
    }
}
box values [q $x_ring_west]um [q $y_ring_low]um [q $x_ring_east]um [q $y_ring_top]um
sky130::nwell_draw
ring $x_ring_west $y_ring_low $x_ring_east $y_ring_top

# a straight tap of contact type ctype along y from x0 to x1, with metal1 over it
proc tap {ctype dtype x0 x1 y} {
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect $ctype [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect $dtype $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    mcon [expr {$x0 + 0.4}] [expr {$y - 0.085}] [expr {$x1 - 0.4}] [expr {$y + 0.085}]
    rect metal1 $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
}
# p-tap under MN, reaching west to MIN; it lands on the VSS plate under MN
tap psc psd $x_column [expr {$nx1 + 0.4}] $y_ptap
via1 [expr {$nx0 + 0.3}] [expr {$y_ptap - 0.13}] [expr {$nx1 - 0.3}] [expr {$y_ptap + 0.13}]
via2 [expr {$nx0 + 0.3}] [expr {$y_ptap - 0.14}] [expr {$nx1 - 0.3}] [expr {$y_ptap + 0.14}]

# ---- device column: MLS at the MP row, MIP, MPD3 and MPG above it in the n-well, MIN and
# RPB below it ----

proc land {net x y} {
    global spines reach
    set xs [dict get $spines $net]
    rect metal2 [expr {min($x, $xs) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $xs) + 0.15}] [expr {$y + 0.15}]
    via2_at $xs $y
    dict lappend reach $net $y
}

set ymls [expr {$yp + 0.8}]
set mls [put [dict get $cell MLS] [expr {$x_column - [dict get $cell MLS west]}] $ymls]
lassign [plates $mls 0 $stage_gap] mls_up mls_low
set hm [dict get $mls half]
set mls_x0 [expr {[lindex [dict get $mls stripes] 0 0] - 0.62}]
set mls_x1 [expr {[dict get $mls east] - 0.2}]
foreach side {top low} s {1 -1} {
    lassign [lsort -real [list [expr {$ymls + $s * ($hm + $b0)}] [expr {$ymls + $s * ($hm + $b1)}]]] y0 y1
    gate_bar [list $mls] $side $mls_x0 $mls_x1 $y0 $y1
    dict set bus mls_$side [list $y0 $y1]
}
lassign [dict get $bus mls_low] y0 y1
lassign [dict get $bus mls_top] y2 y3
rect metal1 $mls_x0 $y0 [expr {$mls_x0 + 0.3}] $y3
bar_up $mls_x0 $mls_x1 $y2 $y3
land IBIAS $mls_x1 [expr {($y2 + $y3) / 2.0}]
# drain on the gate spine
lassign $mls_low px0 px1 py0 py1
rect metal2 $px1 $py0 [expr {[dict get $spines gate] + 0.2}] $py1
via2 [expr {[dict get $spines gate] - 0.14}] [expr {$py0 + 0.1}] [expr {[dict get $spines gate] + 0.14}] [expr {$py1 - 0.1}]
dict lappend reach gate [expr {$py0 + 0.2}] [expr {$py1 - 0.2}]
# source from the vdd_sw band over vdd_rep on a metal4 jumper
lassign $mls_up px0 px1 py0 py1
plate_up $mls_up
set jump [list [expr {$py0 + 0.3}] [expr {$py1 - 0.3}]]
set x_jump [expr {$x_split + 1.5}]
via3 [expr {$px0 + 0.2}] [lindex $jump 0] [expr {$px1 - 0.2}] [lindex $jump 1]
via3 [expr {$x_jump - 0.6}] [lindex $jump 0] [expr {$x_jump + 0.6}] [lindex $jump 1]
rect metal4 [expr {$px0 + 0.17}] [expr {[lindex $jump 0] - 0.03}] [expr {$x_jump + 0.63}] [expr {[lindex $jump 1] + 0.03}]

# single fingers, gate contact on top: source to the ring (or the p-tap), drain and gate to
# their spines
proc single {dev y supply drain gate} {
    global cell x_column x_ring_west y_ptap
    set c [dict get $cell $dev]
    set placed [put $c [expr {$x_column - [dict get $c west]}] $y]
    lassign [dict get $placed stripes] west east
    lassign $west xw yw0 yw1
    if {$supply eq "VDDA"} {
        rect metal1 [expr {$x_ring_west}] [expr {$y - 0.15}] [expr {$xw + 0.115}] [expr {$y + 0.15}]
    } else {
        rect metal1 [expr {$xw - 0.115}] $y_ptap [expr {$xw + 0.115}] $yw1
    }
    set xe [lindex $east 0]
    via1_at $xe $y
    land $drain $xe $y
    lassign [lindex [dict get $placed top] 0] px0 px1 py0 py1
    set yg [expr {[lindex $east 2] + 0.45}]
    rect metal1 $px0 $py0 $px1 [expr {$yg + 0.16}]
    via1_at [expr {($px0 + $px1) / 2.0}] $yg
    land $gate [expr {($px0 + $px1) / 2.0}] $yg
    return $placed
}
set y [expr {[lindex [dict get $bus mls_top] 1] + 0.9}]
foreach {dev drain} {MIP en_b MPD3 IBIAS MPG pgate} {
    set half [expr {[dict get $cell $dev half]}]
    single $dev [expr {$y + $half}] VDDA $drain EN
    set y [expr {$y + 2 * $half + 1.6}]
}
if {$y > $y_ring_top - 0.4} { error "device column: the small PMOS reach [q $y], over the ring at [q $y_ring_top]" }
set half [dict get $cell MIN half]
single MIN [expr {$y_ptap + 0.75 + $half}] VSS en_b EN

# RPB hangs under the p-tap, IBIAS at its lower head and pgate at its upper one
set y_rpb [expr {$y_ptap - 0.6 - [lindex $rpb_heads end 3]}]
set x_rpb [expr {$x_column + 0.6}]
place drv_rpb $x_rpb $y_rpb
foreach head [list [lindex $rpb_heads 0] [lindex $rpb_heads end]] net {IBIAS pgate} {
    lassign $head ex0 ey0 ex1 ey1
    set y [expr {$y_rpb + ($ey0 + $ey1) / 2.0}]
    rect metal1 [expr {$x_rpb + $ex0}] [expr {$y - 0.17}] [expr {$x_rpb + $ex1 + 0.1}] [expr {$y + 0.17}]
    via1_at [expr {$x_rpb + $ex1 - 0.05}] $y
    land $net [expr {$x_rpb + $ex1 - 0.05}] $y
}

# ---- input bank onto the core: the gate, CP1 and CVB1 ----

lassign [dict get $cin_box 2,0] vx0 vy0 vx1 vy1
lassign [dict get $cin_box 2,1] cx0 cy0 cx1 cy1
lassign [dict get $cin_box 2,2] ix0 iy0 ix1 iy1
# The gate leaves the input pair next to the core on a wide metal4 strap at the MN row and
# drops onto a metal3 pad west of RF, from which the gate buses and RF's lower head fan out.
# On its way it meets CP1's lower plate in the gap under the pair.
set x_gp0 [expr {[dict get $spines en_b] + 0.6}]
set x_gp1 [expr {$x_drain0 - 0.5}]
set y_gs0 [expr {$cy1 + 0.65}]
set y_gs1 [expr {$yn + 2.6}]
rect metal4 [expr {$ix0 - 0.2}] $y_gs0 $x_gp1 $y_gs1
rect metal4 [expr {$ix0 - 0.2}] $y_gs0 [expr {$ix1 + 0.2}] $iy0
rect metal3 [expr {$cx0 - 0.2}] $cy1 [expr {$cx1 + 0.2}] [expr {$cy1 + 1.15}]
via3 [expr {$cx0 + 0.1}] [expr {$cy1 + 0.68}] [expr {$cx1 - 0.1}] [expr {$cy1 + 1.12}]
lassign [dict get $bus mn_low] gy0 gy1
# the pad keeps 1.34 um from the decoupling bank's MIMs below it
set y_gp0 [expr {$y_cdtop + 1.25}]
rect metal3 $x_gp0 $y_gp0 $x_gp1 $y_gs1
via3 [expr {$x_gp0 + 0.1}] [expr {max($y_gs0, $y_gp0) + 0.1}] [expr {$x_gp1 - 0.1}] [expr {$y_gs1 - 0.1}]
rect metal2 $x_gp0 $gy0 $x_gp1 $y_gs1
rect metal2 $x_gp0 $gy0 [expr {$mn_x0 + 0.3}] [expr {$gy1 + 0.4}]
via2 [expr {$x_gp0 + 0.1}] [expr {$y_gp0 + 0.1}] [expr {$x_gp1 - 0.1}] [expr {$y_gs1 - 0.1}]
via3_at [dict get $spines gate] [expr {$y_gs0 + 0.4}]
dict lappend reach gate [expr {$y_gs0 + 0.4}]
# CP1's upper plate, pgate, onto its spine
set y [expr {($cy0 + $cy1) / 2.0}]
set x [dict get $spines pgate]
rect metal4 $cx1 [expr {$y - 1.0}] [expr {$x + 0.2}] [expr {$y + 1.0}]
via3 [expr {$x - 0.16}] [expr {$y - 0.9}] [expr {$x + 0.16}] [expr {$y + 0.9}]
dict lappend reach pgate [expr {$y - 0.7}] [expr {$y + 0.7}]
# CVB1: IBIAS from its lower plate straight down onto the channel, VDDA from its upper plate
# up a metal5 strap east of the input bank
rect metal3 [expr {$vx0 - 0.2}] [expr {$strap + 0.7}] [expr {$vx1 + 0.2}] $vy0
# (the via4 cannot sit over the MIM's own contact, so the plate reaches out east for it)
set x5 [expr {$ix1 + 1.8}]
rect metal4 $vx1 [expr {$vy0 + 2.0}] [expr {$vx1 + 1.9}] [expr {$vy1 - 2.0}]
via4 [expr {$vx1 + 0.3}] [expr {$vy0 + 2.3}] [expr {$vx1 + 1.6}] [expr {$vy1 - 2.3}]
rect metal5 $vx1 [expr {$vy0 + 2.0}] [expr {$x5 + 2.0}] [expr {$vy1 - 2.0}]
rect metal5 $x5 [expr {$vy0 + 2.0}] [expr {$x5 + 2.0}] $y_top

# ---- channel along the bottom: IBIAS and EN from the west edge, in the bias block's order ----

set y_ibias [expr {$strap + 1.05}]
set y_en [expr {$strap + 2.15}]
foreach {net y} [list EN $y_en IBIAS $y_ibias] {
    rect metal2 0 [expr {$y - 0.25}] [expr {[dict get $spines $net] + 0.2}] [expr {$y + 0.25}]
    via2_at [dict get $spines $net] $y
    dict lappend reach $net $y
}
via2 [expr {$vx0 + 0.3}] [expr {$y_ibias - 0.14}] [expr {$vx1 - 0.3}] [expr {$y_ibias + 0.14}]

# ---- spines ----

dict for {net ys} $reach {
    set x [dict get $spines $net]
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ---- decoupling bank under the core, its VSS plate down into the strap ----

set x_cd [expr {[dict get $spines en_b] + 1.8}]
set cd {}
set k 0
for {set c 0} {$k < [dict get $pieces CD]} {incr c} {
    for {set r 0} {$r < $cd_rows && $k < [dict get $pieces CD]} {incr r} {
        lappend cd [list $c $r single vdd_sw VSS]
        incr k
    }
}
set cd_box [bank $x_cd $y_cd $cd]
set cd_cols [expr {($k + $cd_rows - 1) / $cd_rows}]
set x_cd_east [expr {$x_cd + $cd_cols * $pitch - $mim_gap}]
rect metal3 [expr {$x_cd - 0.2}] 0 [expr {$x_cd_east + 0.2}] $y_cd
# vdd_sw comes down from the band between the header and MP on a metal4 strap east of MN. It
# crosses the drain's band under MP on metal5 to keep the overlap small.
set x_sw [expr {$mn_x1 + 2.0}]
set x_sw1 [expr {$x_sw + 4.0}]
set y_sw0 [expr {[lindex $mp_low 2] - 1.0}]
set y_sw1 [expr {[lindex $mp_low 3] + 1.0}]
rect metal4 $x_sw [expr {$y_cdtop - 0.5}] $x_sw1 $y_sw0
rect metal4 $x_sw $y_sw1 $x_sw1 [expr {$y_band1 - 0.1}]
via4 [expr {$x_sw + 0.1}] [expr {$y_sw0 - 1.6}] [expr {$x_sw1 - 0.1}] [expr {$y_sw0 - 0.2}]
via4 [expr {$x_sw + 0.1}] [expr {$y_sw1 + 0.2}] [expr {$x_sw1 - 0.1}] [expr {$y_sw1 + 1.6}]
rect metal5 [expr {$x_sw - 0.05}] [expr {$y_sw0 - 1.75}] [expr {$x_sw1 + 0.05}] [expr {$y_sw1 + 1.75}]
via3 [expr {$x_sw + 0.1}] [expr {[lindex $mh_low 2] + 0.1}] [expr {$x_sw1 - 0.1}] [expr {$y_band1 - 0.15}]

# ---- output bank, drain onto its middle plates ----

set cout_cols [expr {int(ceil([dict get $pieces COUT] / 2.0 / $bank_rows))}]
set x_cout [expr {$x_cd_east + $mim_gap}]
set cout [coupling [dict get $pieces COUT] $cout_cols $bank_rows {} 1]
bank $x_cout $y_bank $cout
set x_cout_east [expr {$x_cout + $cout_cols * $pitch - $mim_gap}]
# the band under MP doubled on metal4, then 3 um of metal3 and metal4 east to the bank
lassign $mp_low dx0 dx1 dy0 dy1
set yd0 [expr {$dy1 - 3.0}]
rect metal3 $dx1 $yd0 [expr {$x_cout - 1.6}] $dy1
rect metal4 $dx0 $dy0 $x_cout $dy1
rect metal4 $dx1 $yd0 $x_cout $dy1
via3 [expr {$dx0 + 0.1}] [expr {$dy0 + 0.1}] [expr {$dx1 - 0.1}] [expr {$dy1 - 0.1}]
via3 [expr {$dx1 + 0.5}] [expr {$yd0 + 0.1}] [expr {$x_cout - 1.7}] [expr {$dy1 - 0.1}]

# ---- ports on the bank plates: bottom and top plates joined at the edge ----

set width [expr {$x_cout_east + 4.0}]
set y_bank_top [expr {$y_bank + $bank_rows * $pitch - $mim_gap}]
foreach {x0 x1 s xi} [list 0 $x_cin 1 0.4 $x_cout_east $width -1 [expr {$x_cout_east + 1.6}]] {
    rect metal3 $x0 [expr {$y_bank - 0.2}] $x1 [expr {$y_bank_top + 0.2}]
    rect metal5 [expr {$x0 - ($s < 0 ? 0.5 : 0)}] [expr {$y_bank + 0.08}] [expr {$x1 + ($s > 0 ? 0.5 : 0)}] [expr {$y_bank_top - 0.08}]
    via3 [expr {$xi + 0.1}] [expr {$y_bank + 0.2}] [expr {$xi + 1.9}] [expr {$y_bank_top - 0.2}]
    via4 [expr {$xi + 0.2}] [expr {$y_bank + 0.4}] [expr {$xi + 1.8}] [expr {$y_bank_top - 0.4}]
}

# ---- straps ----

# VSS along the bottom, metal3 to metal5 over a p-tap
rect metal3 0 0 $width $strap
rect metal4 0 0 $width $strap
rect metal5 0 0 $width $strap
via3 0.3 0.3 [expr {$width - 0.3}] [expr {$strap - 0.3}]
via4 0.5 0.5 [expr {$width - 0.5}] [expr {$strap - 0.5}]
tap psc psd 0.3 [expr {$width - 0.3}] 0.6
via1 0.5 0.47 [expr {$width - 0.5}] 0.73
via2 0.5 0.46 [expr {$width - 0.5}] 0.74
# VDDA along the top on metal5, with metal3 and metal4 over the core
rect metal5 0 $y_vdda $width $y_top
set x_v0 [expr {$x_cin_east + 1.5}]
set x_v1 [expr {$x_cout - 1.6}]
set y_v0 [expr {$y_ring_top + 0.6}]
rect metal3 $x_v0 $y_v0 $x_v1 $y_top
rect metal4 $x_v0 $y_v0 $x_v1 $y_top
via3 [expr {$x_v0 + 0.2}] [expr {$y_v0 + 0.2}] [expr {$x_v1 - 0.2}] [expr {$y_top - 0.2}]
via4 [expr {$x_v0 + 0.3}] [expr {$y_vdda + 0.4}] [expr {$x_v1 - 0.3}] [expr {$y_top - 0.4}]
# the ring's upper side onto the header's VDDA plate
via1 [expr {$hx0 + 0.3}] [expr {$y_ring_top - 0.13}] [expr {$hx1 - 0.3}] [expr {$y_ring_top + 0.13}]
via2 [expr {$hx0 + 0.3}] [expr {$y_ring_top - 0.14}] [expr {$hx1 - 0.3}] [expr {$y_ring_top + 0.14}]

# ---- ports ----

set y_mid [expr {($y_bank + $y_bank_top) / 2.0}]
port_label IN metal3 0.2 $y_mid
port_label OUT metal3 [expr {$width - 0.2}] $y_mid
port_label IBIAS metal2 0.2 $y_ibias
port_label EN metal2 0.2 $y_en
port_label VDDA metal5 [expr {($hx0 + $hx1) / 2.0}] [expr {$y_top - 0.5}]
port_label VSS metal5 [expr {($nx0 + $nx1) / 2.0}] 0.5

save driver
gds write [file tail $out]
quit -noprompt
