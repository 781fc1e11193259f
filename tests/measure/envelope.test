# Carrier envelope and settling error

package require tcltest 2.5
namespace import ::tcltest::test
source [file join $measure_dir envelope.tcl]

set tone [raw::plot [raw::read [case_raw tone]] tran*]
set tone_times [raw::scale $tone]
set step [raw::plot [raw::read [case_raw envelope_step]] tran*]
set step_times [raw::scale $step]

# 0.1 + 0.1 (1 - exp(-(t - 10 ns)/5 ns)) rising, its mirror falling
set up_at_30 [expr {0.2 - 0.1 * exp(-4.0)}]
set down_at_30 [expr {0.1 + 0.1 * exp(-4.0)}]

# Known tones
test envelope-1.1 {0.5 V tone on a 0.1 V offset, uneven grid} -body {
    set amplitude [envelope::at $tone_times [raw::vector $tone v(a)] 1e9 10.3e-9]
    near $amplitude 0.5 0.0005
} -result 1

test envelope-1.2 {0.2 V cosine} -body {
    near [envelope::at $tone_times [raw::vector $tone v(b)] 1e9 6.0e-9] 0.2 0.0002
} -result 1

test envelope-1.3 {inverted 0.3 V tone reads as a positive amplitude} -body {
    near [envelope::at $tone_times [raw::vector $tone v(neg)] 1e9 14.1e-9] 0.3 0.0003
} -result 1

test envelope-1.4 {one value a period, each near 0.5 V} -body {
    set series [envelope::series $tone_times [raw::vector $tone v(a)] 1e9]
    set worst 0.0
    foreach pair $series {
        set worst [expr {max($worst, abs([lindex $pair 1] - 0.5))}]
    }
    list [llength $series] [format %.4g [lindex $series 0 0]] [format %.4g [lindex $series end 0]] [expr {$worst < 0.0005}]
} -result {20 5e-10 1.95e-08 1}

test envelope-1.5 {mean over the whole periods of a span} -body {
    near [envelope::mean $tone_times [raw::vector $tone v(neg)] 1e9 2.2e-9 19.7e-9] 0.3 0.0003
} -result 1

test envelope-1.6 {DC level gives no carrier} -body {
    expr {[envelope::at $tone_times [raw::vector $tone v(dc)] 1e9 10.3e-9] < 1e-9}
} -result 1

# Settling error, both directions
test envelope-2.1 {rising envelope 20 ns after its step, below final} -body {
    set error_db [envelope::settle_db $step_times [raw::vector $step v(up)] 1e9 30e-9 0.2]
    near $error_db [expr {20 * log10($up_at_30 / 0.2)}] 0.002
} -result 1

test envelope-2.2 {falling envelope 20 ns after its step, above final} -body {
    set error_db [envelope::settle_db $step_times [raw::vector $step v(down)] 1e9 30e-9 0.1]
    near $error_db [expr {20 * log10($down_at_30 / 0.1)}] 0.002
} -result 1

test envelope-2.3 {rising envelope before its step is 6 dB under the reference} -body {
    near [envelope::settle_db $step_times [raw::vector $step v(up)] 1e9 5e-9 0.2] -6.0206 0.01
} -result 1

test envelope-2.4 {falling envelope before its step is 6 dB over the reference} -body {
    near [envelope::settle_db $step_times [raw::vector $step v(down)] 1e9 5e-9 0.1] 6.0206 0.01
} -result 1

# Refused inputs
test envelope-3.1 {flat-zero envelope} -body {
    envelope::settle_db $step_times [raw::vector $step v(zero)] 1e9 30e-9 0.1
} -returnCodes error -match glob -result {envelope: flat envelope, the signal never swings more than * V, so it holds no carrier at 1e9 Hz}

test envelope-3.2 {zero reference} -body {
    envelope::settle_db $step_times [raw::vector $step v(up)] 1e9 30e-9 0
} -returnCodes error -match glob -result {envelope: the reference amplitude must be a positive number*}

test envelope-3.3 {window past the end of the record} -body {
    envelope::at $step_times [raw::vector $step v(up)] 1e9 39.8e-9
} -returnCodes error -match glob -result {envelope: window * is outside the record*}

test envelope-3.6 {a window that overruns the record's end by rounding only} -body {
    set last [lindex $tone_times end]
    near [envelope::mean $tone_times [raw::vector $tone v(a)] 1e9 [expr {$last - 4e-9}] [expr {$last * (1 + 1e-15)}]] 0.5 0.0005
} -result 1

test envelope-3.4 {mismatched record} -body {
    envelope::at [lrange $step_times 0 end-1] [raw::vector $step v(up)] 1e9 20e-9
} -returnCodes error -match glob -result {envelope: * time points but * values}

test envelope-3.5 {level steps with no carrier where it is read} -body {
    envelope::settle_db $tone_times [raw::vector $tone v(mark)] 1e9 5.2e-9 0.5
} -returnCodes error -match glob -result {envelope: no carrier at 5.2e-9 s*}

# Worst error over a window, from the instant to the next event
set drift [raw::plot [raw::read [case_raw envelope_drift]] tran*]
set drift_times [raw::scale $drift]

test envelope-5.1 {in band at 20 ns, leaves the band at 25 ns: the window reads the drop} -body {
    set error_db [envelope::worst_db $drift_times [raw::vector $drift v(drift)] 1e9 20e-9 40e-9 0.2]
    near $error_db [expr {20 * log10(0.15 / 0.2)}] 0.01
} -result 1

test envelope-5.2 {the same state read at 20 ns alone passes} -body {
    near [envelope::settle_db $drift_times [raw::vector $drift v(drift)] 1e9 20e-9 0.2] 0.0 0.01
} -result 1

test envelope-5.3 {window that ends before the drop reads nothing} -body {
    near [envelope::worst_db $drift_times [raw::vector $drift v(drift)] 1e9 10e-9 24.5e-9 0.2] 0.0 0.01
} -result 1

test envelope-5.4 {+1 dB then -2 dB: the worst is -2 dB} -body {
    near [envelope::worst_db $drift_times [raw::vector $drift v(bump_dip)] 1e9 20e-9 40e-9 0.2] -2.0 0.01
} -result 1

test envelope-5.5 {-2 dB then +1 dB: the worst is still -2 dB} -body {
    near [envelope::worst_db $drift_times [raw::vector $drift v(dip_bump)] 1e9 20e-9 40e-9 0.2] -2.0 0.01
} -result 1

test envelope-5.6 {the +1 dB excursion alone keeps its sign} -body {
    near [envelope::worst_db $drift_times [raw::vector $drift v(bump_dip)] 1e9 20e-9 28e-9 0.2] 1.0 0.01
} -result 1

test envelope-5.7 {a window shorter than one period} -body {
    envelope::worst_db $drift_times [raw::vector $drift v(drift)] 1e9 20e-9 20.2e-9 0.2
} -returnCodes error -match glob -result {envelope: * holds no whole carrier period}

test envelope-5.8 {a window past the end of the record} -body {
    envelope::worst_db $drift_times [raw::vector $drift v(drift)] 1e9 30e-9 45e-9 0.2
} -returnCodes error -match glob -result {envelope: window * is outside the record*}

test envelope-5.9 {flat-zero envelope} -body {
    envelope::worst_db $step_times [raw::vector $step v(zero)] 1e9 20e-9 30e-9 0.1
} -returnCodes error -match glob -result {envelope: flat envelope*}

test envelope-5.10 {zero reference} -body {
    envelope::worst_db $drift_times [raw::vector $drift v(drift)] 1e9 20e-9 30e-9 0
} -returnCodes error -match glob -result {envelope: the reference amplitude must be a positive number*}

# Command line
test envelope-4.1 {command line against a given reference} -body {
    lassign [run_script envelope.tcl [case_raw envelope_step] -vector v(down) -freq 1e9 -at 30e-9 -ref 0.1] code out
    set figures [parse_figures $out]
    list $code [near [dict get $figures err_db] [expr {20 * log10($down_at_30 / 0.1)}] 0.002] \
        [near [dict get $figures amplitude] $down_at_30 0.0002]
} -result {0 1 1}

test envelope-4.2 {command line against a reference vector of the same run} -body {
    lassign [run_script envelope.tcl [case_raw envelope_step] -vector v(up) -freq 1e9 -at 30e-9 -refvector v(ref) -refat 20e-9] code out
    set figures [parse_figures $out]
    list $code [near [dict get $figures reference] 0.1 0.0001] \
        [near [dict get $figures err_db] [expr {20 * log10($up_at_30 / 0.1)}] 0.002]
} -result {0 1 1}

test envelope-4.3 {command line fails on a flat-zero envelope} -body {
    lassign [run_script envelope.tcl [case_raw envelope_step] -vector v(zero) -freq 1e9 -at 30e-9 -ref 0.1] code out err
    list $code $out [string match {envelope: flat envelope*} $err]
} -result {1 {} 1}

test envelope-4.4 {command line fails on a truncated raw file} -body {
    set size [file size [case_raw envelope_step]]
    set path [damaged_raw envelope_step cut_step.raw [expr {$size / 2}]]
    lassign [run_script envelope.tcl $path -vector v(up) -freq 1e9 -at 30e-9 -ref 0.2] code out err
    list $code $out [string match {raw: * is truncated*} $err]
} -result {1 {} 1}

test envelope-4.5 {command line fails on a missing option} -body {
    lassign [run_script envelope.tcl [case_raw envelope_step] -vector v(up) -at 30e-9 -ref 0.2] code out err
    list $code $out [string trim $err]
} -result {1 {} {envelope: -freq is required}}

tcltest::cleanupTests
