# Figures by corner for the datasheet: tclsh scripts/corner_table.tcl TOML... -- CSV...
# Each TOML file gives [[spec]] rows (name, max or min, unit); each CSV is signoff's
# values.csv (row, where, value, unit, netlist). Prints one Markdown table, the worst value
# of each row at each corner, over its mismatch samples and extra points.

package require csv

set corners {tt ss_cold ss_hot ff_hot}

proc fail {message} {
    puts stderr "corner_table: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# bound of each row: max or min, from the [[spec]] tables
proc read_bounds {paths} {
    set bounds {}
    foreach path $paths {
        set name ""
        set in_spec 0
        foreach line [split [slurp $path] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                set name ""
                set in_spec [expr {$line eq {[[spec]]}}]
                continue
            }
            if {!$in_spec} continue
            if {[regexp {^name\s*=\s*"([^"]+)"} $line -> value]} { set name $value }
            if {$name ne "" && [regexp {^(max|min)\s*=\s*(\S+)} $line -> kind limit]} {
                dict set bounds $name [list $kind $limit]
            }
        }
    }
    return $bounds
}

# the corner a 'where' belongs to: tt, tt_sample_3, ff_hot_temp_85_vddd_1.62 and so on
proc corner_of {where} {
    global corners
    foreach corner $corners {
        if {$where eq $corner || [string match ${corner}_* $where] || [string match "$corner *" $where]} {
            return $corner
        }
    }
    return ""
}

set split [lsearch -exact $argv --]
if {$split < 1 || $split == [llength $argv] - 1} { fail "usage: tclsh scripts/corner_table.tcl TOML... -- CSV..." }
set bounds [read_bounds [lrange $argv 0 $split-1]]

set order {}
set table {}
foreach path [lrange $argv $split+1 end] {
    set lines [split [string trim [slurp $path]] \n]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} { fail "unexpected columns in $path" }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit
        if {![string is double -strict $value]} { fail "row $row at $where has no number in $path: '$value'" }
        if {![dict exists $bounds $row]} { fail "row $row of $path has no bound in the TOML files" }
        set corner [corner_of $where]
        if {$corner eq ""} { fail "row $row: '$where' is at no known corner" }
        if {$row ni $order} { lappend order $row }
        dict set units $row $unit
        set kind [lindex [dict get $bounds $row] 0]
        if {[dict exists $table $row $corner]} {
            set old [dict get $table $row $corner]
            set value [expr {$kind eq "max" ? max($old, $value) : min($old, $value)}]
        }
        dict set table $row $corner $value
    }
}
if {[llength $order] == 0} { fail "no figures read" }

puts "| Row | Limit | [join $corners { | }] |"
puts "|---|---|[string repeat ---| [llength $corners]]"
foreach row $order {
    lassign [dict get $bounds $row] kind limit
    set unit [dict get $units $row]
    set cells {}
    foreach corner $corners {
        lappend cells [expr {[dict exists $table $row $corner] ? [format %.4g [dict get $table $row $corner]] : ""}]
    }
    puts "| $row | [expr {$kind eq "max" ? "at most" : "at least"}] $limit $unit | [join $cells { | }] |"
}
