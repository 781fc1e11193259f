# scripts/driver_sim.tcl: the driver's extracted fingers merged into one device each

package require tcltest 2.5
namespace import ::tcltest::test

set driver_sim_script [file join $project_dir scripts driver_sim.tcl]
set driver_case [file join $cases_dir driver_fingers.spice]

# {exit_code text} of one run
proc run_driver_sim {source} {
    global driver_sim_script
    set out [scratch_path driver_sim.spice]
    file delete $out
    set code [catch {exec tclsh $driver_sim_script $out $source 2>@1} message]
    set text ""
    if {[file exists $out]} {
        set channel [open $out]
        set text [read $channel]
        close $channel
    }
    return [list $code $text $message]
}

proc driver_case_edited {name from to} {
    global driver_case
    set channel [open $driver_case]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} { error "$from is not in $driver_case" }
    set copy [scratch_path $name]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $copy
}

# the merged line of a model, as a dict of its parameters and its four nets
proc merged {text model} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 5] eq $model} {
            set result [dict create nets [lrange $words 1 4]]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] name value
                dict set result $name $value
            }
            return $result
        }
    }
    return {}
}

test driver_sim-1 {three NMOS fingers in either orientation become one device of nf = 3} -body {
    lassign [run_driver_sim $driver_case] code text
    set n [merged $text sky130_fd_pr__nfet_01v8]
    list $code [dict get $n nf] [dict get $n w] [dict get $n l] [lindex [dict get $n nets] 1]
} -result {0 3 16.5 0.18 gate}

test driver_sim-2 {each net keeps the areas and perimeters that its fingers put on it} -body {
    lassign [run_driver_sim $driver_case] code text
    set n [merged $text sky130_fd_pr__nfet_01v8]
    # drain: 0.6 + 0.7 + 0.6 and 5.2 + 5.6 + 5.2; VSS: 0.8 + 0.9 + 0.8 and 5.8 + 6 + 5.8
    set nets [dict get $n nets]
    set drain_area [expr {[lindex $nets 0] eq "drain" ? [dict get $n ad] : [dict get $n as]}]
    set vss_area [expr {[lindex $nets 0] eq "VSS" ? [dict get $n ad] : [dict get $n as]}]
    set drain_perimeter [expr {[lindex $nets 0] eq "drain" ? [dict get $n pd] : [dict get $n ps]}]
    list [format %.3f $drain_area] [format %.3f $vss_area] [format %.3f $drain_perimeter]
} -result {1.900 2.500 16.000}

test driver_sim-3 {a scale suffix is read, and other lines pass unchanged} -body {
    lassign [run_driver_sim $driver_case] code text
    set p [merged $text sky130_fd_pr__pfet_01v8]
    set nets [dict get $p nets]
    set drain_area [expr {[lindex $nets 0] eq "drain" ? [dict get $p ad] : [dict get $p as]}]
    list [format %.0f $drain_area] [dict get $p nf] \
        [string match "*X4 drain OUT sky130_fd_pr__cap_mim_m3_1*" $text] \
        [string match "*X5 drain gate VSS sky130_fd_pr__res_high_po_5p73 l=1.6*" $text] \
        [string match "*C0 drain VSS 2.3f*" $text]
} -result {1500 1 1 1 1}

test driver_sim-4 {fingers on other nets stay apart} -body {
    set source [driver_case_edited driver_split.spice "X2 VSS gate drain" "X2 VSS gate drain2"]
    lassign [run_driver_sim $source] code text
    list $code [regexp -all {sky130_fd_pr__nfet_01v8} $text]
} -result {0 2}

test driver_sim-5 {a missing file fails} -body {
    lassign [run_driver_sim [scratch_path no_such_driver.spice]] code text
    set code
} -result 1

test driver_sim-6 {a garbled area fails} -body {
    lassign [run_driver_sim [driver_case_edited driver_garbled.spice "as=0.9" "as=zero"]] code text message
    list $code [string match "*as is no number*" $message]
} -result {1 1}

test driver_sim-7 {a finger with a multiplier fails} -body {
    lassign [run_driver_sim [driver_case_edited driver_mult.spice "w=5 l=0.17" "w=5 l=0.17 m=2"]] code text message
    list $code [string match "*multiplier*" $message]
} -result {1 1}

test driver_sim-8 {a netlist cut before .ends fails} -body {
    lassign [run_driver_sim [driver_case_edited driver_cut.spice ".ends" ""]] code text
    set code
} -result 1

# ---- wiring resistance: tests/cases/driver_wires.spice ----

proc wires_case_edited {name from to} {
    global cases_dir
    set case [file join $cases_dir driver_wires.spice]
    set channel [open $case]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} { error "$from is not in $case" }
    set copy [scratch_path $name]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $copy
}

# the reduced resistors as a sorted list of {node node ohm}, each pair in name order
proc reduced {text} {
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match RR* [lindex $words 0]]} {
            lappend result [list {*}[lsort [lrange $words 1 2]] [format %.4g [lindex $words 3]]]
        }
    }
    return [lsort $result]
}

test driver_sim-9 {a net's resistors reduce exactly to its port and terminals} -body {
    lassign [run_driver_sim [file join $cases_dir driver_wires.spice]] code text
    # VSS: 1 ohm to n0, then 2 || 2 to MN's sources and 4 to its body: a star of 1, 1 and
    # 4 ohm whose delta is 2.25, 9 and 9 ohm; OUT: 3 + 2 + 3 in series
    list $code [reduced $text]
} -result {0 {{OUT OUT_x2_2 8} {VSS VSS_n11 2.25} {VSS VSS_n11b 9} {VSS_n11 VSS_n11b 9}}}

test driver_sim-10 {the fingers' sources are one terminal, the body another, named by kind and width} -body {
    lassign [run_driver_sim [file join $cases_dir driver_wires.spice]] code text
    set n [merged $text sky130_fd_pr__nfet_01v8]
    list [dict get $n nf] [lsort [dict get $n nets]]
} -result {2 {VSS_n11 VSS_n11b drain gate}}

test driver_sim-11 {a capacitor on an inner node lands on the terminal fewest resistors away} -body {
    lassign [run_driver_sim [file join $cases_dir driver_wires.spice]] code text
    regexp -line {^C0 .*$} $text line
    set line
} -result {C0 OUT VSS_n11b 1f}

test driver_sim-12 {a garbled wiring resistor fails} -body {
    lassign [run_driver_sim [wires_case_edited wires_garbled.spice "VSS__t0 4.0" "VSS__t0 four"]] code text message
    list $code [string match "*wiring resistor*" $message]
} -result {1 1}

test driver_sim-13 {two ports joined by wiring fail} -body {
    lassign [run_driver_sim [wires_case_edited wires_short.spice "Rw7 VSS__t0 VSS__n3" "Rw7 VSS__t0 IN"]] code text message
    list $code [string match "*one net*" $message]
} -result {1 1}
