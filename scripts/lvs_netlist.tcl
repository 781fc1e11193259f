# The attenuator's schematic as LVS sees it: tclsh scripts/lvs_netlist.tcl OUT IN
# Magic's sky130A tech has no device for the p-well and deep n-well junction diodes, so the
# kit's pw2dn and ps2dn instances are left out here. The extracted netlist that is simulated
# gets them back with their drawn areas (scripts/extracted.tcl). The wire and pad capacitance
# estimates (CW* and CR*) go too: the extraction replaces them.

lassign $argv target source
set handle [open $source]
set lines [split [read $handle] \n]
close $handle

set kept {}
set dropped 0
set wires 0
foreach line $lines {
    if {[regexp {^\s*[xX]\S*\s.*sky130_fd_pr__model__parasitic__diode_(pw2dn|ps2dn)\s} $line]} {
        incr dropped
        continue
    }
    if {[regexp {^\s*[cC][wWrR]\S*\s} $line]} {
        incr wires
        continue
    }
    lappend kept $line
}
if {$dropped == 0 || $wires == 0} {
    puts stderr "lvs_netlist.tcl: no well diodes or no wire estimates in $source"
    exit 1
}

set handle [open $target w]
puts $handle "* [file tail $target]: $source without its $dropped well diodes and $wires capacitance estimates"
puts -nonewline $handle [join $kept \n]
close $handle
