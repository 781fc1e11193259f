ovastep wake: gain 250 ns after EN, EN 1 ns after clock edge 3, and a second macro with EN 1 ns before edge 4
.include spice/ovastep.spice
.include build/seq/ovastep_seq_routed.spice
.param fc=2.45e9

* supplies, bench drivers apart
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}

* 32 MHz clock, rising edges at 10 + k 31.25 ns
Vclk clk_in 0 pulse(0 {vddd} 10n 0.1n 0.1n 15.525n 31.25n)
Xclk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4

* reset held for the first two cycles
Vrst rst_in 0 pwl(0 0 63.5n 0 63.6n {vddd})
Xrst rst_in 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_4

* EN 1 ns after edge 3, and EN_LATE 1 ns before edge 4
Ven en_in 0 pwl(0 0 104.75n 0 104.85n {vddd})
Xen en_in 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_4
Ven_late en_late_in 0 pwl(0 0 134n 0 134.1n {vddd})
Xen_late en_late_in 0 0 vdrv vdrv en_late sky130_fd_sc_hd__buf_4

* code 0 through a source resistance
Vlow low 0 0
Rd0 low d0 1k
Rd1 low d1 1k
Rd2 low d2 1k
Rd3 low d3 1k

* reference: the RF core started awake in state 0
Vhigh high 0 {vdd}
Rref_en high ref_en 1k

* -20 dBm tone into each through 50 ohm
Vsrc src 0 sin(0 0.063246 {fc})
Rsrc src rfin 50
Rsrc_late src rfin_late 50
Rsrc_ref src rfin_ref 50
Rload rfout 0 50
Rload_late rfout_late 0 50
Rload_ref rfout_ref 0 50

* single-ended mode, the PA's inputs on the sleeping baluns' outputs
Rdiff low diff 1k
Rref_bal low ref_bal_en 1k
Cpa_p outp 0 0.3p
Cpa_n outn 0 0.3p
Cpa_p_late outp_late 0 0.3p
Cpa_n_late outn_late 0 0.3p
Cpa_p_ref outp_ref 0 0.3p
Cpa_n_ref outn_ref 0 0.3p

Xdut rfin rfout outp outn en clk rst_n d0 d1 d2 d3 diff vdda vddd 0 ovastep
Xlate rfin_late rfout_late outp_late outn_late en_late clk rst_n d0 d1 d2 d3 diff vdda vddd 0 ovastep
Rref_b0 low ref_b0 1k
Rref_b1 low ref_b1 1k
Rref_b2 low ref_b2 1k
Rref_b3 low ref_b3 1k
Xref rfin_ref rfout_ref outp_ref outn_ref ref_en ref_bal_en ref_b0 ref_b1 ref_b2 ref_b3 vdda 0 ovastep_core

.save v(en) v(en_late) v(rfout) v(rfout_late) v(rfout_ref)

* Without a floor on breakpoint spacing the run stopped at a clock edge with a timestep
* of 2.5e-23 s.
* noopiter: the operating point found by plain Newton iteration at tt put the 1 dB shunt bodies
* near 0.64 V, and the run then took minutes to pull them back through their resistors
* (doc/notes/bench-integration.md); gmin stepping finds the true one.
.option minbreak=1e-13 noopiter
.tran 5p 404n 0 40p
.control
set num_threads=1
run
set filetype=binary
write wake.raw v(en) v(en_late) v(rfout) v(rfout_late) v(rfout_ref)
.endc
.end
