# Two-port arithmetic on {re im} pairs, and netlist values the model bench reads

namespace eval twoport {
    namespace export add sub mul div magnitude abcd thevenin spice_number \
        matrix_sub port_currents model_gains worst_step_error wire_current expanded cut_resistor shunt_capacitance settle_time \
        admittance time_constant
}

proc twoport::check {value} {
    if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]] ||
            ![string is double -strict [lindex $value 1]]} {
        error "twoport: '$value' is not a complex number"
    }
    return $value
}

proc twoport::add {a b} {
    lassign [check $a] ar ai
    lassign [check $b] br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc twoport::sub {a b} {
    lassign [check $a] ar ai
    lassign [check $b] br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc twoport::mul {a b} {
    lassign [check $a] ar ai
    lassign [check $b] br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc twoport::div {a b} {
    lassign [check $a] ar ai
    lassign [check $b] br bi
    set denominator [expr {$br*$br + $bi*$bi}]
    if {$denominator == 0.0} {
        error "twoport: division by zero"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$denominator}] [expr {($ai*$br - $ar*$bi)/$denominator}]]
}

proc twoport::magnitude {a} {
    lassign [check $a] ar ai
    return [expr {hypot($ar, $ai)}]
}

# ABCD matrix {A B C D} from two independent excitations a and b, with [V1; I1] = T [V2; I2],
# I1 flowing into port 1 and I2 out of port 2
proc twoport::abcd {v1a i1a v2a i2a v1b i1b v2b i2b} {
    set determinant [sub [mul $v2a $i2b] [mul $v2b $i2a]]
    set scale [expr {[magnitude $v2a]*[magnitude $i2b] + [magnitude $v2b]*[magnitude $i2a]}]
    if {$scale == 0.0 || [magnitude $determinant] < 1e-9*$scale} {
        error "twoport: the two excitations are not independent"
    }
    set a [div [sub [mul $v1a $i2b] [mul $v1b $i2a]] $determinant]
    set b [div [sub [mul $v1b $v2a] [mul $v1a $v2b]] $determinant]
    set c [div [sub [mul $i1a $i2b] [mul $i1b $i2a]] $determinant]
    set d [div [sub [mul $i1b $v2a] [mul $i1a $v2b]] $determinant]
    return [list $a $b $c $d]
}

# Difference of two matrices, entry by entry
proc twoport::matrix_sub {a b} {
    if {[llength $a] != 4 || [llength $b] != 4} {
        error "twoport: a matrix has four entries"
    }
    return [lmap x $a y $b {sub $x $y}]
}

# Currents into port 1 and out of port 2 of a two-port between load-ohm terminations, driven
# from port 1 (forward) or port 2 (reverse) by source through its load-ohm resistor
proc twoport::port_currents {direction source vin vout load} {
    set resistance [list [expr {double($load)}] 0.0]
    switch -- $direction {
        forward {
            set iin [div [sub $source $vin] $resistance]
            set iout [div $vout $resistance]
        }
        reverse {
            set iin [div [sub {0.0 0.0} $vin] $resistance]
            set iout [div [sub $vout $source] $resistance]
        }
        default {
            error "twoport: direction must be forward or reverse, not '$direction'"
        }
    }
    return [list $iin $iout]
}

# Admittance to ground at node, driven by source through a resistor of ohms
proc twoport::admittance {source node ohms} {
    if {![string is double -strict $ohms] || $ohms <= 0} {
        error "twoport: source resistance '$ohms' is not positive"
    }
    if {[magnitude $node] == 0.0} {
        error "twoport: no voltage at the node, so no admittance"
    }
    return [div [sub $source $node] [mul [list [expr {double($ohms)}] 0.0] $node]]
}

# Current from node to tap through a wire resistor of ohms
proc twoport::wire_current {node tap ohms} {
    if {![string is double -strict $ohms] || $ohms <= 0} {
        error "twoport: wire resistance '$ohms' is not positive"
    }
    return [div [sub $node $tap] [list [expr {double($ohms)}] 0.0]]
}

# Open-circuit voltage and output impedance of a port loaded by load ohms: vloaded with the
# source on, vinjected with the source quiet and current iinjected driven into the port
proc twoport::thevenin {vloaded vinjected iinjected load} {
    set parallel [div $vinjected $iinjected]
    set conductance [sub [div {1.0 0.0} $parallel] [list [expr {1.0/$load}] 0.0]]
    set impedance [div {1.0 0.0} $conductance]
    set open [mul $vloaded [div [add [list $load 0.0] $impedance] [list $load 0.0]]]
    return [list $open $impedance]
}

# SPICE number with its scale suffix
proc twoport::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[fpnumkgt])?[a-z]*$} \
            $text -> mantissa suffix]} {
        error "twoport: '$text' is not a SPICE number"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 mil 25.4e-6}
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {double($mantissa)*$scale}]
}

# Netlist text with its .include lines replaced by the files they name, relative to the
# including file's folder
proc twoport::expanded {path {depth 0}} {
    if {$depth > 8} {
        error "twoport: includes nested too deep at $path"
    }
    if {[catch {open $path} channel]} {
        error "twoport: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set name [file join [file dirname $path] $name]
            lappend lines [expanded $name [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Element lines of one subcircuit, continuation lines joined, comments dropped
proc twoport::subckt_lines {text name} {
    set lines [split [string map {"\n+" " "} $text] \n]
    set start [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+$name\\s"]
    if {$start < 0} {
        error "twoport: no .subckt $name"
    }
    set stop [lsearch -start $start -regexp -nocase $lines {^\s*\.ends}]
    if {$stop < 0} {
        error "twoport: .subckt $name has no .ends"
    }
    set body {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend body [regexp -all -inline {\S+} $line]
    }
    return $body
}

# Value of the one resistor of subcircuit name between nets a and b
proc twoport::cut_resistor {text name a b} {
    set found {}
    foreach words [subckt_lines $text $name] {
        if {![string match -nocase r* [lindex $words 0]] || [llength $words] < 4} {
            continue
        }
        set nets [lrange $words 1 2]
        if {([string equal -nocase [lindex $nets 0] $a] && [string equal -nocase [lindex $nets 1] $b]) ||
                ([string equal -nocase [lindex $nets 0] $b] && [string equal -nocase [lindex $nets 1] $a])} {
            lappend found [spice_number [lindex $words 3]]
        }
    }
    if {[llength $found] != 1} {
        error "twoport: [llength $found] resistors between $a and $b in $name, expected one"
    }
    return [lindex $found 0]
}

# Total capacitance of subcircuit name between net and ground, zero when there is none
proc twoport::shunt_capacitance {text name net ground} {
    set total 0.0
    foreach words [subckt_lines $text $name] {
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            error "twoport: capacitor line '[join $words]' in $name is not 'Cname net net value'"
        }
        set nets [lrange $words 1 2]
        if {([string equal -nocase [lindex $nets 0] $net] && [string equal -nocase [lindex $nets 1] $ground]) ||
                ([string equal -nocase [lindex $nets 0] $ground] && [string equal -nocase [lindex $nets 1] $net])} {
            set total [expr {$total + [spice_number [lindex $words 3]]}]
        }
    }
    return $total
}

# Time after start at which values last enter the band final +- tolerance*|final - initial|,
# with initial the value at start and final the last one before stop
proc twoport::settle_time {times values start stop tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "twoport: need two or more points with one value each"
    }
    set initial ""
    set final ""
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "twoport: '$t $v' is not a number pair"
        }
        if {$t <= $start} {
            set initial $v
        }
        if {$t <= $stop} {
            set final $v
        }
    }
    if {$initial eq "" || [lindex $times end] < $stop} {
        error "twoport: the record does not span $start to $stop"
    }
    set band [expr {$tolerance*abs($final - $initial)}]
    if {$band == 0.0} {
        error "twoport: no step between $start and $stop"
    }
    set entered $start
    foreach t $times v $values {
        if {$t <= $start || $t > $stop} {
            continue
        }
        if {abs($v - $final) > $band} {
            set entered $t
        }
    }
    if {$entered == $start} {
        return 0.0
    }
    return [expr {$entered - $start}]
}

# Exponential time constant of a settling record from its 2% point after start, read no finer
# than resolution
proc twoport::time_constant {times values start stop resolution} {
    if {![string is double -strict $resolution] || $resolution <= 0} {
        error "twoport: resolution '$resolution' is not positive"
    }
    set settled [settle_time $times $values $start $stop 0.02]
    return [expr {max($settled, $resolution)/log(50.0)}]
}

# Gains by state from the model bench's "state N NAME X" lines with the given name, every
# state once
proc twoport::model_gains {text count {name gain_db}} {
    set gains [dict create]
    foreach line [split $text \n] {
        if {![string match "state *" $line]} {
            continue
        }
        if {![regexp {^state (\d+) (\w+) (\S+)$} $line -> state kind value] ||
                ![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "twoport: unparsed model line '$line'"
        }
        if {$kind ne $name} {
            continue
        }
        if {[dict exists $gains $state] || $state >= $count} {
            error "twoport: model line '$line' repeats a state or is out of range"
        }
        dict set gains $state $value
    }
    for {set state 0} {$state < $count} {incr state} {
        if {![dict exists $gains $state]} {
            error "twoport: the model printed no $name for state $state"
        }
    }
    return [lmap state [lsort -integer [dict keys $gains]] {dict get $gains $state}]
}

# Worst difference of attenuation against state 0 between two lists of gains, and its state
proc twoport::worst_step_error {first second} {
    if {[llength $first] != [llength $second] || [llength $first] < 2} {
        error "twoport: gains for [llength $first] and [llength $second] states"
    }
    set worst 0.0
    set worst_state 0
    for {set state 1} {$state < [llength $first]} {incr state} {
        set step_first [expr {[lindex $first 0] - [lindex $first $state]}]
        set step_second [expr {[lindex $second 0] - [lindex $second $state]}]
        set error [expr {abs($step_first - $step_second)}]
        if {$error > $worst} {
            set worst $error
            set worst_state $state
        }
    }
    return [list $worst $worst_state]
}
