# Crossings

Written by `make crossings` (scripts/results.tcl over signoff's values.csv) for the benches
sparam headroom start current at every crossing corner and func where the supplies are apart, on the
netlists that signoff/ovastep.toml names: the attenuator is its extraction with the pad
heads, the well diodes and the wiring resistance (build/layout/atten_sim.spice), the driver
its resistance and capacitance extraction with the fingers merged and the wiring reduced to
the devices' terminals (build/layout/driver_sim.spice), both through the netlist key, so the
Netlist column says configured; the bias is its capacitance extraction, and the
sequencer is its routed netlist of kit cells with the flow's wire capacitance. Corners are in
crossings/crossings.toml. A bench that gave no figure is named
under the table.

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| function_tt | ss_cold_vdda_low | 0.2885 | dB | configured |
| function | ss_cold_vdda_low | 0.2885 | dB | configured |
| function_tt | ss_cold_vdda_high | 0.3938 | dB | configured |
| function | ss_cold_vdda_high | 0.3938 | dB | configured |
| function_tt | ff_hot_vdda_low | 0.5892 | dB | configured |
| function | ff_hot_vdda_low | 0.5892 | dB | configured |
| function_tt | ff_hot_vdda_high | 0.3966 | dB | configured |
| function | ff_hot_vdda_high | 0.3966 | dB | configured |
| accuracy | ff_low_hot | 0.322974 | dB | configured |
| gain | ff_low_hot | 4.61497 | dB | configured |
| input_match | ff_low_hot | -9.69456 | dB | configured |
| output_match | ff_low_hot | -10.4132 | dB | configured |
| accuracy | ff_high_cold | 0.630113 | dB | configured |
| gain | ff_high_cold | 5.7748 | dB | configured |
| input_match | ff_high_cold | -9.91975 | dB | configured |
| output_match | ff_high_cold | -9.84671 | dB | configured |
| accuracy | ss_lowpass | 0.57598 | dB | configured |
| gain | ss_lowpass | 4.07671 | dB | configured |
| input_match | ss_lowpass | -9.86001 | dB | configured |
| output_match | ss_lowpass | -9.63372 | dB | configured |
| accuracy | ff_highpass | 0.560614 | dB | configured |
| gain | ff_highpass | 5.48835 | dB | configured |
| input_match | ff_highpass | -9.59281 | dB | configured |
| output_match | ff_highpass | -10.281 | dB | configured |
| accuracy | ss_cold_vdda_low | 0.350373 | dB | configured |
| gain | ss_cold_vdda_low | 4.26519 | dB | configured |
| input_match | ss_cold_vdda_low | -8.96314 | dB | configured |
| output_match | ss_cold_vdda_low | -8.8189 | dB | configured |
| accuracy | ss_cold_vdda_high | 0.47844 | dB | configured |
| gain | ss_cold_vdda_high | 5.21229 | dB | configured |
| input_match | ss_cold_vdda_high | -9.6245 | dB | configured |
| output_match | ss_cold_vdda_high | -9.16404 | dB | configured |
| accuracy | ff_hot_vdda_low | 0.585898 | dB | configured |
| gain | ff_hot_vdda_low | 4.25794 | dB | configured |
| input_match | ff_hot_vdda_low | -9.82995 | dB | configured |
| output_match | ff_hot_vdda_low | -10.5841 | dB | configured |
| accuracy | ff_hot_vdda_high | 0.393567 | dB | configured |
| gain | ff_hot_vdda_high | 4.74303 | dB | configured |
| input_match | ff_hot_vdda_high | -9.90912 | dB | configured |
| output_match | ff_hot_vdda_high | -10.4811 | dB | configured |
| driver_headroom | ff_low_hot | 0.127313 | V | configured |
| driver_headroom | ff_high_cold | 0.232471 | V | configured |
| driver_headroom | ss_lowpass | 0.150658 | V | configured |
| driver_headroom | ff_highpass | 0.124664 | V | configured |
| driver_headroom | ss_cold_vdda_low | 0.224679 | V | configured |
| driver_headroom | ss_cold_vdda_high | 0.24384 | V | configured |
| driver_headroom | ff_hot_vdda_low | 0.0553021 | V | configured |
| driver_headroom | ff_hot_vdda_high | 0.124205 | V | configured |
| startup | ff_low_hot | 23.4744 | ns | configured |
| startup | ff_high_cold | 25.1519 | ns | configured |
| startup | ss_lowpass | 22.63 | ns | configured |
| startup | ff_highpass | 23.1758 | ns | configured |
| startup | ss_cold_vdda_low | 25.6956 | ns | configured |
| startup | ss_cold_vdda_high | 22.1457 | ns | configured |
| startup | ff_hot_vdda_low | 20.4679 | ns | configured |
| startup | ff_hot_vdda_high | 18.9536 | ns | configured |
| supply_current | ff_low_hot | 10.7533 | mA | configured |
| powerdown_current | ff_low_hot temp=85 vddd=1.62 | 1.87495 | uA | configured |
| powerdown_current | ff_low_hot temp=85 vddd=1.98 | 2.00355 | uA | configured |
| powerdown_clock_stopped | ff_low_hot temp=85 | 1.46304 | uA | configured |
| powerdown_reset_held | ff_low_hot temp=85 | 1.35711 | uA | configured |
| supply_current | ff_high_cold | 9.0948 | mA | configured |
| powerdown_current | ff_high_cold temp=85 vddd=1.62 | 2.67904 | uA | configured |
| powerdown_current | ff_high_cold temp=85 vddd=1.98 | 2.80776 | uA | configured |
| powerdown_clock_stopped | ff_high_cold temp=85 | 2.27026 | uA | configured |
| powerdown_reset_held | ff_high_cold temp=85 | 2.40014 | uA | configured |
| supply_current | ss_lowpass | 8.3275 | mA | configured |
| powerdown_current | ss_lowpass temp=85 vddd=1.62 | 0.840122 | uA | configured |
| powerdown_current | ss_lowpass temp=85 vddd=1.98 | 0.94256 | uA | configured |
| powerdown_clock_stopped | ss_lowpass temp=85 | 0.44147 | uA | configured |
| powerdown_reset_held | ss_lowpass temp=85 | 0.416129 | uA | configured |
| supply_current | ff_highpass | 11.5756 | mA | configured |
| powerdown_current | ff_highpass temp=85 vddd=1.62 | 2.73421 | uA | configured |
| powerdown_current | ff_highpass temp=85 vddd=1.98 | 2.86288 | uA | configured |
| powerdown_clock_stopped | ff_highpass temp=85 | 2.32539 | uA | configured |
| powerdown_reset_held | ff_highpass temp=85 | 2.40014 | uA | configured |
| supply_current | ss_cold_vdda_low | 5.30983 | mA | configured |
| powerdown_current | ss_cold_vdda_low temp=85 vddd=1.62 | 0.926229 | uA | configured |
| powerdown_current | ss_cold_vdda_low temp=85 vddd=1.98 | 1.02837 | uA | configured |
| powerdown_clock_stopped | ss_cold_vdda_low temp=85 | 0.526616 | uA | configured |
| powerdown_reset_held | ss_cold_vdda_low temp=85 | 0.520088 | uA | configured |
| supply_current | ss_cold_vdda_high | 7.06791 | mA | configured |
| powerdown_current | ss_cold_vdda_high temp=85 vddd=1.62 | 0.91378 | uA | configured |
| powerdown_current | ss_cold_vdda_high temp=85 vddd=1.98 | 1.01601 | uA | configured |
| powerdown_clock_stopped | ss_cold_vdda_high temp=85 | 0.51512 | uA | configured |
| powerdown_reset_held | ss_cold_vdda_high temp=85 | 0.42617 | uA | configured |
| supply_current | ff_hot_vdda_low | 13.8104 | mA | configured |
| powerdown_current | ff_hot_vdda_low temp=85 vddd=1.62 | 1.82914 | uA | configured |
| powerdown_current | ff_hot_vdda_low temp=85 vddd=1.98 | 1.95783 | uA | configured |
| powerdown_clock_stopped | ff_hot_vdda_low temp=85 | 1.42084 | uA | configured |
| powerdown_reset_held | ff_hot_vdda_low temp=85 | 1.48677 | uA | configured |
| supply_current | ff_hot_vdda_high | 18.2151 | mA | configured |
| powerdown_current | ff_hot_vdda_high temp=85 vddd=1.62 | 2.63902 | uA | configured |
| powerdown_current | ff_hot_vdda_high temp=85 vddd=1.98 | 2.76778 | uA | configured |
| powerdown_clock_stopped | ff_hot_vdda_high temp=85 | 2.2271 | uA | configured |
| powerdown_reset_held | ff_hot_vdda_high temp=85 | 2.27047 | uA | configured |
