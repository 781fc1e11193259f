# Datasheet curve tables from the plot runs: tclsh plots/curves.tcl RUNS OUT
# RUNS is the folder that `make plots` fills (build/plots), OUT the folder for the tables.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure envelope.tcl]
source [file join $root measure compress.tcl]
source [file join $root measure edges.tcl]

set carrier 2.45e9
set corners {tt ss_cold ss_hot ff_hot}

proc fail {message} {
    puts stderr "curves: $message"
    exit 1
}

proc run_dir {runs bench corner} {
    set dir [file join $runs $bench.$corner spec $bench $corner]
    if {![file isdirectory $dir]} { fail "no run of $bench at $corner in $dir" }
    return $dir
}

# one table from wrdata with the given columns, by default a state's frequency, S21, S11, S22 in dB
proc read_state {path {columns {frequency s21 s11 s22}}} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    gets $handle header
    set count [llength $columns]
    if {[lrange $header 0 $count-1] ne $columns} { fail "unexpected columns in $path: $header" }
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        set row [string trim $line]
        if {[llength $row] != $count} { fail "garbled line in $path: $line" }
        foreach value $row {
            if {![string is double -strict $value]} { fail "garbled value '$value' in $path" }
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 2} { fail "$path holds [llength $rows] points" }
    return $rows
}

proc write_table {path header rows} {
    set handle [open $path w]
    puts $handle "# $header"
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
}

lassign $argv runs out
if {$runs eq "" || $out eq ""} { fail "usage: tclsh plots/curves.tcl RUNS OUT" }
file mkdir $out

# S-parameters of every state at each corner
foreach corner $corners {
    set dir [run_dir $runs curves_sp $corner]
    set states {}
    for {set state 0} {$state < 16} {incr state} {
        lappend states [read_state [file join $dir state$state.txt]]
    }
    set reference [lindex $states 0]
    set s21 {}
    set match {}
    set error {}
    for {set i 0} {$i < [llength $reference]} {incr i} {
        set frequency [lindex $reference $i 0]
        set row [list [expr {$frequency / 1e9}]]
        set worst_s11 -200.0
        set worst_s22 -200.0
        set worst 0.0
        for {set state 0} {$state < 16} {incr state} {
            lassign [lindex $states $state $i] f gain s11 s22
            if {$f != $frequency} { fail "state $state at $corner has another frequency grid" }
            lappend row $gain
            set worst_s11 [expr {max($worst_s11, $s11)}]
            set worst_s22 [expr {max($worst_s22, $s22)}]
            set step [expr {[lindex $reference $i 1] - $gain - $state}]
            if {abs($step) > abs($worst)} { set worst $step }
        }
        lappend s21 $row
        lappend match [list [lindex $row 0] $worst_s11 $worst_s22]
        lappend error [list [lindex $row 0] $worst]
    }
    write_table [file join $out s21_$corner.dat] "GHz, S21 in dB for states 0 to 15" $s21
    write_table [file join $out match_$corner.dat] "GHz, worst S11 and S22 over the states in dB" $match
    write_table [file join $out error_$corner.dat] "GHz, largest state error in dB, signed (attenuation minus code)" $error
}

# OUTP and OUTN in differential mode, state 0, at tt
set rows {}
foreach row [read_state [file join [run_dir $runs curves_diff tt] diff.txt] {frequency outp_db outn_db phase_deg}] {
    lappend rows [list [expr {[lindex $row 0] / 1e9}] {*}[lrange $row 1 end]]
}
write_table [file join $out diff_tt.dat] "GHz, OUTP and OUTN over the incident wave at RFIN in dB, phase of -OUTP/OUTN in degrees" $rows

# compression in state 0, from the compress bench's record
set dir [run_dir $runs compress tt]
set plot [raw::plot [raw::read [file join $dir compress.raw]] tran*]
set times [raw::scale $plot]
set source [raw::vector $plot v(src)]
set steps {}
for {set k 0} {$k < 13} {incr k} {
    set start [expr {$k * 40e-9}]
    set stop [expr {($k + 1) * 40e-9}]
    set open [envelope::mean $times $source $carrier [expr {$start + 20e-9}] $stop]
    lappend steps [list $start $stop [compress::dbm [expr {$open / 2.0}] 50.0]]
}
set result [compress::measure $times [raw::vector $plot v(rfout)] $carrier $steps]
write_table [file join $out compress_tt.dat] "available input power, output power in dBm, gain in dB" [dict get $result steps]

# envelopes against the static references, in dB
set dir [run_dir $runs settle tt]
set plot [raw::plot [raw::read [file join $dir settle.raw]] tran*]
set times [raw::scale $plot]
set rows {}
foreach point [envelope::series $times [raw::vector $plot v(rfout)] $carrier [lindex $times 0]] \
        low [envelope::series $times [raw::vector $plot v(rfout_lo)] $carrier [lindex $times 0]] \
        high [envelope::series $times [raw::vector $plot v(rfout_hi)] $carrier [lindex $times 0]] {
    lassign $point t amplitude
    set reference [lindex $low 1]
    lappend rows [list [format %.4f [expr {$t * 1e9}]] [format %.4f [expr {20.0 * log10($amplitude / $reference)}]] \
                      [format %.4f [expr {20.0 * log10([lindex $high 1] / $reference)}]]]
}
set bit [raw::vector $plot v(b3)]
set edges [edges::crossings $times $bit [edges::half_swing $bit] both]
write_table [file join $out settle_tt.dat] "ns, output and the 8 dB reference, in dB against the reference with the bit clear; B3 edges at [join [lmap e $edges {format %.2f [expr {$e * 1e9}]}] { and }] ns" $rows

set dir [run_dir $runs wake tt]
set plot [raw::plot [raw::read [file join $dir wake.raw]] tran*]
set times [raw::scale $plot]
set rows {}
foreach point [envelope::series $times [raw::vector $plot v(rfout)] $carrier [lindex $times 0]] \
        ref [envelope::series $times [raw::vector $plot v(rfout_ref)] $carrier [lindex $times 0]] {
    lassign $point t amplitude
    if {!([lindex $ref 1] > 0)} { fail "no carrier in the awake reference at [expr {$t * 1e9}] ns" }
    set level [expr {$amplitude > 0 ? 20.0 * log10($amplitude / [lindex $ref 1]) : -100.0}]
    lappend rows [list [format %.4f [expr {$t * 1e9}]] [format %.4f [expr {max($level, -40.0)}]]]
}
set enable [raw::vector $plot v(en)]
set edge [edges::crossings $times $enable [edges::half_swing $enable] rise]
write_table [file join $out wake_tt.dat] "ns, gain against the macro started awake in dB (floored at -40); EN rises at [format %.2f [expr {$edge * 1e9}]] ns" $rows
puts "curves: tables in $out"
