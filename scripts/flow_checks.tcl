# Routed sequencer at both corners: openroad -exit -no_init scripts/flow_checks.tcl

foreach name {RESULTS SLOW_LIB FAST_LIB KIT_SPICE CDL} {
    if {![info exists ::env($name)]} {
        puts stderr "flow_checks: $name is not set"
        exit 1
    }
}
set results $::env(RESULTS)

read_db [file join $results 6_final.odb]

# Timing at each corner on the routed wires
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc [file join $results 6_final.sdc]
foreach corner {slow fast} {
    read_spef -corner $corner [file join $results 6_final.spef]
}
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        puts "== $check $corner"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
    }
}
puts "== end"

# Antenna rule on the final layout
check_antennas

# Netlist in the kit's SPICE pin order
write_cdl -masters $::env(KIT_SPICE) $::env(CDL)
