measurement test wake post: two macros woken at 104.75 and 134 ns
* The first is 3 dB high until 2 ns before 250 ns after its EN and 0.1 dB high after; the second
* 10 dB low until 2 ns before 250 ns after its EN and 0.25 dB low after.
.param fc=2.45e9
Ven en 0 pwl(0 0 104.75n 0 104.85n 1.8)
Ven_late en_late 0 pwl(0 0 134n 0 134.1n 1.8)
Vref rfout_ref 0 sin(0 0.05 {fc})
Bout rfout 0 V = 0.05*((time < 352.75n)*1.41254 + (time >= 352.75n)*1.01158)*sin(2*pi*fc*time)
Blate rfout_late 0 V = 0.05*((time < 382n)*0.316228 + (time >= 382n)*0.971628)*sin(2*pi*fc*time)
.tran 10p 404n 0 10p
.control
set filetype=binary
.endc
.end
