# Carrier envelope and settling error: tclsh measure/envelope.tcl RAWFILE -vector V -freq HZ -at SECONDS (-ref VOLTS | -refvector V ?-refat SECONDS?) ?-plot GLOB? ?-floor VOLTS?

source [file join [file dirname [file normalize [info script]]] raw.tcl]

namespace eval envelope {
    variable pi [expr {acos(-1.0)}]
    variable default_floor 1e-9
}

proc envelope::check_record {times values} {
    if {[llength $times] != [llength $values]} {
        error "envelope: [llength $times] time points but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "envelope: the record has fewer than two points"
    }
}

# Index of the last time point at or before t
proc envelope::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc envelope::sample {times values index t} {
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set x0 [lindex $values $index]
    if {$t1 == $t0} {
        return $x0
    }
    return [expr {$x0 + ([lindex $values $index+1] - $x0) * ($t - $t0) / ($t1 - $t0)}]
}

# Second derivative at a time point from its neighbours
proc envelope::curvature {times values index} {
    set last [expr {[llength $times] - 1}]
    if {$last < 2} {
        return 0.0
    }
    set index [expr {min(max($index, 1), $last - 1)}]
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set t2 [lindex $times $index+1]
    if {$t1 == $t0 || $t2 == $t1} {
        return 0.0
    }
    set x0 [lindex $values $index-1]
    set x1 [lindex $values $index]
    set x2 [lindex $values $index+1]
    return [expr {2.0 * (($x2 - $x1) / ($t2 - $t1) - ($x1 - $x0) / ($t1 - $t0)) / ($t2 - $t0)}]
}

# Carrier amplitude over [start, stop]
# The record is taken as piecewise linear between ngspice's time points and each segment
# is integrated against the carrier in closed form, so the uneven time step needs no
# resampling. A chord loses (omega h)^2/12 of a sine's amplitude (0.13% at 50 points a
# period), so we add back each segment's bow from the curvature of the samples.
# The window should span a whole number of carrier periods.
proc envelope::window {times values frequency start stop} {
    variable pi
    set first [lindex $times 0]
    set last [lindex $times end]
    # a window may overrun the record's ends by rounding, a part in 1e9 of its length
    set slack [expr {1e-9 * ($stop - $start)}]
    if {$start < $first - $slack || $stop > $last + $slack || $stop <= $start} {
        error "envelope: window $start to $stop s is outside the record ($first to $last s)"
    }
    set start [expr {max($start, $first)}]
    set stop [expr {min($stop, $last)}]
    set omega [expr {2.0 * $pi * $frequency}]
    set index [envelope::locate $times $start]
    set count [llength $times]

    set real 0.0
    set imaginary 0.0
    set a $start
    set xa [envelope::sample $times $values $index $start]
    while {$a < $stop} {
        set next [expr {$index + 1}]
        if {$next >= $count} break
        set b [lindex $times $next]
        if {$b > $stop} {
            set b $stop
            set xb [envelope::sample $times $values $index $stop]
        } else {
            set xb [lindex $values $next]
        }
        set h [expr {$b - $a}]
        if {$h > 0} {
            set slope [expr {($xb - $xa) / $h}]
            set ca [expr {cos($omega * ($a - $start))}]
            set sa [expr {sin($omega * ($a - $start))}]
            set cb [expr {cos($omega * ($b - $start))}]
            set sb [expr {sin($omega * ($b - $start))}]
            set dr [expr {$cb - $ca}]
            set di [expr {$sa - $sb}]
            set real [expr {$real + $xa * (-$di) / $omega + $slope * ($h * $sb / $omega + $dr / ($omega * $omega))}]
            set imaginary [expr {$imaginary + $xa * $dr / $omega + $slope * ($h * $cb / $omega + $di / ($omega * $omega))}]

            # chord error
            set left [lindex $times $index]
            set span [expr {[lindex $times $next] - $left}]
            set ua [expr {$a - $left}]
            set ub [expr {$b - $left}]
            set bow [expr {($ub * $ub * $ub - $ua * $ua * $ua) / 3.0 - $span * ($ub * $ub - $ua * $ua) / 2.0}]
            set curvature [expr {0.5 * ([envelope::curvature $times $values $index] + [envelope::curvature $times $values $next])}]
            set chord [expr {0.5 * $curvature * $bow}]
            set phase [expr {$omega * (0.5 * ($a + $b) - $start)}]
            set real [expr {$real + $chord * cos($phase)}]
            set imaginary [expr {$imaginary - $chord * sin($phase)}]
        }
        set a $b
        set xa $xb
        set index $next
    }
    return [expr {2.0 * hypot($real, $imaginary) / ($stop - $start)}]
}

# One amplitude per carrier period, as {center amplitude} pairs
proc envelope::series {times values frequency {start ""}} {
    envelope::check_record $times $values
    set period [expr {1.0 / $frequency}]
    if {$start eq ""} {
        set start [lindex $times 0]
    }
    set last [lindex $times end]
    set result {}
    for {set k 0} 1 {incr k} {
        set a [expr {$start + $k * $period}]
        set b [expr {$a + $period}]
        if {$b > $last * (1 + 1e-12)} break
        if {$b > $last} {
            set b $last
        }
        lappend result [list [expr {$a + $period / 2}] [envelope::window $times $values $frequency $a $b]]
    }
    if {[llength $result] == 0} {
        error "envelope: the record is shorter than one carrier period"
    }
    return $result
}

# Amplitude over the one carrier period centered at t
proc envelope::at {times values frequency t} {
    envelope::check_record $times $values
    set half [expr {0.5 / $frequency}]
    return [envelope::window $times $values $frequency [expr {$t - $half}] [expr {$t + $half}]]
}

# Amplitude over the whole carrier periods that end at stop and start after start
proc envelope::mean {times values frequency start stop} {
    envelope::check_record $times $values
    set period [expr {1.0 / $frequency}]
    set periods [expr {int(($stop - $start) / $period * (1 + 1e-9))}]
    if {$periods < 1} {
        error "envelope: $start to $stop s is shorter than one carrier period"
    }
    return [envelope::window $times $values $frequency [expr {$stop - $periods * $period}] $stop]
}

# Floor of a settling read, after checking its reference and record
proc envelope::settle_floor {times values frequency reference floor} {
    variable default_floor
    if {$floor eq ""} {
        set floor $default_floor
    }
    if {![string is double -strict $reference] || !($reference > 0)} {
        error "envelope: the reference amplitude must be a positive number, got '$reference'"
    }
    envelope::check_record $times $values
    set swing [expr {0.5 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    if {$swing < $floor} {
        error "envelope: flat envelope, the signal never swings more than $floor V, so it holds no carrier at $frequency Hz"
    }
    return $floor
}

# Settling error in dB at t against a reference amplitude
proc envelope::settle_db {times values frequency t reference {floor ""}} {
    set floor [envelope::settle_floor $times $values $frequency $reference $floor]
    set amplitude [envelope::at $times $values $frequency $t]
    if {$amplitude < $floor} {
        error "envelope: no carrier at $t s (amplitude $amplitude V, floor $floor V)"
    }
    return [expr {20.0 * log10($amplitude / $reference)}]
}

# Worst settling error in dB over the whole carrier periods from t to stop
# The first period is centred at t. A state that is in band at t and leaves it later
# reads as its largest excursion, with its sign.
proc envelope::worst_db {times values frequency t stop reference {floor ""}} {
    set floor [envelope::settle_floor $times $values $frequency $reference $floor]
    set period [expr {1.0 / $frequency}]
    set start [expr {$t - 0.5 * $period}]
    set periods [expr {int(($stop - $start) / $period * (1 + 1e-9))}]
    if {$periods < 1} {
        error "envelope: $t to $stop s holds no whole carrier period"
    }
    set worst 0.0
    for {set k 0} {$k < $periods} {incr k} {
        set a [expr {$start + $k * $period}]
        set amplitude [envelope::window $times $values $frequency $a [expr {$a + $period}]]
        if {$amplitude < $floor} {
            error "envelope: no carrier at [expr {$a + 0.5 * $period}] s (amplitude $amplitude V, floor $floor V)"
        }
        set error [expr {20.0 * log10($amplitude / $reference)}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# Command line
proc envelope::number {option value} {
    if {![string is double -strict $value]} {
        error "envelope: $option needs a number, got '$value'"
    }
    return $value
}

proc envelope::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error "usage: tclsh measure/envelope.tcl RAWFILE -vector V -freq HZ -at SECONDS (-ref VOLTS | -refvector V ?-refat SECONDS?) ?-plot GLOB? ?-floor VOLTS?"
    }
    set options [dict create -plot tran* -floor $envelope::default_floor]
    foreach {option value} [lrange $arguments 1 end] {
        if {$option ni {-vector -freq -at -ref -refvector -refat -plot -floor}} {
            error "envelope: unknown option $option"
        }
        dict set options $option $value
    }
    foreach option {-vector -freq -at} {
        if {![dict exists $options $option]} {
            error "envelope: $option is required"
        }
    }
    if {[dict exists $options -ref] == [dict exists $options -refvector]} {
        error "envelope: give exactly one of -ref and -refvector"
    }
    set frequency [envelope::number -freq [dict get $options -freq]]
    set t [envelope::number -at [dict get $options -at]]
    set floor [envelope::number -floor [dict get $options -floor]]

    set plot [raw::plot [raw::read [lindex $arguments 0]] [dict get $options -plot]]
    set times [raw::scale $plot]
    set values [raw::vector $plot [dict get $options -vector]]
    if {[dict exists $options -ref]} {
        set reference [envelope::number -ref [dict get $options -ref]]
    } else {
        set reference_at $t
        if {[dict exists $options -refat]} {
            set reference_at [envelope::number -refat [dict get $options -refat]]
        }
        set reference_values [raw::vector $plot [dict get $options -refvector]]
        set reference [envelope::at $times $reference_values $frequency $reference_at]
    }
    set error_db [envelope::settle_db $times $values $frequency $t $reference $floor]
    puts [format "amplitude = %.6g" [envelope::at $times $values $frequency $t]]
    puts [format "reference = %.6g" $reference]
    puts [format "err_db = %.4f" $error_db]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {envelope::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
