# Output buffers stay as synthesised
# They drive the bias enable, the balun enable and the gate drivers through the level
# shifters, which the flow's own view of the outputs (set_load) only estimates. The mark is
# set after the power grid step, because global_connect skips cells marked dont_touch.
set_dont_touch [get_cells {bias_en_buffer bal_en_buffer b0_buffer b1_buffer b2_buffer b3_buffer}]
