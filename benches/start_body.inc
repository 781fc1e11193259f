* bias start-up: three copies of the bias with its driver, each against its own operating point

* awake = 1 holds every copy enabled and powered for its own operating point
.param awake=1

* reference supply, bench drivers apart
Vdda vdda 0 {vdd}
Vdrv vdrv 0 {vdd}
Vhalf half 0 {vdd/2}

* a: EN through a kit buffer at 20 ns
Ven en_in 0 pwl(0 {vdd*awake} 20n {vdd*awake} 20.1n {vdd})
Xen en_in 0 0 vdrv vdrv en_a sky130_fd_sc_hd__buf_4
Vs_a vdda sup_a 0
Xbias_a en_a ibias_a ibal_a sup_a 0 bias
Vm_a idrv_a ibias_a 0
Vd_a vdda dsup_a 0
Xdrv_a rfin_a rfout_a idrv_a en_a dsup_a 0 driver

* b: EN high, supply ramps in 10 ns from 20 ns
Vsup_b sup_b 0 pwl(0 {vdd*awake} 20n {vdd*awake} 30n {vdd})
Ren_b sup_b en_b 1k
Xbias_b en_b ibias_b ibal_b sup_b 0 bias
Vm_b idrv_b ibias_b 0
Xdrv_b rfin_b rfout_b idrv_b en_b sup_b 0 driver

* c: EN high, supply ramps in 1 us from 20 ns
Vsup_c sup_c 0 pwl(0 {vdd*awake} 20n {vdd*awake} 1020n {vdd})
Ren_c sup_c en_c 1k
Xbias_c en_c ibias_c ibal_c sup_c 0 bias
Vm_c idrv_c ibias_c 0
Xdrv_c rfin_c rfout_c idrv_c en_c sup_c 0 driver

* 50 ohm at every RF port
Rsrc_a rfin_a 0 50
Rload_a rfout_a 0 50
Rsrc_b rfin_b 0 50
Rload_b rfout_b 0 50
Rsrc_c rfin_c 0 50
Rload_c rfout_c 0 50

.save v(en_a) v(half) i(vs_a) i(vd_a) i(vm_a) i(vm_b) i(vm_c)
.tran 50p 1200n 0 0.2n
.control
set num_threads=1

* each copy's own current awake; under mismatch no copy is compared with another
op
let iref_a = abs(i(vm_a))
let iref_b = abs(i(vm_b))
let iref_c = abs(i(vm_c))
let iref_d = abs(i(vd_a))
let floor = 0.1e-3
if (iref_a < floor) | (iref_b < floor) | (iref_c < floor)
  echo "error: a copy's bias current awake is below the 0.1 mA floor"
  quit 1
end
set ref_a = "$&iref_a"
set ref_b = "$&iref_b"
set ref_c = "$&iref_c"
set ref_d = "$&iref_d"

alterparam awake=0
reset
run

meas tran isleep avg i(vs_a) from=5n to=19n
let sleep = abs(isleep)*1e6
echo "sleep_ua = $&sleep"

* last sample outside 2% of the copy's own reference; a copy still outside at the end never settled
let err_a = abs(abs(i(vm_a)) - $ref_a)/$ref_a
let err_b = abs(abs(i(vm_b)) - $ref_b)/$ref_b
let err_c = abs(abs(i(vm_c)) - $ref_c)/$ref_c
let out_a = vecmax(time*(err_a gt 0.02))
let out_b = vecmax(time*(err_b gt 0.02))
let out_c = vecmax(time*(err_c gt 0.02))

* the driver's stage current behind it, printed for the datasheet
let err_d = abs(abs(i(vd_a)) - $ref_d)/$ref_d
let out_d = vecmax(time*(err_d gt 0.02))
meas tran edge_a when v(en_a)=v(half) rise=1
let last = vecmax(time)
let settle_a = (out_a - edge_a)*1e9
let settle_b = (out_b - 30n)*1e9
let settle_c = (out_c - 1020n)*1e9
if out_a >= last
  let settle_a = 1e4
end
if out_b >= last
  let settle_b = 1e4
end
if out_c >= last
  let settle_c = 1e4
end
let settle_d = (out_d - edge_a)*1e9
if out_d >= last
  let settle_d = 1e4
end
let settle = settle_a
if settle_b > settle
  let settle = settle_b
end
if settle_c > settle
  let settle = settle_c
end
echo "settle_en_ns = $&settle_a"
echo "settle_ramp_ns = $&settle_b"
echo "settle_slow_ns = $&settle_c"
echo "settle_stage_ns = $&settle_d"
echo "settle_ns = $&settle"
.endc
.end
