twoport_tee: unequal resistive tee with a shunt capacitor at 1 GHz, driven from each end
* Z1 = 20, Z2 = 30, Y = 1/100 + j 2 pi 1G 1p, port 2 current read across a 0.5 ohm wire

* forward: 50 ohm source at port 1, 50 ohm load behind the wire at port 2
Vsf srcf 0 dc 0 ac 1
Rsf srcf p1f 50
R1f p1f midf 20
Rshf midf 0 100
Cshf midf 0 1p
R2f midf p2f 30
Rwf p2f tapf 0.5
Rlf tapf 0 50

* reverse: 50 ohm load at port 1, source behind the wire at port 2
Rlr p1r 0 50
R1r p1r midr 20
Rshr midr 0 100
Cshr midr 0 1p
R2r midr p2r 30
Rwr p2r tapr 0.5
Rsr srcr tapr 50
Vsr srcr 0 dc 0 ac 1

.ac lin 1 1e9 1e9
.control
set num_threads=1
set filetype=binary
.endc
.end
