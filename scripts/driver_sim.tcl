# Driver's extraction with its fingers merged and its wiring resistance reduced:
#     tclsh scripts/driver_sim.tcl OUT EXTRACTED
#
# Magic extracts every finger of MN, MP and the header as its own MOSFET, some 350 of them,
# and its resistance extraction splits the nets into some 12,000 resistors, which made the
# whole-macro transients four to six times slower. This script writes a netlist that the
# benches can afford and that still carries the wiring resistance:
#
# - Fingers of one model, length and finger width on the same four nets are one device with
#   nf fingers. Their junction areas and perimeters on each net are summed and put on that
#   net's terminal.
# - The terminals of a group's fingers on one net are tied into one node (and so are the
#   terminals of a group of identical passive devices, such as the pieces of a MIM bank), and
#   each net's resistor network is reduced exactly, at DC, to resistors among its tied
#   terminals and its port (Kron reduction, inner nodes eliminated one at a time). What is
#   left out is the resistance between fingers of one group, which the tie shorts.
# - Each coupling capacitor moves from an inner node to the terminal nearest it by resistor
#   count; at about 1 ohm and 1 pF that is a 1 ps time constant, far above the band.
#
# A capacitance extraction (no resistors) comes out as one node per net, with the fingers
# merged and every other line as it was.

proc fail {message} {
    puts stderr "driver_sim.tcl: $message"
    exit 1
}

if {[llength $argv] != 2} { fail "usage: tclsh scripts/driver_sim.tcl OUT EXTRACTED" }
lassign $argv target source
if {[catch {open $source} handle]} { fail "cannot read $source" }
set text [string map {"\n+" " "} [read $handle]]
close $handle

# parameters of one instance line: name=value pairs, lower case names
proc parameters {words} {
    set values [dict create]
    foreach word $words {
        if {[regexp {^([A-Za-z_]+)=(\S+)$} $word -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# a SPICE number with its scale suffix, as Magic writes them (2.4616k, 1.3e+06)
proc value {word line} {
    set word [string tolower $word]
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $word -> mantissa suffix]
        || ![string is double -strict $mantissa] || $mantissa < 0} {
        return -code error "no number"
    }
    return [expr {$suffix eq "" ? double($mantissa) : $mantissa * [dict get $scales $suffix]}]
}

proc number {values name line} {
    if {![dict exists $values $name]} { fail "no $name in: $line" }
    if {[catch {value [dict get $values $name] $line} result]} { fail "$name is no number in: $line" }
    return $result
}

# ---- read the subcircuit ----

set head {}
set ports {}
set lines {}
set inside 0
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        if {[string tolower [lindex $words 1]] ne "driver"} { fail "the subcircuit is [lindex $words 1], not driver" }
        set inside 1
        set ports [lrange $words 2 end]
        lappend head $line
        continue
    }
    if {$first eq ".ends"} {
        if {!$inside} { fail ".ends without .subckt driver" }
        set inside 2
        break
    }
    if {!$inside} {
        lappend head $line
        continue
    }
    lappend lines $line
}
if {$inside != 2} { fail "no complete .subckt driver in $source" }

# sort the lines: wiring resistors, capacitors, devices and the rest
set wires {}        ;# {a b ohm}
set caps {}         ;# {words}
set devices {}      ;# {words}
set rest {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
        lappend rest $line
        continue
    }
    switch -glob -- [string tolower [lindex $words 0]] {
        r* {
            if {[llength $words] != 4 || [catch {value [lindex $words 3] $line} ohm] || $ohm <= 0} {
                fail "a wiring resistor is no two nodes and a value: $line"
            }
            lappend wires [list [lindex $words 1] [lindex $words 2] $ohm]
        }
        c* {
            if {[llength $words] != 4 || [catch {value [lindex $words 3] $line}]} {
                fail "a capacitor is no two nodes and a value: $line"
            }
            lappend caps $words
        }
        x* {
            set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
            if {$model eq ""} { fail "a device with no kit model: $line" }
            lappend devices $words
        }
        default { fail "a line this script does not know: $line" }
    }
}

# ---- nets: nodes joined by wiring resistors ----

proc find {node} {
    upvar #0 parent parent
    while {[dict exists $parent $node] && [dict get $parent $node] ne $node} {
        set next [dict get $parent $node]
        if {[dict exists $parent $next]} { dict set parent $node [dict get $parent $next] }
        set node $next
    }
    return $node
}
proc join_nodes {a b} {
    upvar #0 parent parent
    foreach n [list $a $b] { if {![dict exists $parent $n]} { dict set parent $n $n } }
    set ra [find $a]
    set rb [find $b]
    if {$ra ne $rb} { dict set parent $ra $rb }
}
set parent [dict create]
foreach wire $wires { join_nodes {*}[lrange $wire 0 1] }

# ---- device groups and their terminals ----

# A terminal is one node standing for several: a port, or one role (drain end, gate, source
# end, body, a passive device's pin) of one group. tie holds the nodes of each terminal.
set tie [dict create]
foreach port $ports { dict set tie [list port $port] [list $port] }

set groups [dict create]
set order {}
set fingers 0
set passives {}     ;# {words terminal-keys}
set label [dict create]   ;# a passive group's pin -> its first device's name
foreach words $devices {
    set line [join $words]
    set model [lindex $words 5]
    if {[regexp -nocase {^sky130_fd_pr__[np]fet_} $model]} {
        # one finger: D G S B model w l ad as pd ps
        lassign [lrange $words 1 4] drain gate src body
        set values [parameters [lrange $words 6 end]]
        if {[dict exists $values nf] && [dict get $values nf] != 1} { fail "a device already holds fingers: $line" }
        if {[dict exists $values m] || [dict exists $values mult]} { fail "a finger carries a multiplier: $line" }
        set w [number $values w $line]
        set l [number $values l $line]
        set ends [lsort [list [find $drain] [find $src]]]
        set key [list $model $l $w [find $gate] [find $body] {*}$ends]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create count 0 area {} perimeter {} index [llength $order]]
        }
        set group [dict get $groups $key]
        dict incr group count
        set index [dict get $group index]
        foreach net [list $drain $src] area [list [number $values ad $line] [number $values as $line]] \
                perimeter [list [number $values pd $line] [number $values ps $line]] {
            set root [find $net]
            dict set group area $root [expr {[dict exists $group area $root] ? [dict get $group area $root] + $area : $area}]
            dict set group perimeter $root [expr {[dict exists $group perimeter $root] ? [dict get $group perimeter $root] + $perimeter : $perimeter}]
            dict lappend tie [list m$index end $root] $net
        }
        dict lappend tie [list m$index gate] $gate
        dict lappend tie [list m$index body] $body
        dict set groups $key $group
        incr fingers
        continue
    }
    # a passive device: its nodes are the words before the model
    set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
    set at [lsearch -exact $words $model]
    set nodes [lrange $words 1 [expr {$at - 1}]]
    if {[llength $nodes] < 2} { fail "a device with fewer than two nodes: $line" }
    set kind [list $model [lrange $words [expr {$at + 1}] end]]
    foreach node $nodes { lappend kind [find $node] }
    set keys {}
    set pin 0
    foreach node $nodes {
        set key [list p $kind [incr pin]]
        dict lappend tie $key $node
        if {![dict exists $label $key]} { dict set label $key [string tolower [lindex $words 0]] }
        lappend keys $key
    }
    lappend passives [list $words $keys]
}
if {$fingers == 0} { fail "no MOSFET in $source" }
foreach key $order {
    set group [dict get $groups $key]
    set kind [string index [lindex [split [lindex $key 0] _] end-1] 0]
    set width [string map {. p} [format %.6g [expr {[lindex $key 2] * [dict get $group count]}]]]
    dict set label m[dict get $group index] $kind$width
}

# nodes tied into one: a second union over the wiring nets' nodes
set tied [dict create]
proc tfind {node} {
    upvar #0 tied tied
    while {[dict exists $tied $node] && [dict get $tied $node] ne $node} { set node [dict get $tied $node] }
    return $node
}
dict for {key nodes} $tie {
    set first [lindex $nodes 0]
    if {![dict exists $tied $first]} { dict set tied $first $first }
    foreach node [lrange $nodes 1 end] {
        if {![dict exists $tied $node]} { dict set tied $node $node }
        set a [tfind $first]
        set b [tfind $node]
        if {$a ne $b} { dict set tied $b $a }
    }
}

# each tied node's name: the port's name on a port, the net's name where the net has one
# terminal, else the net's name and the group it serves
proc net_of {node} {
    set root [find $node]
    if {[regexp {^(.+?)__} $root -> net]} { return $net }
    return $root
}
set owners [dict create]   ;# tied root -> list of terminal keys
dict for {key nodes} $tie {
    dict lappend owners [tfind [lindex $nodes 0]] $key
}
set terminals_of [dict create]   ;# net root -> tied roots on it
dict for {root keys} $owners {
    set keys [lsort -unique $keys]
    dict set owners $root $keys
    dict lappend terminals_of [find $root] $root
}
set name [dict create]
set ports_seen [dict create]
dict for {net roots} $terminals_of {
    foreach root $roots {
        set keys [dict get $owners $root]
        set port [lsearch -inline -index 0 $keys port]
        if {$port ne ""} {
            if {[dict exists $ports_seen $net]} { fail "ports [dict get $ports_seen $net] and [lindex $port 1] are one net" }
            dict set ports_seen $net [lindex $port 1]
            dict set name $root [lindex $port 1]
        } elseif {[llength $roots] == 1} {
            dict set name $root [net_of $root]
        } else {
            # a MOSFET's terminal by its kind and whole width, which the benches that probe
            # the stage name: MN's drain is drain_n264, its gate gate_n264g and its body
            # VSS_n264b; a passive pin by its first device: a MIM bank's second pin x20_2
            set tag [lindex [lsort [lmap key $keys {
                switch -- [lindex $key 0] {
                    p { string cat [dict get $label $key] _ [lindex $key 2] }
                    default {
                        set role [lindex $key 1]
                        string cat [dict get $label [lindex $key 0]] [expr {$role in {gate body} ? [string index $role 0] : ""}]
                    }
                }
            }]] 0]
            dict set name $root "[net_of $root]_$tag"
        }
    }
}
set seen [dict create]
dict for {root node} $name {
    if {[dict exists $seen $node]} { fail "two terminals would both be named $node: $root and [dict get $seen $node], [dict get $owners $root]" }
    dict set seen $node $root
}

# ---- reduce each net's resistors to its terminals ----

# graph over tied roots and inner nodes, conductance on each edge
set graph [dict create]
proc node_of {node} {
    upvar #0 tied tied
    if {[dict exists $tied $node]} { return [tfind $node] }
    return $node
}
foreach wire $wires {
    lassign $wire a b ohm
    set a [node_of $a]
    set b [node_of $b]
    if {$a eq $b} continue
    set g [expr {1.0 / $ohm}]
    foreach {x y} [list $a $b $b $a] {
        if {[dict exists $graph $x $y]} {
            dict set graph $x $y [expr {[dict get $graph $x $y] + $g}]
        } else {
            dict set graph $x $y $g
        }
    }
}

# the nearest terminal of every inner node, by resistor count, for the capacitors
set nearest [dict create]
set queue {}
dict for {root keys} $owners { dict set nearest $root $root; lappend queue $root }
while {[llength $queue]} {
    set next {}
    foreach node $queue {
        if {![dict exists $graph $node]} continue
        dict for {other g} [dict get $graph $node] {
            if {![dict exists $nearest $other]} {
                dict set nearest $other [dict get $nearest $node]
                lappend next $other
            }
        }
    }
    set queue $next
}

# eliminate inner nodes, fewest neighbours first
set inner {}
dict for {node edges} $graph { if {![dict exists $owners $node]} { lappend inner $node } }
set left [llength $inner]
set limit 2
while {$left > 0} {
    set batch [lmap node $inner {
        expr {[dict exists $graph $node] && [dict size [dict get $graph $node]] <= $limit ? $node : [continue]}
    }]
    if {[llength $batch] == 0} { incr limit; continue }
    foreach node $batch {
        if {![dict exists $graph $node]} continue
        set edges [dict get $graph $node]
        if {[dict size $edges] > $limit} continue
        set total 0.0
        dict for {other g} $edges { set total [expr {$total + $g}] }
        set others [dict keys $edges]
        foreach other $others { dict unset graph $other $node }
        for {set i 0} {$i < [llength $others]} {incr i} {
            set a [lindex $others $i]
            set ga [dict get $edges $a]
            for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
                set b [lindex $others $j]
                set g [expr {$ga * [dict get $edges $b] / $total}]
                foreach {x y} [list $a $b $b $a] {
                    if {[dict exists $graph $x $y]} {
                        dict set graph $x $y [expr {[dict get $graph $x $y] + $g}]
                    } else {
                        dict set graph $x $y $g
                    }
                }
            }
        }
        dict unset graph $node
        incr left -1
    }
    set inner [lmap node $inner { expr {[dict exists $graph $node] ? $node : [continue]} }]
    set left [llength $inner]
    set limit 2
}

# ---- write ----

proc out_node {node} {
    upvar #0 name name nearest nearest
    set root [node_of $node]
    if {[dict exists $name $root]} { return [dict get $name $root] }
    if {[dict exists $nearest $root] && [dict exists $name [dict get $nearest $root]]} {
        return [dict get $name [dict get $nearest $root]]
    }
    # a piece of metal with no terminal keeps one node, its net's
    return [net_of $root]
}

set out $head
foreach line $rest { lappend out $line }

set index 0
foreach key $order {
    lassign $key model l w gate body one two
    set group [dict get $groups $key]
    set count [dict get $group count]
    set m m[dict get $group index]
    # a device whose ends are one net (a shorted dummy) keeps all its area on that net
    set area_one [dict get $group area $one]
    set perimeter_one [dict get $group perimeter $one]
    if {$one eq $two} {
        set area_one [expr {$area_one / 2.0}]
        set perimeter_one [expr {$perimeter_one / 2.0}]
        set area_two $area_one
        set perimeter_two $perimeter_one
    } else {
        set area_two [dict get $group area $two]
        set perimeter_two [dict get $group perimeter $two]
    }
    set nodes {}
    foreach role [list [list end $one] gate [list end $two] body] {
        lappend nodes [out_node [lindex [dict get $tie [list $m {*}$role]] 0]]
    }
    lappend out [format "XM%d %s %s w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        [incr index] [join $nodes] $model [expr {$w * $count}] $l $count \
        $area_one $area_two $perimeter_one $perimeter_two]
}

foreach passive $passives {
    lassign $passive words keys
    set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
    set at [lsearch -exact $words $model]
    set nodes [lmap node [lrange $words 1 [expr {$at - 1}]] { out_node $node }]
    lappend out [join [list [lindex $words 0] {*}$nodes {*}[lrange $words $at end]]]
}

set reduced 0
set dropped 0
set done [dict create]
dict for {a edges} $graph {
    dict for {b g} $edges {
        if {[dict exists $done $b]} continue
        set ohm [expr {1.0 / $g}]
        # a path over a megohm beside terminals an ohm apart carries nothing
        if {$ohm > 1e6} { incr dropped; continue }
        lappend out [format "RR%d %s %s %.6g" [incr reduced] [out_node $a] [out_node $b] $ohm]
    }
    dict set done $a 1
}

set moved 0
foreach words $caps {
    set a [out_node [lindex $words 1]]
    set b [out_node [lindex $words 2]]
    if {$a eq $b} continue
    lappend out [join [list [lindex $words 0] $a $b {*}[lrange $words 3 end]]]
    incr moved
}
lappend out ".ends"

set handle [open $target w]
puts $handle "* driver, written by scripts/driver_sim.tcl from $source: $fingers fingers as $index devices,\
    [llength $wires] wiring resistors as $reduced among the terminals ($dropped over 1 Mohm left out),\
    $moved of [llength $caps] capacitors kept"
puts $handle [join $out \n]
close $handle
