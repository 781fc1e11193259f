model_balun: a load on a 50 ohm source with two unequal complex ratios to its outputs, at 2.45 GHz
* Y = 1/48 + j 2 pi 2.45G 40f, OUTP = 1.2 IN / (1 + j w 100 0.3p), OUTN = -0.9 IN / (1 + j w 150 0.3p)

Vs src 0 dc 0 ac 1
Rs src in 50
Rt in 0 48
Ct in 0 40f

Ep p1 0 in 0 1.2
Rp p1 outp 100
Cp outp 0 0.3p
En n1 0 in 0 -0.9
Rn n1 outn 150
Cn outn 0 0.3p

.ac lin 1 2.45e9 2.45e9
.control
set num_threads=1
set filetype=binary
.endc
.end
