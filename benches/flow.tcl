# Routed sequencer: DRC and antenna violations, worst setup and hold slack at both corners

source [file join [file dirname [info script]] .. measure flow.tcl]

set work [file join build flow]
set logs [file join $work logs sky130hd ovastep_seq base]
if {[catch {flow::figures [file join $work checks.log] [file join $logs 5_2_route.log]} figures]} {
    puts stderr "flow: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
