# Sequencer through the stock OpenROAD flow: tclsh scripts/flow.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure flow.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set work [file join $root build flow]
set results [file join $work results sky130hd ovastep_seq base]
set logs [file join $work logs sky130hd ovastep_seq base]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]

# Stock flow from the synthesised netlist
# Every run starts clean because the flow's own Makefile does not see our constraints change.
file delete -force $work
file mkdir $work
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$make > [file join $work make.log] 2>@1}]} {
    fail "the flow stopped, see [file join $work make.log]"
}

# Checks at both corners and the CDL netlist
set ::env(RESULTS) $results
set ::env(SLOW_LIB) [file join $kit lib sky130_fd_sc_hd__ss_100C_1v60.lib]
set ::env(FAST_LIB) [file join $kit lib sky130_fd_sc_hd__ff_n40C_1v95.lib]
set ::env(KIT_SPICE) [file join $kit spice sky130_fd_sc_hd.spice]
set ::env(CDL) [file join $work ovastep_seq.cdl]
set checks [file join $work checks.log]
if {[catch {exec openroad -exit -no_init [file join $root scripts flow_checks.tcl] > $checks 2>@1}]} {
    fail "the checks stopped, see $checks"
}

# SPICE view with the routed wire capacitance, which the current, func and wake benches simulate
set spice [file join $root build seq ovastep_seq_routed.spice]
file mkdir [file dirname $spice]
if {[catch {exec tclsh [file join $root scripts flow_spice.tcl] $spice $::env(CDL) \
        [file join $results 6_final.spef] $::env(KIT_SPICE) 2>@1} message]} {
    fail $message
}
puts $message

if {[catch {flow::figures $checks [file join $logs 5_2_route.log]} figures]} {
    fail $figures
}
dict for {name value} $figures {
    puts "$name = $value"
}
