# dcompress post: differential 1 dB compression from equal power steps, as a peak voltage; tclsh benches/post/dcompress.tcl RAW STEPS STEP_SECONDS

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root measure compress.tcl]

lassign $argv name count length
set carrier 2.45e9

set plot [raw::plot [raw::read [file join $env(SIGNOFF_DIR) $name]] tran*]
set times [raw::scale $plot]
set source [raw::vector $plot v(src)]

# available power of each step from the open-circuit source, second half of the step
set steps {}
for {set k 0} {$k < $count} {incr k} {
    set start [expr {$k*$length}]
    set stop [expr {($k + 1)*$length}]
    set open [envelope::mean $times $source $carrier [expr {$start + 0.5*$length}] $stop]
    lappend steps [list $start $stop [compress::dbm [expr {$open/2.0}] 50.0]]
}

# The output is a voltage across the PA's inputs, so its power into a notional 50 ohm is only
# a scale: the compression point goes back to a peak voltage through the same 50 ohm.
set result [compress::measure $times [raw::vector $plot vdiff] $carrier $steps 50.0 0.5 2]
set op1db [dict get $result op1db_dbm]
puts [format "ip1db_dbm = %.3f" [dict get $result ip1db_dbm]]
puts [format "op1db_vpk = %.4f" [expr {sqrt(2.0*50.0*1e-3*pow(10.0, $op1db/10.0))}]]
