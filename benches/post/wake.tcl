# wake post: worst gain error from 250 ns after EN to the end of the record, against the core started awake

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root measure envelope.tcl]
source [file join $root measure edges.tcl]

set carrier 2.45e9
set delay 250e-9

set plot [raw::plot [raw::read [file join $env(SIGNOFF_DIR) wake.raw]] tran*]
set times [raw::scale $plot]
set enable [raw::vector $plot v(en)]
set edge [edges::crossings $times $enable [edges::half_swing $enable] rise]
if {[llength $edge] != 1} {
    error "wake: expected one rising edge of EN, found [llength $edge]"
}
set t [expr {$edge + $delay}]
set stop [lindex $times end]
set reference [envelope::mean $times [raw::vector $plot v(rfout_ref)] $carrier $t $stop]
set error [envelope::worst_db $times [raw::vector $plot v(rfout)] $carrier $t $stop $reference]
puts [format "err_db = %.4f" [expr {abs($error)}]]
puts [format "err_signed_db = %.4f" $error]
