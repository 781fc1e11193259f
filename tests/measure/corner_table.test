# scripts/corner_table.tcl: the datasheet's figures by corner

package require tcltest 2.5
namespace import ::tcltest::test

set table_script [file join $project_dir scripts corner_table.tcl]
set limits [file join $cases_dir corner_limits.toml]
set values [file join $cases_dir corner_values.csv]

proc corner_table {args} {
    global table_script
    set code [catch {exec tclsh $table_script {*}$args 2>@1} output]
    return [list $code $output]
}

proc copy_with {name from to} {
    global values
    set handle [open $values]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} { error "$from is not in $values" }
    set copy [scratch_path $name]
    set handle [open $copy w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $copy
}

test corner_table-1.1 {worst of the samples and points: the largest under a max, in both orders} -body {
    lassign [corner_table $limits -- $values] code output
    list $code [regexp {\| loss \| at most 0.6 dB \| 0.25 \|  \|  \| 0.4 \|} $output]
} -result {0 1}

test corner_table-1.2 {worst under a min is the smallest, samples above and below the nominal} -body {
    lassign [corner_table $limits -- $values] code output
    list $code [regexp {\| gain \| at least 0 dB \| 5 \| 2.5 \|  \|  \|} $output]
} -result {0 1}

test corner_table-1.3 {a sample first and the nominal after gives the same worst} -body {
    set swapped [copy_with swapped.csv "loss,tt,0.2,dB,layout\nloss,tt_sample_1,0.25,dB,layout" "loss,tt_sample_1,0.25,dB,layout\nloss,tt,0.2,dB,layout"]
    lassign [corner_table $limits -- $swapped] code output
    list $code [regexp {\| loss \| at most 0.6 dB \| 0.25 \|} $output]
} -result {0 1}

test corner_table-2.1 {a value that is not a number stops the table} -body {
    lassign [corner_table $limits -- [copy_with garbled.csv "loss,ff_hot,0.4" "loss,ff_hot,0.4x"]] code output
    list $code [string match "*has no number*" $output]
} -result {1 1}

test corner_table-2.2 {a row without a bound stops the table} -body {
    lassign [corner_table $limits -- [copy_with unbound.csv "gain,tt,5.0" "gains,tt,5.0"]] code output
    list $code [string match "*row gains*has no bound*" $output]
} -result {1 1}

test corner_table-2.3 {a missing file stops the table} -body {
    lassign [corner_table $limits -- [scratch_path none.csv]] code output
    list $code [string match "*cannot read*" $output]
} -result {1 1}

test corner_table-2.4 {an unknown corner stops the table} -body {
    lassign [corner_table $limits -- [copy_with corner.csv "gain,ss_cold,3.0" "gain,fs_cold,3.0"]] code output
    list $code [string match "*at no known corner*" $output]
} -result {1 1}

tcltest::cleanupTests
