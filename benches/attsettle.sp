ovastep attsettle: attenuator alone, 8 dB bit toggled both ways, output envelope against static references
.include spice/ovastep.spice
.param fc=2.45e9

* supply
Vdda vdda 0 {vdd}

* bits 0 to 2 low through a source resistance
Vlow low 0 0
Vhigh high 0 {vdd}
Rb0 low b0 1k
Rb1 low b1 1k
Rb2 low b2 1k

* B3 through 1 kohm with 100 ps edges: rises at 20 ns, falls at 120 ns
Vb3 b3_src 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Rb3 b3_src b3 1k

* references: B3 held low and high
Rb3lo low b3_lo 1k
Rb3hi high b3_hi 1k

* -20 dBm tone into each attenuator through 50 ohm
Vsrc src 0 sin(0 0.063246 {fc})
Rsrc src rfin 50
Rsrc_lo src rfin_lo 50
Rsrc_hi src rfin_hi 50
Rload rfout 0 50
Rload_lo rfout_lo 0 50
Rload_hi rfout_hi 0 50

Xdut rfin rfout b0 b1 b2 b3 vdda 0 atten
Xref_lo rfin_lo rfout_lo b0 b1 b2 b3_lo vdda 0 atten
Xref_hi rfin_hi rfout_hi b0 b1 b2 b3_hi vdda 0 atten

.save v(b3) v(rfout) v(rfout_lo) v(rfout_hi)
.tran 5p 185n 0 20p
.control
set num_threads=1
run
set filetype=binary
write settle.raw v(b3) v(rfout) v(rfout_lo) v(rfout_hi)
.endc
.end
