# Crossings

Written by `make crossings` (scripts/results.tcl over signoff's values.csv) for the benches
sparam headroom start current at every crossing corner and func where the supplies are apart, on the
netlists that signoff/ovastep.toml names: the attenuator is its extraction with the pad
heads, the well diodes and the wiring resistance (build/layout/atten_sim.spice, through the
netlist key, so the Netlist column says schematic), the driver and bias are schematics and
the sequencer is its routed netlist of kit cells with the flow's wire capacitance. Corners are in crossings/crossings.toml. A bench that gave no figure is named
under the table.

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| function_tt | ss_cold_vdda_low | 0.2197 | dB | schematic |
| function | ss_cold_vdda_low | 0.2197 | dB | schematic |
| function_tt | ss_cold_vdda_high | 0.4024 | dB | schematic |
| function | ss_cold_vdda_high | 0.4024 | dB | schematic |
| function_tt | ff_hot_vdda_low | 0.6149 | dB | schematic |
| function | ff_hot_vdda_low | 0.6149 | dB | schematic |
| function_tt | ff_hot_vdda_high | 0.4816 | dB | schematic |
| function | ff_hot_vdda_high | 0.4816 | dB | schematic |
| accuracy | ff_low_hot | 0.224258 | dB | schematic |
| gain | ff_low_hot | 3.52395 | dB | schematic |
| input_match | ff_low_hot | -10.4106 | dB | schematic |
| accuracy | ff_high_cold | 0.405132 | dB | schematic |
| gain | ff_high_cold | 4.78345 | dB | schematic |
| input_match | ff_high_cold | -10.0772 | dB | schematic |
| accuracy | ss_lowpass | 0.601454 | dB | schematic |
| gain | ss_lowpass | 3.89145 | dB | schematic |
| input_match | ss_lowpass | -9.05576 | dB | schematic |
| accuracy | ff_highpass | 0.57456 | dB | schematic |
| gain | ff_highpass | 4.59106 | dB | schematic |
| input_match | ff_highpass | -10.2936 | dB | schematic |
| accuracy | ss_cold_vdda_low | 0.18837 | dB | schematic |
| gain | ss_cold_vdda_low | 4.66366 | dB | schematic |
| input_match | ss_cold_vdda_low | -11.4105 | dB | schematic |
| accuracy | ss_cold_vdda_high | 0.367117 | dB | schematic |
| gain | ss_cold_vdda_high | 5.77549 | dB | schematic |
| input_match | ss_cold_vdda_high | -11.2741 | dB | schematic |
| accuracy | ff_hot_vdda_low | 0.620968 | dB | schematic |
| gain | ff_hot_vdda_low | 2.82019 | dB | schematic |
| input_match | ff_hot_vdda_low | -10.1995 | dB | schematic |
| accuracy | ff_hot_vdda_high | 0.507076 | dB | schematic |
| gain | ff_hot_vdda_high | 3.13693 | dB | schematic |
| input_match | ff_hot_vdda_high | -9.95089 | dB | schematic |
| driver_headroom | ff_low_hot | 0.110669 | V | schematic |
| driver_headroom | ff_high_cold | 0.207881 | V | schematic |
| driver_headroom | ss_lowpass | 0.180827 | V | schematic |
| driver_headroom | ff_highpass | 0.102655 | V | schematic |
| driver_headroom | ss_cold_vdda_low | 0.235718 | V | schematic |
| driver_headroom | ss_cold_vdda_high | 0.2699 | V | schematic |
| driver_headroom | ff_hot_vdda_low | 0.10087 | V | schematic |
| driver_headroom | ff_hot_vdda_high | 0.125653 | V | schematic |
| startup | ff_low_hot | 38.2568 | ns | schematic |
| startup | ff_high_cold | 38.7475 | ns | schematic |
| startup | ss_lowpass | 42.7797 | ns | schematic |
| startup | ff_highpass | 42.2775 | ns | schematic |
| startup | ss_cold_vdda_low | 69.1344 | ns | schematic |
| startup | ss_cold_vdda_high | 55.7945 | ns | schematic |
| startup | ff_hot_vdda_low | 30.5543 | ns | schematic |
| startup | ff_hot_vdda_high | 26.415 | ns | schematic |
| powerdown_clock_stopped | ff_high_cold temp=85 | 2.74297 | uA | schematic |
| powerdown_reset_held | ff_high_cold temp=85 | 2.94961 | uA | schematic |
| powerdown_clock_stopped | ss_lowpass temp=85 | 0.425972 | uA | schematic |
| powerdown_reset_held | ss_lowpass temp=85 | 0.427037 | uA | schematic |
| supply_current | ff_highpass | 14.7072 | mA | schematic |
| powerdown_current | ff_highpass temp=85 vddd=1.62 | 3.18908 | uA | schematic |
| powerdown_current | ff_highpass temp=85 vddd=1.98 | 3.31789 | uA | schematic |
| supply_current | ss_cold_vdda_low | 5.32497 | mA | schematic |
| powerdown_current | ss_cold_vdda_low temp=85 vddd=1.62 | 0.917462 | uA | schematic |
| powerdown_current | ss_cold_vdda_low temp=85 vddd=1.98 | 1.01961 | uA | schematic |
| powerdown_clock_stopped | ss_cold_vdda_low temp=85 | 0.517856 | uA | schematic |
| powerdown_reset_held | ss_cold_vdda_low temp=85 | 0.530996 | uA | schematic |
| supply_current | ss_cold_vdda_high | 7.77101 | mA | schematic |
| powerdown_clock_stopped | ss_cold_vdda_high temp=85 | 0.51493 | uA | schematic |
| powerdown_reset_held | ss_cold_vdda_high temp=85 | 0.437234 | uA | schematic |
| supply_current | ff_hot_vdda_low | 15.2329 | mA | schematic |
| powerdown_current | ff_hot_vdda_low temp=85 vddd=1.62 | 2.20861 | uA | schematic |
| powerdown_current | ff_hot_vdda_low temp=85 vddd=1.98 | 2.3375 | uA | schematic |
| powerdown_clock_stopped | ff_hot_vdda_low temp=85 | 1.80018 | uA | schematic |
| powerdown_reset_held | ff_hot_vdda_low temp=85 | 2.01371 | uA | schematic |
| supply_current | ff_hot_vdda_high | 21.434 | mA | schematic |
| powerdown_current | ff_hot_vdda_high temp=85 vddd=1.62 | 3.11761 | uA | schematic |
| powerdown_current | ff_hot_vdda_high temp=85 vddd=1.98 | 3.2466 | uA | schematic |
| powerdown_clock_stopped | ff_hot_vdda_high temp=85 | 2.70561 | uA | schematic |
| powerdown_reset_held | ff_hot_vdda_high temp=85 | 2.81995 | uA | schematic |
