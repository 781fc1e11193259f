# Sequencer synthesis to sky130_fd_sc_hd: yosys -c scripts/synth.tcl -- OUT.v

if {[llength $argv] != 1} {
    puts stderr "usage: yosys -c scripts/synth.tcl -- OUT.v"
    exit 2
}
set netlist [file normalize [lindex $argv 0]]
set root [file normalize [file join [file dirname [info script]] ..]]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set output_buffer sky130_fd_sc_hd__buf_4

# abc hangs when TERM is unset or TMPDIR is long
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)]} { set ::env(TERM) dumb }

# Cells we never map to
# The lpflow cells belong to power-gating flows, and the probe, tap and fill cells are
# not logic.
set dont_use {}
foreach pattern {*lpflow* *probe* *tap* *fill* *decap* *diode* *conb* *clkdlybuf* *dlygate* *dlymetal*} {
    lappend dont_use -dont_use $pattern
}

# Sources
yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS --top ovastep_seq \
    [file join $root rtl ovastep_seq.sv] [file join $root rtl ovastep_clkgate.sv]

# Output buffers
# The core is wrapped so that BIAS_EN, BAL_EN and B leave through kit buffers strong enough
# for the bias enable, the balun enable and the four gate drivers, without naming a kit cell
# in the RTL.
yosys rename ovastep_seq ovastep_seq_core
set wrapper [file join /tmp ovastep_seq_wrapper_[pid].v]
set channel [open $wrapper w]
puts $channel "module ovastep_seq (input CLK, input RST_N, input EN, input \[3:0\] D, input DIFF,
  output BIAS_EN, output BAL_EN, output \[3:0\] B);
  wire bias_en_core;
  wire bal_en_core;
  wire \[3:0\] b_core;
  ovastep_seq_core core (.CLK(CLK), .RST_N(RST_N), .EN(EN), .D(D), .DIFF(DIFF),
    .BIAS_EN(bias_en_core), .BAL_EN(bal_en_core), .B(b_core));
  $output_buffer bias_en_buffer (.A(bias_en_core), .X(BIAS_EN));
  $output_buffer bal_en_buffer (.A(bal_en_core), .X(BAL_EN));"
for {set bit 0} {$bit < 4} {incr bit} {
    puts $channel "  $output_buffer b${bit}_buffer (.A(b_core\[$bit\]), .X(B\[$bit\]));"
}
puts $channel "endmodule"
close $channel
yosys read_verilog $wrapper
file delete $wrapper

# Mapping
yosys hierarchy -check -top ovastep_seq
yosys synth -top ovastep_seq -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt_clean
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

# Netlist
file mkdir [file dirname $netlist]
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
