# Crossings

Written by `make crossings` (scripts/results.tcl over signoff's values.csv) for the benches
sparam headroom start, on the netlists that signoff/ovastep.toml named. For this run it gave the
attenuator as its extracted netlist with heads and well diodes (build/layout/atten_sim.spice, through
the netlist key, so signoff's Netlist column says schematic for every row); the driver and bias are
schematics. Corners are in crossings/crossings.toml. A bench that gave no figure is named under the
table.

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| accuracy | ff_low_hot | 0.185113 | dB | schematic |
| gain | ff_low_hot | 3.83512 | dB | schematic |
| input_match | ff_low_hot | -11.2501 | dB | schematic |
| accuracy | ff_high_cold | 0.851192 | dB | schematic |
| gain | ff_high_cold | 5.16326 | dB | schematic |
| input_match | ff_high_cold | -10.9669 | dB | schematic |
| accuracy | ss_lowpass | 0.250786 | dB | schematic |
| gain | ss_lowpass | 4.22135 | dB | schematic |
| input_match | ss_lowpass | -9.75782 | dB | schematic |
| accuracy | ff_highpass | 0.898607 | dB | schematic |
| gain | ff_highpass | 4.89815 | dB | schematic |
| input_match | ff_highpass | -11.2184 | dB | schematic |
| accuracy | tt_vddd_low | 0.352496 | dB | schematic |
| gain | tt_vddd_low | 5.47642 | dB | schematic |
| input_match | tt_vddd_low | -11.2382 | dB | schematic |
| accuracy | tt_vddd_high | 0.153545 | dB | schematic |
| gain | tt_vddd_high | 4.75915 | dB | schematic |
| input_match | tt_vddd_high | -11.7237 | dB | schematic |
| driver_headroom | ff_low_hot | 0.0973869 | V | schematic |
| driver_headroom | ff_high_cold | 0.192083 | V | schematic |
| driver_headroom | ss_lowpass | 0.146941 | V | schematic |
| driver_headroom | ff_highpass | 0.0901527 | V | schematic |
| driver_headroom | tt_vddd_low | 0.191103 | V | schematic |
| driver_headroom | tt_vddd_high | 0.172848 | V | schematic |
| startup | ff_low_hot | 37.9314 | ns | schematic |
| startup | ff_high_cold | 37.8869 | ns | schematic |
| startup | ss_lowpass | 42.1063 | ns | schematic |
| startup | ff_highpass | 41.6197 | ns | schematic |
| startup | tt_vddd_low | 38.4559 | ns | schematic |
| startup | tt_vddd_high | 45.1901 | ns | schematic |
