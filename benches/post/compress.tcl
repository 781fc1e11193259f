# compress post: 1 dB compression from equal power steps; tclsh benches/post/compress.tcl RAW STEPS STEP_SECONDS ?bound?
# With bound, a run that stays within 1 dB prints its top step as a lower bound.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root measure compress.tcl]

lassign $argv name count length mode
if {$mode ni {"" bound}} {
    error "compress post: the fourth argument may only be 'bound', got '$mode'"
}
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

set result [compress::measure $times [raw::vector $plot v(rfout)] $carrier $steps 50.0 0.5 2 [expr {$mode eq "bound"}]]
puts [format "gain_db = %.3f" [dict get $result gain_db]]
puts [format "ip1db_dbm = %.3f" [dict get $result ip1db_dbm]]
puts [format "op1db_dbm = %.3f" [dict get $result op1db_dbm]]
if {$mode eq "bound"} {
    puts [format "compressed = %d" [dict get $result compressed]]
    if {![dict get $result compressed]} {
        puts [format "compression_top_db = %.3f" [dict get $result compression_db]]
    }
}
