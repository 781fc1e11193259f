# dfunc post: the single-ended wake with DIFF raised while awake, then the differential wake and its codes

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root measure func.tcl]

set carrier 2.45e9
set delay 250e-9

set plot [raw::plot [raw::read [file join $env(SIGNOFF_DIR) dfunc.raw]] tran*]
set times [raw::scale $plot]
set stop [lindex $times end]
set enable [raw::vector $plot v(en)]
set level [edges::half_swing $enable]
set on [edges::crossings $times $enable $level rise]
set off [edges::crossings $times $enable $level fall]
if {[llength $on] != 2 || [llength $off] != 2} {
    error "dfunc: expected two rises and two falls of EN, found [llength $on] and [llength $off]"
}
lassign $on on_single on_diff
lassign $off off_single off_diff
if {!($on_single < $off_single && $off_single < $on_diff && $on_diff < $off_diff)} {
    error "dfunc: EN's edges are out of order"
}
set first_change $off_diff
foreach t [func::changes $plot $times $level] {
    if {$t > $on_diff} {
        set first_change [expr {min($first_change, $t)}]
    }
}
set single_window [list [expr {$on_single + $delay}] $off_single]
set wake_window [list [expr {$on_diff + $delay}] $first_change]
foreach window [list $single_window $wake_window] {
    if {[lindex $window 1] - [lindex $window 0] < 10.0/$carrier} {
        error "dfunc: a window from 250 ns after EN is shorter than ten carrier periods"
    }
}

# BAL_EN rises once, at the differential wake
set bal_en [raw::vector $plot v(xdut.bal_en)]
set bal_rise [edges::crossings $times $bal_en [edges::half_swing $bal_en] rise]
if {[llength $bal_rise] != 1} {
    error "dfunc: BAL_EN rose [llength $bal_rise] times, expected once"
}
puts [format "bal_en_after_en_ns = %.2f" [expr {([lindex $bal_rise 0] - $on_diff)*1e9}]]

# single-ended wake: RFOUT against the reference in single-ended mode
set rfout [raw::vector $plot v(rfout)]
set reference [envelope::mean $times [raw::vector $plot v(rfout_ref)] $carrier {*}$single_window]
set error [envelope::worst_db $times $rfout $carrier {*}$single_window $reference]
puts [format "se_err_db = %.4f" [expr {abs($error)}]]

# what reaches OUTP - OUTN while the balun sleeps, against its level in differential mode
set vdiff [raw::vector $plot vdiff]
set vdiff_ref [raw::vector $plot vdiff_ref]
set reference [envelope::mean $times $vdiff_ref $carrier {*}$wake_window]
set leak [envelope::mean $times $vdiff $carrier {*}$single_window]
puts [format "se_isolation_db = %.2f" [expr {20.0*log10(max($leak, 1e-12)/$reference)}]]

# differential wake: OUTP - OUTN against the reference in differential mode
set error [envelope::worst_db $times $vdiff $carrier {*}$wake_window $reference]
puts [format "wake_err_db = %.4f" [expr {abs($error)}]]
puts [format "wake_err_signed_db = %.4f" $error]

# supply current of the macro in each mode, from VDDA and VDDD
set supply {}
foreach idda [raw::vector $plot i(idda)] iddd [raw::vector $plot i(iddd)] {
    lappend supply [expr {$idda + $iddd}]
}
proc average {times values start stop} {
    set sum 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        if {$t1 <= $start || $t0 >= $stop} continue
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set sum [expr {$sum + 0.5*([lindex $values $i-1] + [lindex $values $i])*($b - $a)}]
    }
    return [expr {$sum/($stop - $start)}]
}
puts [format "idd_se_ma = %.3f" [expr {1e3*[average $times $supply {*}$single_window]}]]
puts [format "idd_diff_ma = %.3f" [expr {1e3*[average $times $supply {*}$wake_window]}]]

# codes in differential mode
# The reference's balun starts at 495 ns, so the envelopes start at the differential wake.
set relative [func::relative $times $vdiff $vdiff_ref $carrier $on_diff]
set result [func::judge $plot $times $level $relative $on_diff $off_diff $stop]
foreach line [dict get $result lines] { puts $line }
puts [format "settled_db = %.4f" [dict get $result settled_db]]
puts [format "overshoot_db = %.4f" [dict get $result overshoot_db]]
puts [format "err_db = %.4f" [dict get $result err_db]]
