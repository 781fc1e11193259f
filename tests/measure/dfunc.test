# Differential transient post: benches/post/dfunc.tcl on a known timeline

package require tcltest 2.5
namespace import ::tcltest::test

set dfunc_names {v(bal) v(xdut.bal_en) v(vdiff_ref) vdiff_ref v(vdiff) vdiff v(idda) i(idda) v(iddd) i(iddd)}

# The post script run on a raw file put in place as dfunc.raw, as {exit_code figures_or_stderr}
proc dfunc_post {raw} {
    global project_dir work_dir
    set folder [file join $work_dir dfunc_post]
    file delete -force $folder
    file mkdir $folder
    if {$raw ne ""} {
        file copy $raw [file join $folder dfunc.raw]
    }
    set out [file join $work_dir dfunc.out]
    set err [file join $work_dir dfunc.err]
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $project_dir benches post dfunc.tcl] >$out 2>$err}]
    set channel [open [expr {$code ? $err : $out}]]
    set text [read $channel]
    close $channel
    if {$code} {
        return [list $code $text]
    }
    return [list 0 [parse_figures $text]]
}

test dfunc-1.1 {planted errors on the known timeline} -body {
    lassign [dfunc_post [damaged_raw dfunc_known dfunc_mapped.raw "" $dfunc_names]] code figures
    list $code [near [dict get $figures se_err_db] 0.2 0.01] \
        [near [dict get $figures se_isolation_db] -40.0 0.1] \
        [near [dict get $figures wake_err_signed_db] -0.3 0.01] \
        [near [dict get $figures settled_db] 0.45 0.01] [near [dict get $figures err_db] 0.45 0.01] \
        [near [dict get $figures bal_en_after_en_ns] 30.3 0.1] \
        [near [dict get $figures idd_se_ma] 10.5 0.01] [near [dict get $figures idd_diff_ma] 15.5 0.01]
} -result {0 1 1 1 1 1 1 1 1}

test dfunc-1.2 {each code's settled error against its own code} -body {
    lassign [dfunc_post [damaged_raw dfunc_known dfunc_mapped.raw "" $dfunc_names]] code figures
    list [near [dict get $figures settled_8_at_1199ns_db] 0.45 0.01] \
        [near [dict get $figures settled_10_at_1480ns_db] 0.2 0.01] \
        [near [dict get $figures settled_15_at_949ns_db] 0.0 0.01]
} -result {1 1 1}

test dfunc-2.1 {a record cut short fails} -body {
    lindex [dfunc_post [damaged_raw dfunc_known dfunc_cut.raw 20000 $dfunc_names]] 0
} -result 1

test dfunc-2.2 {no raw file fails} -body {
    lindex [dfunc_post ""] 0
} -result 1

test dfunc-2.3 {no BAL_EN in the record fails} -body {
    lassign [dfunc_post [damaged_raw dfunc_known dfunc_nobal.raw "" {v(vdiff_ref) vdiff_ref v(vdiff) vdiff v(idda) i(idda) v(iddd) i(iddd)}]] code text
    list $code [string match "*xdut.bal_en*" $text]
} -result {1 1}
