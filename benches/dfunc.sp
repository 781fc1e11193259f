ovastep dfunc: a single-ended wake, asleep, then a differential wake with codes 0 15 7 8 7 5 10 and one change during an update, EN fall
.include spice/ovastep.spice
.include build/seq/ovastep_seq_routed.spice
.param fc=2.45e9

* supplies, bench drivers apart
Vdda vdda 0 {vdd}
Vdda_dut vdda_dut 0 {vdd}
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}

* 32 MHz clock, rising edges at 10 + k 31.25 ns
Vclk clk_in 0 pulse(0 {vddd} 10n 0.1n 0.1n 15.525n 31.25n)
Xclk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4

* reset held for the first two cycles
Vrst rst_in 0 pwl(0 0 63.5n 0 63.6n {vddd})
Xrst rst_in 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_4

* EN 1 ns after edge 3 and falls after edge 13 (single-ended), rises after edge 17 and falls
* after edge 47 (differential)
Ven en_in 0 pwl(0 0 104.75n 0 104.85n {vddd} 417.25n {vddd} 417.35n 0 542.25n 0 542.35n {vddd}
+ 1479.75n {vddd} 1479.85n 0)
Xen en_in 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_4

* DIFF rises 1 ns after edge 6, while awake in single-ended mode, and is taken at the next wake
Vdiff diff_in 0 pwl(0 0 198.5n 0 198.6n {vddd})
Xdiff diff_in 0 0 vdrv vdrv diff sky130_fd_sc_hd__buf_4

* codes 1 ns after edges: 0, 15 at 26, 7 at 30, 8 at 34, 7 at 38, 5 at 39 (during the update), 10 at 43
Vd0 d0_in 0 pwl(0 0 823.5n 0 823.6n {vddd} 1073.5n {vddd} 1073.6n 0 1198.5n 0 1198.6n {vddd}
+ 1354.75n {vddd} 1354.85n 0)
Vd1 d1_in 0 pwl(0 0 823.5n 0 823.6n {vddd} 1073.5n {vddd} 1073.6n 0 1198.5n 0 1198.6n {vddd}
+ 1229.75n {vddd} 1229.85n 0 1354.75n 0 1354.85n {vddd})
Vd2 d2_in 0 pwl(0 0 823.5n 0 823.6n {vddd} 1073.5n {vddd} 1073.6n 0 1198.5n 0 1198.6n {vddd}
+ 1354.75n {vddd} 1354.85n 0)
Vd3 d3_in 0 pwl(0 0 823.5n 0 823.6n {vddd} 948.5n {vddd} 948.6n 0 1073.5n 0 1073.6n {vddd}
+ 1198.5n {vddd} 1198.6n 0 1354.75n 0 1354.85n {vddd})
Xd0 d0_in 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_4
Xd1 d1_in 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_4
Xd2 d2_in 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_4
Xd3 d3_in 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_4

* reference: the RF core started awake in state 0, its balun enabled at 495 ns while the
* macro sleeps, so that each wake has a reference in its own mode
Vhigh high 0 {vdd}
Rref_en high ref_en 1k
Vlow low 0 0
Rref_b0 low ref_b0 1k
Rref_b1 low ref_b1 1k
Rref_b2 low ref_b2 1k
Rref_b3 low ref_b3 1k
Vref_bal ref_bal_src 0 pwl(0 0 495n 0 495.1n {vdd})
Rref_bal ref_bal_src ref_bal_en 1k

* -20 dBm tone into each through 50 ohm
Vsrc src 0 sin(0 0.063246 {fc})
Rsrc src rfin 50
Rsrc_ref src rfin_ref 50

* RFOUT's 50 ohm load is there in single-ended mode and taken away at 495 ns, while the macro
* sleeps; the PA's inputs stay on OUTP and OUTN throughout
Vload load_on 0 pwl(0 1 495n 1 495.1n 0)
Sload rfout rfout_load load_on 0 load_switch ON
Sload_ref rfout_ref rfout_load_ref load_on 0 load_switch ON
.model load_switch sw(vt=0.5 ron=1m roff=1e12)
Rload rfout_load 0 50
Rload_ref rfout_load_ref 0 50
Cpa_p outp 0 0.3p
Cpa_n outn 0 0.3p
Cpa_p_ref outp_ref 0 0.3p
Cpa_n_ref outn_ref 0 0.3p

Xdut rfin rfout outp outn en clk rst_n d0 d1 d2 d3 diff vdda_dut vddd 0 ovastep
Xref rfin_ref rfout_ref outp_ref outn_ref ref_en ref_bal_en ref_b0 ref_b1 ref_b2 ref_b3 vdda 0 ovastep_core

.save v(en) v(diff) v(d0) v(d1) v(d2) v(d3) v(rfout) v(rfout_ref) v(outp) v(outn) v(outp_ref)
+ v(outn_ref) v(xdut.bal_en) i(vdda_dut) i(vddd)

* Without a floor on breakpoint spacing the run stopped at a clock edge with a timestep
* of 2.5e-23 s.
* noopiter: the operating point found by plain Newton iteration at tt put the 1 dB shunt bodies
* near 0.64 V, and the run then took minutes to pull them back through their resistors
* (doc/notes/bench-integration.md); gmin stepping finds the true one.
.option minbreak=1e-13 noopiter
.tran 5p 1548n 0 40p
.control
set num_threads=1
run
let vdiff = v(outp) - v(outn)
let vdiff_ref = v(outp_ref) - v(outn_ref)
let idda = -i(vdda_dut)
let iddd = -i(vddd)
set filetype=binary
write dfunc.raw v(en) v(diff) v(d0) v(d1) v(d2) v(d3) v(rfout) v(rfout_ref) vdiff vdiff_ref v(xdut.bal_en) idda iddd
.endc
.end
