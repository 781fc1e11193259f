# SPICE view of the routed sequencer: tclsh scripts/flow_spice.tcl OUT.spice IN.cdl IN.spef KIT.spice

set subckt ovastep_seq
set ports {CLK RST_N EN D0 D1 D2 D3 DIFF BIAS_EN BAL_EN B0 B1 B2 B3 VDDD VSS}
set port_nets {CLK CLK RST_N RST_N EN EN D[0] D0 D[1] D1 D[2] D2 D[3] D3 DIFF DIFF
    BIAS_EN BIAS_EN BAL_EN BAL_EN B[0] B0 B[1] B1 B[2] B2 B[3] B3 VDD VDDD VSS VSS}
set supplies {VDD VSS}

proc fail {message} {
    puts stderr "flow_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc logical_lines {text} {
    regsub -all {\n\+} $text " " text
    return [split $text \n]
}

# Kit cells: pins, and whether the cell holds any device
proc kit_cells {path} {
    set cells [dict create]
    set cell ""
    foreach line [logical_lines [read_text $path]] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell [dict create pins [lrange $words 2 end] devices 0]
        } elseif {$keyword eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [regexp -nocase {^[xmrcdq]} $keyword]} {
            dict set cells $cell devices [expr {[dict get $cells $cell devices] + 1}]
        }
    }
    return $cells
}

# Routed netlist: ports and {name nets cell} of each instance
proc read_cdl {path name} {
    set ports ""
    set instances {}
    set inside 0
    foreach line [logical_lines [read_text $path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $keyword] && [llength $words] >= 3} {
            lappend instances [list [string range [lindex $words 0] 1 end] \
                [lrange $words 1 end-1] [lindex $words end]]
        } elseif {$inside} {
            fail "unparsed line in $path: $line"
        }
    }
    if {$ports eq ""} {
        fail "no .SUBCKT $name in $path"
    }
    return [list $ports $instances]
}

# Total capacitance of each net in farads
proc spef_caps {path} {
    set scale ""
    set names [dict create]
    set caps [dict create]
    set in_map 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)$} $line -> number unit]} {
            set prefixes {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6}
            if {![string is double -strict $number] || ![dict exists $prefixes [string toupper $unit]]} {
                fail "unknown capacitance unit '$number $unit' in $path"
            }
            set scale [expr {$number * [dict get $prefixes [string toupper $unit]]}]
        } elseif {$line eq "*NAME_MAP"} {
            set in_map 1
        } elseif {$in_map && [regexp {^(\*\d+)\s+(\S+)$} $line -> index name]} {
            dict set names $index [string map {\\ ""} $name]
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> net value]} {
            set in_map 0
            if {$scale eq ""} {
                fail "$path gives a net before its *C_UNIT"
            }
            if {![string is double -strict $value] || $value < 0} {
                fail "unparsed capacitance in $path: $line"
            }
            if {[string index $net 0] eq "*"} {
                if {![dict exists $names $net]} {
                    fail "$path names no net $net"
                }
                set net [dict get $names $net]
            } else {
                set net [string map {\\ ""} $net]
            }
            dict set caps $net [expr {$value * $scale}]
        } elseif {$in_map && $line ne ""} {
            set in_map 0
        }
    }
    if {[dict size $caps] == 0} {
        fail "no *D_NET in $path"
    }
    return $caps
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/flow_spice.tcl OUT.spice IN.cdl IN.spef KIT.spice"
    exit 2
}
lassign $argv out_path cdl_path spef_path kit_path

set kit [kit_cells $kit_path]
lassign [read_cdl $cdl_path $subckt] cdl_ports instances
set caps [spef_caps $spef_path]

if {[lsort $cdl_ports] ne [lsort [dict keys $port_nets]]} {
    fail "$subckt has ports {$cdl_ports}, not {[dict keys $port_nets]}"
}

# Cells that hold no device (tap and fill) are left out
set kept {}
set left_out [dict create]
set pins_on [dict create]
foreach instance $instances {
    lassign $instance name nets cell
    if {![dict exists $kit $cell]} {
        fail "$name is a $cell, which the kit's SPICE library does not hold"
    }
    set pins [dict get $kit $cell pins]
    if {[llength $pins] != [llength $nets]} {
        fail "$name has [llength $nets] nets for the [llength $pins] pins of $cell"
    }
    if {[dict get $kit $cell devices] == 0} {
        dict incr left_out $cell
        continue
    }
    lappend kept $instance
    foreach net $nets pin $pins {
        set supply_pins {VPWR VDD VPB VDD VGND VSS VNB VSS}
        if {[dict exists $supply_pins $pin] && $net ne [dict get $supply_pins $pin]} {
            fail "$name/$pin is on $net, not [dict get $supply_pins $pin]"
        }
        dict lappend pins_on $net [list $name $cell $pin]
    }
}

# CLK must reach the clock gate alone
set clock_pins [expr {[dict exists $pins_on CLK] ? [dict get $pins_on CLK] : {}}]
if {[llength $clock_pins] != 1} {
    fail "CLK reaches [llength $clock_pins] pins ([join $clock_pins {, }]), not the clock gate's alone"
}
lassign [lindex $clock_pins 0] name cell pin
if {![string match sky130_fd_sc_hd__dlclkp_* $cell] || $pin ne "CLK"} {
    fail "CLK reaches $name/$pin of $cell, not the CLK pin of a dlclkp clock gate"
}

# SPICE names: ports as the benches use them, other nets and instances made safe
set spice_names $port_nets
set used [dict create]
set instance_names [dict create]
foreach {net spice_name} $port_nets { dict set used $spice_name 1 }
proc safe_name {name space} {
    upvar #0 $space used
    regsub -all {[^A-Za-z0-9_]} $name _ base
    set candidate $base
    set suffix 1
    while {[dict exists $used $candidate]} {
        set candidate ${base}_[incr suffix]
    }
    dict set used $candidate 1
    return $candidate
}
foreach net [lsort [dict keys $pins_on]] {
    if {![dict exists $spice_names $net]} {
        dict set spice_names $net [safe_name $net used]
    }
}

# Wire capacitance of every signal net
# A net that the SPEF does not hold must be a lone unconnected pin.
set capacitors {}
foreach net [lsort [dict keys $pins_on]] {
    if {$net in $supplies} {
        continue
    }
    if {![dict exists $caps $net]} {
        if {[llength [dict get $pins_on $net]] == 1} {
            continue
        }
        fail "$net connects [llength [dict get $pins_on $net]] pins but has no *D_NET in $spef_path"
    }
    set farads [dict get $caps $net]
    if {$farads > 0} {
        lappend capacitors [list [dict get $spice_names $net] $farads]
    }
}
foreach net [dict keys $caps] {
    if {![dict exists $pins_on $net]} {
        fail "$spef_path has net $net, which no cell of the netlist connects"
    }
}

set channel [open $out_path w]
puts $channel "* $subckt, routed by the stock OpenROAD flow"
puts $channel "* Written by scripts/flow_spice.tcl from [file tail $cdl_path] and the wire capacitance of [file tail $spef_path]."
puts $channel "* Cells without devices are left out:[expr {[dict size $left_out] ? "" : " none"}]"
dict for {cell count} $left_out {
    puts $channel "*   $count $cell"
}
puts $channel "* The kit cells themselves are not included here."
puts $channel ""
puts $channel ".subckt $subckt $ports"
foreach instance $kept {
    lassign $instance name nets cell
    set mapped {}
    foreach net $nets {
        lappend mapped [dict get $spice_names $net]
    }
    puts $channel "X[safe_name $name instance_names] $mapped $cell"
}
set index 0
foreach capacitor $capacitors {
    lassign $capacitor net farads
    puts $channel [format "Cwire%d %s VSS %.4gf" [incr index] $net [expr {$farads * 1e15}]]
}
puts $channel ".ends $subckt"
close $channel

set total 0.0
foreach capacitor $capacitors {
    set total [expr {$total + [lindex $capacitor 1]}]
}
puts [format "flow_spice: %d cells, %d wire capacitors (%.1f fF in all), written to %s" \
    [llength $kept] [llength $capacitors] [expr {$total * 1e15}] $out_path]
