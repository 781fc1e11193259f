# Counts of the sequencer's Icarus bench and reset test, and the bench driver

package require tcltest 2.5
namespace import ::tcltest::test
source [file join $measure_dir logic.tcl]

proc case_text {name} {
    global cases_dir
    set channel [open [file join $cases_dir $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Bench output
test logic-1.1 {every group ran and passed} -body {
    logic::failures [case_text logic_bench_pass.log]
} -result 0

test logic-1.2 {failures are summed over groups} -body {
    logic::failures [case_text logic_bench_fail.log]
} -result 3

test logic-1.3 {a group that ran no check is a failure} -body {
    logic::failures [case_text logic_bench_idle.log]
} -result 1

test logic-1.4 {a group with no summary is a failure} -body {
    logic::failures [case_text logic_bench_missing.log]
} -result 1

test logic-1.5 {a line of the model or the simulator is a failure} -body {
    logic::failures [case_text logic_bench_foreign.log]
} -result 1

test logic-1.6 {truncated output} -body {
    logic::failures [case_text logic_bench_truncated.log]
} -returnCodes error -match glob -result {*no end line*}

test logic-1.7 {garbled summary} -body {
    logic::failures [case_text logic_bench_garbled.log]
} -returnCodes error -match glob -result {*unparsed line*}

test logic-1.8 {summary and listed failures disagree} -body {
    logic::failures [case_text logic_bench_unlisted.log]
} -returnCodes error -match glob -result {*sums 1 failures but lists 0*}

test logic-1.9 {empty output} -body {
    logic::failures ""
} -returnCodes error -match glob -result {*no end line*}

# Groups of the mode bit
test logic-1.10 {failures in the mode groups are counted} -body {
    logic::failures [case_text logic_bench_mode_fail.log]
} -result 3

test logic-1.11 {garbled mode group summary} -body {
    logic::failures [case_text logic_bench_mode_garbled.log]
} -returnCodes error -match glob -result {*unparsed line 'check mode_gate*}

test logic-1.12 {a bench without the mode groups fails once for each} -body {
    logic::failures [case_text logic_bench_mode_missing.log]
} -result 8

# Reset test output
test logic-2.1 {every output known at every point} -body {
    logic::unknown_outputs [case_text logic_reset_pass.log]
} -result 0

test logic-2.2 {one output unknown at two points counts once} -body {
    logic::unknown_outputs [case_text logic_reset_one.log]
} -result 1

test logic-2.3 {two outputs, first and last point} -body {
    logic::unknown_outputs [case_text logic_reset_two.log]
} -result 2

test logic-2.4 {a point not sampled leaves every output unknown} -body {
    logic::unknown_outputs [case_text logic_reset_missing_point.log]
} -result 6

test logic-2.5 {truncated output} -body {
    logic::unknown_outputs [case_text logic_reset_truncated.log]
} -returnCodes error -match glob -result {*no end line*}

test logic-2.6 {garbled sample} -body {
    logic::unknown_outputs [case_text logic_reset_garbled.log]
} -returnCodes error -match glob -result {*unparsed line*}

# BAL_EN in the reset test
test logic-2.7 {BAL_EN unknown at the first two points} -body {
    logic::unknown_outputs [case_text logic_reset_mode_one.log]
} -result 1

test logic-2.8 {a misspelt BAL_EN sample} -body {
    logic::unknown_outputs [case_text logic_reset_mode_garbled.log]
} -returnCodes error -match glob -result {*unknown sample 'idle BAL_ENABLE'*}

test logic-2.9 {a reset test without BAL_EN counts it unknown} -body {
    logic::unknown_outputs [case_text logic_reset_mode_missing.log]
} -result 1

# Driver in a scratch copy of the project, with a model file from tests/cases or none
proc driver_run {model {bench ""}} {
    global project_dir cases_dir
    set root [scratch_path logic_project]
    file delete -force $root
    foreach folder {benches/logic measure rtl model} {
        file mkdir [file join $root $folder]
    }
    file copy [file join $project_dir benches logic.tcl] [file join $root benches]
    file copy [file join $project_dir measure logic.tcl] [file join $root measure]
    foreach name {logic_bench.sv logic_reset.sv} {
        file copy [file join $project_dir benches logic $name] [file join $root benches logic]
    }
    foreach name {ovastep_seq.sv ovastep_clkgate.sv} {
        file copy [file join $project_dir rtl $name] [file join $root rtl]
    }
    if {$model ne ""} {
        file copy [file join $cases_dir $model] [file join $root model ovastep_model.sv]
    }
    if {$bench ne ""} {
        file copy -force [file join $cases_dir $bench] [file join $root benches logic logic_bench.sv]
    }
    set code [catch {exec env -u SIGNOFF_DIR tclsh [file join $root benches logic.tcl] 2>@1} output]
    return [list $code $output]
}

test logic-3.1 {missing model file} -body {
    driver_run ""
} -match glob -result {1 {*missing*model/ovastep_model.sv*}}

test logic-3.2 {model that does not compile} -body {
    driver_run logic_broken.sv
} -match glob -result {1 {*iverilog failed on logic_bench*}}

test logic-3.3 {bench that prints nothing} -body {
    driver_run logic_empty.sv logic_silent.sv
} -match glob -result {1 {*no end line*}}

tcltest::cleanupTests
