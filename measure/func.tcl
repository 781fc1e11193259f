# Whole-circuit function from a transient: settled gain against each code and excursions above the higher gain around each change

source [file join [file dirname [file normalize [info script]]] envelope.tcl]
source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval func {}

# Code on the D pins at time t
proc func::code_at {plot times level t} {
    set index [envelope::locate $times $t]
    set code 0
    foreach bit {0 1 2 3} {
        if {[lindex [raw::vector $plot v(d$bit)] $index] >= $level} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Changes of the D pins, sorted
proc func::changes {plot times level} {
    set changes {}
    foreach bit {0 1 2 3} {
        foreach t [edges::crossings $times [raw::vector $plot v(d$bit)] $level] {
            lappend changes $t
        }
    }
    return [lsort -real -unique $changes]
}

# Gain of an output relative to its reference, one value per carrier period from start
proc func::relative {times output reference carrier {start ""}} {
    set relative {}
    foreach pair [envelope::series $times $output $carrier $start] pair_ref [envelope::series $times $reference $carrier $start] {
        lassign $pair t amplitude
        set amplitude_ref [lindex $pair_ref 1]
        if {!($amplitude_ref > 0)} {
            error "func: the reference has no carrier at $t s"
        }
        lappend relative [list $t [expr {20.0*log10(max($amplitude, 1e-12)/$amplitude_ref)}]]
    }
    return $relative
}

proc func::relative_at {relative t} {
    set best ""
    foreach pair $relative {
        if {[lindex $pair 0] > $t} break
        set best [lindex $pair 1]
    }
    if {$best eq ""} { error "func: no envelope before $t s" }
    return $best
}

proc func::highest {relative start stop} {
    set high -400.0
    foreach pair $relative {
        lassign $pair t value
        if {$t >= $start && $t <= $stop} {
            set high [expr {max($high, $value)}]
        }
    }
    return $high
}

# One wake from its EN rise (on) to its EN fall (off), and the record after that fall up to
# stop. Codes held shorter than shortest are a change during an update, not a settled state.
# Returns a dict: settled_db, overshoot_db, err_db and lines, one "name = value" per settled code.
proc func::judge {plot times level relative on off stop {shortest 100e-9}} {
    set bounds [list $on]
    foreach t [func::changes $plot $times $level] {
        if {$t > $on && $t < $off} { lappend bounds $t }
    }
    lappend bounds $off

    set lines {}
    set settled_worst 0.0
    set excursion_worst 0.0
    set previous ""
    set start $on
    foreach a [lrange $bounds 0 end-1] b [lrange $bounds 1 end] {
        set code [func::code_at $plot $times $level [expr {0.5*($a + $b)}]]
        if {$b - $a < $shortest} continue
        set gain [func::relative_at $relative [expr {$b - 1e-9}]]
        set error [expr {abs($gain + $code)}]
        lappend lines [format "settled_%d_at_%.0fns_db = %.4f" $code [expr {$b*1e9}] $error]
        set settled_worst [expr {max($settled_worst, $error)}]

        # from the change that left the last settled code to the end of this one
        set bound [expr {$previous eq "" ? $gain : max($previous, $gain)}]
        set excursion [expr {[func::highest $relative $start [expr {$b - 1e-9}]] - $bound}]
        set excursion_worst [expr {max($excursion_worst, $excursion)}]
        set previous $gain
        set start $b
    }
    if {$previous eq ""} {
        error "func: no code was held long enough to settle"
    }

    # after EN falls the gain only drops
    set excursion [expr {[func::highest $relative $off $stop] - $previous}]
    set excursion_worst [expr {max($excursion_worst, $excursion)}]

    return [dict create settled_db $settled_worst overshoot_db $excursion_worst \
                err_db [expr {max($settled_worst, $excursion_worst)}] lines $lines]
}
