# Driver's capacitance extraction with its fingers merged: tclsh scripts/driver_sim.tcl OUT EXTRACTED
#
# Magic extracts every finger of MN, MP and the header as its own MOSFET, some 350 of them,
# which made the whole-macro transients four to six times slower. Fingers of one model, length
# and finger width on the same four nets are one device with nf fingers; with capacitance alone
# every finger of a device sits on the same nets, so merging them changes nothing but the count.
# The junction areas and perimeters on each net are summed and put on that net's terminal.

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

# a SPICE number with its scale suffix, as Magic writes them (2.4616k)
proc number {values name line} {
    if {![dict exists $values $name]} { fail "no $name in: $line" }
    set word [string tolower [dict get $values $name]]
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $word -> mantissa suffix]
        || ![string is double -strict $mantissa] || $mantissa < 0} {
        fail "$name is no number in: $line"
    }
    return [expr {$suffix eq "" ? double($mantissa) : $mantissa * [dict get $scales $suffix]}]
}

set out {}
set groups [dict create]
set order {}
set inside 0
set fingers 0
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        if {[string tolower [lindex $words 1]] ne "driver"} { fail "the subcircuit is [lindex $words 1], not driver" }
        set inside 1
        lappend out $line
        continue
    }
    if {$first eq ".ends"} {
        if {!$inside} { fail ".ends without .subckt driver" }
        set inside 2
        break
    }
    if {!$inside} {
        lappend out $line
        continue
    }
    set model [lindex $words 5]
    if {![string match -nocase {x*} $first] || ![regexp -nocase {^sky130_fd_pr__[np]fet_} $model]} {
        lappend out $line
        continue
    }

    # one finger: D G S B model w l ad as pd ps
    lassign [lrange $words 1 4] drain gate src body
    set values [parameters [lrange $words 6 end]]
    if {[dict exists $values nf] && [dict get $values nf] != 1} { fail "a device already holds fingers: $line" }
    if {[dict exists $values m] || [dict exists $values mult]} { fail "a finger carries a multiplier: $line" }
    set w [number $values w $line]
    set l [number $values l $line]
    set ends [lsort [list $drain $src]]
    set key [list $model $l $w $gate $body {*}$ends]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create count 0 area {} perimeter {}]
    }
    set group [dict get $groups $key]
    dict incr group count
    foreach net [list $drain $src] area [list [number $values ad $line] [number $values as $line]] \
            perimeter [list [number $values pd $line] [number $values ps $line]] {
        dict set group area $net [expr {[dict exists $group area $net] ? [dict get $group area $net] + $area : $area}]
        dict set group perimeter $net [expr {[dict exists $group perimeter $net] ? [dict get $group perimeter $net] + $perimeter : $perimeter}]
    }
    dict set groups $key $group
    incr fingers
}
if {$inside != 2} { fail "no complete .subckt driver in $source" }
if {$fingers == 0} { fail "no MOSFET in $source" }

set index 0
foreach key $order {
    lassign $key model l w gate body one two
    set group [dict get $groups $key]
    set count [dict get $group count]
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
    lappend out [format "XM%d %s %s %s %s %s w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        [incr index] $one $gate $two $body $model [expr {$w * $count}] $l $count \
        $area_one $area_two $perimeter_one $perimeter_two]
}
lappend out ".ends"

set handle [open $target w]
puts $handle "* driver, written by scripts/driver_sim.tcl from $source: $fingers fingers as $index devices"
puts $handle [join $out \n]
close $handle
