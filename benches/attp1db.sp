ovastep attp1db: attenuator alone, input 1 dB compression in state 0 at 2.45 GHz
.include spice/ovastep.spice
.param fc=2.45e9

* supply
Vdda vdda 0 {vdd}

* state 0 through a source resistance
Vlow low 0 0
Rb0 low b0 1k
Rb1 low b1 1k
Rb2 low b2 1k
Rb3 low b3 1k

* stepped-power tone, available power +10 to +22 dBm in 2 dB steps, 10 ns each
* The attenuator is linear to well above +10 dBm, so the two lowest steps give its
* small-signal loss. The steps stop at +22 dBm because above it the well junctions conduct
* and the kit's diode cards, with rs near 1e-12 ohm, stop the run with a timestep too small.
* Where it has not compressed by 1 dB at the top step, the post prints that step as a
* lower bound (compressed = 0).
Vamp amp 0 pwl(0 0 0.2n 2 10n 2 10.2n 2.5179 20n 2.5179 20.2n 3.1698 30n 3.1698 30.2n 3.9905
+ 40n 3.9905 40.2n 5.0238 50n 5.0238 50.2n 6.3246 60n 6.3246 60.2n 7.9621 70n 7.9621)
Bsrc src 0 v = v(amp)*sin(2*pi*fc*time)
Rsrc src rfin 50
Rload rfout 0 50

Xdut rfin rfout b0 b1 b2 b3 vdda 0 atten

.save v(src) v(rfout)
.tran 5p 70n 0 10p
.control
set num_threads=1
run
set filetype=binary
write attp1db.raw v(src) v(rfout)
.endc
.end
