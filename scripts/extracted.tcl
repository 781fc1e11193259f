# The attenuator's simulated netlist from its extraction:
#   tclsh scripts/extracted.tcl ?-nowells? OUT EXTRACTED DRAWN SCHEMATIC
# EXTRACTED is signoff's Magic extraction (flat, schematic net names, wiring capacitance), DRAWN is
# build/layout/atten.drawn, SCHEMATIC the collected netlist that names each section's nets.
# Two things Magic leaves out are added from the drawn figures:
# - each res_generic_po stripe's contact heads, rcp1 over each head's contact count, as the
#   card's own r parameter (the card is the body alone).
# - each stripe's body over the substrate, half at each end, with the poly area and perimeter
#   capacitance of Magic's own tech file. The tech leaves resistor bodies out of its parasitics
#   on purpose, and neither the card nor the extraction has them otherwise.
# - unless -nowells, each switch's well junctions as the kit's pw2dn and ps2dn diodes with the
#   drawn areas and perimeters. They replace Magic's plate capacitance between the body, the
#   deep n-well and the substrate, which would count the same junctions twice. The cards are
#   written after the cell as ovastep_pw2dn and ovastep_ps2dn, read from the kit's
#   models_diodes.spice under $PDK_ROOT with one change: the series resistance line is left
#   out. The kit gives rs = 900e-12 scaled by an area in um2, about 1e-12 ohm behind an
#   internal node, which no figure can feel and which made the transients crawl
#   (doc/notes/bench-integration.md).
# - unless -nowells, the series resistance of the RF rails and of each shunt arm's ground path
#   (its rail, the VSS strap and the trunks) that layout/atten.tcl computes from the drawn
#   geometry: each section's series switch and pad, and each arm's pad and MIM, move onto
#   nodes of their own along the rails, and each arm's grounded switch onto its own ground
#   node; the wiring capacitance stays on the net where Magic put it.
# Any switch, stripe or wire not found exactly as drawn stops the script.

proc fail {message} {
    puts stderr "extracted.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# base name of an RC piece: n1__a_7629_n1000t29 is a piece of n1
proc base {net} {
    set i [string first __ $net]
    if {$i < 0} { return [string tolower $net] }
    return [string tolower [string range $net 0 [expr {$i - 1}]]]
}

# Magic names a well net after its lower left corner: well_35_22_n8_285_dw is (35.22, -8.285)
proc coordinate {value} {
    return [string map {. _ - n} [format %g $value]]
}

# the kit's well-diode card KIND (pw2dn or ps2dn) as ovastep_KIND, without its rs line
proc diode_card {kind} {
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set, so the kit's diode cards cannot be read" }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_diodes.spice]
    set text [slurp $path]
    set kit sky130_fd_pr__model__parasitic__diode_$kind
    if {![regexp -indices "(?n)^\\.subckt\\s+$kit\\s" $text start]} { fail "no subckt $kit in $path" }
    if {![regexp -indices "(?n)^\\.ends\\s+$kit\\s*$" $text end]} { fail "no end of $kit in $path" }
    set card [string range $text [lindex $start 0] [lindex $end 1]]
    set kept {}
    set dropped 0
    foreach line [split $card \n] {
        if {[regexp {^\+\s*rs\s*=} $line]} { incr dropped; continue }
        lappend kept $line
    }
    if {$dropped != 1} { fail "$kit in $path has $dropped rs lines, expected 1" }
    set card [string map [list $kit ovastep_$kind diodeint d_$kind] [join $kept \n]]
    return "* the kit's $kit from $path, its rs line left out\n$card"
}

# poly over the substrate, aF/um2 and aF/um, from the nominal extraction style of Magic's tech
proc poly_capacitance {} {
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set, so Magic's tech file cannot be read" }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set text [slurp $path]
    if {![regexp {(?n)^\s*defaultareacap\s+\*poly\s+active\s+([\d.]+)\s*$} $text -> area]
        || ![regexp {(?n)^\s*defaultperimeter\s+\*poly\s+active\s+([\d.]+)\s*$} $text -> perimeter]} {
        fail "no poly area or perimeter capacitance in $path"
    }
    return [list $area $perimeter]
}
lassign [poly_capacitance] poly_area poly_perimeter

set wells_too 1
if {[lindex $argv 0] eq "-nowells"} {
    set wells_too 0
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 4} { fail "usage: extracted.tcl ?-nowells? OUT EXTRACTED DRAWN SCHEMATIC" }
lassign $argv target extracted drawn schematic

# section nets from the schematic's top level
set section_nets {}
set inside 0
foreach line [split [string map {"\n+" " "} [slurp $schematic]] \n] {
    if {[regexp -nocase {^\.subckt\s+atten\s} $line]} { set inside 1; continue }
    if {$inside && [regexp -nocase {^\.ends} $line]} { break }
    if {$inside && [regexp -nocase {^(xs\S+)\s+(\S+)\s+(\S+)\s.*\satten_\d+db\s*$} $line -> inst in out]} {
        dict set section_nets [string tolower $inst] [list [string tolower $in] [string tolower $out]]
    }
}
if {[dict size $section_nets] != 4} { fail "found [dict size $section_nets] sections in $schematic, expected 4" }

# drawn figures
set wells {}
set heads {}
set wires {}
foreach line [split [slurp $drawn] \n] {
    switch -- [lindex $line 0] {
        well  { lappend wells [lrange $line 1 end] }
        heads { lappend heads [lrange $line 1 end] }
        wire  { lappend wires [lrange $line 1 end] }
    }
}
# each section: two arms with a strap of three pieces and two via4 landings, four rail pieces;
# three pieces of each trunk and two port stubs
if {[llength $wires] != 4 * 11 + 6 + 1 + 2} { fail "$drawn lists [llength $wires] wires, expected 53" }
set pad_names [lsort -unique [lmap head $heads {lrange $head 0 1}]]
if {[llength $wells] != 20 || [llength $pad_names] != 12} {
    fail "$drawn lists [llength $wells] switches and [llength $pad_names] pads, expected 20 and 12"
}

# extracted netlist, continuation lines joined
set lines [split [string map {"\n+" " "} [slurp $extracted]] \n]
set nets {}
set total_c 0.0
foreach line $lines {
    set words [split [string trim $line]]
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {$kind eq "x"} {
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} break
            dict lappend nets [base $word] $word
        }
    } elseif {$kind eq "c"} {
        set total_c [expr {$total_c + [lindex $words 3]}]
        foreach word [lrange $words 1 2] { dict lappend nets [base $word] $word }
    } elseif {$kind eq "r"} {
        foreach word [lrange $words 1 2] { dict lappend nets [base $word] $word }
    }
}

# each switch: its body net by name, its deep n-well net by its corner
set added {}
set well_nets {}
foreach well $wells {
    lassign $well inst dev pwa pwp psa psp x0 y0 x1 y1
    set body [string tolower "${inst}_b[string range $dev 1 end]"]
    if {![dict exists $nets $body]} { fail "switch $inst $dev: no body net $body in $extracted" }
    set dn [string tolower "well_[coordinate $x0]_[coordinate $y0]_dw"]
    if {![dict exists $nets $dn]} {
        fail "switch $inst $dev: no deep n-well net $dn, the well drawn at ($x0, $y0) is missing or moved"
    }
    set dn_pin [lindex [dict get $nets $dn] 0]
    set body_pin [lindex [dict get $nets $body] 0]
    set name [string toupper "${inst}_${dev}"]
    lappend added "XDPW_$name $body_pin $dn_pin ovastep_pw2dn area=$pwa perim=$pwp"
    lappend added "XDDN_$name VSS $dn_pin ovastep_ps2dn area=$psa perim=$psp"
    dict set well_nets $dn $body
}

# pads: RS joins the section's two RF nets, RPI and RPO reach its AI and AO nets; a pad is
# one or more stripes, each with its own heads
set pads {}
foreach head $heads {
    lassign $head inst pad n1 n2
    set inst [string tolower $inst]
    lassign [dict get $section_nets $inst] in out
    switch -- $pad {
        RS  { set want [lsort [list $in $out]] }
        RPI { set want [lsort [list $in ${inst}_ai]] }
        RPO { set want [lsort [list $out ${inst}_ao]] }
        default { fail "unknown pad $pad of $inst" }
    }
    if {![dict exists $pads $want]} {
        dict set pads $want [dict create name [string toupper "${inst}_$pad"] heads {} found 0]
    }
    dict set pads $want heads [linsert [dict get $pads $want heads] end [list $n1 $n2]]
}

# the drawn wires' nodes: SECTION:in and SECTION:out are the section's RF nets where two
# sections meet, and nodes of their own at the ports; every other node is new
set ports {in out vss}
proc node {name} {
    global section_nets ports
    if {[string tolower $name] in $ports} { return [string toupper $name] }
    lassign [split [string tolower $name] :] a b
    if {[dict exists $section_nets $a] && $b in {in out}} {
        set net [lindex [dict get $section_nets $a] [expr {$b eq "out"}]]
        if {$net ni $ports} { return $net }
    }
    return "w_${a}_$b"
}
set wire_lines {}
set k 0
foreach w $wires {
    lassign $w a b ohms what
    if {![string is double -strict $ohms] || $ohms <= 0} { fail "wire $a $b has no resistance: '$ohms'" }
    set na [node $a]
    set nb [node $b]
    if {$na eq $nb} { fail "wire $a $b joins $na to itself" }
    lappend wire_lines "RWIRE[incr k] $na $nb $ohms"
}

# Without the wells (-nowells), the netlist must stay an extraction of the cell, which takes no
# resistor of its own. There each shunt arm's ground resistance, from its grounded switch to
# the VSS port through the arm's rail, the strap and the trunks with the other arms open, is
# added to the card r of the arm's pad stripes (stripes times it, since they are in
# parallel); the MIM across the pad does not see it. The RF rails are left out there.
proc ground_ohms {wires} {
    set rf {:in :ti :si :so :to :out}
    set edges {}
    set names {}
    foreach w $wires {
        lassign $w a b ohms
        set on_rf 0
        foreach n [list $a $b] {
            if {$n in {IN OUT}} { set on_rf 1 }
            foreach tag $rf { if {[string match *$tag $n]} { set on_rf 1 } }
        }
        if {$on_rf} continue
        lappend edges [list $a $b [expr {1.0 / $ohms}]]
        foreach n [list $a $b] { if {$n ne "VSS" && $n ni $names} { lappend names $n } }
    }
    set size [llength $names]
    if {$size == 0 || [lsearch -exact [join [lmap e $edges {lrange $e 0 1}]] VSS] < 0} {
        fail "the drawn wires have no ground network to VSS"
    }
    set index {}
    set k 0
    foreach n $names { dict set index $n $k; incr k }
    # nodal conductance matrix with VSS as the reference
    set g [lrepeat $size [lrepeat $size 0.0]]
    foreach e $edges {
        lassign $e a b y
        foreach {p q} [list $a $b $b $a] {
            if {$p eq "VSS"} continue
            set i [dict get $index $p]
            lset g $i $i [expr {[lindex $g $i $i] + $y}]
            if {$q ne "VSS"} {
                set j [dict get $index $q]
                lset g $i $j [expr {[lindex $g $i $j] - $y}]
            }
        }
    }
    # the resistance to VSS of each grounded switch's node: solve g v = unit current there
    set result {}
    foreach n $names {
        if {![regexp {^(XS\d+):g([IO])$} $n -> inst arm]} continue
        set a $g
        set rhs [lrepeat $size 0.0]
        lset rhs [dict get $index $n] 1.0
        for {set c 0} {$c < $size} {incr c} {
            set pivot [lindex $a $c $c]
            if {abs($pivot) < 1e-12} { fail "the ground network is not joined to VSS at $n" }
            for {set r [expr {$c + 1}]} {$r < $size} {incr r} {
                set f [expr {[lindex $a $r $c] / $pivot}]
                if {$f == 0.0} continue
                for {set j $c} {$j < $size} {incr j} {
                    lset a $r $j [expr {[lindex $a $r $j] - $f * [lindex $a $c $j]}]
                }
                lset rhs $r [expr {[lindex $rhs $r] - $f * [lindex $rhs $c]}]
            }
        }
        set v [lrepeat $size 0.0]
        for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
            set sum [lindex $rhs $r]
            for {set j [expr {$r + 1}]} {$j < $size} {incr j} {
                set sum [expr {$sum - [lindex $a $r $j] * [lindex $v $j]}]
            }
            lset v $r [expr {$sum / [lindex $a $r $r]}]
        }
        dict set result [string tolower $inst] $arm [lindex $v [dict get $index $n]]
    }
    if {[dict size $result] != 4} { fail "found grounded switches of [dict size $result] sections in the drawn wires, expected 4" }
    return $result
}
set arm_ground [ground_ohms $wires]

# a device terminal on an RF net moves onto its own node along the rails:
# the series switch and pad to SECTION:si and :so, the arms' pads and MIMs to :ti and :to,
# and each arm's grounded switch from VSS to :gI or :gO
set rf_of {}
dict for {inst pair} $section_nets {
    lassign $pair in out
    dict lappend rf_of $in [list $inst in]
    dict lappend rf_of $out [list $inst out]
}
set moved 0
proc rewire {words} {
    global section_nets rf_of moved
    set model [lsearch -inline -glob $words sky130_fd_pr__*]
    set at [lsearch -exact $words $model]
    set pins [lrange $words 1 [expr {$at - 1}]]
    set bases [lmap pin $pins {base $pin}]
    set new $pins
    switch -glob -- $model {
        sky130_fd_pr__nfet_01v8 {
            set gate [lindex $bases 1]
            dict for {inst pair} $section_nets {
                if {$gate eq "${inst}_gs"} {
                    foreach i {0 2} {
                        set b [lindex $bases $i]
                        lassign $pair in out
                        if {$b eq $in} { lset new $i w_${inst}_si } elseif {$b eq $out} { lset new $i w_${inst}_so }
                    }
                }
                foreach arm {i o} {
                    if {$gate eq "${inst}_g${arm}2"} {
                        foreach i {0 2} {
                            if {[lindex $bases $i] eq "vss"} { lset new $i w_${inst}_g$arm }
                        }
                    }
                }
            }
        }
        sky130_fd_pr__res_generic_po - sky130_fd_pr__cap_mim_m3_1 {
            dict for {inst pair} $section_nets {
                lassign $pair in out
                set set_of [lsort $bases]
                if {$set_of eq [lsort [list $in $out]] && $model eq "sky130_fd_pr__res_generic_po"} {
                    set new [lmap b $bases {expr {$b eq $in ? "w_${inst}_si" : "w_${inst}_so"}}]
                } elseif {$set_of eq [lsort [list $in ${inst}_ai]]} {
                    set new [lmap b $bases p $pins {expr {$b eq $in ? "w_${inst}_ti" : $p}}]
                } elseif {$set_of eq [lsort [list $out ${inst}_ao]]} {
                    set new [lmap b $bases p $pins {expr {$b eq $out ? "w_${inst}_to" : $p}}]
                }
            }
        }
    }
    # nothing else may touch an inner RF net; the ports keep their bleed resistors
    foreach p $new b [lmap pin $new {base $pin}] {
        if {[dict exists $rf_of $b] && $b ni {in out}} {
            fail "[lindex $words 0] ($model) is on the RF net $b, which no drawn wire places"
        }
    }
    if {$new ne $pins} { incr moved }
    return [concat [lindex $words 0] $new [lrange $words $at end]]
}

set out {}
set dropped_c 0.0
set bodies {}
set body_count 0
set body_c 0.0
foreach line $lines {
    set words [split [string trim $line]]
    set first [lindex $words 0]
    set kind [string tolower [string index $first 0]]

    # plate capacitance of the junctions that the diodes now carry
    if {$wells_too && $kind eq "c"} {
        lassign [list [base [lindex $words 1]] [base [lindex $words 2]]] a b
        foreach {p q} [list $a $b $b $a] {
            if {[dict exists $well_nets $p] && ($q eq "vss" || $q eq [dict get $well_nets $p])} {
                set dropped_c [expr {$dropped_c + [lindex $words 3]}]
                set line ""
                break
            }
        }
        if {$line eq ""} continue
    }

    if {$wells_too && $kind eq "x"} {
        # the pad's key below reads the nets as extracted
        set line [join [rewire $words]]
    }

    if {$kind eq "x" && [lsearch -exact $words sky130_fd_pr__res_generic_po] == 3} {
        set key [lsort [list [base [lindex $words 1]] [base [lindex $words 2]]]]
        if {![dict exists $pads $key]} { fail "a res_generic_po between $key that no drawn pad names" }
        set pad [dict get $pads $key]
        set index [dict get $pad found]
        if {$index >= [llength [dict get $pad heads]]} {
            fail "pad [dict get $pad name] has more stripes in $extracted than the [llength [dict get $pad heads]] drawn"
        }
        if {[lsearch -glob [string tolower $words] r=*] >= 0} { fail "stripe [lindex $words 0] already carries r" }
        lassign [lindex [dict get $pad heads] $index] n1 n2
        dict set pads $key found [expr {$index + 1}]
        set extra ""
        if {!$wells_too && [regexp {_(RP[IO])$} [dict get $pad name] -> which]} {
            lassign [split [string tolower [dict get $pad name]] _] inst
            set stripes [llength [dict get $pad heads]]
            set extra [format "+%.4f" [expr {$stripes * [dict get $arm_ground $inst [string index $which 2]]}]]
        }
        lappend out "$line r=\{rcp1/$n1+rcp1/$n2$extra\}"

        # the body's area and its two long edges, half at each end
        set size {}
        foreach name {w l} {
            set word [lsearch -inline -glob [string tolower $words] $name=*]
            set value [string range $word 2 end]
            if {![string is double -strict $value] || $value <= 0} { fail "stripe [lindex $words 0] has no $name" }
            dict set size $name $value
        }
        set length [dict get $size l]
        set half [expr {([dict get $size w] * $length * $poly_area + 2.0 * $length * $poly_perimeter) * 0.5e-18}]
        set pins [lrange [split $line] 1 2]
        foreach pin $pins { lappend bodies "CPOLY[incr body_count] $pin VSS [format %.5g $half]" }
        set body_c [expr {$body_c + 2.0 * $half}]
        continue
    }

    if {[regexp -nocase {^\.ends} $first]} {
        lappend out "* pad bodies over the substrate" {*}$bodies
        if {$wells_too} {
            lappend out "* well junctions from the drawn figures" {*}$added
            lappend out "* rail and shunt-ground resistance from the drawn figures" {*}$wire_lines
        }
    }
    lappend out $line
}
dict for {key pad} $pads {
    if {[dict get $pad found] != [llength [dict get $pad heads]]} {
        fail "pad [dict get $pad name] has [dict get $pad found] of its [llength [dict get $pad heads]] drawn stripes in $extracted"
    }
}

# moved onto the wires: every pad stripe, and in each section at least the series switch and
# each arm's MIM and grounded switch (more while the fingers are apart)
if {$wells_too && $moved < [llength $heads] + 4 * 5} {
    fail "only $moved devices moved onto the drawn wires, expected at least [expr {[llength $heads] + 20}]"
}

# the diodes replace only the junctions' plate capacitance, never most of it
if {$dropped_c > 0.5 * $total_c} {
    fail "the well plates are [format %.0f [expr {$dropped_c * 1e15}]] fF of Magic's [format %.0f [expr {$total_c * 1e15}]] fF"
}

# Magic writes each finger of a multi-finger device as a device of its own, some 300 for the
# switches alone, which slowed the whole-macro transients several times over. Fingers with
# the same gate, body, length and pair of diffusion nets are one device with nf fingers, as
# the schematic has it: widths, areas and perimeters add up, each side to its own net.
proc merge_fingers {lines} {
    set groups {}
    set order {}
    set result {}
    foreach line $lines {
        set words [split [string trim $line]]
        set model [lindex $words 5]
        if {[string tolower [string index [lindex $words 0] 0]] ne "x" || ![regexp {^sky130_fd_pr__[np]fet_01v8$} $model]} {
            lappend result $line
            continue
        }
        lassign [lrange $words 1 4] drain gate source body
        set values [dict create nf 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> name value] || ![string is double -strict $value]} {
                fail "cannot read '$word' on [lindex $words 0]"
            }
            dict set values [string tolower $name] $value
        }
        foreach name {w l ad as pd ps} {
            if {![dict exists $values $name]} { fail "[lindex $words 0] has no $name" }
        }
        set key [list $model [dict get $values l] $gate $body [lsort [list $drain $source]]]
        if {![dict exists $groups $key]} {
            lappend order $key
            lappend result [list merged $key]
            dict set groups $key [dict create name [lindex $words 0] drain $drain source $source \
                                      w 0.0 nf 0 area [dict create] perimeter [dict create]]
        }
        set group [dict get $groups $key]
        dict set group w [expr {[dict get $group w] + [dict get $values w]}]
        dict set group nf [expr {[dict get $group nf] + [dict get $values nf]}]
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            dict set group area $net [expr {([dict exists $group area $net] ? [dict get $group area $net] : 0.0) + [dict get $values $area]}]
            dict set group perimeter $net [expr {([dict exists $group perimeter $net] ? [dict get $group perimeter $net] : 0.0) + [dict get $values $perimeter]}]
        }
        dict set groups $key $group
    }
    set out {}
    foreach line $result {
        if {[lindex $line 0] ne "merged"} {
            lappend out $line
            continue
        }
        set key [lindex $line 1]
        set group [dict get $groups $key]
        lassign $key model length gate body
        set drain [dict get $group drain]
        set source [dict get $group source]
        set area_of [dict get $group area]
        set perimeter_of [dict get $group perimeter]
        if {$drain eq $source} { fail "[dict get $group name] has its drain and source on one net" }
        lappend out [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
                         [dict get $group name] $drain $gate $source $body $model \
                         [dict get $area_of $drain] [dict get $perimeter_of $drain] \
                         [dict get $area_of $source] [dict get $perimeter_of $source] \
                         [dict get $group w] $length [dict get $group nf]]
    }
    return $out
}
set out [merge_fingers $out]

set handle [open $target w]
if {$wells_too} {
    puts $handle "* atten, extracted, with the well diodes and pad heads added by scripts/extracted.tcl"
    puts $handle "* [llength $wells] switches, 12 pads, [format %.1f [expr {$dropped_c * 1e15}]] fF of well plates replaced by diodes"
    puts $handle "* [format %.1f [expr {$body_c * 1e15}]] fF of pad bodies over the substrate"
    puts $handle "* [llength $wire_lines] wire resistors on the RF rails and shunt grounds, $moved device lines moved onto them"
} else {
    puts $handle "* atten, extracted, with the pad heads added by scripts/extracted.tcl; the wells are Magic's plates"
    puts $handle "* [format %.1f [expr {$body_c * 1e15}]] fF of pad bodies over the substrate"
    puts $handle "* each shunt pad stripe's r also holds its arm's ground resistance to VSS, stripes times it:"
    dict for {inst arms} $arm_ground {
        puts $handle "*   $inst: in arm [format %.3f [dict get $arms I]] ohm, out arm [format %.3f [dict get $arms O]] ohm"
    }
}
puts $handle [join $out \n]
if {$wells_too} {
    puts $handle [diode_card pw2dn]
    puts $handle [diode_card ps2dn]
}
close $handle
