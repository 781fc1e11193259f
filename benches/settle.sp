ovastep settle: 8 dB bit toggled both ways, output envelope against static references
.include spice/ovastep.spice
.param fc=2.45e9

* supplies, bench drivers apart
Vdda vdda 0 {vdd}
Vdrv vdrv 0 {vdd}

* enabled, bits 0 to 2 low through a source resistance
Ven en_src 0 {vdd}
Ren en_src en 1k
Vlow low 0 0
Rb0 low b0 1k
Rb1 low b1 1k
Rb2 low b2 1k

* B3 through a kit buffer: rises at 20 ns, falls at 120 ns
Vb3 b3_in 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Xb3 b3_in 0 0 vdrv vdrv b3 sky130_fd_sc_hd__buf_4

* references: B3 held low and high
Rb3lo low b3_lo 1k
Rb3hi en_src b3_hi 1k

* -20 dBm tone into each core through 50 ohm
Vsrc src 0 sin(0 0.063246 {fc})
Rsrc src rfin 50
Rsrc_lo src rfin_lo 50
Rsrc_hi src rfin_hi 50
Rload rfout 0 50
Rload_lo rfout_lo 0 50
Rload_hi rfout_hi 0 50

* baluns asleep, the PA's inputs on their outputs
Rbal low bal_en 1k
Cpa_p outp 0 0.3p
Cpa_n outn 0 0.3p
Cpa_p_lo outp_lo 0 0.3p
Cpa_n_lo outn_lo 0 0.3p
Cpa_p_hi outp_hi 0 0.3p
Cpa_n_hi outn_hi 0 0.3p

Xdut rfin rfout outp outn en bal_en b0 b1 b2 b3 vdda 0 ovastep_core
Xref_lo rfin_lo rfout_lo outp_lo outn_lo en bal_en b0 b1 b2 b3_lo vdda 0 ovastep_core
Xref_hi rfin_hi rfout_hi outp_hi outn_hi en bal_en b0 b1 b2 b3_hi vdda 0 ovastep_core

.save v(b3) v(rfout) v(rfout_lo) v(rfout_hi)

* Without a floor on breakpoint spacing the run stopped at a clock edge with a timestep
* of 2.5e-23 s.
* The plain Newton operating point leaves the bodies of the reference macros' 1 dB shunt
* switches at 0.64 V on the extracted attenuator, and the transient then crawls. Going straight
* to gmin stepping finds the true point (bodies at 0 V).
* With the stop at 185 ns the run with the planted long gates (atten_gate_long_extracted) failed
* on its very last step at ss_cold, timestep 2.5e-23 s; the post reads to the record's end.
.option minbreak=1e-13 noopiter
.tran 5p 186n 0 20p
.control
set num_threads=1
run
set filetype=binary
write settle.raw v(b3) v(rfout) v(rfout_lo) v(rfout_hi)
.endc
.end
