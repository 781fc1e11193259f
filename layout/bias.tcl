# ovastep bias, drawn with the kit's device generators

# sizes in um, as in xschem/bias.sch
# Each core and mirror finger is a device of its own, so that every finger sees the same
# diffusion ends: M1 is one core finger, M2 four, M5 eight and M6 two; M3 and M4 are two
# mirror fingers each. RB is the middle stripe of three.
set core_finger {w 4 l 1}
set mirror_finger {w 5 l 0.5}
set rb_length 11
set singles {
    MS1 pfet 4 0.5    MSU pfet 2 0.15    MS3 pfet 1 0.15    MIP pfet 1 0.15
    MPD2 pfet 1 0.15  MS2 nfet 0.42 8    MIN nfet 0.5 0.15  MPD1 nfet 1 0.15
}
# drain (west contact), source (east contact) and gate; D is a dummy
set nets {
    M1 {vbn VSS vbn}       M2 {vbpc nsrc vbn}     M5 {IBIAS VSS vbn}     M6 {IBAL VSS vbn}
    M3 {vbpc VDDA vbpc}    M4 {vbn VDDA vbpc}     MS1 {sense VDDA vbpc}
    MSU {vbn VDDA sense}   MS3 {sense VDDA EN}    MIP {enb VDDA EN}
    MPD2 {vbpc VDDA EN}    MS2 {sense VSS EN}     MIN {enb VSS EN}
    MPD1 {vbn VSS enb}
}

# floorplan, bottom to top: VSS strap, band M (RB and the small NMOS), band N (core row),
# band P (n-well: mirror row and the small PMOS), VDDA strap. IBIAS, IBAL and EN leave on
# the east edge, which faces the driver.
# M2 and M5 are split evenly about M1, so that the three share one centroid, and M4 M3 M3 M4
# share another; MS1 takes the mirror gate at the end of its row. M6 takes the two end places
# of the core row, where it also serves M5 as the dummies did.
set core_row {M6 M5 M5 M5 M5 M2 M2 M1 M2 M2 M5 M5 M5 M5 M6}
set mirror_row {D M4 M3 M3 M4 MS1 D}
set small_p {MSU 10.4 MS3 11.6 MIP 12.8 MPD2 14.0}
set small_n {MS2 19.9 MIN 25.2 MPD1 26.4}
set row_x 0.6
set core_pitch 2.0
set mirror_pitch 1.4
set rb_x 7.2
set band_m 0.0
set band_n 6.0
set band_p 14.1
set small_n_top 1.2

# metal2 tracks across each band, from its centre
set tracks_n {VSS -1.6 nsrc -0.8 vbpc 0.0 IBIAS 0.8 IBAL 1.6}
set tracks_p {VDDA -1.8 vbn -0.9 vbpc 0.0 sense 0.9 enb 1.8}
set tracks_m {VSS -1.2 vbn -0.6 enb 0.0 sense 0.6}
set track_width 0.4

# metal3 spines between the bands, east of the n-well
set spines {vbpc 16.4 vbn 17.6 sense 18.4 EN 20.0 enb 26.4}
set spine_width 0.4

# tap rings (centre lines) and block edges
set pring {-1.2 -3.5 30.2 9.34}
set nring {-0.55 10.3 15.0 18.2}
set edge_west -1.8
set edge_east 31.0
set strap_width 1.7

# writes build/layout/bias.gds and its cells
set out build/layout/bias.gds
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
proc via1_at {x y} { via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2_at {x y} { via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }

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

# instance with its origin at (x, y), in one of Magic's orientations
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [q $x]um [q $y]um
}

proc port_label {name layer x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# ---- devices ----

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

# One finger, drawn once for each size. The generator's contacts are read back from the saved
# cell, because their offsets depend on the size and on which poly contacts are drawn: the
# metal1 over each diffusion contact ({x y0 y1}, west to east) and over each poly contact
# ({x0 x1 y0 y1}, bottom to top). The small devices get a top poly contact only, so that
# their drains and sources can run down to any track.
proc finger {kind w l {bottom 1}} {
    set name bias_[string index $kind 0][string map {. p} $w]x[string map {. p} $l][expr {$bottom ? "" : "t"}]
    if {$name ni [cellname list allcells]} {
        device $name sky130_fd_pr__${kind}_01v8 [list w $w l $l nf 1 guard 0 botc $bottom]
    }
    set stripes {}
    foreach r [lsort -real -index 0 [mag_rects $name {ndiffc pdiffc}]] {
        lassign $r x1 y1 x2 y2
        lappend stripes [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
    }
    set pads {}
    foreach r [lsort -real -index 1 [mag_rects $name polycont]] {
        lassign $r x1 y1 x2 y2
        lappend pads [list [expr {$x1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y1 - 0.03}] [expr {$y2 + 0.03}]]
    }
    return [dict create name $name stripes $stripes pads $pads top [lindex $stripes 0 2]]
}

# a finger placed with its diffusion's top at ytop; returns its contacts where they landed
proc put {finger x ytop} {
    set dy [expr {$ytop - [dict get $finger top]}]
    place [dict get $finger name] $x $dy
    set stripes [lmap s [dict get $finger stripes] {
        lassign $s sx y0 y1
        list [expr {$x + $sx}] [expr {$y0 + $dy}] [expr {$y1 + $dy}]
    }]
    set pads [lmap p [dict get $finger pads] {
        lassign $p x0 x1 y0 y1
        list [expr {$x + $x0}] [expr {$x + $x1}] [expr {$y0 + $dy}] [expr {$y1 + $dy}]
    }]
    return [dict create stripes $stripes pads $pads]
}

# ---- wiring ----

# a contact carried on metal1 to the track at y, with a via onto it
proc land {stripe y} {
    lassign $stripe x y0 y1
    rect metal1 [expr {$x - 0.115}] [expr {min($y0, $y - 0.16)}] [expr {$x + 0.115}] [expr {max($y1, $y + 0.16)}]
    via1_at $x $y
}

# a dummy's drain, source and gate tied at each end of its gate
proc short_dummy {placed} {
    lassign [dict get $placed stripes] west east
    set x0 [expr {[lindex $west 0] - 0.115}]
    set x1 [expr {[lindex $east 0] + 0.115}]
    foreach p [dict get $placed pads] {
        lassign $p px0 px1 py0 py1
        if {$py0 > [lindex $west 2]} {
            rect metal1 $x0 [expr {[lindex $west 2] - 0.1}] $x1 $py1
        } else {
            rect metal1 $x0 $py0 $x1 [expr {[lindex $west 1] + 0.1}]
        }
    }
}

# a drain tied to its own gate's top pad
proc diode {placed} {
    lassign [lindex [dict get $placed stripes] 0] x y0 y1
    rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.1}] [expr {$x + 0.115}] [lindex [dict get $placed pads] end 3]
}

# a metal1 bus over the top or bottom pads of a row of fingers; returns {x0 x1 y}
proc gate_bus {placed_list end} {
    set boxes [lmap placed $placed_list {
        set pads [dict get $placed pads]
        expr {$end eq "top" ? [lindex $pads end] : [lindex $pads 0]}
    }]
    set x0 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set x1 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 1}]]
    set y0 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 2}]]
    set y1 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    rect metal1 $x0 $y0 $x1 $y1
    return [list $x0 $x1 [expr {($y0 + $y1) / 2.0}]]
}

# where a via lands on a finger's top pad, clear of the contacts' metal1 below it
proc pad_via {placed} {
    lassign [lindex [dict get $placed pads] end] x0 x1 y0 y1
    set clear [expr {[lindex [dict get $placed stripes] 0 2] + 0.3}]
    return [list [expr {($x0 + $x1) / 2.0}] [expr {max(($y0 + $y1) / 2.0, $clear)}]]
}

# Lands every drain and source of a row on its band's tracks and returns the x of each
# landing by net; dummies go to the supply's track, M1's drain to its gate
proc wire_row {row yc tracks supply} {
    global nets
    set landed {}
    foreach pair $row {
        lassign $pair dev placed
        lassign [dict get $placed stripes] west east
        if {$dev eq "D"} {
            short_dummy $placed
            land $east [expr {$yc + [dict get $tracks $supply]}]
            continue
        }
        lassign [dict get $nets $dev] drain source
        if {$dev eq "M1"} {
            diode $placed
        } else {
            land $west [expr {$yc + [dict get $tracks $drain]}]
            dict lappend landed $drain [lindex $west 0]
        }
        if {$dev eq "M3"} { diode $placed }
        land $east [expr {$yc + [dict get $tracks $source]}]
        dict lappend landed $source [lindex $east 0]
    }
    return $landed
}

proc track {y x0 x1} {
    global track_width
    set h [expr {$track_width / 2.0}]
    rect metal2 [expr {$x0 - 0.16}] [expr {$y - $h}] [expr {$x1 + 0.16}] [expr {$y + $h}]
}

# ---- cells ----

newcell bias
set core_cell [finger nfet {*}[dict values $core_finger]]
set mirror_cell [finger pfet {*}[dict values $mirror_finger]]
set cells {}
foreach {name kind w l} $singles {
    dict set cells $name [finger $kind $w $l 0]
}
set rb_cell [device bias_rb sky130_fd_pr__res_high_po_1p41 [list l $rb_length nx 3 guard 0]]
set heads [mag_rects bias_rb xpolycontact]
load bias

# ---- band N: core row ----

set ytop [expr {$band_n + [dict get $core_finger w] / 2.0}]
set core {}
set k 0
foreach dev $core_row {
    lappend core [list $dev [put $core_cell [expr {$row_x + $k * $core_pitch}] $ytop]]
    incr k
}
set landed_n [wire_row $core $band_n $tracks_n VSS]
set active [lmap pair $core {lassign $pair dev placed; if {$dev eq "D"} continue; set placed}]
set vbn_bus [gate_bus $active top]
gate_bus $active bottom

# ---- band P: mirror row and the small PMOS ----

set ytop [expr {$band_p + [dict get $mirror_finger w] / 2.0}]
set mirror {}
set k 0
foreach dev $mirror_row {
    set cell [expr {$dev eq "MS1" ? [dict get $cells MS1] : $mirror_cell}]
    lappend mirror [list $dev [put $cell [expr {$row_x + $k * $mirror_pitch}] $ytop]]
    incr k
}
set small {}
foreach {dev x} $small_p {
    dict set small $dev [put [dict get $cells $dev] $x $ytop]
}
set row_p [concat $mirror [lmap {dev x} $small_p {list $dev [dict get $small $dev]}]]
set landed_p [wire_row $row_p $band_p $tracks_p VDDA]
set active [lmap pair $mirror {lassign $pair dev placed; if {$dev eq "D"} continue; set placed}]
gate_bus $active top
# MS1 has no bottom pad
gate_bus [lrange $active 0 end-1] bottom
lassign [gate_bus [lmap dev {MS3 MIP MPD2} {dict get $small $dev}] top] en_x0 en_x1 en_y

# EN runs east from its gates to the port on metal2; MSU's gate climbs over it to the
# sense spine
via1_at [expr {$en_x1 - 0.16}] $en_y
rect metal2 [expr {$en_x1 - 0.32}] [expr {$en_y - 0.15}] $edge_east [expr {$en_y + 0.15}]
via2_at [dict get $spines EN] $en_y
lassign [pad_via [dict get $small MSU]] msu_x msu_y
set jog [expr {$msu_y + 0.6}]
set sense_x [dict get $spines sense]
via1_at $msu_x $msu_y
rect metal2 [expr {$msu_x - 0.15}] $msu_y [expr {$msu_x + 0.15}] [expr {$jog + 0.15}]
rect metal2 [expr {$msu_x - 0.15}] [expr {$jog - 0.15}] [expr {$sense_x + 0.19}] [expr {$jog + 0.15}]
via2_at $sense_x $jog

# ---- band M: RB and the small NMOS ----

# RB lies on its side, heads west and east. The cell is symmetric both ways, so the stripes'
# x offsets become their y offsets whichever way it turns.
place $rb_cell $rb_x $band_m 90
set xs [lsort -real -unique [lmap h $heads {lindex $h 0}]]
set stripe_pitch [expr {([lindex $xs end] - [lindex $xs 0]) / 2.0}]
lassign [lindex $heads 0] hx0 hy0 hx1 hy1
set head_in [expr {min(abs($hy0), abs($hy1))}]
set head_out [expr {max(abs($hy0), abs($hy1))}]
set head_east [expr {$rb_x + ($head_in + $head_out) / 2.0}]
set head_west [expr {$rb_x - ($head_in + $head_out) / 2.0}]
set head_half [expr {($hx1 - $hx0) / 2.0 - 0.05}]

# west heads to the ring, the dummies' east heads back over their own stripes, RB's east
# head up to the M2 sources
rect metal1 [expr {[lindex $pring 0] - 0.145}] [expr {$band_m - $stripe_pitch - $head_half}] \
    [expr {$rb_x - $head_out + 0.3}] [expr {$band_m + $stripe_pitch + $head_half}]
foreach side {1 -1} {
    set y [expr {$band_m + $side * $stripe_pitch}]
    via1_at $head_west $y
    via1_at $head_east $y
    rect metal2 [expr {$head_west - 0.16}] [expr {$y - 0.2}] [expr {$head_east + 0.16}] [expr {$y + 0.2}]
}
set y_nsrc [expr {$band_n + [dict get $tracks_n nsrc]}]
via1_at $head_east $band_m
via2_at $head_east $band_m
rect metal3 [expr {$head_east - 0.2}] [expr {$band_m - 0.17}] [expr {$head_east + 0.2}] [expr {$y_nsrc + 0.17}]
via2_at $head_east $y_nsrc

foreach {dev x} $small_n {
    dict set small $dev [put [dict get $cells $dev] $x [expr {$band_m + $small_n_top}]]
}
set landed_m [wire_row [lmap {dev x} $small_n {list $dev [dict get $small $dev]}] $band_m $tracks_m VSS]
set en_m [lindex [gate_bus [lmap dev {MS2 MIN} {dict get $small $dev}] top] 2]
set enb_m [lindex [pad_via [dict get $small MPD1]] 1]
foreach {net y} [list EN $en_m enb $enb_m] {
    via1_at [dict get $spines $net] $y
    via2_at [dict get $spines $net] $y
}

# ---- tracks and spines ----

# A track runs from its first landing to its last, to its spine, to the ring for a supply,
# or to the east edge for IBIAS and IBAL. Each spine runs between its lowest and highest via.
set reach [dict create vbn [lindex $vbn_bus 2] EN [list $en_y $en_m] enb $enb_m sense $jog]
set x [dict get $spines vbn]
via1_at $x [lindex $vbn_bus 2]
via2_at $x [lindex $vbn_bus 2]

set bands [list \
    $band_n $tracks_n $landed_n VSS [list [lindex $pring 0] [lindex $pring 2]] \
    $band_p $tracks_p $landed_p VDDA [list [lindex $nring 0] [lindex $nring 2]] \
    $band_m $tracks_m $landed_m VSS [list [lindex $pring 2]]]
foreach {yc tracks landed supply ring} $bands {
    dict for {net dy} $tracks {
        set y [expr {$yc + $dy}]
        set xs [expr {[dict exists $landed $net] ? [dict get $landed $net] : {}}]
        if {$net eq $supply} {
            foreach xr $ring { via1_at $xr $y }
            lappend xs {*}$ring
        } elseif {$net in {IBIAS IBAL}} {
            lappend xs [expr {$edge_east - 0.16}]
        } elseif {[dict exists $spines $net]} {
            set xs_spine [dict get $spines $net]
            lappend xs $xs_spine
            via2_at $xs_spine $y
            dict lappend reach $net $y
        }
        track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

set h [expr {$spine_width / 2.0}]
dict for {net ys} $reach {
    set x [dict get $spines $net]
    rect metal3 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
}

# ---- rings and straps ----

# p-tap ring round bands M and N, n-well with its n-tap ring round band P, metal1 over
# every side
lassign $pring x0 y0 x1 y1
box values [q $x0]um [q $y0]um [q $x1]um [q $y1]um
sky130::subconn_guard_draw
lassign $nring x0 y0 x1 y1
box values [q $x0]um [q $y0]um [q $x1]um [q $y1]um
sky130::nwell_draw
foreach ring [list $pring $nring] {
    lassign $ring x0 y0 x1 y1
    foreach x [list $x0 $x1] {
        mcon [expr {$x - 0.085}] [expr {$y0 + 0.4}] [expr {$x + 0.085}] [expr {$y1 - 0.4}]
        rect metal1 [expr {$x - 0.145}] [expr {$y0 - 0.145}] [expr {$x + 0.145}] [expr {$y1 + 0.145}]
    }
    foreach y [list $y0 $y1] {
        mcon [expr {$x0 + 0.4}] [expr {$y - 0.085}] [expr {$x1 - 0.4}] [expr {$y + 0.085}]
        rect metal1 [expr {$x0 - 0.145}] [expr {$y - 0.145}] [expr {$x1 + 0.145}] [expr {$y + 0.145}]
    }
}

# straps from metal1 to metal3 along the bottom (VSS) and top (VDDA) edges, over the
# rings' outer sides
set bottom [expr {[lindex $pring 1] - $strap_width}]
set top [expr {[lindex $nring 3] + $strap_width}]
foreach {y_ring y_out} [list [lindex $pring 1] $bottom [lindex $nring 3] $top] {
    set s [expr {$y_out > $y_ring ? 1 : -1}]
    set y_in [expr {$y_ring + $s * 0.2}]
    rect metal1 $edge_west [expr {$y_ring - $s * 0.145}] $edge_east $y_out
    foreach layer {metal2 metal3} { rect $layer $edge_west $y_in $edge_east $y_out }
    set cuts [list [expr {$edge_west + 0.2}] [expr {$y_in + $s * 0.2}] [expr {$edge_east - 0.2}] [expr {$y_out - $s * 0.2}]]
    via1 {*}$cuts
    via2 {*}$cuts
}

# ---- ports ----

port_label EN metal2 [expr {$edge_east - 0.3}] $en_y
port_label IBIAS metal2 [expr {$edge_east - 0.3}] [expr {$band_n + [dict get $tracks_n IBIAS]}]
port_label IBAL metal2 [expr {$edge_east - 0.3}] [expr {$band_n + [dict get $tracks_n IBAL]}]
port_label VDDA metal3 [expr {$edge_east - 1.0}] [expr {$top - $strap_width / 2.0}]
port_label VSS metal3 [expr {$edge_east - 1.0}] [expr {$bottom + $strap_width / 2.0}]
save bias

gds write [file tail $out]
quit -noprompt
