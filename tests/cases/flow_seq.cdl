* Hand-written test netlist in the flow's CDL form: a clock gate, a flop, an output buffer, a tie and a tap

*.BUSDELIMITER [

.SUBCKT ovastep_seq BAL_EN BIAS_EN B[0] B[1] B[2] B[3] CLK
+ DIFF D[0] D[1] D[2] D[3] EN RST_N VSS VDD
Xcore.gate CLK core.gate_enable VSS VSS
+ VDD VDD core.gclk sky130_fd_sc_hd__dlclkp_1
X_10_ EN D[1] VSS VSS VDD VDD core.gate_enable sky130_fd_sc_hd__or2_0
X_11_ core.gclk D[0] RST_N VSS VSS VDD VDD b_core[0] sky130_fd_sc_hd__dfrtp_1
Xb0_buffer b_core[0] VSS VSS VDD VDD B[0] sky130_fd_sc_hd__buf_4
X_12_ VSS VSS VDD VDD _unconnected_0 BIAS_EN sky130_fd_sc_hd__conb_1
XTAP_TAPCELL_ROW_0_0 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_0_1 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
.ENDS ovastep_seq
