measurement test envelopes that leave their band after a settled instant, at 1 GHz
* drift: 0.2 until 25 ns, then 0.15
* bump_dip: 0.2, +1 dB from 22 to 24 ns, -2 dB from 30 to 32 ns
* dip_bump: 0.2, -2 dB from 22 to 24 ns, +1 dB from 30 to 32 ns
B1 drift 0 V = (0.2 - 0.05*u(time - 25n))*sin(2*pi*1e9*time)
B2 bump_dip 0 V = 0.2*(1 + 0.12202*u(time - 22n)*u(24n - time) - 0.20567*u(time - 30n)*u(32n - time))*sin(2*pi*1e9*time)
B3 dip_bump 0 V = 0.2*(1 - 0.20567*u(time - 22n)*u(24n - time) + 0.12202*u(time - 30n)*u(32n - time))*sin(2*pi*1e9*time)

.tran 10p 40n 0 10p
.control
set filetype=binary
.endc
.end
