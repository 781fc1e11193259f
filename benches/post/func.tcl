# func post: settled gain against each code, and excursions above the higher gain around each change

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root measure func.tcl]

set carrier 2.45e9

set plot [raw::plot [raw::read [file join $env(SIGNOFF_DIR) func.raw]] tran*]
set times [raw::scale $plot]
set enable [raw::vector $plot v(en)]
set level [edges::half_swing $enable]
set on [edges::crossings $times $enable $level rise]
set off [edges::crossings $times $enable $level fall]
if {[llength $on] != 1 || [llength $off] != 1} {
    error "func: expected one rise and one fall of EN, found [llength $on] and [llength $off]"
}

set relative [func::relative $times [raw::vector $plot v(rfout)] [raw::vector $plot v(rfout_ref)] $carrier]
set result [func::judge $plot $times $level $relative $on $off [lindex $times end]]
foreach line [dict get $result lines] { puts $line }
puts [format "settled_db = %.4f" [dict get $result settled_db]]
puts [format "overshoot_db = %.4f" [dict get $result overshoot_db]]
puts [format "err_db = %.4f" [dict get $result err_db]]
