ovastep diffsp: differential mode, OUTP - OUTN over the incident wave at RFIN in all 16 states
.include spice/ovastep.spice

* supply
Vdda vdda 0 {vdd}

* static controls through a source resistance, balun awake
Ven en_src 0 {vdd}
Ren en_src en 1k
Rbal en_src bal_en 1k
Vb0 b0_src 0 0
Rb0 b0_src b0 1k
Vb1 b1_src 0 0
Rb1 b1_src b1 1k
Vb2 b2_src 0 0
Rb2 b2_src b2 1k
Vb3 b3_src 0 0
Rb3 b3_src b3 1k

* 50 ohm source whose incident wave at RFIN is 1 V; RFOUT open, the PA's inputs on OUTP and OUTN
Vsrc src 0 dc 0 ac 2
Rsrc src rfin 50
Cpa_p outp 0 0.3p
Cpa_n outn 0 0.3p

Xdut rfin rfout outp outn en bal_en b0 b1 b2 b3 vdda 0 ovastep_core

* the balun alone and asleep, driven at its input, for its load on RFOUT in single-ended mode
Vlow low 0 0
Vload in_sleep 0 dc 0 ac 1
Cpa_p_sleep outp_sleep 0 0.3p
Cpa_n_sleep outn_sleep 0 0.3p
Xsleep in_sleep outp_sleep outn_sleep low ibal_sleep vdda 0 balun

.control
set num_threads=1
op
let vh = v(vdda)
set vhigh = "$&vh"

set att_err = 0
set s11_worst = -200
set imbalance_worst = 0
set phase_worst = 0
set gain0 = -200
set sleep_cap = 0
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
  ac lin 43 0.4G 2.5G

  let state = 8*$b3 + 4*$b2 + 2*$b1 + $b0
  let gaindb = db(v(outp) - v(outn))
  if state = 0
    set refplot = $curplot
    let low = vecmin(gaindb)
    set gain0 = "$&low"
    let cap = vecmax(imag(-i(vload))/(2*pi*real(frequency)))*1e15
    set sleep_cap = "$&cap"
  end

  let error = vecmax(abs({$refplot}.gaindb - gaindb - state))
  if error > $att_err
    set att_err = "$&error"
  end

  let s11 = vecmax(db(v(rfin) - 1))
  if s11 > $s11_worst
    set s11_worst = "$&s11"
  end

  * balance: -OUTP/OUTN is 1 at 0 degrees when balanced, far from the phase wrap
  let ratio = -v(outp)/v(outn)
  let imbalance = vecmax(abs(db(ratio)))
  if imbalance > $imbalance_worst
    set imbalance_worst = "$&imbalance"
  end
  let phase = vecmax(abs(ph(ratio)))*180/pi
  if phase > $phase_worst
    set phase_worst = "$&phase"
  end
end
end
end
end

echo "att_err_db = $att_err"
echo "gain0_db = $gain0"
echo "s11_db = $s11_worst"
echo "imbalance_db = $imbalance_worst"
echo "phase_err_deg = $phase_worst"
echo "sleep_cap_ff = $sleep_cap"
.endc
.end
