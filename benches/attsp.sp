ovastep attsp: S-parameters of the attenuator alone in all 16 states, 50 ohm ports
.include spice/ovastep.spice

* supply
Vdda vdda 0 {vdd}

* static controls through a source resistance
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

Xdut rfin rfout b0 b1 b2 b3 vdda 0 atten

.control
set num_threads=1
op
let vh = v(vdda)
set vhigh = "$&vh"

set att_err = 0
set s11_worst = -200
set s22_worst = -200
set loss0 = 0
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
    let worst = -vecmin(s21db)
    set loss0 = "$&worst"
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
end
end
end
end

echo "att_err_db = $att_err"
echo "loss0_db = $loss0"
echo "s11_db = $s11_worst"
echo "s22_db = $s22_worst"
.endc
.end
