# wake post: worst gain error from 250 ns after EN to the end of the record, against the core started awake, for each macro

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root measure envelope.tcl]
source [file join $root measure edges.tcl]

set carrier 2.45e9
set delay 250e-9

set plot [raw::plot [raw::read [file join $env(SIGNOFF_DIR) wake.raw]] tran*]
set times [raw::scale $plot]
set stop [lindex $times end]
set reference_values [raw::vector $plot v(rfout_ref)]
foreach {suffix prefix} {"" "" _late late_} {
    set enable [raw::vector $plot v(en$suffix)]
    set edge [edges::crossings $times $enable [edges::half_swing $enable] rise]
    if {[llength $edge] != 1} {
        error "wake: expected one rising edge of EN$suffix, found [llength $edge]"
    }
    set t [expr {$edge + $delay}]
    if {$stop - $t < 10.0/$carrier} {
        error "wake: the record ends less than ten carrier periods after 250 ns from EN$suffix"
    }
    set reference [envelope::mean $times $reference_values $carrier $t $stop]
    set error [envelope::worst_db $times [raw::vector $plot v(rfout$suffix)] $carrier $t $stop $reference]
    puts [format "${prefix}err_db = %.4f" [expr {abs($error)}]]
    puts [format "${prefix}err_signed_db = %.4f" $error]
}
