# Counts of the sequencer's Icarus bench and reset test

namespace eval logic {
    namespace export failures unknown_outputs

    variable groups {
        wake_bias hold_code hold_count wake_load code_step one_direction update_change
        random_codes en_fall clock_stop gate_idle gate_reset reset_update gain_code
        gain_settled gain_overshoot model_match mode_wake mode_fall mode_awake mode_rewake
        mode_reset mode_gate mode_edge mode_model
    }
    variable points {
        asserted held release_1 release_2 idle en hold loaded update
        asserted_awake release_awake reloaded asleep idle_end
    }
    variable outputs {BIAS_EN BAL_EN B3 B2 B1 B0}
}

# Failed checks of logic_bench. A group that is missing or ran no check counts as one
# failure, and so does any line the bench does not print itself (a message of the model
# or the simulator).
proc logic::failures {text} {
    variable groups
    set summary [dict create]
    set listed [dict create]
    set foreign 0
    set done 0
    foreach line [split [string trimright $text \n] \n] {
        if {$done} {
            error "logic: output after the end line: '$line'"
        }
        if {[regexp {^fail (\w+) } $line -> group]} {
            if {$group ni $groups} {
                error "logic: failure in unknown group '$group'"
            }
            dict incr listed $group
        } elseif {[regexp {^check (\w+) ran (\d+) failed (\d+)$} $line -> group ran failed]} {
            if {$group ni $groups} {
                error "logic: unknown group '$group'"
            }
            if {[dict exists $summary $group]} {
                error "logic: group '$group' is summed twice"
            }
            if {$failed > $ran} {
                error "logic: group '$group' failed $failed of $ran checks"
            }
            dict set summary $group [list $ran $failed]
        } elseif {$line eq "done logic_bench"} {
            set done 1
        } elseif {[regexp {^(check|fail|done|output)\M} $line]} {
            error "logic: unparsed line '$line'"
        } else {
            incr foreign
        }
    }
    if {!$done} {
        error "logic: the bench output has no end line"
    }
    set count $foreign
    foreach group $groups {
        if {![dict exists $summary $group]} {
            incr count
            continue
        }
        lassign [dict get $summary $group] ran failed
        set lines [expr {[dict exists $listed $group] ? [dict get $listed $group] : 0}]
        if {$lines != $failed} {
            error "logic: group '$group' sums $failed failures but lists $lines"
        }
        incr count [expr {$ran == 0 ? 1 : $failed}]
    }
    foreach group [dict keys $listed] {
        if {![dict exists $summary $group]} {
            error "logic: group '$group' lists failures but has no sum"
        }
    }
    return $count
}

# Outputs of logic_reset that are unknown at one or more points. An output that was not
# sampled at every point counts as unknown.
proc logic::unknown_outputs {text} {
    variable points
    variable outputs
    set state [dict create]
    set done 0
    foreach line [split [string trimright $text \n] \n] {
        if {$done} {
            error "logic: output after the end line: '$line'"
        }
        if {[regexp {^output (\w+) (\w+) (known|unknown)$} $line -> point name value]} {
            if {$point ni $points || $name ni $outputs} {
                error "logic: unknown sample '$point $name'"
            }
            if {[dict exists $state $point,$name]} {
                error "logic: '$point $name' is sampled twice"
            }
            dict set state $point,$name $value
        } elseif {$line eq "done logic_reset"} {
            set done 1
        } else {
            error "logic: unparsed line '$line'"
        }
    }
    if {!$done} {
        error "logic: the reset test output has no end line"
    }
    set count 0
    foreach name $outputs {
        foreach point $points {
            if {![dict exists $state $point,$name] || [dict get $state $point,$name] ne "known"} {
                incr count
                break
            }
        }
    }
    return $count
}
