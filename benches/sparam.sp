ovastep sparam: S-parameters of the RF core in all 16 states
.include spice/ovastep.spice

* supply
Vdda vdda 0 {vdd}

* static controls through a source resistance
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

* 50 ohm ports
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* balun asleep, the PA's inputs on its outputs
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

set att_err = 0
set s11_worst = -200
set s22_worst = -200
set mu_worst = 1e9
set gain0 = -200
set refplot = none

* state = 8 b3 + 4 b2 + 2 b1 + b0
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
  sp lin 43 0.4G 2.5G

  let state = 8*$b3 + 4*$b2 + 2*$b1 + $b0
  let s21db = db(S_2_1)
  if state = 0
    set refplot = $curplot
    let low = vecmin(s21db)
    set gain0 = "$&low"
  end

  let error = vecmax(abs({$refplot}.s21db - s21db - state))
  if error > $att_err
    set att_err = "$&error"
  end

  let s11 = vecmax(db(S_1_1))
  if s11 > $s11_worst
    set s11_worst = "$&s11"
  end
  let s22 = vecmax(db(S_2_2))
  if s22 > $s22_worst
    set s22_worst = "$&s22"
  end

  * Edwards-Sinsky stability factor
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
  let mulow = vecmin(mu)
  if mulow < $mu_worst
    set mu_worst = "$&mulow"
  end
end
end
end
end

echo "att_err_db = $att_err"
echo "gain0_db = $gain0"
echo "s11_db = $s11_worst"
echo "s22_db = $s22_worst"
echo "mu_min = $mu_worst"
.endc
.end
