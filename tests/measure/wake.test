# Wake post: benches/post/wake.tcl on two known macros

package require tcltest 2.5
namespace import ::tcltest::test

# The post script run on a raw file put in place as wake.raw, as {exit_code figures_or_stderr}
proc wake_post {raw} {
    global project_dir work_dir
    set folder [file join $work_dir wake_post]
    file delete -force $folder
    file mkdir $folder
    if {$raw ne ""} {
        file copy $raw [file join $folder wake.raw]
    }
    set out [file join $work_dir wake.out]
    set err [file join $work_dir wake.err]
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $project_dir benches post wake.tcl] >$out 2>$err}]
    set channel [open [expr {$code ? $err : $out}]]
    set text [read $channel]
    close $channel
    if {$code} {
        return [list $code $text]
    }
    return [list 0 [parse_figures $text]]
}

test wake-1.1 {each macro from 250 ns after its own EN} -body {
    lassign [wake_post [case_raw wake_known]] code figures
    list $code [near [dict get $figures err_signed_db] 0.1 0.01] [near [dict get $figures err_db] 0.1 0.01] \
        [near [dict get $figures late_err_signed_db] -0.25 0.01] [near [dict get $figures late_err_db] 0.25 0.01]
} -result {0 1 1 1 1}

test wake-2.1 {a record cut short fails} -body {
    lindex [wake_post [damaged_raw wake_known wake_cut.raw 3000]] 0
} -result 1

test wake-2.2 {no raw file fails} -body {
    lindex [wake_post ""] 0
} -result 1

test wake-2.3 {no second macro in the record fails} -body {
    lassign [wake_post [damaged_raw wake_known wake_one.raw "" {v(en_late) v(en_xxxx)}]] code text
    list $code [string match "*en_late*" $text]
} -result {1 1}
