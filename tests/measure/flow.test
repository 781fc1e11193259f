# Routed sequencer: figures of the flow's checks (measure/flow.tcl) and the SPICE view (scripts/flow_spice.tcl)

package require tcltest 2.5
namespace import ::tcltest::test
source [file join $measure_dir flow.tcl]

set flow_spice [file join $project_dir scripts flow_spice.tcl]
set case_cdl [file join $cases_dir flow_seq.cdl]
set case_spef [file join $cases_dir flow_seq.spef]
set case_checks [file join $cases_dir flow_checks.log]
set case_route [file join $cases_dir flow_route.log]
set kit_spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

proc case_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Copy of a case file with one string replaced
proc flow_edited {path name from to} {
    set text [case_text $path]
    if {[string first $from $text] < 0} { error "$from is not in $path" }
    set copy [scratch_path $name]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $copy
}

# {exit_code view stderr} of one run
proc run_flow_spice {cdl spef {kit ""}} {
    global flow_spice kit_spice
    if {$kit eq ""} { set kit $kit_spice }
    set out [scratch_path flow_seq.spice]
    file delete $out
    set err [scratch_path flow_spice.err]
    set code [catch {exec tclsh $flow_spice $out $cdl $spef $kit 2>$err}]
    set text [expr {[file exists $out] ? [case_text $out] : ""}]
    return [list $code $text [case_text $err]]
}

proc wire_caps {view} {
    set caps [dict create]
    foreach {- net value} [regexp -all -inline -line {^Cwire\d+ (\S+) VSS (\S+)f$} $view] {
        dict set caps $net $value
    }
    return $caps
}

# Checks report
test flow-1.1 {worst slack of each check and corner, groups in both orders} -body {
    flow::slacks [case_text $case_checks]
} -result {setup {slow 15.3000 fast 14.9000} hold {slow 0.1200 fast 0.0900}}

test flow-1.2 {figures: worst over corners, setup at fast and hold at fast against slow's larger} -body {
    set figures [flow::figures $case_checks $case_route]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] \
        [dict get $figures setup_slow_ns] [dict get $figures hold_slow_ns]
} -result {14.9 0.09 15.3000 0.1200}

test flow-1.3 {the worst corner is found when slow is the worse one} -body {
    set log [flow_edited $case_checks checks_slow.log "clk                                    15.9000" \
        "clk                                    12.5000"]
    set log [flow_edited $log checks_slow2.log "asynchronous                           14.9000" \
        "asynchronous                           19.0000"]
    dict get [flow::figures $log $case_route] setup_slack_ns
} -result 12.5

test flow-1.4 {violations add the router's last count and the antenna pins} -body {
    set figures [flow::figures $case_checks $case_route]
    list [dict get $figures violations] [dict get $figures drc_violations] [dict get $figures antenna_violations]
} -result {5 3 2}

test flow-1.5 {negative slack keeps its sign} -body {
    set log [flow_edited $case_checks checks_negative.log "0.0900" "-0.0450"]
    dict get [flow::figures $log $case_route] hold_slack_ns
} -result -0.045

test flow-1.6 {a corner without its section fails} -body {
    set text [string map {"== hold fast" "== hold slow"} [case_text $case_checks]]
    flow::slacks $text
} -returnCodes error -match glob -result {*appears twice*}

test flow-1.7 {an unparsed line under a section fails} -body {
    flow::slacks [string map {"clk                                     0.2000" "No paths found."} [case_text $case_checks]]
} -returnCodes error -match glob -result {unparsed line*}

test flow-1.8 {an empty section fails} -body {
    set text [case_text $case_checks]
    regsub {(== setup fast\n)[^=]*} $text {\1} text
    flow::slacks $text
} -returnCodes error -match glob -result {no slack under*setup fast*}

test flow-1.9 {a report cut before its end fails} -body {
    set text [case_text $case_checks]
    flow::slacks [string range $text 0 [string first "== end" $text]-1]
} -returnCodes error -match glob -result {*no '== end'*}

test flow-1.10 {an error in the checks fails} -body {
    flow::slacks "[case_text $case_checks]\n\[ERROR STA-0562\] unknown flag"
} -returnCodes error -match glob -result {*error*}

test flow-1.11 {a missing antenna count fails} -body {
    flow::antennas [string map {"Found 2 pin violations." ""} [case_text $case_checks]]
} -returnCodes error -match glob -result {*pin counts, not one}

test flow-1.12 {a router log without a count fails} -body {
    flow::route_violations "\[INFO DRT-0198\] Complete detail routing."
} -returnCodes error -match glob -result {*no count*}

test flow-1.13 {a missing report fails} -body {
    flow::figures [scratch_path no_checks.log] $case_route
} -returnCodes error -match glob -result {cannot read*}

# SPICE view
test flow-2.1 {the view keeps the benches' ports and leaves out the tap cells} -body {
    lassign [run_flow_spice $case_cdl $case_spef] code view
    list $code [regexp -line -inline {^\.subckt .*$} $view] [regexp -all -line {^X} $view] \
        [regexp {2 sky130_fd_sc_hd__tapvpwrvgnd_1} $view]
} -result {0 {{.subckt ovastep_seq CLK RST_N EN D0 D1 D2 D3 DIFF BIAS_EN BAL_EN B0 B1 B2 B3 VDDD VSS}} 5 1}

test flow-2.2 {instances in the kit's pin order on the benches' nets} -body {
    lassign [run_flow_spice $case_cdl $case_spef] code view
    list [regexp -line -inline {^Xcore_gate .*$} $view] [regexp -line -inline {^X_11_ .*$} $view]
} -result {{{Xcore_gate CLK core_gate_enable VSS VSS VDDD VDDD core_gclk sky130_fd_sc_hd__dlclkp_1}} {{X_11_ core_gclk D0 RST_N VSS VSS VDDD VDDD b_core_0_ sky130_fd_sc_hd__dfrtp_1}}}

test flow-2.3 {each net's wire capacitance in fF from a SPEF in pF} -body {
    lassign [run_flow_spice $case_cdl $case_spef] code view
    wire_caps $view
} -result {BIAS_EN 0.5 B0 2 CLK 1 D0 1.2 D1 0.8 EN 0.9 RST_N 3 b_core_0_ 1.5 core_gate_enable 2.5 core_gclk 4}

test flow-2.4 {a SPEF in fF gives a thousandth} -body {
    lassign [run_flow_spice $case_cdl [flow_edited $case_spef unit.spef "*C_UNIT 1 PF" "*C_UNIT 1 FF"]] code view
    list $code [dict get [wire_caps $view] core_gclk] [dict get [wire_caps $view] CLK]
} -result {0 0.004 0.001}

test flow-2.5 {a buffer between CLK and the clock gate fails} -body {
    set cdl [flow_edited $case_cdl buffered.cdl "Xcore.gate CLK " "Xcore.gate clknet_0 "]
    set cdl [flow_edited $cdl buffered2.cdl "XTAP_TAPCELL_ROW_0_1" \
        "Xclkbuf_0 CLK VSS VSS VDD VDD clknet_0 sky130_fd_sc_hd__clkbuf_8\nXTAP_TAPCELL_ROW_0_1"]
    set spef [flow_edited $case_spef buffered.spef "*D_NET *10" "*D_NET clknet_0 0.001\n*END\n\n*D_NET *10"]
    lassign [run_flow_spice $cdl $spef] code view stderr
    list $code $view [string match "*CLK reaches clkbuf_0/A of sky130_fd_sc_hd__clkbuf_8*" $stderr]
} -result {1 {} 1}

test flow-2.6 {CLK on a second pin fails} -body {
    set cdl [flow_edited $case_cdl fanout.cdl "X_10_ EN D\[1\]" "X_10_ EN CLK"]
    lassign [run_flow_spice $cdl $case_spef] code view stderr
    list $code [string match "*CLK reaches 2 pins*" $stderr]
} -result {1 1}

test flow-2.7 {CLK on the gate's enable fails} -body {
    set cdl [flow_edited $case_cdl swapped.cdl "Xcore.gate CLK core.gate_enable" "Xcore.gate core.gate_enable CLK"]
    lassign [run_flow_spice $cdl $case_spef] code view stderr
    list $code [string match "*CLK reaches core.gate/GATE*" $stderr]
} -result {1 1}

test flow-2.8 {a routed net missing from the SPEF fails} -body {
    lassign [run_flow_spice $case_cdl [flow_edited $case_spef lost.spef "*D_NET *9 0.0025" ""]] code view stderr
    list $code [string match "*core.gate_enable connects 2 pins but has no *D_NET*" $stderr]
} -result {1 1}

test flow-2.9 {a garbled capacitance fails} -body {
    lassign [run_flow_spice $case_cdl [flow_edited $case_spef garbled.spef "*D_NET *9 0.0025" "*D_NET *9 0.00x5"]] code
    set code
} -result 1

test flow-2.10 {a cell the kit does not hold fails} -body {
    set cdl [flow_edited $case_cdl unknown.cdl "sky130_fd_sc_hd__or2_0" "sky130_fd_sc_hd__or2_7"]
    lassign [run_flow_spice $cdl $case_spef] code view stderr
    list $code [string match "*does not hold*" $stderr]
} -result {1 1}

test flow-2.11 {a cell tied to the wrong supply fails} -body {
    set cdl [flow_edited $case_cdl supply.cdl "b_core\[0\] VSS VSS VDD VDD B\[0\]" "b_core\[0\] VSS VSS VDD VSS B\[0\]"]
    lassign [run_flow_spice $cdl $case_spef] code view stderr
    list $code [string match "*b0_buffer/VPWR is on VSS, not VDD*" $stderr]
} -result {1 1}

test flow-2.12 {a missing pin fails} -body {
    set cdl [flow_edited $case_cdl short.cdl "b_core\[0\] VSS VSS VDD VDD B\[0\]" "b_core\[0\] VSS VSS VDD B\[0\]"]
    lassign [run_flow_spice $cdl $case_spef] code view stderr
    list $code [string match "*5 nets for the 6 pins*" $stderr]
} -result {1 1}

test flow-2.13 {missing inputs fail} -body {
    list [lindex [run_flow_spice [scratch_path none.cdl] $case_spef] 0] \
        [lindex [run_flow_spice $case_cdl [scratch_path none.spef]] 0] \
        [lindex [run_flow_spice $case_cdl $case_spef [scratch_path none.spice]] 0]
} -result {1 1 1}

test flow-2.14 {a netlist with other ports fails} -body {
    set cdl [flow_edited $case_cdl ports.cdl "EN RST_N VSS VDD" "EN RST VSS VDD"]
    lindex [run_flow_spice $cdl $case_spef] 0
} -result 1

tcltest::cleanupTests
