# scripts/extracted.tcl: well diodes and pad heads added to the attenuator's extraction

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
        [lines_matching $text {^XDPW_XS2_MI2 xs2_bi2__w_1t\d+ well_50_5_51_715_dw sky130_fd_pr__model__parasitic__diode_pw2dn area=102.5 perim=40.2$}] \
        [lines_matching $text {^XDDN_XS2_MI2 VSS well_50_5_51_715_dw sky130_fd_pr__model__parasitic__diode_ps2dn area=152.25 perim=50.1$}]
} -result {0 20 20 1 1}

test extracted-1.2 {heads in both orders of unequal counts, on the card's own r} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top] code text
    list $code [lines_matching $text {^X\d+ N3__a_1t\d+ N2__a_2t\d+ sky130_fd_pr__res_generic_po w=4 l=4.31 r=\{rcp1/13\+rcp1/15\}$}] \
        [lines_matching $text {^X\d+ OUT xs4_ao__a_3t\d+ sky130_fd_pr__res_generic_po w=2 l=7.67 r=\{rcp1/9\+rcp1/5\}$}] \
        [lines_matching $text {sky130_fd_pr__res_generic_po .* r=}] [lines_matching $text {^RHEAD}]
} -result {0 1 1 12 0}

test extracted-1.4 {a pad of two stripes: each stripe gets its own heads} -body {
    set netlist [edited $case_netlist two.spice "X21 xs8_ai IN sky130_fd_pr__res_generic_po w=2 l=7.67" \
                     "X21 xs8_ai IN sky130_fd_pr__res_generic_po w=2 l=7.67\nX21b IN xs8_ai sky130_fd_pr__res_generic_po w=2 l=7.67"]
    set drawn [edited $case_drawn two.drawn "heads XS8 RPI 5 7" "heads XS8 RPI 5 7\nheads XS8 RPI 6 6"]
    lassign [run_extracted $netlist $drawn $case_top] code text
    list $code [lines_matching $text {^X21 .* r=\{rcp1/5\+rcp1/7\}$}] [lines_matching $text {^X21b .* r=\{rcp1/6\+rcp1/6\}$}]
} -result {0 1 1}

test extracted-1.5 {without the wells: no diodes, the plates stay, the heads are there} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top -nowells] code text
    list $code [lines_matching $text {^XD(PW|DN)_}] [lines_matching $text {sky130_fd_pr__res_generic_po .* r=}] \
        [expr {[lines_matching $text {^C}] > [lines_matching [lindex [run_extracted $case_netlist $case_drawn $case_top] 1] {^C}]}]
} -result {0 0 12 1}

test extracted-1.3 {well plates go, other capacitance stays} -body {
    lassign [run_extracted $case_netlist $case_drawn $case_top] code text
    list $code [lines_matching $text {^Cw}] [lines_matching $text {^Cw\d+ IN VSS 1e-11$}]
} -result {0 1 1}

test extracted-1.6 {fingers of one switch, either way round, become one device with nf} -body {
    set netlist [edited $case_netlist fingers.spice \
        "X0 IN xs8_gs N1 xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15" \
        "X0 IN xs8_gs N1 xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15\nX0b N1 xs8_gs IN xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=2.0 pd=12 as=1.0 ps=8 w=10 l=0.15"]
    lassign [run_extracted $netlist $case_drawn $case_top] code text
    list $code [lines_matching $text {^X0b }] \
        [lines_matching $text {^X0 IN xs8_gs N1 xs8_bs__w_1t0 sky130_fd_pr__nfet_01v8 ad=2.65 pd=18.33 as=3.65 ps=22.33 w=20 l=0.15 nf=2$}]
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
    set netlist [edited $case_netlist nopad.spice {xs2_ai N1 sky130_fd_pr__res_generic_po} {xs2_ai N1 sky130_fd_pr__res_generic_nd}]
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

tcltest::cleanupTests
