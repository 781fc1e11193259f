ovastep current: supply current awake in state 0 and asleep, clock running or stopped or reset held
.include spice/ovastep.spice
.include build/seq/ovastep_seq_routed.spice

* supplies of each macro apart, bench drivers apart
* VDDD and every digital input follow vddd, which may sit above or below VDDA.
Vdda_a vdda_a 0 {vdd}
Vddd_a vddd_a 0 {vddd}
Vdda_b vdda_b 0 {vdd}
Vddd_b vddd_b 0 {vddd}
Vdda_c vdda_c 0 {vdd}
Vddd_c vddd_c 0 {vddd}
Vdrv vdrv 0 {vddd}

* 32 MHz clock, rising edges at 10 + k 31.25 ns
Vclk clk_in 0 pulse(0 {vddd} 10n 0.1n 0.1n 15.525n 31.25n)
Xclk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4

* the same clock stopped after edge 16, two edges after EN falls
Vclk_stop clk_stop_in 0 pwl(0 0 10.00n 0 10.10n {vddd} 25.625n {vddd} 25.725n 0 41.25n 0 41.35n {vddd}
+ 56.875n {vddd} 56.975n 0 72.50n 0 72.60n {vddd} 88.125n {vddd} 88.225n 0 103.75n 0 103.85n {vddd}
+ 119.375n {vddd} 119.475n 0 135.00n 0 135.10n {vddd} 150.625n {vddd} 150.725n 0 166.25n 0 166.35n {vddd}
+ 181.875n {vddd} 181.975n 0 197.50n 0 197.60n {vddd} 213.125n {vddd} 213.225n 0 228.75n 0 228.85n {vddd}
+ 244.375n {vddd} 244.475n 0 260.00n 0 260.10n {vddd} 275.625n {vddd} 275.725n 0 291.25n 0 291.35n {vddd}
+ 306.875n {vddd} 306.975n 0 322.50n 0 322.60n {vddd} 338.125n {vddd} 338.225n 0 353.75n 0 353.85n {vddd}
+ 369.375n {vddd} 369.475n 0 385.00n 0 385.10n {vddd} 400.625n {vddd} 400.725n 0 416.25n 0 416.35n {vddd}
+ 431.875n {vddd} 431.975n 0 447.50n 0 447.60n {vddd} 463.125n {vddd} 463.225n 0 478.75n 0 478.85n {vddd}
+ 494.375n {vddd} 494.475n 0 510.00n 0 510.10n {vddd} 525.625n {vddd} 525.725n 0)
Xclk_stop clk_stop_in 0 0 vdrv vdrv clk_stop sky130_fd_sc_hd__buf_4

* reset held for the first two cycles
Vrst rst_in 0 pwl(0 0 63.5n 0 63.6n {vddd})
Xrst rst_in 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_4

* EN 1 ns after edge 3, falls 1 ns after edge 14
Ven en_in 0 pwl(0 0 104.75n 0 104.85n {vddd} 448.5n {vddd} 448.6n 0)
Xen en_in 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_4

* code 0 through a source resistance
Vlow low 0 0
Rd0 low d0 1k
Rd1 low d1 1k
Rd2 low d2 1k
Rd3 low d3 1k

* c: EN low and RST_N held low throughout
Ren_c low en_c 1k
Rrst_c low rst_n_c 1k

* Differential mode: awake, the balun draws its current on top of the single-ended path's,
* and asleep it is the same in both modes. RFOUT is left open, the PA's inputs sit on OUTP
* and OUTN, and RFIN is terminated, with no tone.
Rdiff vdrv diff 1k
Rsrc_a rfin_a 0 50
Cpa_p_a outp_a 0 0.3p
Cpa_n_a outn_a 0 0.3p
Rsrc_b rfin_b 0 50
Cpa_p_b outp_b 0 0.3p
Cpa_n_b outn_b 0 0.3p
Rsrc_c rfin_c 0 50
Cpa_p_c outp_c 0 0.3p
Cpa_n_c outn_c 0 0.3p

Xa rfin_a rfout_a outp_a outn_a en clk rst_n d0 d1 d2 d3 diff vdda_a vddd_a 0 ovastep
Xb rfin_b rfout_b outp_b outn_b en clk_stop rst_n d0 d1 d2 d3 diff vdda_b vddd_b 0 ovastep
Xc rfin_c rfout_c outp_c outn_c en_c clk rst_n_c d0 d1 d2 d3 diff vdda_c vddd_c 0 ovastep

.save i(vdda_a) i(vddd_a) i(vdda_b) i(vddd_b) i(vdda_c) i(vddd_c)
.save v(clk) v(en) v(xa.bias_en) v(xa.bal_en) v(xa.b3) v(xa.b0_d) v(xa.xseq.core_clock_gate_gclk)
.save v(xc.bias_en) v(xc.b3) v(xc.xseq.core_clock_gate_gclk)

* Without a floor on breakpoint spacing the run stopped at a clock edge with a timestep
* of 2.5e-23 s.
* Gear integration: at tt the trapezoidal rule took three times the Newton iterations on the
* extracted well diodes and did not end in 60 minutes (doc/notes/bench-integration.md).
.option minbreak=1e-13 method=gear
.tran 10p 825n 0 0.5n
.control
set num_threads=1
run

* awake: edges 10 to 14; asleep: edges 22 to 26
meas tran ia_on avg i(vdda_a) from=322.5n to=447.5n
meas tran id_on avg i(vddd_a) from=322.5n to=447.5n
meas tran ia_off avg i(vdda_a) from=697.5n to=822.5n
meas tran id_off avg i(vddd_a) from=697.5n to=822.5n
meas tran ia_stop avg i(vdda_b) from=697.5n to=822.5n
meas tran id_stop avg i(vddd_b) from=697.5n to=822.5n
meas tran ia_reset avg i(vdda_c) from=697.5n to=822.5n
meas tran id_reset avg i(vddd_c) from=697.5n to=822.5n
let idd = -(ia_on + id_on)*1e3
let ipd = -(ia_off + id_off)*1e6
let ipd_stop = -(ia_stop + id_stop)*1e6
let ipd_reset = -(ia_reset + id_reset)*1e6
let ipd_vdda = -ia_off*1e6
let ipd_vddd = -id_off*1e6
echo "idd_ma = $&idd"
echo "ipd_ua = $&ipd"
echo "ipd_stop_ua = $&ipd_stop"
echo "ipd_reset_ua = $&ipd_reset"
echo "ipd_vdda_ua = $&ipd_vdda"
echo "ipd_vddd_ua = $&ipd_vddd"

set filetype=binary
write current.raw v(clk) v(en) v(xa.bias_en) v(xa.bal_en) v(xa.b3) v(xa.b0_d) v(xa.xseq.core_clock_gate_gclk) v(xc.bias_en) v(xc.b3) v(xc.xseq.core_clock_gate_gclk) i(vdda_a) i(vddd_a) i(vdda_c) i(vddd_c)
.endc
.end
