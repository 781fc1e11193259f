# ovastep attenuator with its gate drivers, drawn with the kit's device generators

# sizes in um, as in xschem/atten_*.sch and xschem/gatedrv.sch
# Each section: series pad (stripe w, l, stripes), series switch (nf w), its R_g R_b R_dn
# lengths, shunt pad (stripe w, l, stripes), shunt MIM side, shunt switch (nf w), its R_g R_b
# R_dn lengths. Every pad stripe has its own two heads, as the schematic's r assumes.
set sections {
    atten_8db {rs {4.10 11.44 3} ms {44 10} ms_res {12.72 5.06 24.16}
               rp {1.67 6.85 3} cp 8.50 mp {10 10} mp_res {29.18 24.16 59.34}}
    atten_2db {rs {4.10 3.78 5} ms {44 10} ms_res {12.72 5.06 24.16}
               rp {0.65 5.36 2} cp 5.71 mp {4 10} mp_res {74.41 44.26 74.41}}
    atten_1db {rs {7.30 2.19 5} ms {44 10} ms_res {12.72 5.06 24.16}
               rp {0.65 7.63 2} cp 3.80 mp {2 6} mp_res {109.59 89.49 99.54}}
    atten_4db {rs {4.10 6.91 4} ms {44 10} ms_res {12.72 5.06 24.16}
               rp {0.65 5.85 4} cp 2.71 mp {7 10} mp_res {44.26 39.24 69.39}}
}
# gate driver stages in chain order: name, pfet w, nfet w
set stages {IN {0.84 0.42} BUF {2 1} GB {6 0.8} MID {2 1} G {1.5 3}}
set bleed_length 24.16

# placement
set well_margin 2.5       ;# guard ring centre to deep n-well edge
set well_space 6.5        ;# deep n-well to deep n-well, rule dnwell.3 is 6.3
set res_pitch 1.6         ;# res_high_po columns
set rf_width 5.0          ;# RF rails between sections
set bus_width 3.0         ;# VSS and VDDA straps on metal4

# writes build/layout/atten.gds, its cells and atten.drawn
set out build/layout/atten.gds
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
    rect metal5 {*}[grow $x1 $y1 $x2 $y2 0.15]
}
# one stack from metal1 up to metal3 on a square of side s
proc stack13 {x y {s 0.3}} {
    set h [expr {$s / 2.0}]
    via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    via2 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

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

# instance with its origin at (x, y); flip mirrors it top to bottom
proc place {cell x y {flip 0}} {
    set orient [expr {$flip ? "v" : "0"}]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [q $x]um [q $y]um
}

# ---- wiring resistance from the drawn geometry and the kit's sheet values ----
# Magic's tech file gives each metal's sheet resistance in milliohm per square and each via's
# per cut; the RF and shunt-ground paths are drawn wide and computed here, because Magic's RC
# extraction meshes the pads and fingers into a netlist that cannot be simulated (see
# doc/notes/atten-wiring.md).
set techfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
set sheet {}
set per_cut {}
set handle [open $techfile]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*resist\s+\(allm([345])\)/metal\d\s+(\d+)\s*$} $line -> m value]} {
        if {![dict exists $sheet metal$m]} { dict set sheet metal$m [expr {$value / 1000.0}] }
    }
    if {[regexp {^\s*contact\s+(m3c|via3|via4)\s+(\d+)\s*$} $line -> cut value]} {
        if {![dict exists $per_cut $cut]} { dict set per_cut $cut [expr {$value / 1000.0}] }
    }
}
close $handle
foreach key {metal3 metal4 metal5} {
    if {![dict exists $sheet $key]} { error "no sheet resistance for $key in $techfile" }
}
foreach key {m3c via3 via4} {
    if {![dict exists $per_cut $key]} { error "no contact resistance for $key in $techfile" }
}

# ohms of a straight strip: length along the current, width across it
proc strip {layer length width} {
    global sheet
    return [expr {[dict get $sheet $layer] * abs($length) / $width}]
}

# ohms of a via array drawn by via2, via3 or via4 on this box, its cuts counted in what
# Magic writes
proc cut_array {layer x1 y1 x2 y2} {
    global per_cut
    set cif [dict get {via2 VIA2 via3 VIA3 via4 VIA4} $layer]
    set card [dict get {via2 m3c via3 via3 via4 via4} $layer]
    box values [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    cif see $cif
    set n [feedback count]
    feedback clear
    if {$n < 1} { error "no $cif cuts in ($x1 $y1 $x2 $y2)" }
    return [expr {[dict get $per_cut $card] / $n}]
}

proc port_label {name layer x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# ---- switch: nfet in its own p-well inside deep n-well ----
# The drain plate (odd diffusion strips) leaves on top, the source plate at the bottom,
# each on metal2 and as wide as the device. Gate, body and deep n-well pins are metal2
# stubs on the left at y = +1.5, 0 and -1.5. Returns the geometry that the section needs.

proc switch_cell {name nf w} {
    global well_margin
    device ${name}_fet sky130_fd_pr__nfet_01v8 [list w $w l 0.15 nf $nf guard 1]
    newcell $name
    place ${name}_fet 0 0

    set hx [expr {$nf * 0.24}]
    set rx [expr {(($nf - 1) * 0.48 + 1.62) / 2.0}]
    set ry [expr {$w / 2.0 + 0.785}]
    set dx [expr {$rx + $well_margin}]
    set dy [expr {$ry + $well_margin}]
    set plate [expr {$dy + 3.0}]
    set pin [expr {-($dx + 1.4)}]

    # drain and source plates
    rect metal2 [expr {-$hx - 0.2}] 0.5 [expr {$hx + 0.2}] $plate
    rect metal2 [expr {-$hx - 0.2}] -0.5 [expr {$hx + 0.2}] -$plate
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {-$hx + $k * 0.48}]
        if {$k % 2} {
            via1 [expr {$x - 0.13}] 0.7 [expr {$x + 0.13}] [expr {$w / 2.0 - 0.3}]
        } else {
            via1 [expr {$x - 0.13}] -0.7 [expr {$x + 0.13}] [expr {-$w / 2.0 + 0.3}]
        }
    }

    # gate: straps over the poly contacts at both ends, joined on the left
    set g0 [expr {$w / 2.0 + 0.16}]
    set g1 [expr {$w / 2.0 + 0.39}]
    set gl [expr {-$rx - 1.0}]
    rect metal1 $gl $g0 [expr {$hx - 0.05}] $g1
    rect metal1 $gl -$g0 [expr {$hx - 0.05}] -$g1
    rect metal1 $gl -$g1 [expr {$gl + 0.4}] $g1
    rect metal1 $pin 1.35 [expr {$gl + 0.4}] 1.65
    via1 [expr {$pin - 0.13}] 1.37 [expr {$pin + 0.13}] 1.63

    # body: the p-tap ring, taken out on metal2
    mcon [expr {-$rx - 0.085}] -0.3 [expr {-$rx + 0.085}] 0.3
    via1 [expr {-$rx - 0.13}] -0.13 [expr {-$rx + 0.13}] 0.13
    rect metal2 $pin -0.15 [expr {-$rx + 0.13}] 0.15

    # isolated p-well over the whole inside of the n-well ring
    rect pwell [expr {-$dx + 1.03}] [expr {-$dy + 1.03}] [expr {$dx - 1.03}] [expr {$dy - 1.03}]

    # deep n-well with its n-well ring and n-tap
    box values [q -$dx]um [q -$dy]um [q $dx]um [q $dy]um
    sky130::deep_nwell_draw
    set nx [expr {-$dx - 0.03}]
    mcon [expr {$nx - 0.085}] -1.8 [expr {$nx + 0.085}] -1.2
    via1 [expr {$nx - 0.13}] -1.63 [expr {$nx + 0.13}] -1.37
    rect metal2 $pin -1.65 [expr {$nx + 0.13}] -1.35

    # pin stubs
    foreach y {1.5 0 -1.5} {
        rect metal2 [expr {$pin - 0.3}] [expr {$y - 0.15}] $pin [expr {$y + 0.15}]
    }
    save $name

    # drawn junctions: p-well to deep n-well inside the n-well ring, deep n-well and its
    # ring to the substrate
    set pa [expr {2 * ($dx - 1.03)}]
    set pb [expr {2 * ($dy - 1.03)}]
    set sa [expr {2 * ($dx + 0.4)}]
    set sb [expr {2 * ($dy + 0.4)}]
    return [dict create dx $dx dy $dy hx $hx plate $plate pin [expr {$pin - 0.3}] \
                pw2dn [list [expr {$pa * $pb}] [expr {2 * ($pa + $pb)}]] \
                ps2dn [list [expr {$sa * $sb}] [expr {2 * ($sa + $sb)}]]]
}

# res_high_po 0.35 um: head centres at +-(l/2 + 1.0), drawn extent +-(l/2 + 2.08)
proc rhp_cell {length} {
    set name rhp_[string map {. p} $length]
    if {$name ni [cellname list allcells]} {
        device $name sky130_fd_pr__res_high_po_0p35 [list l $length guard 0]
    }
    return $name
}

# res_generic_po pad of nx stripes side by side, each with its own heads: body half length bh,
# head centres at +-(bh + 1.23), heads +-(bh + 2.15). Returns the stripe centres relative to the
# cell's and the contacts of each stripe's two heads, counted in what Magic writes.
proc rgp_cell {name width length stripes} {
    device $name sky130_fd_pr__res_generic_po [list w $width l $length nx $stripes guard 0]
    select top cell
    lassign [box values] llx lly urx ury
    set span [expr {($urx - $llx) * 0.005}]
    set pitch [expr {$stripes > 1 ? ($span - $width) / ($stripes - 1) : 0.0}]
    set bh [expr {$length / 2.0}]
    set centres {}
    set counts {}
    for {set k 0} {$k < $stripes} {incr k} {
        set xc [expr {-$span / 2.0 + $width / 2.0 + $k * $pitch}]
        lappend centres $xc
        set stripe {}
        foreach side {1 -1} {
            set y0 [expr {$side * ($bh + 0.5)}]
            set y1 [expr {$side * ($bh + 2.3)}]
            box values [q [expr {$xc - $width / 2.0 - 0.1}]]um [q [expr {min($y0,$y1)}]]um \
                [q [expr {$xc + $width / 2.0 + 0.1}]]um [q [expr {max($y0,$y1)}]]um
            cif see CONT
            lappend stripe [feedback count]
            feedback clear
        }
        lappend counts $stripe
    }
    return [dict create span $span centres $centres heads $counts]
}

# ---- gate driver: five inverters, pfets above, nfets flipped below ----
# Returns the B input and the G and GB outputs (metal2) and the supply rails (metal3).

proc gatedrv_cell {} {
    global stages
    newcell gatedrv
    set pitch 3.2
    set ypb 4.0
    set ynt 0.0
    set tracks {BN 0.9 BB 1.9 BN2 2.9 B 1.9}
    set inputs {IN B BUF BN GB BB MID BB G BN2}
    set outputs {IN BN BUF BB GB GB MID BN2 G G}
    set i 0
    set ptop 0
    set nbot 0
    set geom {}
    foreach {stage sizes} $stages {
        lassign $sizes wp wn
        set x [expr {$i * $pitch}]
        set pname gd_p[string map {. p} $wp]
        set nname gd_n[string map {. p} $wn]
        if {$pname ni [cellname list allcells]} {
            device $pname sky130_fd_pr__pfet_01v8 [list w $wp l 0.15 nf 1 guard 1]
        }
        if {$nname ni [cellname list allcells]} {
            device $nname sky130_fd_pr__nfet_01v8 [list w $wn l 0.15 nf 1 guard 1]
        }
        load gatedrv
        set yp [expr {$ypb + $wp / 2.0 + 0.83}]
        set yn [expr {$ynt - $wn / 2.0 - 0.785}]
        place $pname $x $yp
        place $nname $x $yn 1
        set ptop [expr {max($ptop, $yp + $wp / 2.0 + 0.83)}]
        set nbot [expr {min($nbot, $yn - $wn / 2.0 - 0.785)}]
        dict set geom $stage [list $x $yp $yn $wp $wn]

        # gate from the pfet's lower contact to the nfet's upper one; the unused contacts
        # get enough metal1 for met1.6
        rect metal1 [expr {$x - 0.145}] [expr {$yn + $wn / 2.0 + 0.16}] [expr {$x + 0.145}] [expr {$yp - $wp / 2.0 - 0.205}]
        rect metal1 [expr {$x - 0.145}] [expr {$yp + $wp / 2.0 + 0.205}] [expr {$x + 0.145}] [expr {$yp + $wp / 2.0 + 0.535}]
        rect metal1 [expr {$x - 0.145}] [expr {$yn - $wn / 2.0 - 0.16}] [expr {$x + 0.145}] [expr {$yn - $wn / 2.0 - 0.49}]
        # input landing left of the gate
        set yi [dict get $tracks [dict get $inputs $stage]]
        rect metal1 [expr {$x - 0.75}] [expr {$yi - 0.17}] [expr {$x + 0.145}] [expr {$yi + 0.17}]
        via1 [expr {$x - 0.7}] [expr {$yi - 0.13}] [expr {$x - 0.44}] [expr {$yi + 0.13}]
        via2 [expr {$x - 0.71}] [expr {$yi - 0.14}] [expr {$x - 0.43}] [expr {$yi + 0.14}]

        # drains joined on metal2
        via1 [expr {$x + 0.09}] [expr {$yp - 0.13}] [expr {$x + 0.35}] [expr {$yp + 0.13}]
        via1 [expr {$x + 0.09}] [expr {$yn - 0.13}] [expr {$x + 0.35}] [expr {$yn + 0.13}]
        rect metal2 [expr {$x + 0.06}] $yn [expr {$x + 0.38}] $yp

        # sources to their tap rings
        foreach {yc} [list $yp $yn] {
            rect metal1 [expr {$x - 0.935}] [expr {$yc - 0.15}] [expr {$x - 0.105}] [expr {$yc + 0.15}]
            mcon [expr {$x - 0.875}] [expr {$yc - 0.09}] [expr {$x - 0.705}] [expr {$yc + 0.09}]
        }
        incr i
    }

    # one n-well over the pfet row, its rings are all VDDA
    rect nwell -1.055 [expr {$ypb - 0.265}] [expr {($i - 1) * $pitch + 1.055}] [expr {$ptop + 0.265}]

    # rails above and below, fed from each ring's outer side
    set vdda [expr {$ptop + 1.5}]
    set vss [expr {$nbot - 1.5}]
    set xr [expr {($i - 1) * $pitch + 1.5}]
    rect metal3 -3.0 [expr {$vdda - 0.6}] $xr [expr {$vdda + 0.6}]
    rect metal3 -3.0 [expr {$vss - 0.6}] $xr [expr {$vss + 0.6}]
    dict for {stage g} $geom {
        lassign $g x yp yn wp wn
        set top [expr {$yp + $wp / 2.0 + 0.83}]
        set bot [expr {$yn - $wn / 2.0 - 0.785}]
        mcon [expr {$x - 0.7}] [expr {$top - 0.085}] [expr {$x - 0.4}] [expr {$top + 0.085}]
        via1 [expr {$x - 0.68}] [expr {$top - 0.13}] [expr {$x - 0.42}] [expr {$top + 0.13}]
        rect metal2 [expr {$x - 0.7}] [expr {$top - 0.15}] [expr {$x - 0.4}] $vdda
        via2 [expr {$x - 0.69}] [expr {$vdda - 0.14}] [expr {$x - 0.41}] [expr {$vdda + 0.14}]
        mcon [expr {$x - 0.7}] [expr {$bot - 0.085}] [expr {$x - 0.4}] [expr {$bot + 0.085}]
        via1 [expr {$x - 0.68}] [expr {$bot - 0.13}] [expr {$x - 0.42}] [expr {$bot + 0.13}]
        rect metal2 [expr {$x - 0.7}] [expr {$bot + 0.15}] [expr {$x - 0.4}] $vss
        via2 [expr {$x - 0.69}] [expr {$vss - 0.14}] [expr {$x - 0.41}] [expr {$vss + 0.14}]
    }

    # stage to stage on metal3
    foreach {from net tos} {IN BN {BUF} BUF BB {GB MID} MID BN2 {G}} {
        set x0 [lindex [dict get $geom $from] 0]
        set y [dict get $tracks $net]
        via2 [expr {$x0 + 0.08}] [expr {$y - 0.14}] [expr {$x0 + 0.36}] [expr {$y + 0.14}]
        foreach to $tos {
            set x1 [lindex [dict get $geom $to] 0]
            rect metal3 [expr {$x0 + 0.05}] [expr {$y - 0.2}] [expr {$x1 - 0.4}] [expr {$y + 0.2}]
        }
    }
    # the B landing alone on metal3 needs met3.6 area
    set x [lindex [dict get $geom IN] 0]
    set y [dict get $tracks B]
    rect metal3 [expr {$x - 0.87}] [expr {$y - 0.3}] [expr {$x - 0.27}] [expr {$y + 0.3}]
    save gatedrv
    set ports {}
    foreach stage {G GB} {
        lassign [dict get $geom $stage] x yp
        dict set ports $stage [list [expr {$x + 0.22}] $yp]
    }
    set x [lindex [dict get $geom IN] 0]
    dict set ports B [list [expr {$x - 0.57}] [dict get $tracks B]]
    dict set ports VDDA $vdda
    dict set ports VSS $vss
    dict set ports top $ptop
    dict set ports right $xr
    return $ports
}

# ---- section: series arm in the middle, shunt arms mirrored above (IN side) and below ----
# Every res_high_po hangs from its switch pin in a column of its own, left of the switches,
# and drops on metal1 to the rails under the columns. Returns the section's edges, its
# horizontal metal3 rails for the supply straps, its B input, wells and pad heads.

proc section_cell {name spec gd} {
    global well_space res_pitch rf_width
    set heads {}
    set wells {}

    lassign [dict get $spec ms] nf w
    set ms [switch_cell ${name}_ms $nf $w]
    lassign [dict get $spec mp] nfp wp
    set mp [switch_cell ${name}_mp $nfp $wp]
    lassign [dict get $spec rs] rsw rsl rsn
    set rs [rgp_cell ${name}_rs $rsw $rsl $rsn]
    lassign [dict get $spec rp] rpw rpl rpn
    set rp [rgp_cell ${name}_rp $rpw $rpl $rpn]
    set cpa [dict get $spec cp]
    device ${name}_cp sky130_fd_pr__cap_mim_m3_1 [list w $cpa l $cpa]
    lassign [dict get $spec ms_res] msg msb msd
    lassign [dict get $spec mp_res] mpg mpb mpd
    foreach length [list $msg $msb $msd $mpg $mpb $mpd] { rhp_cell $length }

    newcell $name
    set dys [dict get $ms dy]
    set hxs [dict get $ms hx]
    set plates [dict get $ms plate]
    set dyp [dict get $mp dy]
    set hxp [dict get $mp hx]
    set platep [dict get $mp plate]
    set rail_lo [expr {$dys + 1.0}]
    set rail_hi [expr {$rail_lo + $rf_width}]
    set rail_mid [expr {($rail_lo + $rail_hi) / 2.0}]
    set rails {}
    set pins {}
    set ground {}

    # series switch and its pad
    place ${name}_ms 0 0
    lappend wells [list MS [dict get $ms pw2dn] [dict get $ms ps2dn] 0 [dict get $ms dx] $dys]
    lappend pins [list [dict get $ms pin] 1.5 $msg GB] [list [dict get $ms pin] 0 $msb VSS] \
        [list [dict get $ms pin] -1.5 $msd VDDA]
    set rs_span [dict get $rs span]
    set xrs [expr {[dict get $ms dx] + 1.9 + $rs_span / 2.0}]
    set rs_left [expr {$xrs - $rs_span / 2.0}]
    set rs_right [expr {$xrs + $rs_span / 2.0}]
    set bh [expr {$rsl / 2.0}]
    place ${name}_rs $xrs 0
    foreach stripe [dict get $rs heads] { lappend heads [list RS {*}$stripe] }
    set right [expr {$rs_right + 1.5}]

    # every stripe's heads onto one metal2 plate a side, which lands on the RF rail
    foreach s {1 -1} {
        set yh [expr {$s * ($bh + 1.23)}]
        foreach xc [dict get $rs centres] {
            set xk [expr {$xrs + $xc}]
            via1 [expr {$xk - $rsw / 2.0 + 0.15}] [expr {$yh - 0.45}] [expr {$xk + $rsw / 2.0 - 0.15}] [expr {$yh + 0.45}]
        }
        # the plate reaches from the heads to the whole rail, whether the heads sit on the
        # rail or beyond it
        set plate_lo [expr {min(abs($yh) - 0.48, $rail_lo + 0.17)}]
        set plate_hi [expr {max(abs($yh) - 0.48, $rail_hi)}]
        rect metal2 [expr {$rs_left + 0.12}] [expr {$s * $plate_lo}] [expr {$rs_right - 0.12}] [expr {$s * $plate_hi}]
        via2 [expr {$rs_left + 0.15}] [expr {$s * ($rail_lo + 0.2)}] [expr {$rs_right - 0.15}] [expr {$s * ($rail_hi - 0.2)}]
        via2 [expr {-$hxs - 0.1}] [expr {$s * ($rail_lo + 0.2)}] [expr {$hxs + 0.1}] [expr {$s * ($plates - 0.2)}]
    }

    # shunt arms: s = 1 is the IN arm above, s = -1 the OUT arm below
    foreach s {1 -1} arm {I O} {
        set flip [expr {$s == 1}]
        set bh [expr {$rpl / 2.0}]
        set mx [expr {$cpa / 2.0 + 0.93}]
        set my [expr {$cpa / 2.0 + 0.2}]
        set rp_span [dict get $rp span]
        set xrp [expr {-$rp_span / 2.0 - 1.0}]
        set rp_left [expr {$xrp - $rp_span / 2.0}]
        set rp_right [expr {$xrp + $rp_span / 2.0}]
        set xcp [expr {$rp_right + 1.2 + $mx}]
        set yht [expr {$rail_mid + 2.0 * ($bh + 1.23)}]
        # capm.11: the MIM stays 1.34 um from the unrelated input rail
        set ai_lo [expr {max($yht + 0.5, $rail_hi + 1.6 + 2.0 * $my - 0.2)}]
        set ai_hi [expr {$ai_lo + 2.5}]
        set ycp [expr {$ai_lo + 0.2 - $my}]

        place ${name}_rp $xrp [expr {$s * ($rail_mid + $bh + 1.23)}]
        foreach stripe [dict get $rp heads] { lappend heads [list RP$arm {*}$stripe] }
        foreach xc [dict get $rp centres] {
            set xk [expr {$xrp + $xc}]
            stack13 $xk [expr {$s * $rail_mid}] [expr {min($rpw - 0.3, 1.0)}]
            via1 [expr {$xk - $rpw / 2.0 + 0.15}] [expr {$s * ($yht - 0.45)}] [expr {$xk + $rpw / 2.0 - 0.15}] [expr {$s * ($yht + 0.45)}]
        }
        rect metal2 [expr {$rp_left + 0.12}] [expr {$s * ($yht - 0.48)}] [expr {$rp_right - 0.12}] [expr {$s * $ai_hi}]
        # narrow stripes leave their lower stacks under 0.28 um from the series switch's wide
        # plate (met2.3b), so join them to it; both are the arm's RF net
        rect metal2 $rp_left [expr {$s * ($plates - 0.3)}] $rp_right [expr {$s * $rail_mid}]

        place ${name}_cp $xcp [expr {$s * $ycp}] [expr {!$flip}]
        rect metal4 [expr {$xcp - $cpa / 2.0}] [expr {$s * $rail_mid}] [expr {$xcp + $cpa / 2.0 - 1.5}] [expr {$s * $ycp}]
        via3 [expr {$xcp - $cpa / 2.0 + 0.1}] [expr {$s * ($rail_lo + 0.3)}] [expr {$xcp + $cpa / 2.0 - 1.6}] [expr {$s * ($rail_hi - 0.3)}]

        set left [expr {min($rp_left, -$hxp - 0.2)}]
        rect metal3 $left [expr {$s * $ai_lo}] [expr {max($xcp + $mx, $hxp + 0.2)}] [expr {$s * $ai_hi}]
        via2 [expr {$rp_left + 0.15}] [expr {$s * ($ai_lo + 0.2)}] [expr {$rp_right - 0.15}] [expr {$s * ($ai_hi - 0.2)}]

        set y1 [expr {$ai_lo + 0.3 + $platep}]
        set y2 [expr {$y1 + 2.0 * $dyp + $well_space}]
        foreach yc [list $y1 $y2] n {1 2} {
            place ${name}_mp 0 [expr {$s * $yc}] $flip
            lappend wells [list M$arm$n [dict get $mp pw2dn] [dict get $mp ps2dn] [expr {$s * $yc}] [dict get $mp dx] $dyp]
            set pin [dict get $mp pin]
            lappend pins [list $pin [expr {$s * $yc - $s * 1.5}] $mpg G] \
                [list $pin [expr {$s * $yc}] $mpb VSS] [list $pin [expr {$s * $yc + $s * 1.5}] $mpd VDDA]
        }
        via2 [expr {-$hxp - 0.1}] [expr {$s * ($ai_lo + 0.4)}] [expr {$hxp + 0.1}] [expr {$s * ($ai_hi - 0.2)}]
        rect metal2 [expr {-$hxp - 0.2}] [expr {$s * ($y1 + $platep - 0.5)}] [expr {$hxp + 0.2}] [expr {$s * ($y2 - $platep + 0.5)}]
        set vlo [expr {$y2 + $platep - 2.0}]
        via2 [expr {-$hxp - 0.1}] [expr {$s * ($vlo + 0.2)}] [expr {$hxp + 0.1}] [expr {$s * ($vlo + 1.8)}]
        lappend rails [list VSS [expr {$s * $vlo}] [expr {$s * ($vlo + 3.0)}] [expr {$hxp + 0.2}]]
        set top($s) [expr {$vlo + 3.0}]
        # the arm's ground: the via2 array under the switch, then its VSS rail from the switch's
        # centre to the strap at the left edge (added once the edge is known)
        dict set ground $arm [dict create via [cut_array via2 [expr {-$hxp - 0.1}] [expr {$s * ($vlo + 0.2)}] \
                                                  [expr {$hxp + 0.1}] [expr {$s * ($vlo + 1.8)}]] \
                                  y [expr {$s * ($vlo + 1.5)}]]
    }

    # resistor columns
    # Neighbouring columns' rpm merges across the pitch. Where a column would share less than
    # rpm.1a's 1.27 um of height with the one before, it hangs lower on a metal1 strap, so that
    # the merged implant has no thin neck.
    set x0 [expr {[dict get $ms pin] - 1.5}]
    set k 0
    set bottom 0
    set drops {}
    set previous {}
    foreach p $pins {
        lassign $p xp yp length net
        set xk [expr {$x0 - $k * $res_pitch}]
        set drop 0.0
        if {$previous ne ""} {
            lassign $previous lo hi
            set low [expr {$yp - $length - 3.28}]
            set shared [expr {min($hi, $yp + 1.28) - max($lo, $low)}]
            if {$shared > 0 && $shared < 1.3} {
                set drop [expr {$low > $lo ? 1.3 - $shared : $shared + 0.9}]
            }
        }
        set yh [expr {$yp - $drop}]
        place [rhp_cell $length] $xk [expr {$yh - $length / 2.0 - 1.0}]
        rect metal2 [expr {$xk - 0.15}] [expr {$yp - 0.15}] $xp [expr {$yp + 0.15}]
        via1 [expr {$xk - 0.13}] [expr {$yp - 0.13}] [expr {$xk + 0.13}] [expr {$yp + 0.13}]
        if {$drop > 0} { rect metal1 [expr {$xk - 0.15}] $yh [expr {$xk + 0.15}] $yp }
        set previous [list [expr {$yh - $length - 3.28}] [expr {$yh + 1.28}]]
        set yb [expr {$yh - $length - 2.0}]
        set bottom [expr {min($bottom, $yb - 1.1)}]
        lappend drops [list $xk $yb $net]
        incr k
    }
    set xlast [expr {$x0 - ($k - 1) * $res_pitch}]

    # rails under the columns
    set order {VSS VDDA G GB}
    set ry {}
    set y [expr {$bottom - 1.0}]
    foreach net $order {
        dict set ry $net $y
        set y [expr {$y - 1.6}]
    }
    foreach d $drops {
        lassign $d xk yb net
        set yr [dict get $ry $net]
        rect metal1 [expr {$xk - 0.125}] [expr {$yr - 0.2}] [expr {$xk + 0.125}] $yb
        stack13 $xk $yr
    }

    # gate driver under the rails, G and GB rising between columns
    set xgd [expr {$x0 - 0.8 - 8 * $res_pitch - 6.42}]
    set ygd [expr {[dict get $ry GB] - 1.5 - [dict get $gd top] - 2.2}]
    place gatedrv $xgd $ygd
    foreach net {G GB} {
        lassign [dict get $gd $net] gx gy
        set gx [expr {$xgd + $gx}]
        set yr [dict get $ry $net]
        rect metal2 [expr {$gx - 0.16}] [expr {$ygd + $gy}] [expr {$gx + 0.16}] [expr {$yr + 0.2}]
        via2 [expr {$gx - 0.14}] [expr {$yr - 0.14}] [expr {$gx + 0.14}] [expr {$yr + 0.14}]
    }
    set left [expr {min($xlast - 1.5, $xgd - 4.0) - 8.0}]
    foreach net $order {
        set yr [dict get $ry $net]
        rect metal3 $left [expr {$yr - 0.5}] [expr {$x0 + 0.5}] [expr {$yr + 0.5}]
        if {$net in {VSS VDDA}} { lappend rails [list $net [expr {$yr - 0.5}] [expr {$yr + 0.5}]] }
    }
    foreach net {VDDA VSS} {
        set yr [expr {$ygd + [dict get $gd $net]}]
        rect metal3 $left [expr {$yr - 0.6}] [expr {$xgd - 2.9}] [expr {$yr + 0.6}]
        lappend rails [list $net [expr {$yr - 0.6}] [expr {$yr + 0.6}]]
    }

    # RF rails: the input rail out to the left edge, the output rail out to the right one;
    # shunt VSS rails out to the left edge
    rect metal3 $left $rail_lo $rs_right $rail_hi
    rect metal3 [expr {-$hxs - 0.5}] -$rail_lo $right -$rail_hi
    set out {}
    foreach r $rails {
        lassign $r net y0 y1 x1
        if {$x1 ne ""} { rect metal3 $left $y0 $x1 $y1 }
        lappend out [list $net $y0 $y1]
    }
    save $name

    # RF rails, in ohms: input edge to the input arm's tap (a), tap to the series switch's
    # centre (b), series switch to the output edge (c), output arm's tap to the switch (d);
    # each arm's ground as far as the strap
    set rf [dict create \
                a [strip metal3 [expr {$xrp - $left}] $rf_width] \
                b [strip metal3 $xrp $rf_width] \
                c [strip metal3 $right $rf_width] \
                d [strip metal3 $xrp $rf_width]]
    dict for {arm g} $ground {
        dict set ground $arm rail [strip metal3 $left 3.0]
    }

    lassign [dict get $gd B] bx by
    set ybot [expr {$ygd + [dict get $gd VSS] - 2.0}]
    return [dict create left $left right $right rails $out rail [list $rail_lo $rail_hi] \
                B [list [expr {$xgd + $bx}] [expr {$ygd + $by}]] \
                top [expr {max($top(1), $top(-1))}] bottom $ybot wells $wells heads $heads \
                rf $rf ground $ground]
}

# ---- top: 8, 2, 1 and 4 dB from IN to OUT, every other section flipped so that each
# section's output rail meets the next one's input rail ----

set gd [gatedrv_cell]
set chain {XS8 atten_8db 3 XS2 atten_2db 1 XS1 atten_1db 0 XS4 atten_4db 2}
set geo {}
foreach {inst cell bit} $chain {
    dict set geo $inst [section_cell $cell [dict get $sections $cell] $gd]
}
rhp_cell $bleed_length

newcell atten
set x 0
set flip 0
set ymax 0
set ymin 0
set placed {}
foreach {inst cell bit} $chain {
    set g [dict get $geo $inst]
    set xo [expr {$x - [dict get $g left]}]
    place $cell $xo 0 $flip
    lappend placed [list $inst $cell $bit $xo $flip]
    set s [expr {$flip ? -1 : 1}]
    set ymax [expr {max($ymax, $flip ? -[dict get $g bottom] : [dict get $g top])}]
    set ymin [expr {min($ymin, $flip ? -[dict get $g top] : [dict get $g bottom])}]
    set x [expr {$xo + [dict get $g right]}]
    set flip [expr {!$flip}]
}
set xend $x
set wires {}
set straps {}
set ytrunk [expr {$ymax + 3.0}]
set ybtrunk [expr {$ymin - 3.0}]

# supply straps on metal4 at each section's left edge, trunks on metal5 above and below
foreach p $placed {
    lassign $p inst cell bit xo flip
    set g [dict get $geo $inst]
    set s [expr {$flip ? -1 : 1}]
    set xl [expr {$xo + [dict get $g left]}]
    set bus [dict create VSS [list $xl [expr {$xl + $bus_width}]] \
                 VDDA [list [expr {$xl + $bus_width + 1.0}] [expr {$xl + 2 * $bus_width + 1.0}]]]
    dict for {net xs} $bus {
        lassign $xs x0 x1
        rect metal4 $x0 [expr {$ybtrunk - 2.0}] $x1 [expr {$ytrunk + 2.0}]
    }
    foreach r [dict get $g rails] {
        lassign $r net y0 y1
        lassign [dict get $bus $net] x0 x1
        via3 [expr {$x0 + 0.2}] [expr {$s * $y0 + $s * 0.15}] [expr {$x1 - 0.2}] [expr {$s * $y1 - $s * 0.15}]
    }
    foreach {net y} [list VSS $ytrunk VDDA [expr {$ytrunk + 5.0}] VSS $ybtrunk VDDA [expr {$ybtrunk - 5.0}]] {
        lassign [dict get $bus $net] x0 x1
        if {$net eq "VDDA"} {
            rect metal4 $x0 $y $x1 [expr {$y > 0 ? $ytrunk : $ybtrunk}]
        }
        via4 [expr {$x0 + 0.5}] [expr {$y - 0.9}] [expr {$x1 - 0.5}] [expr {$y + 0.9}]
    }

    # shunt grounds: each arm's rail lands on the VSS strap through a via3 array, and the strap
    # runs from the lower trunk to the upper one with the arms' landings along it
    lassign [dict get $bus VSS] x0 x1
    set taps {}
    dict for {arm a} [dict get $g ground] {
        set y [expr {$s * [dict get $a y]}]
        set r [expr {[dict get $a via] + [dict get $a rail] + \
                         [cut_array via3 [expr {$x0 + 0.2}] [expr {$y - 1.35}] [expr {$x1 - 0.2}] [expr {$y + 1.35}]]}]
        lappend wires [list $inst:g$arm $inst:strap$arm $r "arm $arm: via2, metal3 rail, via3"]
        lappend taps [list $y $inst:strap$arm]
    }
    set taps [lsort -real -index 0 $taps]
    set below [list $ybtrunk $inst:bottom]
    foreach tap [concat $taps [list [list $ytrunk $inst:top]]] {
        lassign $below yb nb
        lassign $tap yt nt
        lappend wires [list $nb $nt [strip metal4 [expr {$yt - $yb}] $bus_width] "metal4 strap"]
        set below $tap
    }
    foreach {end y} [list top $ytrunk bottom $ybtrunk] {
        lappend wires [list $inst:$end trunk_$end:$inst \
                           [cut_array via4 [expr {$x0 + 0.5}] [expr {$y - 0.9}] [expr {$x1 - 0.5}] [expr {$y + 0.9}]] \
                           "via4 onto the $end trunk"]
    }
    lappend straps [list $inst [expr {($x0 + $x1) / 2.0}]]

    # RF rails between the arms' taps and the series switch
    set rf [dict get $g rf]
    lappend wires [list $inst:in $inst:ti [dict get $rf a] "metal3 input rail to the input arm"] \
        [list $inst:ti $inst:si [dict get $rf b] "metal3 input rail to the series switch"] \
        [list $inst:to $inst:so [dict get $rf d] "metal3 output rail, the output arm to the series switch"] \
        [list $inst:so $inst:out [dict get $rf c] "metal3 output rail to the output edge"]

    # gate driver input, labelled here
    lassign [dict get $g B] bx by
    set bx [expr {$xo + $bx}]
    set by [expr {$s * $by}]
    rect metal2 [expr {$bx - 0.14}] [expr {$by - 0.14}] [expr {$bx + 0.14}] [expr {$by + 0.14}]
    port_label B$bit metal2 $bx $by
}
set xl0 [expr {[dict get $geo XS8 left]}]
set xl0 [expr {[lindex [lindex $placed 0] 3] + $xl0}]
foreach {net y} [list VSS $ytrunk VDDA [expr {$ytrunk + 5.0}] VSS $ybtrunk VDDA [expr {$ybtrunk - 5.0}]] {
    rect metal5 [expr {$xl0 - 8.0}] [expr {$y - 1.6}] [expr {$xend + 8.0}] [expr {$y + 1.6}]
}
# the VSS trunks from strap to strap; the VSS port sits on the upper one
foreach end {top bottom} {
    set from [expr {$end eq "top" ? [list VSS [expr {$xl0 - 4.0}]] : ""}]
    foreach strap $straps {
        lassign $strap inst xs
        if {$from ne ""} {
            lassign $from node xf
            lappend wires [list $node trunk_$end:$inst [strip metal5 [expr {$xs - $xf}] 3.2] "metal5 $end trunk"]
        }
        set from [list trunk_$end:$inst $xs]
    }
}

# ports on the RF rails, with the bleed resistors hanging from them
lassign [dict get $geo XS8 rail] rlo rhi
set rmid [expr {($rlo + $rhi) / 2.0}]
set bl [rhp_cell $bleed_length]
foreach {port x0 x1 xb} [list IN [expr {$xl0 - 8.0}] $xl0 [expr {$xl0 - 5.0}] \
                            OUT $xend [expr {$xend + 8.0}] [expr {$xend + 5.0}]] {
    rect metal3 $x0 $rlo $x1 $rhi
    place $bl $xb [expr {$rmid - $bleed_length / 2.0 - 1.0}]
    stack13 $xb $rmid
    set yb [expr {$rmid - $bleed_length - 2.0}]
    stack13 $xb $yb
    via3 [expr {$xb - 0.3}] [expr {$yb - 0.3}] [expr {$xb + 0.3}] [expr {$yb + 0.3}]
    rect metal4 [expr {$xb - 0.8}] [expr {$yb - 0.4}] [expr {$xb + 0.8}] [expr {$ytrunk + 1.6}]
    via4 [expr {$xb - 0.6}] [expr {$ytrunk - 0.9}] [expr {$xb + 0.6}] [expr {$ytrunk + 0.9}]
    port_label $port metal3 [expr {($x0 + $x1) / 2.0}] $rmid
}
# the port stubs, from each label to the rail's edge
lappend wires [list IN XS8:in [strip metal3 4.0 [expr {$rhi - $rlo}]] "metal3 IN stub"] \
    [list XS4:out OUT [strip metal3 4.0 [expr {$rhi - $rlo}]] "metal3 OUT stub"]
port_label VSS metal5 [expr {$xl0 - 4.0}] $ytrunk
port_label VDDA metal5 [expr {$xl0 - 4.0}] [expr {$ytrunk + 5.0}]
save atten

# ---- outputs: GDS, and the drawn figures the extracted netlist needs ----

gds write [file tail $out]
set handle [open [file rootname [file tail $out]].drawn w]
puts $handle "# well: section, switch, pw2dn area perim, ps2dn area perim, deep n-well llx lly urx ury"
puts $handle "# heads: section, pad, contacts of each head, a line for each stripe"
puts $handle "# wire: from, to, ohms at the kit's sheet and cut values, what it is"
foreach w $wires {
    lassign $w a b r what
    puts $handle [format "wire %s %s %.4f {%s}" $a $b $r $what]
}
foreach p $placed {
    lassign $p inst cell bit xo flip
    set g [dict get $geo $inst]
    set s [expr {$flip ? -1 : 1}]
    foreach well [dict get $g wells] {
        lassign $well dev pw ps yc dx dy
        # on the grid, as placed and drawn
        set xc [q $xo]
        set yc [q [expr {$s * $yc}]]
        set box [list [expr {$xc - [q $dx]}] [expr {$yc - [q $dy]}] [expr {$xc + [q $dx]}] [expr {$yc + [q $dy]}]]
        set figures {}
        foreach v [concat $pw $ps $box] { lappend figures [format %.3f $v] }
        puts $handle "well $inst $dev [join $figures]"
    }
    foreach head [dict get $g heads] {
        puts $handle "heads $inst [join $head]"
    }
}
close $handle
quit -noprompt
