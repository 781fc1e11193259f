ovastep headroom: Vds above Vdsat of the driver's devices with 0.36 V peak at the drain
.include spice/ovastep.spice
.param fc=2.45e9

* supply
Vdda vdda 0 {vdd}

* state 0, enabled, static controls through a source resistance
Ven en_src 0 {vdd}
Ren en_src en 1k
Vlow low 0 0
Rb0 low b0 1k
Rb1 low b1 1k
Rb2 low b2 1k
Rb3 low b3 1k

* tone through 50 ohm, rescaled in the control block for 0.36 V peak at the drain
Vsrc src 0 sin(0 0.3 {fc})
Rsrc src rfin 50
Rload rfout 0 50

* balun asleep, the PA's inputs on its outputs
Rbal low bal_en 1k
Cpa_p outp 0 0.3p
Cpa_n outn 0 0.3p

Xdut rfin rfout outp outn en bal_en b0 b1 b2 b3 vdda 0 ovastep_core

* Monitor fingers, one of MN and one of MP, held at the terminal voltages of the stage's
* own devices by sensing sources that draw nothing from the stage. The driver's netlist
* (scripts/driver_sim.tcl) names each merged device's terminals by kind and whole width:
* MN (nfet, 264 um) has drain_n264, gate_n264g and source VSS_n264, MP (pfet, 700 um)
* drain_p700, pgate_p700g and source vdd_sw_p700, so the wiring resistance between the
* terminals and the ports is outside Vds. Each monitor is one schematic finger whose nrd and
* nrs are the whole device's times its finger count; its body sits on its source (MN) or
* VDDA (MP), a few millivolts from the stage's own wells.
Emn_d mn_d 0 xdut.xdriver.drain_n264 xdut.xdriver.VSS_n264 1
Emn_g mn_g 0 xdut.xdriver.gate_n264g xdut.xdriver.VSS_n264 1
Xmon_n mn_d mn_g 0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=5.5 nf=1 ad=0.8 as=0.8 pd=6.6 ps=6.6 nrd=0.0624 nrs=0.0624 sa=0 sb=0 sd=0 mult=1 m=1
Emp_s mp_s 0 xdut.xdriver.vdd_sw_p700 0 1
Emp_g mp_g 0 xdut.xdriver.pgate_p700g 0 1
Emp_d mp_d 0 xdut.xdriver.drain_p700 0 1
Xmon_p mp_d mp_g mp_s vdda sky130_fd_pr__pfet_01v8 L=0.17 W=5 nf=1 ad=0.73 as=0.73 pd=6.1 ps=6.1 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1

* the swing is set at MN's drain terminal
.save v(xdut.xdriver.drain_n264)
+ @m.xmon_n.msky130_fd_pr__nfet_01v8[vds] @m.xmon_n.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmon_p.msky130_fd_pr__pfet_01v8[vds] @m.xmon_p.msky130_fd_pr__pfet_01v8[vdsat]
.tran 5p 30n 0 10p
.control
set num_threads=1
let target = 0.36
let drive = 0.3

* up to four passes, each drive the last one scaled by the drain swing it gave
let pass = 0
let settled = 0
dowhile pass < 4
  alter @vsrc[sin] = [ 0 $&drive 2.45e9 ]
  run
  meas tran high max v(xdut.xdriver.drain_n264) from=20n to=30n
  meas tran low min v(xdut.xdriver.drain_n264) from=20n to=30n
  let swing = (high - low)/2
  let pass = pass + 1
  if abs(swing - target) < 0.005
    let settled = 1
    break
  end
  let drive = drive*target/swing
  destroy
end
if settled = 0
  echo "headroom: the drain swing did not reach 0.36 V peak in four passes"
  quit 1
end

let mn = @m.xmon_n.msky130_fd_pr__nfet_01v8[vds] - @m.xmon_n.msky130_fd_pr__nfet_01v8[vdsat]
let mp = abs(@m.xmon_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmon_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mn_min min mn from=20n to=30n
meas tran mp_min min mp from=20n to=30n
let margin = min(mn_min, mp_min)
echo "drain_peak_v = $&swing"
echo "margin_mn_v = $&mn_min"
echo "margin_mp_v = $&mp_min"
echo "margin_v = $&margin"
.endc
.end
