# Collect xschem and hand-written netlists into one subcircuit file: tclsh scripts/leaf.tcl OUT IN...

set ports {
    driver {IN OUT IBIAS EN VDDA VSS}
    bias {EN IBIAS IBAL VDDA VSS}
    balun {IN OUTP OUTN BAL_EN IBAL VDDA VSS}
    gatedrv {B G GB VDDA VSS}
    atten_1db {IN OUT G GB VDDA VSS}
    atten_2db {IN OUT G GB VDDA VSS}
    atten_4db {IN OUT G GB VDDA VSS}
    atten_8db {IN OUT G GB VDDA VSS}
    atten {IN OUT B0 B1 B2 B3 VDDA VSS}
}

proc fail {message} {
    puts stderr "leaf.tcl: $message"
    exit 1
}

# xschem comments out the top-level .subckt and .ends; bring them back
proc subcircuits {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set out {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set line [string trim $line]
        regsub {^\*\*(\.subckt|\.ends)} $line {\1} line
        set word [string tolower [lindex [split $line] 0]]
        switch -- $word {
            .subckt {
                if {$inside} { fail "$path: nested .subckt" }
                set inside 1
                lappend out $line
            }
            .ends {
                if {!$inside} { fail "$path: .ends without .subckt" }
                set inside 0
                lappend out $line ""
            }
            default {
                if {$inside && $line ne "" && ![string match {\**} $line]} {
                    if {[string match .include* $word] || [string match .lib* $word]} {
                        fail "$path: a leaf must not load models ($line)"
                    }
                    lappend out $line
                }
            }
        }
    }
    if {$inside} { fail "$path: .subckt without .ends" }
    return $out
}

lassign $argv target
set lines {}
set found {}
foreach path [lrange $argv 1 end] {
    foreach line [subcircuits $path] {
        if {[string match -nocase .subckt* $line]} {
            set name [lindex $line 1]
            set pins [lrange $line 2 end]
            set pins [lsearch -all -inline -not -glob $pins *=*]
            if {[dict exists $ports $name] && $pins ne [dict get $ports $name]} {
                fail "$path: $name has ports {$pins}, expected {[dict get $ports $name]}"
            }
            lappend found $name
        }
        lappend lines $line
    }
}

set cell [file rootname [file tail $target]]
if {$cell ni $found} { fail "no subcircuit $cell in [lrange $argv 1 end]" }

set handle [open $target w]
puts $handle "* $cell, collected by scripts/leaf.tcl from [join [lrange $argv 1 end] {, }]"
puts $handle [join $lines \n]
close $handle
