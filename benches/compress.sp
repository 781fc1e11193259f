ovastep compress: output 1 dB compression in state 0 at 2.45 GHz
.include spice/ovastep.spice
.param fc=2.45e9

* supply
Vdda vdda 0 {vdd}

* state 0, enabled, static controls through a source resistance
Ven en_src 0 {vdd}
Ren en_src en 1k
Vlow low 0 0
Rb0 low b0 1k
Rb1 low b1 1k
Rb2 low b2 1k
Rb3 low b3 1k

* stepped-power tone: available power -20, -16, then -12 to +8 dBm in 2 dB steps
* The driver's self-bias nodes drift under a large tone for some tens of ns, so a step
* must be long enough that doubling it moves OP1dB by under 0.05 dB (40 ns, see
* doc/notes/compress-step-length.md). The post script is told the same length.
.param step=40n
Vamp amp 0 pwl(0 0 0.2n 0.063246 {1*step} 0.063246 {1*step+0.2n} 0.10024 {2*step} 0.10024
+ {2*step+0.2n} 0.15887 {3*step} 0.15887 {3*step+0.2n} 0.2 {4*step} 0.2 {4*step+0.2n} 0.25179
+ {5*step} 0.25179 {5*step+0.2n} 0.31698 {6*step} 0.31698 {6*step+0.2n} 0.39905 {7*step} 0.39905
+ {7*step+0.2n} 0.50238 {8*step} 0.50238 {8*step+0.2n} 0.63246 {9*step} 0.63246
+ {9*step+0.2n} 0.79621 {10*step} 0.79621 {10*step+0.2n} 1.0024 {11*step} 1.0024
+ {11*step+0.2n} 1.2619 {12*step} 1.2619 {12*step+0.2n} 1.5887 {13*step} 1.5887)
Bsrc src 0 v = v(amp)*sin(2*pi*fc*time)
Rsrc src rfin 50
Rload rfout 0 50

* balun asleep, the PA's inputs on its outputs
Rbal low bal_en 1k
Cpa_p outp 0 0.3p
Cpa_n outn 0 0.3p

Xdut rfin rfout outp outn en bal_en b0 b1 b2 b3 vdda 0 ovastep_core

.save v(src) v(rfout)
.tran 5p 520n 0 10p
.control
set num_threads=1
run
set filetype=binary
write compress.raw v(src) v(rfout)
.endc
.end
