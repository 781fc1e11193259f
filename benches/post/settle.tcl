# settle post: worst envelope error from 60 ns after each edge of B3 to the next edge or the record's end

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root measure envelope.tcl]
source [file join $root measure edges.tcl]

set carrier 2.45e9
set delay 60e-9

set plot [raw::plot [raw::read [file join $env(SIGNOFF_DIR) settle.raw]] tran*]
set times [raw::scale $plot]
set bit [raw::vector $plot v(b3)]
set output [raw::vector $plot v(rfout)]
set level [edges::half_swing $bit]

set edges {}
foreach direction {rise fall} reference {v(rfout_hi) v(rfout_lo)} {
    set edge [edges::crossings $times $bit $level $direction]
    if {[llength $edge] != 1} {
        error "settle: expected one $direction edge of B3, found [llength $edge]"
    }
    lappend edges [list $direction $edge $reference]
}
set edges [lsort -real -index 1 $edges]

set worst 0.0
foreach item $edges next [lrange $edges 1 end] {
    lassign $item direction edge reference
    set t [expr {$edge + $delay}]
    set stop [expr {$next eq "" ? [lindex $times end] : [lindex $next 1]}]
    set amplitude [envelope::mean $times [raw::vector $plot $reference] $carrier $t $stop]
    set error [envelope::worst_db $times $output $carrier $t $stop $amplitude]
    puts [format "err_%s_db = %.4f" $direction $error]
    set worst [expr {max($worst, abs($error))}]
}
puts [format "err_db = %.4f" $worst]
