measurement test dfunc timeline at 2.45 GHz with planted errors
* EN, DIFF and D as in benches/dfunc.sp. Single-ended wake: RFOUT 0.2 dB above its reference.
* Balun asleep: OUTP - OUTN 40 dB under its differential level. Differential wake: code 0 is
* 0.3 dB low, code 8 0.45 dB high and code 10 0.2 dB low, the rest exact. Supply 10.5 mA in the
* single-ended wake and 15.5 mA in the differential one. BAL_EN rises at 572.5 ns.
.param fc=2.45e9
Ven en 0 pwl(0 0 104.75n 0 104.85n 1.8 417.25n 1.8 417.35n 0 542.25n 0 542.35n 1.8 1479.75n 1.8 1479.85n 0)
Vbal bal 0 pwl(0 0 572.5n 0 572.6n 1.8 1510n 1.8 1510.1n 0)
Vd0 d0 0 pwl(0 0 823.5n 0 823.6n 1.8 1073.5n 1.8 1073.6n 0 1198.5n 0 1198.6n 1.8 1354.75n 1.8 1354.85n 0)
Vd1 d1 0 pwl(0 0 823.5n 0 823.6n 1.8 1073.5n 1.8 1073.6n 0 1198.5n 0 1198.6n 1.8 1229.75n 1.8 1229.85n 0 1354.75n 0 1354.85n 1.8)
Vd2 d2 0 pwl(0 0 823.5n 0 823.6n 1.8 1073.5n 1.8 1073.6n 0 1198.5n 0 1198.6n 1.8 1354.75n 1.8 1354.85n 0)
Vd3 d3 0 pwl(0 0 823.5n 0 823.6n 1.8 948.5n 1.8 948.6n 0 1073.5n 0 1073.6n 1.8 1198.5n 1.8 1198.6n 0 1354.75n 0 1354.85n 1.8)

* code on the pins, and the planted error in dB for each code
Bcode code 0 V = (v(d0) > 0.9) + 2*(v(d1) > 0.9) + 4*(v(d2) > 0.9) + 8*(v(d3) > 0.9)
Berr err 0 V = (v(code) < 0.5)*(-0.3) + (abs(v(code) - 8) < 0.5)*0.45 + (abs(v(code) - 10) < 0.5)*(-0.2)

Vref rfout_ref 0 sin(0 0.05 {fc})
Brf rfout 0 V = 0.05*pwr(10, 0.2/20)*sin(2*pi*fc*time)
Bdref vdiff_ref 0 V = 0.1*(time > 495n)*sin(2*pi*fc*time)
Bdiff vdiff 0 V = 0.1*((time < 542.25n)*0.01 + (time > 542.25n)*pwr(10, (v(err) - v(code))/20))*sin(2*pi*fc*time)
Vidda idda 0 pwl(0 0.010 542n 0.010 542.1n 0.015)
Viddd iddd 0 0.0005

.tran 10p 1548n 0 10p
.control
set filetype=binary
.endc
.end
