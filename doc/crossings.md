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
| function_tt | ss_cold_vdda_low | 0.2185 | dB | schematic |
| function | ss_cold_vdda_low | 0.2185 | dB | schematic |
| function_tt | ss_cold_vdda_high | 0.4028 | dB | schematic |
| function | ss_cold_vdda_high | 0.4028 | dB | schematic |
| function_tt | ff_hot_vdda_low | 0.5534 | dB | schematic |
| function | ff_hot_vdda_low | 0.5534 | dB | schematic |
| function_tt | ff_hot_vdda_high | 0.4189 | dB | schematic |
| function | ff_hot_vdda_high | 0.4189 | dB | schematic |
| accuracy | ff_low_hot | 0.237342 | dB | schematic |
| gain | ff_low_hot | 3.5064 | dB | schematic |
| input_match | ff_low_hot | -10.4233 | dB | schematic |
| accuracy | ff_high_cold | 0.397229 | dB | schematic |
| gain | ff_high_cold | 4.76594 | dB | schematic |
| input_match | ff_high_cold | -10.0883 | dB | schematic |
| accuracy | ss_lowpass | 0.543377 | dB | schematic |
| gain | ss_lowpass | 3.87393 | dB | schematic |
| input_match | ss_lowpass | -9.04745 | dB | schematic |
| accuracy | ff_highpass | 0.525221 | dB | schematic |
| gain | ff_highpass | 4.57375 | dB | schematic |
| input_match | ff_highpass | -10.3029 | dB | schematic |
| accuracy | ss_cold_vdda_low | 0.163264 | dB | schematic |
| gain | ss_cold_vdda_low | 4.64595 | dB | schematic |
| input_match | ss_cold_vdda_low | -11.4198 | dB | schematic |
| accuracy | ss_cold_vdda_high | 0.326254 | dB | schematic |
| gain | ss_cold_vdda_high | 5.758 | dB | schematic |
| input_match | ss_cold_vdda_high | -11.2904 | dB | schematic |
| accuracy | ff_hot_vdda_low | 0.555923 | dB | schematic |
| gain | ff_hot_vdda_low | 2.80231 | dB | schematic |
| input_match | ff_hot_vdda_low | -10.2109 | dB | schematic |
| accuracy | ff_hot_vdda_high | 0.440993 | dB | schematic |
| gain | ff_hot_vdda_high | 3.12135 | dB | schematic |
| input_match | ff_hot_vdda_high | -9.95908 | dB | schematic |
| driver_headroom | ff_low_hot | 0.110722 | V | schematic |
| driver_headroom | ff_high_cold | 0.207918 | V | schematic |
| driver_headroom | ss_lowpass | 0.180888 | V | schematic |
| driver_headroom | ff_highpass | 0.102685 | V | schematic |
| driver_headroom | ss_cold_vdda_low | 0.23581 | V | schematic |
| driver_headroom | ss_cold_vdda_high | 0.269941 | V | schematic |
| driver_headroom | ff_hot_vdda_low | 0.100927 | V | schematic |
| driver_headroom | ff_hot_vdda_high | 0.125679 | V | schematic |
| startup | ff_low_hot | 38.2568 | ns | schematic |
| startup | ff_high_cold | 38.7475 | ns | schematic |
| startup | ss_lowpass | 42.7797 | ns | schematic |
| startup | ff_highpass | 42.2775 | ns | schematic |
| startup | ss_cold_vdda_low | 69.1344 | ns | schematic |
| startup | ss_cold_vdda_high | 55.7945 | ns | schematic |
| startup | ff_hot_vdda_low | 30.5543 | ns | schematic |
| startup | ff_hot_vdda_high | 26.415 | ns | schematic |
| supply_current | ff_low_hot | 12.1972 | mA | schematic |
| powerdown_current | ff_low_hot temp=85 vddd=1.62 | 2.24018 | uA | schematic |
| powerdown_current | ff_low_hot temp=85 vddd=1.98 | 2.36894 | uA | schematic |
| powerdown_clock_stopped | ff_low_hot temp=85 | 1.82809 | uA | schematic |
| powerdown_reset_held | ff_low_hot temp=85 | 1.88405 | uA | schematic |
| supply_current | ff_high_cold | 11.4888 | mA | schematic |
| powerdown_current | ff_high_cold temp=85 vddd=1.62 | 3.15137 | uA | schematic |
| powerdown_current | ff_high_cold temp=85 vddd=1.98 | 3.28029 | uA | schematic |
| powerdown_clock_stopped | ff_high_cold temp=85 | 2.74297 | uA | schematic |
| powerdown_reset_held | ff_high_cold temp=85 | 2.94961 | uA | schematic |
| supply_current | ss_lowpass | 8.34474 | mA | schematic |
| powerdown_current | ss_lowpass temp=85 vddd=1.62 | 0.824638 | uA | schematic |
| powerdown_current | ss_lowpass temp=85 vddd=1.98 | 0.927118 | uA | schematic |
| powerdown_clock_stopped | ss_lowpass temp=85 | 0.425985 | uA | schematic |
| powerdown_reset_held | ss_lowpass temp=85 | 0.427037 | uA | schematic |
| supply_current | ff_highpass | 14.7072 | mA | schematic |
| powerdown_current | ff_highpass temp=85 vddd=1.62 | 3.18907 | uA | schematic |
| powerdown_current | ff_highpass temp=85 vddd=1.98 | 3.31788 | uA | schematic |
| powerdown_clock_stopped | ff_highpass temp=85 | 2.78058 | uA | schematic |
| powerdown_reset_held | ff_highpass temp=85 | 2.94961 | uA | schematic |
| supply_current | ss_cold_vdda_low | 5.32497 | mA | schematic |
| powerdown_current | ss_cold_vdda_low temp=85 vddd=1.62 | 0.91745 | uA | schematic |
| powerdown_current | ss_cold_vdda_low temp=85 vddd=1.98 | 1.01959 | uA | schematic |
| powerdown_clock_stopped | ss_cold_vdda_low temp=85 | 0.517844 | uA | schematic |
| powerdown_reset_held | ss_cold_vdda_low temp=85 | 0.530996 | uA | schematic |
| supply_current | ss_cold_vdda_high | 7.77101 | mA | schematic |
| powerdown_current | ss_cold_vdda_high temp=85 vddd=1.62 | 0.913591 | uA | schematic |
| powerdown_current | ss_cold_vdda_high temp=85 vddd=1.98 | 1.01581 | uA | schematic |
| powerdown_clock_stopped | ss_cold_vdda_high temp=85 | 0.514917 | uA | schematic |
| powerdown_reset_held | ss_cold_vdda_high temp=85 | 0.437234 | uA | schematic |
| supply_current | ff_hot_vdda_low | 15.2329 | mA | schematic |
| powerdown_current | ff_hot_vdda_low temp=85 vddd=1.62 | 2.20861 | uA | schematic |
| powerdown_current | ff_hot_vdda_low temp=85 vddd=1.98 | 2.3375 | uA | schematic |
| powerdown_clock_stopped | ff_hot_vdda_low temp=85 | 1.80018 | uA | schematic |
| powerdown_reset_held | ff_hot_vdda_low temp=85 | 2.01371 | uA | schematic |
| supply_current | ff_hot_vdda_high | 21.434 | mA | schematic |
| powerdown_current | ff_hot_vdda_high temp=85 vddd=1.62 | 3.11762 | uA | schematic |
| powerdown_current | ff_hot_vdda_high temp=85 vddd=1.98 | 3.24661 | uA | schematic |
| powerdown_clock_stopped | ff_hot_vdda_high temp=85 | 2.70562 | uA | schematic |
| powerdown_reset_held | ff_hot_vdda_high temp=85 | 2.81995 | uA | schematic |
