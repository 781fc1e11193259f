# measure/twoport.tcl and the model's parameter file

package require tcltest 2.5
namespace import ::tcltest::test
source [file join $measure_dir raw.tcl]
source [file join $measure_dir twoport.tcl]

proc close_to {a b tolerance} {
    return [expr {[twoport::magnitude [twoport::sub $a $b]] <= $tolerance * max(1.0, [twoport::magnitude $b])}]
}

proc matrix_close {a b tolerance} {
    foreach x $a y $b {
        if {![close_to $x $y $tolerance]} { return 0 }
    }
    return 1
}

# Tee of tests/cases/twoport_tee.cir: Z1 = 20, Z2 = 30, Y = 1/100 + j 2 pi 1G 1p
set tee_y [list 0.01 [expr {2 * acos(-1) * 1e9 * 1e-12}]]
set tee_expected [list \
    [twoport::add {1.0 0.0} [twoport::mul {20.0 0.0} $tee_y]] \
    [twoport::add {50.0 0.0} [twoport::mul {600.0 0.0} $tee_y]] \
    $tee_y \
    [twoport::add {1.0 0.0} [twoport::mul {30.0 0.0} $tee_y]]]

proc tee_ports {direction} {
    set plot [raw::plot [raw::read [case_raw twoport_tee]] ac*]
    set tag [string index $direction 0]
    set at {}
    foreach node [list p1$tag p2$tag tap$tag] {
        lappend at [lindex [raw::vector $plot v($node)] 0]
    }
    lassign $at v1 v2 tap
    # port 1 current from the termination, port 2 current across the wire
    lassign [twoport::port_currents $direction {1.0 0.0} $v1 $tap 50.0] i1
    set i2 [twoport::wire_current $v2 $tap 0.5]
    return [list $v1 $i1 $v2 $i2]
}

# ABCD from two excitations
test twoport-1.1 {tee from ngspice, forward then reverse, matches its ABCD} -body {
    set matrix [twoport::abcd {*}[tee_ports forward] {*}[tee_ports reverse]]
    matrix_close $matrix $tee_expected 1e-6
} -result 1

test twoport-1.2 {the order of the two excitations does not matter} -body {
    set matrix [twoport::abcd {*}[tee_ports reverse] {*}[tee_ports forward]]
    matrix_close $matrix $tee_expected 1e-6
} -result 1

test twoport-1.3 {A and D differ, so swapped ports would show} -body {
    set matrix [twoport::abcd {*}[tee_ports forward] {*}[tee_ports reverse]]
    list [close_to [lindex $matrix 0] [lindex $tee_expected 3] 1e-3] [format %.4f [lindex $matrix 0 0]]
} -result {0 1.2000}

test twoport-1.4 {reciprocal tee has AD - BC = 1} -body {
    lassign [twoport::abcd {*}[tee_ports forward] {*}[tee_ports reverse]] a b c d
    close_to [twoport::sub [twoport::mul $a $d] [twoport::mul $b $c]] {1.0 0.0} 1e-6
} -result 1

test twoport-1.5 {one excitation twice is refused} -body {
    twoport::abcd {*}[tee_ports forward] {*}[tee_ports forward]
} -returnCodes error -result {twoport: the two excitations are not independent}

test twoport-1.6 {garbled phasor is refused} -body {
    twoport::abcd {1 0} {0.01 0} {0.5 x} {0.01 0} {1 0} {0.02 0} {0.5 0} {0.01 0}
} -returnCodes error -result {twoport: '0.5 x' is not a complex number}

test twoport-1.7 {unknown direction is refused} -body {
    twoport::port_currents sideways {1 0} {0.5 0} {0.2 0} 50
} -returnCodes error -match glob -result {twoport: direction must be forward or reverse*}

test twoport-1.8 {wire current needs a positive resistance} -body {
    twoport::wire_current {1 0} {0.9 0} 0
} -returnCodes error -match glob -result {*is not positive}

# Thevenin source from a loaded and an injected run
test twoport-2.1 {source 0.6 - 0.2j behind 30 + 10j ohm into 50 ohm} -body {
    set open {0.6 -0.2}
    set impedance {30.0 10.0}
    set loaded [twoport::mul $open [twoport::div {50.0 0.0} [twoport::add {50.0 0.0} $impedance]]]
    set parallel [twoport::div [twoport::mul $impedance {50.0 0.0}] [twoport::add $impedance {50.0 0.0}]]
    set injected [twoport::mul $parallel {0.001 0.0}]
    lassign [twoport::thevenin $loaded $injected {0.001 0.0} 50.0] got_open got_impedance
    list [close_to $got_open $open 1e-9] [close_to $got_impedance $impedance 1e-9]
} -result {1 1}

# SPICE numbers
test twoport-3.1 {scale suffixes} -body {
    lmap text {30f 1.5p 2n 4u 3m 2k 1.5meg 2.45g 1e-3 10 -4.7K 5MEG 1e3f} {
        format %.6g [twoport::spice_number $text]
    }
} -result {3e-14 1.5e-12 2e-09 4e-06 0.003 2000 1.5e+06 2.45e+09 0.001 10 -4700 5e+06 1e-12}

test twoport-3.2 {garbled numbers are refused} -body {
    lmap text {abc 1.2.3 {} f3 {{1}}} {catch {twoport::spice_number $text}}
} -result {1 1 1 1 1}

# Netlist values
set netlist_text {* cut and wire case
.subckt atten IN OUT B0 B1 B2 B3 VDDA VSS
X1 IN n1 sky130_fd_pr__res_generic_po w=1 l=2
RWIRE19 n1 w_xs2_ti 0.4567
RWIRE22 w_xs2_so n2
+ 0.5813
RWIRE30 n2 w_xs1_ti 0.3
RWIRE31 n2 w_xs1_ti 0.2
.ends atten
.subckt ovastep_core RFIN RFOUT BIAS_EN B0 B1 B2 B3 VDDA VSS
* wire estimates
Cw_rfin RFIN VSS 30f
Cw_drv drv_out VSS 40f
Cw_drv2 VSS drv_out 2f
Cw_b0 B0 VSS 15f
.ends ovastep_core
}

test twoport-4.1 {cut resistor in either net order, continuation line joined} -body {
    list [twoport::cut_resistor $netlist_text atten n1 w_xs2_ti] \
        [twoport::cut_resistor $netlist_text atten w_xs2_ti n1] \
        [twoport::cut_resistor $netlist_text atten w_xs2_so n2]
} -result {0.4567 0.4567 0.5813}

test twoport-4.2 {two resistors on one cut are refused} -body {
    twoport::cut_resistor $netlist_text atten n2 w_xs1_ti
} -returnCodes error -result {twoport: 2 resistors between n2 and w_xs1_ti in atten, expected one}

test twoport-4.3 {missing cut is refused} -body {
    twoport::cut_resistor $netlist_text atten n3 w_xs4_ti
} -returnCodes error -result {twoport: 0 resistors between n3 and w_xs4_ti in atten, expected one}

test twoport-4.4 {missing subcircuit is refused} -body {
    twoport::cut_resistor $netlist_text driver n1 w_xs2_ti
} -returnCodes error -result {twoport: no .subckt driver}

test twoport-4.5 {shunt capacitance sums both net orders, other nets left out} -body {
    list [format %.3g [twoport::shunt_capacitance $netlist_text ovastep_core RFIN VSS]] \
        [format %.3g [twoport::shunt_capacitance $netlist_text ovastep_core drv_out VSS]] \
        [twoport::shunt_capacitance $netlist_text ovastep_core RFOUT VSS]
} -result {3e-14 4.2e-14 0.0}

test twoport-4.6 {garbled capacitor line is refused} -body {
    twoport::shunt_capacitance [string map {{Cw_b0 B0 VSS 15f} {Cw_b0 B0 VSS}} $netlist_text] \
        ovastep_core RFIN VSS
} -returnCodes error -match glob -result {twoport: capacitor line 'Cw_b0 B0 VSS' *}

test twoport-4.7 {unterminated subcircuit is refused} -body {
    twoport::cut_resistor ".subckt atten IN n1\nRWIRE19 n1 w_xs2_ti 0.4567\n" atten n1 w_xs2_ti
} -returnCodes error -match glob -result {twoport: * has no .ends}

test twoport-4.8 {includes are followed relative to the including file, a missing one fails} -body {
    set inner [scratch_path inner.spice]
    set outer [scratch_path outer.spice]
    set channel [open $inner w]
    puts $channel "RWIRE1 a b 2k"
    close $channel
    set channel [open $outer w]
    puts $channel ".subckt atten a b\n.include \"inner.spice\"\n.ends"
    close $channel
    set value [twoport::cut_resistor [twoport::expanded $outer] atten b a]
    set channel [open $outer w]
    puts $channel ".include gone.spice"
    close $channel
    list $value [catch {twoport::expanded $outer} message] $message
} -match glob -result {2000.0 1 {twoport: cannot read *gone.spice}}

# Settling time
proc exponential {tau start stop step from to} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        lappend times $t
        if {$t <= $start} {
            lappend values $from
        } else {
            lappend values [expr {$to + ($from - $to) * exp(-($t - $start) / $tau)}]
        }
    }
    return [list $times $values]
}

test twoport-5.1 {rising exponential settles to 2% at tau ln 50} -body {
    lassign [exponential 10e-9 5e-9 200e-9 0.1e-9 0.0 1.8] times values
    set t [twoport::settle_time $times $values 5e-9 200e-9 0.02]
    expr {abs($t - 10e-9 * log(50)) < 0.15e-9}
} -result 1

test twoport-5.2 {falling exponential, 20 ns} -body {
    lassign [exponential 20e-9 5e-9 300e-9 0.1e-9 1.8 0.0] times values
    set t [twoport::settle_time $times $values 5e-9 300e-9 0.02]
    expr {abs($t - 20e-9 * log(50)) < 0.15e-9}
} -result 1

test twoport-5.3 {a late overshoot counts} -body {
    lassign [exponential 10e-9 5e-9 200e-9 0.1e-9 0.0 1.0] times values
    lset values 1500 1.2
    format %.3g [twoport::settle_time $times $values 5e-9 200e-9 0.02]
} -result 1.45e-07

test twoport-5.4 {no step is refused} -body {
    twoport::settle_time {0 1e-9 2e-9} {1 1 1} 0 2e-9 0.02
} -returnCodes error -result {twoport: no step between 0 and 2e-9}

test twoport-5.5 {a record that ends early is refused} -body {
    twoport::settle_time {0 1e-9 2e-9} {0 1 1} 0 5e-9 0.02
} -returnCodes error -result {twoport: the record does not span 0 to 5e-9}

test twoport-5.6 {garbled sample is refused} -body {
    twoport::settle_time {0 1e-9 2e-9} {0 nan? 1} 0 2e-9 0.02
} -returnCodes error -match glob -result {twoport: * is not a number pair}

# Model output and the worst state
test twoport-8.1 {gains in state order whatever the print order} -body {
    twoport::model_gains "note\nstate 1 gain_db 3.5\nstate 0 gain_db 4.5\nstate 2 gain_db -1e-1" 3
} -result {4.5 3.5 -1e-1}

test twoport-8.2 {a missing, repeated or garbled state fails} -body {
    list [catch {twoport::model_gains "state 0 gain_db 1\nstate 2 gain_db 0" 3} one] $one \
        [catch {twoport::model_gains "state 0 gain_db 1\nstate 0 gain_db 0" 1}] \
        [catch {twoport::model_gains "state 0 gain_db nan" 1}] \
        [catch {twoport::model_gains "state 0 gain_db 1.2.3" 1}] \
        [catch {twoport::model_gains "state 0 gain 1" 1}]
} -result {1 {twoport: the model printed no gain_db for state 1} 1 1 1 1}

test twoport-8.3 {worst step error and its state, unequal errors in both orders} -body {
    # steps 1 and 2 dB against 1.3 and 1.9 dB: errors 0.3 in state 1, 0.1 in state 2
    list [twoport::worst_step_error {5.0 4.0 3.0} {5.0 3.7 3.1}] \
        [twoport::worst_step_error {5.0 3.0 4.0} {5.0 3.1 3.7}] \
        [twoport::worst_step_error {6.0 3.7 3.1} {5.0 4.0 3.0}]
} -result {{0.2999999999999998 1} {0.2999999999999998 2} {1.2999999999999998 1}}

test twoport-8.4 {gains of unequal counts are refused} -body {
    twoport::worst_step_error {1 2 3} {1 2}
} -returnCodes error -result {twoport: gains for 3 and 2 states}

test twoport-8.5 {gains by name: each mode's own lines, the other's skipped} -body {
    set text "state 0 gain_db 4.5\nstate 0 diff_gain_db 7.25\nstate 1 gain_db 3.5\nstate 1 diff_gain_db 6.0"
    list [twoport::model_gains $text 2] [twoport::model_gains $text 2 diff_gain_db]
} -result {{4.5 3.5} {7.25 6.0}}

test twoport-8.6 {a missing differential state or an infinite gain fails} -body {
    list [catch {twoport::model_gains "state 0 diff_gain_db 1\nstate 1 gain_db 0" 2 diff_gain_db} one] $one \
        [catch {twoport::model_gains "state 0 diff_gain_db -inf" 1 diff_gain_db} two] $two \
        [catch {twoport::model_gains "state 0 diff_gain_db Inf" 1 diff_gain_db}]
} -result {1 {twoport: the model printed no diff_gain_db for state 1} 1 {twoport: unparsed model line 'state 0 diff_gain_db -inf'} 1}

# Balun as a load with two ratios, tests/cases/model_balun.cir at 2.45 GHz
set balun_omega [expr {2 * acos(-1) * 2.45e9}]

proc balun_phasors {} {
    set plot [raw::plot [raw::read [case_raw model_balun]] ac*]
    return [lmap node {in outp outn} {lindex [raw::vector $plot v($node)] 0}]
}

test twoport-9.1 {admittance of 48 ohm with 40 fF behind a 50 ohm source} -body {
    lassign [balun_phasors] vin
    set y [twoport::admittance {1.0 0.0} $vin 50]
    list [close_to $y [list [expr {1.0 / 48}] [expr {$balun_omega * 40e-15}]] 1e-6] \
        [format "%.5f %.4e" {*}$y]
} -result {1 {0.02083 6.1575e-04}}

test twoport-9.2 {the ratios to OUTP and OUTN keep their own gain and phase} -body {
    lassign [balun_phasors] vin vp vn
    set expected_p [twoport::div {1.2 0.0} [list 1.0 [expr {$balun_omega * 30e-12}]]]
    set expected_n [twoport::div {-0.9 0.0} [list 1.0 [expr {$balun_omega * 45e-12}]]]
    list [close_to [twoport::div $vp $vin] $expected_p 1e-6] [close_to [twoport::div $vn $vin] $expected_n 1e-6]
} -result {1 1}

test twoport-9.3 {half the source resistance reads twice the admittance} -body {
    lassign [balun_phasors] vin
    set y [twoport::admittance {1.0 0.0} $vin 25]
    format %.4f [expr {[twoport::magnitude $y] / hypot(1.0 / 48, $balun_omega * 40e-15)}]
} -result 2.0000

test twoport-9.4 {a dead node, a garbled phasor or no source resistance is refused} -body {
    list [catch {twoport::admittance {1 0} {0 0} 50} one] $one \
        [catch {twoport::admittance {1 0} {0.5 x} 50} two] $two \
        [catch {twoport::admittance {1 0} {0.5 0} 0} three] $three \
        [catch {twoport::admittance {1 0} {0.5 0} 5O}]
} -result {1 {twoport: no voltage at the node, so no admittance} 1 {twoport: '0.5 x' is not a complex number} 1 {twoport: source resistance '0' is not positive} 1}

# Time constants
test twoport-10.1 {rising 10 ns and falling 20 ns exponentials read their time constants} -body {
    lassign [exponential 10e-9 5e-9 200e-9 0.1e-9 0.0 1.8] times values
    set rising [twoport::time_constant $times $values 5e-9 200e-9 0.4e-9]
    lassign [exponential 20e-9 5e-9 300e-9 0.1e-9 1.8 0.0] times values
    set falling [twoport::time_constant $times $values 5e-9 300e-9 0.4e-9]
    list [expr {abs($rising - 10e-9) < 0.05e-9}] [expr {abs($falling - 20e-9) < 0.05e-9}]
} -result {1 1}

test twoport-10.2 {a step faster than the resolution reads the resolution} -body {
    lassign [exponential 1e-12 5e-9 50e-9 0.1e-9 0.0 1.0] times values
    format %.4g [expr {[twoport::time_constant $times $values 5e-9 50e-9 0.4e-9] * log(50.0)}]
} -result 4e-10

test twoport-10.3 {no step or no resolution is refused} -body {
    lassign [exponential 10e-9 5e-9 50e-9 0.1e-9 0.0 1.0] times values
    list [catch {twoport::time_constant $times $values 5e-9 50e-9 0} one] $one \
        [catch {twoport::time_constant {0 1e-9 2e-9} {1 1 1} 0 2e-9 0.4e-9} two] $two
} -result {1 {twoport: resolution '0' is not positive} 1 {twoport: no step between 0 and 2e-9}}

# The model's parameter file, read by model/ovastep_model.sv in Icarus
# Every section is a matched 50 ohm tee of its step and the driver a 50 ohm source of 1 V per
# volt of EMF, so each state's gain is minus its code in dB. The balun sleeps with no load and
# awake is a 50 ohm termination with OUTP - OUTN = RFOUT, so both modes read alike.
proc tee_pad {db} {
    set k [expr {pow(10.0, $db / 20.0)}]
    set z [expr {50.0 * ($k - 1) / ($k + 1)}]
    set y [expr {($k * $k - 1) / (100.0 * $k)}]
    return [list [expr {1 + $z * $y}] 0 [expr {2 * $z + $z * $z * $y}] 0 $y 0 [expr {1 + $z * $y}] 0]
}

proc pad_params {{coupled 0}} {
    set lines {"# matched tee pads" "frequency 2.45e9" "source on 1 0 50 0" "source off 0.01 0 50 0"
               "wire 0 0" "bias 10 5"}
    foreach step {8 2 1 4} {
        lappend lines "section $step ref 1 0 0 0 0 0 1 0" "section $step att [tee_pad $step]"
        lappend lines "switch $step 5"
        foreach set {ref att} {
            foreach other {8 2 1 4} {
                if {$other == $step} continue
                set change {0 0 0 0 0 0 0 0}
                # the 1 dB section, clear, acts as set whenever the 8 dB one is
                if {$coupled && $step == 1 && $set eq "ref" && $other == 8} {
                    set change [lmap a [tee_pad 1] b {1 0 0 0 0 0 1 0} {expr {$a - $b}}]
                }
                lappend lines "coupling $step $set $other $change"
            }
        }
    }
    lappend lines "balun off 0 0" "balun on 0.02 0 0.6 0 -0.4 0" "balun_start 20 5"
    return $lines
}

# Parameter lines with the records that start with each key replaced
proc replaced {lines args} {
    foreach {key record} $args {
        set lines [lmap line $lines {expr {[string match "$key *" $line] ? $record : $line}}]
    }
    return $lines
}

proc run_model {lines} {
    global project_dir
    set params [scratch_path model_params.txt]
    set channel [open $params w]
    puts $channel [join $lines \n]
    close $channel
    set vvp [scratch_path model.vvp]
    if {![file exists $vvp]} {
        exec iverilog -g2012 -o $vvp [file join $project_dir model ovastep_model.sv] \
            [file join $project_dir benches model_states.sv]
    }
    set code [catch {exec vvp -n $vvp +model_params=$params 2>@1} output]
    set gains {}
    set diff_gains {}
    foreach line [split $output \n] {
        if {[regexp {^state (\d+) gain_db (\S+)$} $line -> state value]} {
            lappend gains $value
        }
        if {[regexp {^state (\d+) diff_gain_db (\S+)$} $line -> state value]} {
            lappend diff_gains $value
        }
    }
    return [list $code $gains $output $diff_gains]
}

proc worst_against {gains expected} {
    set worst 0.0
    foreach gain $gains value $expected {
        set worst [expr {max($worst, abs($gain - $value))}]
    }
    return $worst
}

test twoport-6.1 {matched pads: state s reads -s dB in all 16 states} -body {
    lassign [run_model [pad_params]] code gains
    set expected {}
    for {set state 0} {$state < 16} {incr state} { lappend expected [expr {-$state}] }
    list $code [llength $gains] [expr {[worst_against $gains $expected] < 1e-4}]
} -result {0 16 1}

test twoport-6.2 {coupling of the 1 dB section to the 8 dB one adds 1 dB in exactly the states with bit 3 and not bit 0} -body {
    lassign [run_model [pad_params 1]] code gains
    set expected {}
    for {set state 0} {$state < 16} {incr state} {
        lappend expected [expr {-$state - (($state & 8) && !($state & 1) ? 1 : 0)}]
    }
    list $code [expr {[worst_against $gains $expected] < 1e-4}]
} -result {0 1}

test twoport-6.3 {a missing record fails} -body {
    set lines [lsearch -all -inline -not [pad_params] {coupling 4 att 2 *}]
    lassign [run_model $lines] code gains output
    list $code [llength $gains] [string match {*lacks record*} $output]
} -result {1 0 1}

test twoport-6.4 {a short section record fails} -body {
    set lines [lmap line [pad_params] {
        expr {[string match {section 2 att *} $line] ? [join [lrange $line 0 end-1]] : $line}
    }]
    lassign [run_model $lines] code gains output
    list $code [llength $gains] [string match {*bad record: section 2 att*} $output]
} -result {1 0 1}

test twoport-6.5 {a garbled number fails} -body {
    set lines [lmap line [pad_params] {
        expr {[string match {source on *} $line] ? "source on 1 0 5O 0" : $line}
    }]
    lassign [run_model $lines] code gains output
    list $code [llength $gains] [string match {*bad record: source on*} $output]
} -result {1 0 1}

test twoport-6.6 {an unknown or repeated record fails} -body {
    lassign [run_model [linsert [pad_params] 3 "gain 12"]] code1 gains1 output1
    lassign [run_model [linsert [pad_params] 3 "wire 0 0"]] code2 gains2 output2
    list $code1 [string match {*unknown record: gain 12*} $output1] \
        $code2 [string match {*record repeated: wire*} $output2]
} -result {1 1 1 1}

test twoport-6.10 {matched pads, balun with OUTP - OUTN = RFOUT: state s reads -s dB in both modes} -body {
    lassign [run_model [pad_params]] code gains output diff_gains
    set expected {}
    for {set state 0} {$state < 16} {incr state} { lappend expected [expr {-$state}] }
    list $code [llength $diff_gains] [expr {[worst_against $gains $expected] < 1e-4}] \
        [expr {[worst_against $diff_gains $expected] < 1e-4}]
} -result {0 16 1 1}

test twoport-6.11 {a sleeping 50 ohm balun loads RFOUT, a 100 ohm termination replaces the load} -body {
    # state 0: 25 ohm reads 2/3 of the incident wave single-ended, 100 ohm 4/3 across OUTP - OUTN
    lassign [run_model [replaced [pad_params] "balun off" "balun off 0.02 0" \
                            "balun on" "balun on 0.01 0 0 0.6 0 -0.4"]] code gains output diff_gains
    lassign [run_model [replaced [pad_params] "balun on" "balun on 0.01 0 0.6 0 0.4 0"]] \
        code_swapped gains_swapped output_swapped diff_swapped
    list $code [format %.4f [lindex $gains 0]] [format %.4f [lindex $diff_gains 0]] \
        $code_swapped [format %.4f [lindex $diff_swapped 0]]
} -result {0 -3.5218 2.4988 0 -11.4806}

test twoport-6.12 {a missing, short or unknown balun record fails} -body {
    lassign [run_model [lsearch -all -inline -not [pad_params] {balun_start *}]] code1 gains1 output1
    lassign [run_model [replaced [pad_params] "balun on" "balun on 0.02 0 0.6 0 -0.4"]] code2 gains2 output2
    lassign [run_model [replaced [pad_params] "balun off" "balun half 0 0"]] code3 gains3 output3
    lassign [run_model [replaced [pad_params] "balun_start" "balun_start 0 5"]] code4 gains4 output4
    list $code1 [string match {*lacks record*} $output1] \
        $code2 [string match {*bad record: balun on*} $output2] \
        $code3 [string match {*bad record: balun half*} $output3] \
        $code4 [string match {*bad record: balun_start*} $output4]
} -result {1 1 1 1 1 1 1 1}

test twoport-6.13 {the 8 dB section's coupling records count too: a missing or repeated one fails} -body {
    lassign [run_model [lsearch -all -inline -not [pad_params] {coupling 8 att 4 *}]] code1 gains1 output1
    set lines [pad_params]
    lassign [run_model [linsert $lines 3 [lsearch -inline $lines {coupling 8 att 4 *}]]] code2 gains2 output2
    list $code1 [llength $gains1] [string match {*lacks record*} $output1] \
        $code2 [string match {*record repeated: coupling 8 att 4*} $output2]
} -result {1 0 1 1 1}

test twoport-6.14 {in time: balun start-up 20 ns and fall 5 ns, then an unknown BAL_EN} -body {
    global project_dir cases_dir
    set params [scratch_path model_params.txt]
    set channel [open $params w]
    puts $channel [join [replaced [pad_params] "balun off" "balun off 0.02 0"] \n]
    close $channel
    set vvp [scratch_path mode.vvp]
    exec iverilog -g2012 -o $vvp [file join $project_dir model ovastep_model.sv] \
        [file join $cases_dir model_mode_tb.sv]
    set values [dict create]
    foreach line [split [exec vvp -n $vvp +model_params=$params 2>@1] \n] {
        if {[regexp {^(\w+) (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    # state 0, source 1 V behind 50 ohm: RFOUT = 1 / (1 + 50 YL), YL from 0.04 S asleep to 0.02 S
    proc expected {share} {
        set rfout [expr {1.0 / (1.0 + 50.0 * ((1.0 - $share) * 0.04 + $share * 0.02))}]
        return [list [expr {20 * log10(2 * $rfout)}] [expr {20 * log10(2 * $rfout * $share)}]]
    }
    # the start read holds the step at 20 ns, the fall read the one at 4 ns
    lassign [expected [expr {1 - exp(-1)}]] start_gain start_diff
    lassign [expected [expr {exp(-0.8)}]] fall_gain fall_diff
    list [format %.4f [dict get $values single_gain]] [dict get $values single_diff] \
        [expr {abs([dict get $values start_gain] - $start_gain) < 1e-4}] \
        [expr {abs([dict get $values start_diff] - $start_diff) < 1e-4}] \
        [format %.4f [dict get $values awake_gain]] [format %.4f [dict get $values awake_diff]] \
        [expr {abs([dict get $values fall_diff] - $fall_diff) < 1e-4}] \
        [dict get $values unknown_gain] [dict get $values unknown_diff]
} -result {-3.5218 -inf 1 1 0.0000 0.0000 1 nan nan}

test twoport-6.7 {a missing file fails} -body {
    set vvp [scratch_path model.vvp]
    list [catch {exec vvp -n $vvp +model_params=[scratch_path none.txt] 2>@1} output] \
        [string match {*cannot open*} $output]
} -result {1 1}

test twoport-6.8 {without a file the compiled-in tt defaults give 4.73 dB in state 0 and about 15 dB of range} -body {
    set vvp [scratch_path model.vvp]
    set output [exec vvp -n $vvp 2>@1]
    regexp {state 0 gain_db (\S+)} $output -> first
    regexp {state 15 gain_db (\S+)} $output -> last
    list [format %.2f $first] [expr {abs($first - $last - 15) < 0.3}]
} -result {4.73 1}

test twoport-6.9 {in time: pads with bias taus 10 and 5 ns and switch tau 5 ns} -body {
    global project_dir cases_dir
    set params [scratch_path model_params.txt]
    set channel [open $params w]
    puts $channel [join [pad_params] \n]
    close $channel
    set vvp [scratch_path wake.vvp]
    exec iverilog -g2012 -o $vvp [file join $project_dir model ovastep_model.sv] \
        [file join $cases_dir model_wake_tb.sv]
    set values [dict create]
    foreach line [split [exec vvp -n $vvp +model_params=$params 2>@1] \n] {
        if {[regexp {^(\w+) (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    # asleep Voc 0.01, so -40 dB; 10 ns into the start-up Voc = 0.01 + 0.99 (1 - 1/e)
    set expected_bias [expr {20 * log10(0.01 + 0.99 * (1 - exp(-1)))}]
    # 5.5 ns into the fall the last step, at 4 ns, holds Voc = 0.01 + 0.99 exp(-4/5) with 8 dB
    set expected_fall [expr {20 * log10(0.01 + 0.99 * exp(-0.8)) - 8}]
    list [format %.3f [dict get $values asleep]] \
        [expr {abs([dict get $values bias_10ns] - $expected_bias) < 1e-4}] \
        [format %.3f [dict get $values awake]] \
        [format %.3f [dict get $values switch_0ns]] \
        [expr {[dict get $values switch_10ns] < -0.5 && [dict get $values switch_10ns] > -7.5}] \
        [format %.3f [dict get $values switched]] \
        [expr {abs([dict get $values fall_5ns] - $expected_fall) < 1e-4}] \
        [dict get $values unknown]
} -result {-40.000 1 0.000 0.000 1 -8.000 1 nan}

# Sequencing of ovastep_model against rtl/ovastep_seq.sv
proc sequencing {hold} {
    global project_dir cases_dir
    set vvp [scratch_path seq_$hold.vvp]
    exec iverilog -g2012 -P model_seq_tb.N_HOLD=$hold -o $vvp \
        {*}[glob [file join $project_dir rtl *.sv]] [file join $project_dir model ovastep_model.sv] \
        [file join $cases_dir model_seq_tb.sv]
    set output [exec vvp -n $vvp 2>@1]
    if {![regexp {checks (\d+) mismatches (\d+)} $output -> checks mismatches]} {
        error "no summary in $output"
    }
    return [list $checks $mismatches]
}

test twoport-7.1 {model follows the RTL through random EN, D and reset, N_HOLD 4 and 1} -body {
    list [sequencing 4] [sequencing 1]
} -result {{6002 0} {6002 0}}
