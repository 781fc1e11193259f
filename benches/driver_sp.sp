ovastep driver_sp: S-parameters of the driver alone between 50 ohm ports, biased by the bias schematic
.include build/netlist/bias.spice

* supply
Vdda vdda 0 {vdd}

* enabled through a source resistance
Ven en_src 0 {vdd}
Ren en_src en 1k

* bias, with the top level's routing estimates on IBIAS and EN
Xbias en ibias ibal vdda 0 bias
Cw_ibias ibias 0 20f
Cw_en en 0 20f

* 50 ohm ports
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut rfin rfout ibias en vdda 0 driver

.control
set num_threads=1
op
sp lin 43 0.4G 2.5G

let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s22 = db(S_2_2)
let gain = vecmin(s21)
let input = vecmax(s11)
let output = vecmax(s22)
echo "gain_db = $&gain"
echo "s11_db = $&input"
echo "s22_db = $&output"
.endc
.end
