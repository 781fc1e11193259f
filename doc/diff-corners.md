# Differential transient at every corner

Written by `make diff-corners` (scripts/results.tcl over signoff's values.csv): the bench
dfunc of signoff/ovastep.toml, a single-ended wake with DIFF raised while awake, then a
differential wake with codes, at every locked corner on the netlists that the configuration
names (the balun on its schematic, the attenuator and driver extracted). CI runs it at tt
and ff_hot only. A bench that gave no figure is named under the table.

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| diff_function | tt | 0.82 | dB | schematic |
| diff_wake | tt | 0.1521 | dB | schematic |
| mode_change | tt | 0.0703 | dB | schematic |
| diff_function | ss_cold | 2.4968 | dB | schematic |
| diff_wake | ss_cold | 0.1785 | dB | schematic |
| mode_change | ss_cold | 0.0467 | dB | schematic |
| diff_function | ss_hot | 1.886 | dB | schematic |
| diff_wake | ss_hot | 0.1671 | dB | schematic |
| mode_change | ss_hot | 0.0477 | dB | schematic |
| diff_function | ff_hot | 1.5929 | dB | schematic |
| diff_wake | ff_hot | 0.1187 | dB | schematic |
| mode_change | ff_hot | 0.0429 | dB | schematic |
