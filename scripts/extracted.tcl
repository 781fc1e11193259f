# The attenuator's simulated netlist from its extraction:
#   tclsh scripts/extracted.tcl ?-nowells? OUT EXTRACTED DRAWN SCHEMATIC
# EXTRACTED is signoff's Magic extraction (flat, schematic net names, wiring capacitance), DRAWN is
# build/layout/atten.drawn, SCHEMATIC the collected netlist that names each section's nets.
# Two things Magic leaves out are added from the drawn figures:
# - each res_generic_po stripe's contact heads, rcp1 over each head's contact count, as the
#   card's own r parameter (the card is the body alone).
# - unless -nowells, each switch's well junctions as the kit's pw2dn and ps2dn diodes with the
#   drawn areas and perimeters. They replace Magic's plate capacitance between the body, the
#   deep n-well and the substrate, which would count the same junctions twice.
# Any switch or stripe not found exactly as drawn stops the script.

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
foreach line [split [slurp $drawn] \n] {
    switch -- [lindex $line 0] {
        well  { lappend wells [lrange $line 1 end] }
        heads { lappend heads [lrange $line 1 end] }
    }
}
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
    lappend added "XDPW_$name $body_pin $dn_pin sky130_fd_pr__model__parasitic__diode_pw2dn area=$pwa perim=$pwp"
    lappend added "XDDN_$name VSS $dn_pin sky130_fd_pr__model__parasitic__diode_ps2dn area=$psa perim=$psp"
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

set out {}
set dropped_c 0.0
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
        lappend out "$line r=\{rcp1/$n1+rcp1/$n2\}"
        continue
    }

    if {$wells_too && [regexp -nocase {^\.ends} $first]} {
        lappend out "* well junctions from the drawn figures" {*}$added
    }
    lappend out $line
}
dict for {key pad} $pads {
    if {[dict get $pad found] != [llength [dict get $pad heads]]} {
        fail "pad [dict get $pad name] has [dict get $pad found] of its [llength [dict get $pad heads]] drawn stripes in $extracted"
    }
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
} else {
    puts $handle "* atten, extracted, with the pad heads added by scripts/extracted.tcl; the wells are Magic's plates"
}
puts $handle [join $out \n]
close $handle
