# Logic bench and reset test of the sequencer in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure logic.tcl]

proc fail {message} {
    if {![string match "logic: *" $message]} { set message "logic: $message" }
    puts stderr $message
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the path" }
}

# The benches come first so that their timescale also covers the files after them.
set rtl [list [file join $root rtl ovastep_seq.sv] [file join $root rtl ovastep_clkgate.sv]]
set model [file join $root model ovastep_model.sv]
set bench_files [list [file join $root benches logic logic_bench.sv] $model {*}$rtl]
set reset_files [list [file join $root benches logic logic_reset.sv] {*}$rtl]
foreach path [concat $bench_files $reset_files] {
    if {![file isfile $path]} { fail "missing $path" }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic run]
}
file mkdir $work

# Standard output of one top, after a clean compile and run
proc simulate {top files} {
    global work
    set image [file join $work $top.vvp]
    set log [file join $work $top.log]
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$files > [file join $work $top.compile.log] 2>@1}]} {
        fail "iverilog failed on $top, see [file join $work $top.compile.log]"
    }
    if {[catch {exec vvp -n $image > $log 2> [file join $work $top.err]}]} {
        fail "vvp failed on $top, see [file join $work $top.err]"
    }
    if {[file size [file join $work $top.err]] > 0} {
        fail "vvp wrote to stderr on $top, see [file join $work $top.err]"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

set bench_text [simulate logic_bench $bench_files]
set reset_text [simulate logic_reset $reset_files]

if {[catch {logic::failures $bench_text} failures]} { fail $failures }
if {[catch {logic::unknown_outputs $reset_text} unknown]} { fail $unknown }

foreach line [split $bench_text \n] {
    if {[string match "fail *" $line]} { puts stderr $line }
}
puts "failures = $failures"
puts "unknown_outputs = $unknown"
