# 1 dB compression from a stepped-power transient: tclsh measure/compress.tcl RAWFILE -vector V -freq HZ -steps {T0 T1 .. TN} -pin {DBM1 .. DBMN} ?-r OHMS? ?-settle FRACTION? ?-lowest COUNT? ?-plot GLOB?

source [file join [file dirname [file normalize [info script]]] envelope.tcl]

namespace eval compress {
    # spread allowed among the steps that set the small-signal gain
    variable linear_spread_db 0.5
}

proc compress::dbm {amplitude resistance} {
    if {!($amplitude > 0)} {
        error "compress: zero output amplitude, no carrier in a step"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}

# Steps are {start stop pin} triples, in any order. Returns a dict with gain_db,
# ip1db_dbm, op1db_dbm, compressed (1) and the measured steps sorted by input power.
# With bound set, a stage that stays within 1 dB up to its top step returns that step's
# input and output power as lower bounds, with compressed 0 and its compression there.
proc compress::measure {times values frequency steps {resistance 50.0} {settle 0.5} {lowest 2} {bound 0}} {
    variable linear_spread_db
    if {!($resistance > 0)} {
        error "compress: the resistance must be positive, got $resistance"
    }
    if {!($settle >= 0 && $settle < 1)} {
        error "compress: the settle fraction must be in \[0, 1), got $settle"
    }
    if {[llength $steps] < $lowest + 1} {
        error "compress: [llength $steps] steps, at least [expr {$lowest + 1}] are needed"
    }

    # Output power of each step
    set measured {}
    foreach step [lsort -real -index 2 $steps] {
        lassign $step start stop pin
        if {!($stop > $start)} {
            error "compress: step at $pin dBm ends ($stop s) before it starts ($start s)"
        }
        set amplitude [envelope::mean $times $values $frequency \
                           [expr {$start + $settle * ($stop - $start)}] $stop]
        if {!($amplitude > 0)} {
            error "compress: no output at $frequency Hz in the step at $pin dBm"
        }
        set pout [compress::dbm $amplitude $resistance]
        lappend measured [list $pin $pout [expr {$pout - $pin}]]
    }
    for {set i 1} {$i < [llength $measured]} {incr i} {
        if {[lindex $measured $i 0] == [lindex $measured $i-1 0]} {
            error "compress: two steps at [lindex $measured $i 0] dBm"
        }
    }

    # Small-signal gain
    set gains [lmap row [lrange $measured 0 $lowest-1] {lindex $row 2}]
    set spread [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
    if {$spread > $linear_spread_db} {
        error [format "compress: the %d lowest steps differ by %.2f dB in gain, so they are not small-signal" $lowest $spread]
    }
    set gain [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$gains]] / $lowest}]

    # First 1 dB crossing
    set target [expr {$gain - 1.0}]
    for {set i $lowest} {$i < [llength $measured]} {incr i} {
        lassign [lindex $measured $i] pin pout step_gain
        if {$step_gain <= $target} {
            lassign [lindex $measured $i-1] previous_pin previous_pout previous_gain
            set fraction [expr {($previous_gain - $target) / ($previous_gain - $step_gain)}]
            set ip1db [expr {$previous_pin + $fraction * ($pin - $previous_pin)}]
            return [dict create gain_db $gain ip1db_dbm $ip1db \
                        op1db_dbm [expr {$ip1db + $target}] compressed 1 steps $measured]
        }
    }
    if {$bound} {
        lassign [lindex $measured end] pin pout step_gain
        return [dict create gain_db $gain ip1db_dbm $pin op1db_dbm $pout compressed 0 \
                    compression_db [expr {$gain - $step_gain}] steps $measured]
    }
    set least [lindex [lsort -real -index 2 $measured] 0]
    error [format "compress: no 1 dB compression within the steps (gain %.2f dB, least %.2f dB at %g dBm)" \
               $gain [lindex $least 2] [lindex $least 0]]
}

# Command line
proc compress::main {arguments} {
    set usage "usage: tclsh measure/compress.tcl RAWFILE -vector V -freq HZ -steps {T0 T1 .. TN} -pin {DBM1 .. DBMN} ?-r OHMS? ?-settle FRACTION? ?-lowest COUNT? ?-plot GLOB?"
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error $usage
    }
    set options [dict create -r 50 -settle 0.5 -lowest 2 -plot tran*]
    foreach {option value} [lrange $arguments 1 end] {
        if {$option ni {-vector -freq -steps -pin -r -settle -lowest -plot}} {
            error "compress: unknown option $option"
        }
        dict set options $option $value
    }
    foreach option {-vector -freq -steps -pin} {
        if {![dict exists $options $option]} {
            error "compress: $option is required"
        }
    }
    foreach option {-freq -r -settle} {
        if {![string is double -strict [dict get $options $option]]} {
            error "compress: $option needs a number, got '[dict get $options $option]'"
        }
    }
    if {![string is integer -strict [dict get $options -lowest]] || [dict get $options -lowest] < 1} {
        error "compress: -lowest needs a positive integer"
    }
    set bounds [dict get $options -steps]
    set powers [dict get $options -pin]
    foreach value [concat $bounds $powers] {
        if {![string is double -strict $value]} {
            error "compress: '$value' in -steps or -pin is not a number"
        }
    }
    if {[llength $bounds] != [llength $powers] + 1} {
        error "compress: -steps needs one more time than -pin has powers ([llength $bounds] times, [llength $powers] powers)"
    }
    set steps {}
    foreach pin $powers start [lrange $bounds 0 end-1] stop [lrange $bounds 1 end] {
        lappend steps [list $start $stop $pin]
    }

    set plot [raw::plot [raw::read [lindex $arguments 0]] [dict get $options -plot]]
    set result [compress::measure [raw::scale $plot] [raw::vector $plot [dict get $options -vector]] \
                    [dict get $options -freq] $steps [dict get $options -r] \
                    [dict get $options -settle] [dict get $options -lowest]]
    puts [format "gain_db = %.4f" [dict get $result gain_db]]
    puts [format "ip1db_dbm = %.4f" [dict get $result ip1db_dbm]]
    puts [format "op1db_dbm = %.4f" [dict get $result op1db_dbm]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {compress::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
