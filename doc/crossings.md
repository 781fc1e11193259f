# Crossings

Written by `make crossings` (scripts/results.tcl over signoff's values.csv) for the benches
sparam headroom start current at every crossing corner and func where the supplies are apart, on the
netlists that signoff/ovastep.toml names: the attenuator is its extraction with the pad
heads, the well diodes and the wiring resistance (build/layout/atten_sim.spice, through the
netlist key, so the Netlist column says schematic), the driver and bias are schematics and
the sequencer is its synthesised netlist of kit cells. Corners are in crossings/crossings.toml. A bench that gave no figure is named
under the table.

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| function_tt | ss_cold_vdda_low | 0.1656 | dB | schematic |
| function | ss_cold_vdda_low | 0.1656 | dB | schematic |
| function_tt | ss_cold_vdda_high | 0.3963 | dB | schematic |
| function | ss_cold_vdda_high | 0.3963 | dB | schematic |
| function_tt | ff_hot_vdda_low | 0.6004 | dB | schematic |
| function | ff_hot_vdda_low | 0.6004 | dB | schematic |
| function_tt | ff_hot_vdda_high | 0.4604 | dB | schematic |
| function | ff_hot_vdda_high | 0.4604 | dB | schematic |
| accuracy | ff_low_hot | 0.211784 | dB | schematic |
| gain | ff_low_hot | 3.36285 | dB | schematic |
| input_match | ff_low_hot | -11.2501 | dB | schematic |
| accuracy | ff_high_cold | 0.410929 | dB | schematic |
| gain | ff_high_cold | 4.64549 | dB | schematic |
| input_match | ff_high_cold | -10.9141 | dB | schematic |
| accuracy | ss_lowpass | 0.583152 | dB | schematic |
| gain | ss_lowpass | 3.74227 | dB | schematic |
| input_match | ss_lowpass | -9.45844 | dB | schematic |
| accuracy | ff_highpass | 0.561125 | dB | schematic |
| gain | ff_highpass | 4.42112 | dB | schematic |
| input_match | ff_highpass | -11.2183 | dB | schematic |
| accuracy | ss_cold_vdda_low | 0.188341 | dB | schematic |
| gain | ss_cold_vdda_low | 4.58707 | dB | schematic |
| input_match | ss_cold_vdda_low | -12.3526 | dB | schematic |
| accuracy | ss_cold_vdda_high | 0.363083 | dB | schematic |
| gain | ss_cold_vdda_high | 5.62141 | dB | schematic |
| input_match | ss_cold_vdda_high | -12.2098 | dB | schematic |
| accuracy | ff_hot_vdda_low | 0.601066 | dB | schematic |
| gain | ff_hot_vdda_low | 2.63796 | dB | schematic |
| input_match | ff_hot_vdda_low | -10.9454 | dB | schematic |
| accuracy | ff_hot_vdda_high | 0.476287 | dB | schematic |
| gain | ff_hot_vdda_high | 2.92568 | dB | schematic |
| input_match | ff_hot_vdda_high | -10.5744 | dB | schematic |
| driver_headroom | ff_low_hot | 0.100268 | V | schematic |
| driver_headroom | ff_high_cold | 0.195062 | V | schematic |
| driver_headroom | ss_lowpass | 0.147156 | V | schematic |
| driver_headroom | ff_highpass | 0.0916639 | V | schematic |
| driver_headroom | ss_cold_vdda_low | 0.227512 | V | schematic |
| driver_headroom | ss_cold_vdda_high | 0.262126 | V | schematic |
| driver_headroom | ff_hot_vdda_low | 0.0658097 | V | schematic |
| driver_headroom | ff_hot_vdda_high | 0.114421 | V | schematic |
| startup | ff_low_hot | 37.9314 | ns | schematic |
| startup | ff_high_cold | 37.8869 | ns | schematic |
| startup | ss_lowpass | 42.1063 | ns | schematic |
| startup | ff_highpass | 41.6197 | ns | schematic |
| startup | ss_cold_vdda_low | 68.1103 | ns | schematic |
| startup | ss_cold_vdda_high | 54.7607 | ns | schematic |
| startup | ff_hot_vdda_low | 30.3714 | ns | schematic |
| startup | ff_hot_vdda_high | 25.9692 | ns | schematic |
| supply_current | ff_high_cold | 10.7872 | mA | schematic |
| powerdown_current | ff_high_cold temp=85 vddd=1.62 | 2.99415 | uA | schematic |
| powerdown_current | ff_high_cold temp=85 vddd=1.98 | 3.10096 | uA | schematic |
| powerdown_clock_stopped | ff_high_cold temp=85 | 2.57121 | uA | schematic |
| powerdown_reset_held | ff_high_cold temp=85 | 2.68256 | uA | schematic |
| supply_current | ss_lowpass | 8.31215 | mA | schematic |
| powerdown_current | ss_lowpass temp=85 vddd=1.62 | 0.834897 | uA | schematic |
| powerdown_current | ss_lowpass temp=85 vddd=1.98 | 0.92687 | uA | schematic |
| powerdown_clock_stopped | ss_lowpass temp=85 | 0.414419 | uA | schematic |
| powerdown_reset_held | ss_lowpass temp=85 | 0.444361 | uA | schematic |
| supply_current | ff_highpass | 13.8217 | mA | schematic |
| powerdown_clock_stopped | ff_highpass temp=85 | 2.59746 | uA | schematic |
| powerdown_reset_held | ff_highpass temp=85 | 2.68392 | uA | schematic |
| supply_current | ss_cold_vdda_low | 5.32041 | mA | schematic |
| powerdown_current | ss_cold_vdda_low temp=85 vddd=1.62 | 0.930627 | uA | schematic |
| powerdown_current | ss_cold_vdda_low temp=85 vddd=1.98 | 1.02002 | uA | schematic |
| powerdown_clock_stopped | ss_cold_vdda_low temp=85 | 0.532138 | uA | schematic |
| powerdown_reset_held | ss_cold_vdda_low temp=85 | 0.539642 | uA | schematic |
| supply_current | ss_cold_vdda_high | 7.59091 | mA | schematic |
| powerdown_current | ss_cold_vdda_high temp=85 vddd=1.62 | 0.930747 | uA | schematic |
| powerdown_current | ss_cold_vdda_high temp=85 vddd=1.98 | 1.01732 | uA | schematic |
| powerdown_clock_stopped | ss_cold_vdda_high temp=85 | 0.510348 | uA | schematic |
| powerdown_reset_held | ss_cold_vdda_high temp=85 | 0.454087 | uA | schematic |
| supply_current | ff_hot_vdda_low | 14.6845 | mA | schematic |
| powerdown_current | ff_hot_vdda_low temp=85 vddd=1.62 | 2.12737 | uA | schematic |
| powerdown_current | ff_hot_vdda_low temp=85 vddd=1.98 | 2.24763 | uA | schematic |
| powerdown_clock_stopped | ff_hot_vdda_low temp=85 | 1.718 | uA | schematic |
| powerdown_reset_held | ff_hot_vdda_low temp=85 | 1.7807 | uA | schematic |
| supply_current | ff_hot_vdda_high | 20.3372 | mA | schematic |
| powerdown_current | ff_hot_vdda_high temp=85 vddd=1.62 | 2.98115 | uA | schematic |
| powerdown_current | ff_hot_vdda_high temp=85 vddd=1.98 | 3.10239 | uA | schematic |
| powerdown_clock_stopped | ff_hot_vdda_high temp=85 | 2.56883 | uA | schematic |
| powerdown_reset_held | ff_hot_vdda_high temp=85 | 2.56355 | uA | schematic |
