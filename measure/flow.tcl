# Figures of the routed sequencer from the flow's checks and router logs

namespace eval flow {}

proc flow::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Worst slack of each check and corner, from the "== CHECK CORNER" sections
proc flow::slacks {text} {
    set slacks [dict create]
    set section ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[ERROR} $line]} {
            error "the checks report an error: $line"
        }
        if {[regexp {^== (\S+)(?: (\S+))?$} $line -> check corner]} {
            if {$section ne "" && ![dict exists $slacks {*}$section]} {
                error "no slack under '== $section'"
            }
            if {$check eq "end"} {
                set section ""
                set ended 1
                continue
            }
            if {$check ni {setup hold} || $corner ni {slow fast}} {
                error "unknown section '$line'"
            }
            if {[dict exists $slacks $check $corner]} {
                error "'== $check $corner' appears twice"
            }
            set section [list $check $corner]
            continue
        }
        if {$section eq "" || $line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> group value] || ![string is double -strict $value]} {
            error "unparsed line '$line' under '== $section'"
        }
        if {![dict exists $slacks {*}$section] || $value < [dict get $slacks {*}$section]} {
            dict set slacks {*}$section $value
        }
    }
    if {![info exists ended]} {
        error "the slack report has no '== end'"
    }
    foreach check {setup hold} {
        foreach corner {slow fast} {
            if {![dict exists $slacks $check $corner]} {
                error "no $check slack at the $corner corner"
            }
        }
    }
    return $slacks
}

# Antenna pins and nets from check_antennas
proc flow::antennas {text} {
    set counts [dict create]
    foreach {code kind} {ANT-0002 net ANT-0001 pin} {
        set found [regexp -all -inline -line "^\\\[INFO $code\\\] Found (\\d+) $kind violations\\.\$" $text]
        if {[llength $found] != 2} {
            error "check_antennas gave [expr {[llength $found] / 2}] $kind counts, not one"
        }
        dict set counts $kind [lindex $found 1]
    }
    return $counts
}

# Last count of the detailed router
proc flow::route_violations {text} {
    set found [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text]
    if {[llength $found] == 0} {
        error "the router log gives no count of violations"
    }
    return [lindex $found end]
}

proc flow::figures {checks_path route_log_path} {
    set checks [flow::read_text $checks_path]
    set slacks [flow::slacks $checks]
    set antennas [flow::antennas $checks]
    set drc [flow::route_violations [flow::read_text $route_log_path]]
    set antenna [expr {max([dict get $antennas net], [dict get $antennas pin])}]

    set figures [dict create]
    dict set figures violations [expr {$drc + $antenna}]
    dict set figures drc_violations $drc
    dict set figures antenna_violations $antenna
    foreach check {setup hold} {
        set worst [expr {min([dict get $slacks $check slow], [dict get $slacks $check fast])}]
        dict set figures ${check}_slack_ns $worst
        foreach corner {slow fast} {
            dict set figures ${check}_${corner}_ns [dict get $slacks $check $corner]
        }
    }
    return $figures
}
