# Model bench: block runs to model parameters, the model in Icarus, the whole core at 2.45 GHz
# in both modes

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here .. measure raw.tcl]
source [file join $here .. measure edges.tcl]
source [file join $here .. measure envelope.tcl]
source [file join $here .. measure twoport.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    set env($name) [file normalize $env($name)]
}
set frequency 2.45e9
set pa_load 0.3e-12
set top_path [file join $root spice ovastep.spice]
set model_path [file join $root model ovastep_model.sv]
set states_path [file join $root benches model_states.sv]

proc slurp {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path: $handle" }
    set text [read $handle]
    close $handle
    return $text
}

# Section cuts and wire estimates
# The extracted attenuator is flat: each section ends at the rail node that the next section's
# input wire leaves, and the current across that wire is the section's port current.
if {[catch {twoport::expanded $env(SIGNOFF_NETLIST)} netlist]} { fail $netlist }
set top [slurp $top_path]
set order {8 2 1 4}
set bits {8 3 2 1 1 0 4 2}
set cuts {n1 w_xs2_ti n2 w_xs1_ti n3 w_xs4_ti}
if {[catch {
    set cut_ohms [dict create]
    foreach {node tap} $cuts {
        dict set cut_ohms $node [twoport::cut_resistor $netlist atten $node $tap]
    }
    set c_in [twoport::shunt_capacitance $top ovastep_core RFIN VSS]
    set c_mid [twoport::shunt_capacitance $top ovastep_core drv_out VSS]
    set c_out [twoport::shunt_capacitance $top ovastep_core RFOUT VSS]
    set c_outp [twoport::shunt_capacitance $top ovastep_core OUTP VSS]
    set c_outn [twoport::shunt_capacitance $top ovastep_core OUTN VSS]
    set c_ibal [twoport::shunt_capacitance $top ovastep_core ibal VSS]
    set c_bal_en [twoport::shunt_capacitance $top ovastep_core BAL_EN VSS]
} message]} {
    fail $message
}

proc run_deck {name lines} {
    global env
    cd $env(SIGNOFF_DIR)
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set log [file join $env(SIGNOFF_DIR) $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail "ngspice failed on $name.sp, see $log: $message"
    }
    set text [slurp $log]
    if {[regexp -nocase {\n[^\n]*error[^\n]*} $text line]} {
        fail "ngspice reported[string trimright $line] in $name.sp"
    }
    if {[catch {raw::read [file join $env(SIGNOFF_DIR) $name.raw]} plots]} {
        fail $plots
    }
    return $plots
}

proc deck_head {title} {
    global env
    return [list "ovastep model: $title" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
                "Vdda vdda 0 {vdd}" "Vhigh high 0 {vdd}" "Vlow low 0 0"]
}

proc bit_sources {tag state} {
    set lines {}
    foreach bit {0 1 2 3} {
        set level [expr {($state >> $bit) & 1 ? "high" : "low"}]
        lappend lines "Rb${bit}_$tag $level b${bit}_$tag 1k"
    }
    return $lines
}

# Balun with its bias awake and the driver as the bias's load, BAL_EN from a 1k source, the PA's
# inputs and the wire estimates on OUTP and OUTN
proc balun_lines {tag bal_en source} {
    global c_ibal c_bal_en c_outp c_outn pa_load
    return [list "Ren_$tag high en_$tag 1k" "Rbal_$tag $bal_en bal_$tag 1k" "Cbal_$tag bal_$tag 0 $c_bal_en" \
                "Xbias_$tag en_$tag ibias_$tag ibal_$tag vdda 0 bias" "Cibal_$tag ibal_$tag 0 $c_ibal" \
                "Xdrv_$tag rfin_$tag rfout_$tag ibias_$tag en_$tag vdda 0 driver" \
                "Rdi_$tag rfin_$tag 0 50" "Rdo_$tag rfout_$tag 0 50" \
                "Vs_$tag src_$tag 0 $source" "Rs_$tag src_$tag in_$tag 50" \
                "Cp_$tag outp_$tag 0 [expr {$pa_load + $c_outp}]" "Cn_$tag outn_$tag 0 [expr {$pa_load + $c_outn}]" \
                "Xbal_$tag in_$tag outp_$tag outn_$tag bal_$tag ibal_$tag vdda 0 balun"]
}

# Blocks at 2.45 GHz
# The driver with its bias, awake and asleep, from a 50 ohm source with the input wire estimate
# and into 50 ohm: once driven, once with a current into its output. The attenuator with no bit,
# one bit and two bits set, driven from each end in turn. The balun asleep and awake, driven
# from 50 ohm.
set deck [deck_head "driver and attenuator at 2.45 GHz"]
set saves {}
foreach awake {1 0} {
    set level [expr {$awake ? "high" : "low"}]
    foreach kind {v i} {
        set tag d${awake}$kind
        lappend deck "Ren_$tag $level en_$tag 1k" \
            "Vs_$tag src_$tag 0 dc 0 ac [expr {$kind eq "v" ? 1 : 0}]" \
            "Rs_$tag src_$tag in_$tag 50" "Cin_$tag in_$tag 0 $c_in" \
            "Xbias_$tag en_$tag ibias_$tag ibal_$tag vdda 0 bias" \
            "Xdrv_$tag in_$tag out_$tag ibias_$tag en_$tag vdda 0 driver" \
            "Rl_$tag out_$tag 0 50"
        if {$kind eq "i"} {
            lappend deck "Ii_$tag 0 out_$tag dc 0 ac 1"
        }
        lappend saves v(out_$tag)
    }
}
set attenuator_states {0 1 2 4 8 3 5 6 9 10 12}
foreach state $attenuator_states {
    foreach direction {f r} {
        set tag a${state}$direction
        lappend deck {*}[bit_sources $tag $state] \
            "Vs_$tag src_$tag 0 dc 0 ac 1" \
            "Xatt_$tag in_$tag out_$tag b0_$tag b1_$tag b2_$tag b3_$tag vdda 0 atten"
        if {$direction eq "f"} {
            lappend deck "Rs_$tag src_$tag in_$tag 50" "Rl_$tag out_$tag 0 50"
        } else {
            lappend deck "Rl_$tag in_$tag 0 50" "Rs_$tag src_$tag out_$tag 50"
        }
        lappend saves v(in_$tag) v(out_$tag)
        foreach {node tap} $cuts {
            lappend saves v(xatt_$tag.$node) v(xatt_$tag.$tap)
        }
    }
}
foreach awake {1 0} {
    set tag l$awake
    lappend deck {*}[balun_lines $tag [expr {$awake ? "high" : "low"}] "dc 0 ac 1"]
    lappend saves v(in_$tag) v(outp_$tag) v(outn_$tag)
}
lappend deck ".control" "set num_threads=1" "save $saves" "ac lin 1 $frequency $frequency" \
    "set filetype=binary" "write blocks.raw $saves" ".endc" ".end"
set blocks [raw::plot [run_deck blocks $deck] AC*]

proc phasor {plot name} {
    set values [raw::vector $plot $name]
    if {[llength $values] != 1} { fail "$name has [llength $values] points, expected one" }
    return [lindex $values 0]
}

# Driver as a source
set driver [dict create]
foreach awake {1 0} {
    if {[catch {
        twoport::thevenin [phasor $blocks v(out_d${awake}v)] [phasor $blocks v(out_d${awake}i)] {1.0 0.0} 50.0
    } source]} {
        fail "driver: $source"
    }
    dict set driver $awake $source
}

# Sections in both states
proc boundaries {plot tag direction} {
    global cuts cut_ohms
    set vin [phasor $plot v(in_$tag)]
    set vout [phasor $plot v(out_$tag)]
    lassign [twoport::port_currents $direction {1.0 0.0} $vin $vout 50.0] iin iout
    set ports [list [list $vin $iin]]
    foreach {node tap} $cuts {
        set v [phasor $plot v(xatt_$tag.$node)]
        set current [twoport::wire_current $v [phasor $plot v(xatt_$tag.$tap)] [dict get $cut_ohms $node]]
        lappend ports [list $v $current]
    }
    lappend ports [list $vout $iout]
    return $ports
}

# Sections in every measured state, then each in its own two states with the change that each
# other set section makes to it through their shared ground return
set measured [dict create]
foreach state $attenuator_states {
    set forward [boundaries $blocks a${state}f forward]
    set reverse [boundaries $blocks a${state}r reverse]
    foreach step $order {
        set index [lsearch $order $step]
        if {[catch {
            twoport::abcd {*}[lindex $forward $index] {*}[lindex $forward $index+1] \
                {*}[lindex $reverse $index] {*}[lindex $reverse $index+1]
        } matrix]} {
            fail "$step dB section in state $state: $matrix"
        }
        dict set measured $state $step $matrix
    }
}
set sections [dict create]
set coupling [dict create]
foreach {step bit} $bits {
    foreach set {0 1} {
        set own [expr {$set << $bit}]
        dict set sections $step $set [dict get $measured $own $step]
        foreach {other other_bit} $bits {
            if {$other == $step} continue
            dict set coupling $step $set $other [twoport::matrix_sub \
                [dict get $measured [expr {$own | (1 << $other_bit)}] $step] [dict get $measured $own $step]]
        }
    }
}

# Balun as a load on RFOUT, asleep and awake, and awake its ratios OUTP / RFOUT and OUTN / RFOUT
set balun [dict create]
foreach awake {1 0} {
    set vin [phasor $blocks v(in_l$awake)]
    if {[catch {
        dict set balun $awake admittance [twoport::admittance {1.0 0.0} $vin 50.0]
        dict set balun $awake outp [twoport::div [phasor $blocks v(outp_l$awake)] $vin]
        dict set balun $awake outn [twoport::div [phasor $blocks v(outn_l$awake)] $vin]
    } message]} {
        fail "balun: $message"
    }
}

# Start-up
# Bias output current into the driver after EN rises and falls through 1k, loaded by the driver, and
# each section's series and shunt gate after B rises and falls through 1k.
set rise 5e-9
set fall 205e-9
set stop 400e-9
set deck [deck_head "bias start-up and switch gates"]
lappend deck "Ven en_src 0 pwl(0 0 $rise 0 [expr {$rise + 100e-12}] {vdd} $fall {vdd} [expr {$fall + 100e-12}] 0)" \
    "Ren en_src en 1k" "Vm ibias_drv ibias 0" \
    "Xbias en ibias ibal vdda 0 bias" \
    "Xdrv rfin rfout ibias_drv en vdda 0 driver" "Rs rfin 0 50" "Rl rfout 0 50" \
    "Rin_g in_g 0 50" "Rout_g out_g 0 50" \
    "Xatt_g in_g out_g b0_g b1_g b2_g b3_g vdda 0 atten"
foreach bit {0 1 2 3} {
    lappend deck "Rb${bit}_g en_src b${bit}_g 1k"
}
set saves {i(vm) v(en_src)}
foreach step $order {
    lappend saves v(xatt_g.xs${step}_gs) v(xatt_g.xs${step}_gi1)
}
lappend deck ".control" "set num_threads=1" "save $saves" "tran 50p $stop 0 0.2n" \
    "set filetype=binary" "write start.raw $saves" ".endc" ".end"
set start [raw::plot [run_deck start $deck] tran*]
set times [raw::scale $start]

if {[catch {
    set current [lmap value [raw::vector $start i(vm)] {expr {abs($value)}}]
    set final ""
    foreach t $times i $current {
        if {$t <= $fall} { set final $i }
    }
    if {$final < 1e-5} { error "bias current [format %.3g $final] A before EN falls, the bias is off" }
    set share [lmap i $current {expr {$i/$final}}]
    set settled [twoport::settle_time $times $share $rise $fall 0.02]
    set off [lindex [edges::crossings $times $share 0.1 fall] end]
    if {$off eq "" || $off < $fall} { error "bias current does not fall below 10% after EN falls" }

    # 2% and 10% points of the exponentials
    set tau [expr {$settled/log(50.0)}]
    set tau_off [expr {($off - $fall)/log(10.0)}]
    if {$tau <= 0 || $tau_off <= 0} { error "bias start-up or turn-off in no time" }

    set switch [dict create]
    foreach step $order {
        set worst 0.0
        foreach gate {gs gi1} {
            set values [raw::vector $start v(xatt_g.xs${step}_$gate)]
            set worst [expr {max($worst, [twoport::settle_time $times $values $rise $fall 0.02],
                                 [twoport::settle_time $times $values $fall $stop 0.02])}]
        }
        dict set switch $step [expr {$worst/log(50.0)}]
    }
} message]} {
    fail "start-up: $message"
}

# Balun start-up
# A small tone through 50 ohm into the balun; the envelope of OUTP - OUTN, one carrier period a
# point, after BAL_EN rises and falls with the bias already awake.
set tone 0.02
set bal_rise 10e-9
set bal_fall 310e-9
set bal_stop 460e-9
set deck [deck_head "balun start-up"]
lappend deck "Vbal bal_src 0 pwl(0 0 $bal_rise 0 [expr {$bal_rise + 100e-12}] {vdd} $bal_fall {vdd} [expr {$bal_fall + 100e-12}] 0)" \
    {*}[balun_lines t bal_src "dc 0 sin(0 $tone $frequency)"]
set saves {v(outp_t) v(outn_t)}
lappend deck ".control" "set num_threads=1" "save $saves" \
    "tran 5p $bal_stop 0 [expr {0.025/$frequency}]" \
    "set filetype=binary" "write balun_start.raw $saves" ".endc" ".end"
set balun_start [raw::plot [run_deck balun_start $deck] tran*]

if {[catch {
    set times [raw::scale $balun_start]
    set difference [lmap p [raw::vector $balun_start v(outp_t)] n [raw::vector $balun_start v(outn_t)] {
        expr {$p - $n}
    }]
    set centers {}
    set amplitudes {}
    foreach point [envelope::series $times $difference $frequency] {
        lassign $point center amplitude
        lappend centers $center
        lappend amplitudes $amplitude
    }

    # A balun that never starts would read a settling time from noise
    set awake_amplitude 0.0
    foreach t $centers amplitude $amplitudes {
        if {$t <= $bal_fall} { set awake_amplitude $amplitude }
    }
    set expected [expr {$tone * [twoport::magnitude [twoport::sub [phasor $blocks v(outp_l1)] [phasor $blocks v(outn_l1)]]]}]
    if {$awake_amplitude < 0.1 * $expected} {
        error "OUTP - OUTN reaches [format %.3g $awake_amplitude] V before BAL_EN falls, under a tenth of\
               the AC run's [format %.3g $expected] V; the balun did not start"
    }

    set period [expr {1.0 / $frequency}]
    set balun_tau [twoport::time_constant $centers $amplitudes $bal_rise $bal_fall $period]
    set balun_tau_off [twoport::time_constant $centers $amplitudes $bal_fall [lindex $centers end] $period]

    # The last fifth of each window must be settled, or the final value is not yet final
    if {$balun_tau * log(50.0) > 0.8 * ($bal_fall - $bal_rise) ||
            $balun_tau_off * log(50.0) > 0.8 * ([lindex $centers end] - $bal_fall)} {
        error "the balun does not settle within its window"
    }
} message]} {
    fail "balun start-up: $message"
}

# Parameters
set params [file join $env(SIGNOFF_DIR) model_params.txt]
set lines [list "# ovastep model parameters at $env(SIGNOFF_CORNER), written by benches/model.tcl from its block runs"]
lappend lines "frequency $frequency"
foreach awake {1 0} name {on off} {
    lassign [dict get $driver $awake] open impedance
    lappend lines "source $name [join $open] [join $impedance]"
}
lappend lines "wire $c_mid $c_out"
foreach step $order {
    foreach set {0 1} name {ref att} {
        lappend lines "section $step $name [join [join [dict get $sections $step $set]]]"
    }
}
foreach step $order {
    foreach set {0 1} name {ref att} {
        foreach other $order {
            if {$other == $step} continue
            lappend lines "coupling $step $name $other [join [join [dict get $coupling $step $set $other]]]"
        }
    }
}
lappend lines [format "bias %.6g %.6g" [expr {$tau*1e9}] [expr {$tau_off*1e9}]]
foreach step $order {
    lappend lines [format "switch %d %.6g" $step [expr {[dict get $switch $step]*1e9}]]
}
lappend lines "balun off [join [dict get $balun 0 admittance]]"
lappend lines "balun on [join [dict get $balun 1 admittance]] [join [dict get $balun 1 outp]] [join [dict get $balun 1 outn]]"
lappend lines [format "balun_start %.6g %.6g" [expr {$balun_tau*1e9}] [expr {$balun_tau_off*1e9}]]
set handle [open $params w]
puts $handle [join $lines \n]
close $handle

# Model in Icarus, all 16 states
set vvp [file join $env(SIGNOFF_DIR) model.vvp]
if {[catch {exec iverilog -g2012 -o $vvp $model_path $states_path 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $vvp +model_params=$params 2>@1} output]} {
    fail "vvp: $output"
}
if {[catch {twoport::model_gains $output 16} model_db]} { fail $model_db }
if {[catch {twoport::model_gains $output 16 diff_gain_db} model_diff_db]} { fail $model_diff_db }

# Whole core at 2.45 GHz, all 16 states in both modes
# Single-ended: 50 ohm on RFOUT, the balun asleep. Differential: RFOUT open, the balun awake.
# The source's incident wave is 0.5 V.
set deck [deck_head "whole core at 2.45 GHz"]
lappend deck ".include $top_path"
set saves {}
for {set state 0} {$state < 16} {incr state} {
    foreach mode {s d} {
        set tag $mode$state
        lappend deck {*}[bit_sources $tag $state] "Ren_$tag high en_$tag 1k" \
            "Vs_$tag src_$tag 0 dc 0 ac 1" "Rs_$tag src_$tag rfin_$tag 50" \
            "Cpa_p_$tag outp_$tag 0 $pa_load" "Cpa_n_$tag outn_$tag 0 $pa_load"
        if {$mode eq "s"} {
            lappend deck "Rl_$tag rfout_$tag 0 50"
            set bal_en low
            lappend saves v(rfout_$tag)
        } else {
            lappend deck "Rbal_$tag high bal_$tag 1k"
            set bal_en bal_$tag
            lappend saves v(outp_$tag) v(outn_$tag)
        }
        lappend deck "Xcore_$tag rfin_$tag rfout_$tag outp_$tag outn_$tag en_$tag $bal_en\
                      b0_$tag b1_$tag b2_$tag b3_$tag vdda 0 ovastep_core"
    }
}
lappend deck ".control" "set num_threads=1" "save $saves" "ac lin 1 $frequency $frequency" \
    "set filetype=binary" "write core.raw $saves" ".endc" ".end"
set core [raw::plot [run_deck core $deck] AC*]

# Attenuation against state 0
set core_db {}
set core_diff_db {}
for {set state 0} {$state < 16} {incr state} {
    set gain [expr {2*[twoport::magnitude [phasor $core v(rfout_s$state)]]}]
    set diff_gain [expr {2*[twoport::magnitude [twoport::sub [phasor $core v(outp_d$state)] [phasor $core v(outn_d$state)]]]}]
    if {$gain <= 0 || $diff_gain <= 0} { fail "core gain is zero in state $state" }
    lappend core_db [expr {20*log10($gain)}]
    lappend core_diff_db [expr {20*log10($diff_gain)}]
}
lassign [twoport::worst_step_error $model_db $core_db] worst worst_state
lassign [twoport::worst_step_error $model_diff_db $core_diff_db] diff_worst diff_worst_state
set included {}
foreach {line path} [regexp -all -line -inline {^\.include\s+"?([^"\s]+)} [slurp $env(SIGNOFF_NETLIST)]] {
    lappend included [string map [list "$root/" ""] $path]
}
puts "model against the whole core, with [expr {[llength $included] ? [join $included {, }] : {no included netlist}}]"
puts [format "gain0_model_db = %.4f" [lindex $model_db 0]]
puts [format "gain0_core_db = %.4f" [lindex $core_db 0]]
puts [format "err_state = %d" $worst_state]
puts [format "err_db = %.4f" $worst]
puts [format "diff_gain0_model_db = %.4f" [lindex $model_diff_db 0]]
puts [format "diff_gain0_core_db = %.4f" [lindex $core_diff_db 0]]
puts [format "diff_err_state = %d" $diff_worst_state]
puts [format "diff_err_db = %.4f" $diff_worst]
