ovastep curves_sp: S-parameters of the RF core in all 16 states for the datasheet
.include spice/ovastep.spice

Vdda vdda 0 {vdd}

Ven en_src 0 {vdd}
Ren en_src en 1k
Vb0 b0_src 0 0
Rb0 b0_src b0 1k
Vb1 b1_src 0 0
Rb1 b1_src b1 1k
Vb2 b2_src 0 0
Rb2 b2_src b2 1k
Vb3 b3_src 0 0
Rb3 b3_src b3 1k

Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Vbal bal_src 0 0
Rbal bal_src bal_en 1k
Cpa_p outp 0 0.3p
Cpa_n outn 0 0.3p
Xdut rfin rfout outp outn en bal_en b0 b1 b2 b3 vdda 0 ovastep_core

.control
set num_threads=1
op
let vh = v(vdda)
set vhigh = "$&vh"
set wr_singlescale
set wr_vecnames

* one table a state: frequency, S21, S11 and S22 in dB
foreach b3 0 1
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
  let level = $vhigh * $b0
  alter @vb0[dc] = $&level
  let level = $vhigh * $b1
  alter @vb1[dc] = $&level
  let level = $vhigh * $b2
  alter @vb2[dc] = $&level
  let level = $vhigh * $b3
  alter @vb3[dc] = $&level
  sp lin 59 0.1G 3G
  let state = 8*$b3 + 4*$b2 + 2*$b1 + $b0
  let s21 = db(S_2_1)
  let s11 = db(S_1_1)
  let s22 = db(S_2_2)
  set sname = "$&state"
  wrdata state{$sname}.txt s21 s11 s22
end
end
end
end
let done = 16
echo "states = $&done"
.endc
.end
