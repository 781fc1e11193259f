# scripts/extracted.tcl: well diodes, pad heads and bodies, and wiring resistance added to the attenuator's extraction

package require tcltest 2.5
namespace import ::tcltest::test

set extracted_script [file join $project_dir scripts extracted.tcl]
set case_netlist [file join $cases_dir extracted_atten.spice]
set case_drawn [file join $cases_dir extracted_atten.drawn]
set case_top [file join $cases_dir extracted_top.spice]

# {exit_code netlist stderr} of one run on the given inputs
proc run_extracted {netlist drawn top args} {
    global extracted_script
    set out [scratch_path extracted.spice]
    file delete $out
    set err [scratch_path extracted.err]
    set code [catch {exec tclsh $extracted_script {*}$args $out $netlist $drawn $top 2>$err}]
    set text ""
    if {[file exists $out]} {
        set channel [open $out]
        set text [read $channel]
        close $channel
    }
    set channel [open $err]
    set stderr [read $channel]
    close $channel
    return [list $code $text $stderr]
}

# Copy of a case file with one string replaced
proc edited {path name from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} { error "$from is not in $path" }
    set copy [scratch_path $name]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $copy
}

proc lines_matching {text pattern} {
    return [llength [lsearch -all -regexp [split $text \n] $pattern]]
}

test extracted-1.1 {every switch gets both diodes with its drawn figures} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top] code text
    list $code [lines_matching $text {^XDPW_}] [lines_matching $text {^XDDN_}] \
        [lines_matching $text {^XDPW_XS2_MI2 xs2_bi2__w_1t\d+ well_50_5_51_715_dw ovastep_pw2dn area=102.5 perim=40.2$}] \
        [lines_matching $text {^XDDN_XS2_MI2 VSS well_50_5_51_715_dw ovastep_ps2dn area=152.25 perim=50.1$}]
} -result {0 20 20 1 1}

test extracted-1.2 {heads in both orders of unequal counts, on the card's own r} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top] code text
    list $code [lines_matching $text {^X66 w_xs1_so w_xs1_si sky130_fd_pr__res_generic_po w=4 l=4.31 r=\{rcp1/13\+rcp1/15\}$}] \
        [lines_matching $text {^X91 w_xs4_to xs4_ao__a_3t91 sky130_fd_pr__res_generic_po w=2 l=7.67 r=\{rcp1/9\+rcp1/5\}$}] \
        [lines_matching $text {sky130_fd_pr__res_generic_po .* r=}] [lines_matching $text {^RHEAD}]
} -result {0 1 1 12 0}

test extracted-1.4 {a pad of two stripes: each stripe gets its own heads} -body {
    set netlist [edited $case_netlist two.spice "X21 xs8_ai IN sky130_fd_pr__res_generic_po w=2 l=7.67" \
                     "X21 xs8_ai IN sky130_fd_pr__res_generic_po w=2 l=7.67\nX21b IN xs8_ai sky130_fd_pr__res_generic_po w=2 l=7.67"]
    set drawn [edited $case_drawn two.drawn "heads XS8 RPI 5 7" "heads XS8 RPI 5 7\nheads XS8 RPI 6 6"]
    lassign [run_extracted $netlist $drawn $case_top] code text
    list $code [lines_matching $text {^X21 .* r=\{rcp1/5\+rcp1/7\}$}] [lines_matching $text {^X21b .* r=\{rcp1/6\+rcp1/6\}$}]
} -result {0 1 1}

test extracted-1.5 {without the wells: no diodes and no wires, the plates stay, the heads are there} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top -nowells] code text
    list $code [lines_matching $text {^XD(PW|DN)_}] [lines_matching $text {^RWIRE}] [lines_matching $text {sky130_fd_pr__res_generic_po .* r=}] \
        [expr {[lines_matching $text {^C}] > [lines_matching [lindex [run_extracted $case_netlist $case_drawn $case_top] 1] {^C}]}]
} -result {0 0 0 12 1}

test extracted-1.3 {well plates go, other capacitance stays} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top] code text
    list $code [lines_matching $text {^Cw}] [lines_matching $text {^Cw\d+ IN VSS 1e-11$}]
} -result {0 2 1}

test extracted-1.6 {fingers of one switch, either way round, become one device with nf} -body {
    set netlist [edited $case_netlist fingers.spice \
        "X0 IN xs8_gs N1 xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15" \
        "X0 IN xs8_gs N1 xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15\nX0b N1 xs8_gs IN xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=2.0 pd=12 as=1.0 ps=8 w=10 l=0.15"]
    lassign [run_extracted $netlist $case_drawn $case_top] code text
    list $code [lines_matching $text {^X0b }] \
        [lines_matching $text {^X0 w_xs8_si xs8_gs w_xs8_so xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=2.65 pd=18.33 as=3.65 ps=22.33 w=20 l=0.15 nf=2$}]
} -result {0 0 1}

test extracted-1.7 {fingers of another gate or length stay apart} -body {
    set netlist [edited $case_netlist apart.spice \
        "X0 IN xs8_gs N1 xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15" \
        "X0 IN xs8_gs N1 xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15\nX0b N1 xs8_gs IN xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.3"]
    lassign [run_extracted $netlist $case_drawn $case_top] code text
    list $code [lines_matching $text {^X0b .* w=10 l=0.3 nf=1$}] [lines_matching $text {^X0 .* w=10 l=0.15 nf=1$}] [lines_matching $text {^X4 .* nf=1$}]
} -result {0 1 1 1}

test extracted-2.8 {a transistor value that is not a number stops the run} -body {
    set netlist [edited $case_netlist garbled.spice "ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15" "ad=1.65 pd=10.33 as=1.65 ps=10.33 w=ten l=0.15"]
    lassign [run_extracted $netlist $case_drawn $case_top] code text stderr
    list $code [string match "*cannot read 'w=ten'*" $stderr]
} -result {1 1}

test extracted-2.1 {a deep n-well that is not where it was drawn stops the run} -body {
    set netlist [edited $case_netlist moved.spice well_50_5_51_715_dw well_50_5_51_72_dw]
    lassign [run_extracted $netlist $case_drawn $case_top] code text stderr
    list $code [string match "*switch XS2 MI2: no deep n-well net*" $stderr]
} -result {1 1}

test extracted-2.2 {a switch without its body net stops the run} -body {
    set netlist [edited $case_netlist nobody.spice xs8_bi1 xs8_bx1]
    lassign [run_extracted $netlist $case_drawn $case_top] code text stderr
    list $code [string match "*switch XS8 MI1: no body net xs8_bi1*" $stderr]
} -result {1 1}

test extracted-2.3 {a pad missing from the extraction stops the run} -body {
    set netlist [edited $case_netlist nopad.spice "X44 xs2_ai N1 sky130_fd_pr__res_generic_po w=2 l=7.67" "* X44 not extracted"]
    lassign [run_extracted $netlist $case_drawn $case_top] code text stderr
    list $code [string match "*pad XS2_RPI has 0 of its 1 drawn stripes*" $stderr]
} -result {1 1}

test extracted-2.4 {a drawn list without one switch stops the run} -body {
    set drawn [edited $case_drawn short.drawn "well XS4 MO2" "# well XS4 MO2"]
    lassign [run_extracted $case_netlist $drawn $case_top] code text stderr
    list $code [string match "*lists 19 switches*" $stderr]
} -result {1 1}

test extracted-2.6 {a stripe more than drawn stops the run} -body {
    set netlist [edited $case_netlist extra.spice "X21 xs8_ai IN sky130_fd_pr__res_generic_po w=2 l=7.67" \
                     "X21 xs8_ai IN sky130_fd_pr__res_generic_po w=2 l=7.67\nX21b IN xs8_ai sky130_fd_pr__res_generic_po w=2 l=7.67"]
    lassign [run_extracted $netlist $case_drawn $case_top] code text stderr
    list $code [string match "*pad XS8_RPI has more stripes*" $stderr]
} -result {1 1}

test extracted-2.7 {a drawn stripe missing from the extraction stops the run} -body {
    set drawn [edited $case_drawn more.drawn "heads XS8 RPI 5 7" "heads XS8 RPI 5 7\nheads XS8 RPI 6 6"]
    lassign [run_extracted $case_netlist $drawn $case_top] code text stderr
    list $code [string match "*pad XS8_RPI has 1 of its 2 drawn stripes*" $stderr]
} -result {1 1}

test extracted-2.5 {a missing input stops the run} -body {
    lassign [run_extracted [scratch_path none.spice] $case_drawn $case_top] code text stderr
    list $code [string match "*cannot read*" $stderr] $text
} -result {1 1 {}}

test extracted-1.8 {each RF device moves onto its node along the rails; ports and wiring capacitance stay} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top] code text
    list $code \
        [lines_matching $text {^X0 w_xs8_si xs8_gs w_xs8_so xs8_bs__w_1t0 }] \
        [lines_matching $text {^X8 xs8_mi1 xs8_gi2 w_xs8_gi xs8_bi2__w_1t8 }] \
        [lines_matching $text {^X16 xs8_mo1 xs8_go2 w_xs8_go xs8_bo2__w_1t16 }] \
        [lines_matching $text {^X4 xs8_ai xs8_gi1 xs8_mi1 }] \
        [lines_matching $text {^X44 xs2_ai w_xs2_ti sky130_fd_pr__res_generic_po }] \
        [lines_matching $text {^XC2O w_xs2_to xs2_ao sky130_fd_pr__cap_mim_m3_1 }] \
        [lines_matching $text {^XBL1 IN VSS VSS }] [lines_matching $text {^Cw93 N1 VSS 2e-14$}]
} -result {0 1 1 1 1 1 1 1 1}

test extracted-1.9 {the drawn wires as resistors: sections meet on their net, ports get stubs} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top] code text
    list $code [lines_matching $text {^RWIRE\d+ }] \
        [lines_matching $text {^RWIRE\d+ w_xs8_gi w_xs8_strapi 1.0$}] \
        [lines_matching $text {^RWIRE\d+ w_xs8_so n1 0.7$}] [lines_matching $text {^RWIRE\d+ n1 w_xs2_ti 0.4$}] \
        [lines_matching $text {^RWIRE\d+ IN w_xs8_in 0.03$}] [lines_matching $text {^RWIRE\d+ w_xs4_out OUT 0.04$}] \
        [lines_matching $text {^RWIRE\d+ VSS w_trunk_top_xs8 0.1$}]
} -result {0 53 1 1 1 1 1 1}

test extracted-1.10 {without the wells, each arm's ground resistance to VSS sits in its pad stripes' r} -body {
    # one path to VSS each: the lower trunk is 1 Mohm a piece in the case's drawn wires
    lassign [run_extracted $case_netlist $case_drawn $case_top -nowells] code text
    list $code [lines_matching $text {^X21 xs8_ai IN .* r=\{rcp1/5\+rcp1/7\+1.7000\}$}] \
        [lines_matching $text {^X22 N1 xs8_ao__a_3t22 .* r=\{rcp1/9\+rcp1/5\+3.2000\}$}] \
        [lines_matching $text {^X44 xs2_ai N1 .* r=\{rcp1/5\+rcp1/7\+2.7000\}$}] \
        [lines_matching $text {^X20 N1 IN .* r=\{rcp1/11\+rcp1/13\}$}]
} -result {0 1 1 1 1}

test extracted-1.11 {two stripes in one arm carry twice its ground resistance each} -body {
    set netlist [edited $case_netlist twoarm.spice "X21 xs8_ai IN sky130_fd_pr__res_generic_po w=2 l=7.67" \
                     "X21 xs8_ai IN sky130_fd_pr__res_generic_po w=2 l=7.67\nX21b IN xs8_ai sky130_fd_pr__res_generic_po w=2 l=7.67"]
    set drawn [edited $case_drawn twoarm.drawn "heads XS8 RPI 5 7" "heads XS8 RPI 5 7\nheads XS8 RPI 6 6"]
    lassign [run_extracted $netlist $drawn $case_top -nowells] code text
    list $code [lines_matching $text {^X21 .* r=\{rcp1/5\+rcp1/7\+3.4000\}$}] [lines_matching $text {^X21b .* r=\{rcp1/6\+rcp1/6\+3.4000\}$}]
} -result {0 1 1}

test extracted-1.12 {every pad stripe's body goes to VSS, half at each end, in both netlists} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top] code text
    lassign [run_extracted $case_netlist $case_drawn $case_top -nowells] code_nowells text_nowells
    list $code [lines_matching $text {^CPOLY\d+ }] \
        [lines_matching $text {^CPOLY\d+ w_xs1_so VSS 1.1531e-15$}] [lines_matching $text {^CPOLY\d+ w_xs1_si VSS 1.1531e-15$}] \
        [lines_matching $text {^CPOLY\d+ xs4_ao__a_3t91 VSS 1.2379e-15$}] \
        $code_nowells [lines_matching $text_nowells {^CPOLY\d+ }] [lines_matching $text_nowells {^CPOLY\d+ N3 VSS 1.1531e-15$}]
} -result {0 24 1 1 1 0 24 2}

test extracted-2.10 {a stripe without a readable length stops the run} -body {
    set netlist [edited $case_netlist nolength.spice "X66 N3 N2 sky130_fd_pr__res_generic_po w=4 l=4.31" \
                     "X66 N3 N2 sky130_fd_pr__res_generic_po w=4 l=four"]
    lassign [run_extracted $netlist $case_drawn $case_top] code text stderr
    list $code [string match "*stripe X66 has no l*" $stderr]
} -result {1 1}

test extracted-2.9 {a drawn list without one wire stops the run} -body {
    set drawn [edited $case_drawn nowire.drawn "wire XS2:gO XS2:strapO 2.0 {arm O}" "# wire XS2:gO XS2:strapO 2.0 {arm O}"]
    lassign [run_extracted $case_netlist $drawn $case_top] code text stderr
    list $code [string match "*lists 52 wires, expected 53*" $stderr]
} -result {1 1}

test extracted-2.10 {a wire whose resistance is not a number stops the run} -body {
    set drawn [edited $case_drawn badwire.drawn "wire XS1:ti XS1:si 0.05" "wire XS1:ti XS1:si 0,05"]
    lassign [run_extracted $case_netlist $drawn $case_top] code text stderr
    list $code [string match "*wire XS1:ti XS1:si has no resistance*" $stderr]
} -result {1 1}

test extracted-2.11 {a device on an inner RF net that no wire places stops the run} -body {
    set netlist [edited $case_netlist stray.spice "Cw93 N1 VSS 2e-14" "Cw93 N1 VSS 2e-14\nXST N2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=3"]
    lassign [run_extracted $netlist $case_drawn $case_top] code text stderr
    list $code [string match "*XST (sky130_fd_pr__res_high_po_0p35) is on the RF net n2*" $stderr]
} -result {1 1}

test extracted-2.12 {an arm's ground not joined to VSS stops the run} -body {
    set drawn [edited $case_drawn island.drawn "wire VSS trunk_top:XS8 0.1" "wire VSX trunk_top:XS8 0.1"]
    lassign [run_extracted $case_netlist $drawn $case_top -nowells] code text stderr
    list $code [string match "*ground network*" $stderr]
} -result {1 1}

test extracted-3.1 {the kit's well-diode cards follow the cell, each without its rs line} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top] code text
    list $code [lines_matching $text {^\.subckt\s+ovastep_pw2dn\s}] [lines_matching $text {^\.subckt\s+ovastep_ps2dn\s}] \
        [lines_matching $text {^\+\s*rs\s*=}] [lines_matching $text {^\+\s*cj\s*=}] \
        [lines_matching $text {^\+\s*js\s*=}] [lines_matching $text {sky130_fd_pr__model__parasitic__diode_p[ws]2dn\s+area}]
} -result {0 1 1 0 2 2 0}

test extracted-3.2 {without the kit's diode file the run stops} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [scratch_path empty_pdk_root]
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic]
    file mkdir $tech
    set channel [open [file join $tech sky130A.tech] w]
    puts $channel " defaultareacap     *poly active 106.13\n defaultperimeter   *poly active 55.27"
    close $channel
    set result [run_extracted $case_netlist $case_drawn $case_top]
    set ::env(PDK_ROOT) $saved
    lassign $result code text stderr
    list $code [string match "*cannot read*models_diodes.spice*" $stderr]
} -result {1 1}

test extracted-3.4 {without Magic's tech file the run stops, with or without the wells} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [scratch_path no_tech_root]
    file mkdir $::env(PDK_ROOT)
    set with [run_extracted $case_netlist $case_drawn $case_top]
    set without [run_extracted $case_netlist $case_drawn $case_top -nowells]
    set ::env(PDK_ROOT) $saved
    list [lindex $with 0] [string match "*cannot read*sky130A.tech*" [lindex $with 2]] \
        [lindex $without 0] [string match "*cannot read*sky130A.tech*" [lindex $without 2]]
} -result {1 1 1 1}

test extracted-3.3 {the netlist without wells carries no diode cards} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top -nowells] code text
    list $code [lines_matching $text {ovastep_p[ws]2dn}]
} -result {0 0}

tcltest::cleanupTests
