# 1 dB compression from stepped power

package require tcltest 2.5
namespace import ::tcltest::test
source [file join $measure_dir compress.tcl]

# 5 ns steps from 0 ns, gain 2 (6.02 dB), 1 dB point at 0 dBm in and 5.02 dBm out
set rising_pins {-30 -25 -20 -15 -10 -6 -4 -3 -2 -1.5 -0.5 0.5 1.5 2.5}
set bounds {}
for {set i 0} {$i <= [llength $rising_pins]} {incr i} {
    lappend bounds [expr {$i * 5e-9}]
}

proc steps_of {pins} {
    global bounds
    set steps {}
    foreach pin $pins start [lrange $bounds 0 end-1] stop [lrange $bounds 1 end] {
        lappend steps [list $start $stop $pin]
    }
    return $steps
}

proc compress_case {deck vector pins args} {
    set plot [raw::plot [raw::read [case_raw $deck]] tran*]
    compress::measure [raw::scale $plot] [raw::vector $plot $vector] 1e9 [steps_of $pins] {*}$args
}

# Both step orders
test compress-1.1 {rising steps} -body {
    set result [compress_case compress_up v(out) $rising_pins]
    list [near [dict get $result gain_db] 6.0206 0.005] [near [dict get $result ip1db_dbm] 0.0 0.05] \
        [near [dict get $result op1db_dbm] 5.0206 0.05]
} -result {1 1 1}

test compress-1.2 {falling steps} -body {
    set result [compress_case compress_down v(out) [lreverse $rising_pins]]
    list [near [dict get $result gain_db] 6.0206 0.005] [near [dict get $result ip1db_dbm] 0.0 0.05] \
        [near [dict get $result op1db_dbm] 5.0206 0.05]
} -result {1 1 1}

test compress-1.3 {steps come back sorted by input power} -body {
    set result [compress_case compress_down v(out) [lreverse $rising_pins]]
    lmap row [dict get $result steps] {lindex $row 0}
} -result $rising_pins

test compress-1.4 {output power of the -10 dBm step into 50 ohm} -body {
    set result [compress_case compress_up v(out) $rising_pins]
    set row [lsearch -inline -index 0 -real [dict get $result steps] -10]
    set cubic [expr {4.0 / 3 * (1 - pow(10, -0.05)) / 0.1}]
    near [lindex $row 1] [expr {-10 + 20 * log10(2 * (1 - 0.75 * $cubic * 0.01))}] 0.005
} -result 1

test compress-1.5 {output powers into 100 ohm are 3 dB lower, the input point stays} -body {
    set result [compress_case compress_up v(out) $rising_pins 100]
    list [near [dict get $result gain_db] 3.0103 0.005] [near [dict get $result ip1db_dbm] 0.0 0.05] \
        [near [dict get $result op1db_dbm] 2.0103 0.05]
} -result {1 1 1}

# Refused inputs
test compress-2.1 {linear stage never compresses} -body {
    compress_case compress_up v(lin) $rising_pins
} -returnCodes error -match glob -result {compress: no 1 dB compression within the steps*}

test compress-2.2 {linear stage never compresses, falling steps} -body {
    compress_case compress_down v(lin) [lreverse $rising_pins]
} -returnCodes error -match glob -result {compress: no 1 dB compression within the steps*}

test compress-2.3 {lowest steps already compressed} -body {
    compress_case compress_up v(out) $rising_pins 50 0.5 13
} -returnCodes error -match glob -result {compress: the 13 lowest steps differ by * dB in gain, so they are not small-signal}

test compress-2.4 {no carrier in the steps} -body {
    set plot [raw::plot [raw::read [case_raw envelope_step]] tran*]
    compress::measure [raw::scale $plot] [raw::vector $plot v(zero)] 1e9 {{0 5e-9 -20} {5e-9 10e-9 -10} {10e-9 15e-9 0}}
} -returnCodes error -match glob -result {compress: no output at 1e9 Hz in the step at -20 dBm}

# Lower bound where the steps stop short of 1 dB
test compress-4.1 {linear stage: the top step is the bound} -body {
    set result [compress_case compress_up v(lin) $rising_pins 50 0.5 2 1]
    list [dict get $result compressed] [near [dict get $result ip1db_dbm] 2.5 1e-9] \
        [near [dict get $result op1db_dbm] [expr {2.5 + 6.0206}] 0.01] [near [dict get $result compression_db] 0.0 0.01]
} -result {0 1 1 1}

test compress-4.2 {linear stage, falling steps: still the highest step} -body {
    set result [compress_case compress_down v(lin) [lreverse $rising_pins] 50 0.5 2 1]
    list [dict get $result compressed] [near [dict get $result ip1db_dbm] 2.5 1e-9]
} -result {0 1}

test compress-4.3 {a stage that compresses gives its 1 dB point, not a bound} -body {
    set result [compress_case compress_up v(out) $rising_pins 50 0.5 2 1]
    list [dict get $result compressed] [near [dict get $result ip1db_dbm] 0.0 0.05]
} -result {1 1}

test compress-4.4 {the bound reads the compression at the top step} -body {
    set plot [raw::plot [raw::read [case_raw compress_up]] tran*]
    set result [compress::measure [raw::scale $plot] [raw::vector $plot v(out)] 1e9 \
                    [lrange [steps_of $rising_pins] 0 9] 50 0.5 2 1]
    set cubic [expr {4.0 / 3 * (1 - pow(10, -0.05)) / 0.1}]
    set expected [expr {-20 * log10(1 - 0.75 * $cubic * 0.1 * pow(10, -0.15))}]
    list [dict get $result compressed] [near [dict get $result ip1db_dbm] -1.5 1e-9] [near [dict get $result compression_db] $expected 0.02]
} -result {0 1 1}

# Command line
test compress-3.1 {command line, falling steps} -body {
    lassign [run_script compress.tcl [case_raw compress_down] -vector v(out) -freq 1e9 \
                 -steps $bounds -pin [lreverse $rising_pins] -r 50] code out
    set figures [parse_figures $out]
    list $code [near [dict get $figures op1db_dbm] 5.0206 0.05] [near [dict get $figures ip1db_dbm] 0.0 0.05] \
        [near [dict get $figures gain_db] 6.0206 0.005]
} -result {0 1 1 1}

test compress-3.2 {command line fails when the output never compresses} -body {
    lassign [run_script compress.tcl [case_raw compress_up] -vector v(lin) -freq 1e9 \
                 -steps $bounds -pin $rising_pins] code out err
    list $code $out [string match {compress: no 1 dB compression*} $err]
} -result {1 {} 1}

test compress-3.3 {command line fails when steps and powers disagree} -body {
    lassign [run_script compress.tcl [case_raw compress_up] -vector v(out) -freq 1e9 \
                 -steps $bounds -pin [lrange $rising_pins 1 end]] code out err
    list $code $out [string match {compress: -steps needs one more time than -pin has powers*} $err]
} -result {1 {} 1}

test compress-3.4 {command line fails on a truncated raw file} -body {
    set size [file size [case_raw compress_up]]
    set path [damaged_raw compress_up cut_compress.raw [expr {$size - 8}]]
    lassign [run_script compress.tcl $path -vector v(out) -freq 1e9 -steps $bounds -pin $rising_pins] code out err
    list $code $out [string match {raw: * is truncated*} $err]
} -result {1 {} 1}

tcltest::cleanupTests
