# Stability bench: Tian probe at the gate end of the driver's feedback resistor, states 0 and 15

source [file join [file dirname [info script]] .. measure raw.tcl]
source [file join [file dirname [info script]] .. measure loopgain.tcl]
source [file join [file dirname [info script]] .. measure twoport.tcl]

proc fail {message} {
    puts stderr "stab: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
if {[catch {twoport::expanded $env(SIGNOFF_NETLIST)} netlist]} { fail $netlist }

# driver subcircuit as written
set lines [split [string map {"\n+" " "} $netlist] \n]
set start [lsearch -regexp -nocase $lines {^\s*\.subckt\s+driver\s}]
if {$start < 0} { fail "no .subckt driver in $env(SIGNOFF_NETLIST)" }
set stop [lsearch -start $start -regexp -nocase $lines {^\s*\.ends}]
if {$stop < 0} { fail "driver has no .ends" }
set body [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]]
set ports [lrange [lindex $lines $start] 2 end]

# two copies with the loop broken at the feedback resistor's gate end: voltage run and
# current run. The feedback resistor is the one res_high_po between drain and gate, XRF in
# the schematic and renumbered in an extraction, where its pins may be terminals of those
# nets (drain_x71_1, gate_x71_2 from scripts/driver_sim.tcl).
proc net_is {node net} {
    set node [string tolower $node]
    return [expr {$node eq $net || [string match ${net}_* $node]}]
}
proc feedback {words} {
    set model [lsearch -inline -glob -nocase $words sky130_fd_pr__res_high_po*]
    if {$model eq ""} { return 0 }
    lassign $words name one two
    return [expr {([net_is $one drain] && [net_is $two gate]) || ([net_is $one gate] && [net_is $two drain])}]
}
# the copy's lines and the node at the resistor's gate end
proc probed {body name vac iac} {
    set out {}
    set found 0
    set node ""
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[feedback $words]} {
            incr found
            foreach index {1 2} {
                if {[net_is [lindex $words $index] gate]} {
                    set node [lindex $words $index]
                    lset words $index loop_return
                }
            }
            set line [join $words]
        }
        lappend out $line
    }
    if {$found != 1} {
        error "the driver must hold exactly one res_high_po between drain and gate (found $found)"
    }
    lappend out "Vloop $node loop_return dc 0 ac $vac" "Iloop 0 $node dc 0 ac $iac"
    return [list $out [string tolower $node]]
}
set extra {}
foreach {suffix vac iac} {v 1 0 i 0 1} {
    if {[catch {probed $body driver_$suffix $vac $iac} result]} { fail $result }
    lassign $result copy gate
    lappend extra ".subckt driver_$suffix $ports" {*}$copy ".ends driver_$suffix" ""
}

# driver with bias, loaded by the attenuator in states 0 and 15 and a 50 ohm load
set deck [list "ovastep stab" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" {*}$extra]
lappend deck "Vdda vdda 0 {vdd}" "Ven en_src 0 {vdd}" "Ren en_src en 1k" "Vlow low 0 0"
set probes {}
foreach state {0 15} {
    foreach bit {0 1 2 3} {
        set source [expr {($state >> $bit) & 1 ? "en_src" : "low"}]
        lappend deck "Rb${bit}_s$state $source b${bit}_s$state 1k"
    }
    foreach suffix {v i} {
        set tag s${state}$suffix
        lappend deck \
            "Rsrc_$tag rfin_$tag 0 50" \
            "Xbias_$tag en ibias_$tag ibal_$tag vdda 0 bias" \
            "Xdrv_$tag rfin_$tag drv_$tag ibias_$tag en vdda 0 driver_$suffix" \
            "Xatt_$tag drv_$tag rfout_$tag b0_s$state b1_s$state b2_s$state b3_s$state vdda 0 atten" \
            "Rload_$tag rfout_$tag 0 50"
    }
    lappend probes [list v(xdrv_s${state}v.$gate) i(v.xdrv_s${state}v.vloop) v(xdrv_s${state}i.$gate) i(v.xdrv_s${state}i.vloop)]
}
set saves {}
foreach probe $probes { lappend saves {*}$probe }
lappend deck \
    ".control" "set num_threads=1" "save $saves" "ac dec 40 1meg 20g" \
    "set filetype=binary" "write stab.raw $saves" ".endc" ".end"

set path [file join $env(SIGNOFF_DIR) stab.sp]
set handle [open $path w]
puts $handle [join $deck \n]
close $handle

cd $env(SIGNOFF_DIR)
if {[catch {exec ngspice -b stab.sp > stab.log 2>@1} message]} {
    fail "ngspice failed, see [file join $env(SIGNOFF_DIR) stab.log]: $message"
}
set log [open stab.log]
set text [read $log]
close $log
if {[regexp -nocase {\n[^\n]*error[^\n]*} $text line]} {
    fail "ngspice reported[string trimright $line]"
}

set plot [raw::plot [raw::read stab.raw] AC*]
set frequencies [raw::scale $plot]
set worst 180.0
foreach probe $probes state {0 15} {
    set loop [loopgain::tian {*}[lmap name $probe {raw::vector $plot $name}]]
    set margin [loopgain::worst $frequencies $loop]
    puts [format "pm_s%d_deg = %.2f" $state $margin]
    set worst [expr {min($worst, $margin)}]
}
puts [format "pm_deg = %.2f" $worst]
