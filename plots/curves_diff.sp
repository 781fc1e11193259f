ovastep curves_diff: OUTP and OUTN in differential mode, state 0, for the datasheet
.include spice/ovastep.spice

Vdda vdda 0 {vdd}

Ven en_src 0 {vdd}
Ren en_src en 1k
Rbal en_src bal_en 1k
Vlow low 0 0
Rb0 low b0 1k
Rb1 low b1 1k
Rb2 low b2 1k
Rb3 low b3 1k

* incident wave of 1 V at RFIN, RFOUT open, the PA's inputs on OUTP and OUTN
Vsrc src 0 dc 0 ac 2
Rsrc src rfin 50
Cpa_p outp 0 0.3p
Cpa_n outn 0 0.3p

Xdut rfin rfout outp outn en bal_en b0 b1 b2 b3 vdda 0 ovastep_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 59 0.1G 3G

* frequency, OUTP and OUTN over the incident wave in dB, and the phase of -OUTP/OUTN in degrees
let outp_db = db(v(outp))
let outn_db = db(v(outn))
let phase_deg = ph(-v(outp)/v(outn))*180/pi
wrdata diff.txt outp_db outn_db phase_deg
let done = 1
echo "written = $&done"
.endc
.end
