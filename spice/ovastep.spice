* ovastep top level

* RF core: bias, driver, attenuator and balun, controls from BIAS_EN, BAL_EN and B[3:0]
.subckt ovastep_core RFIN RFOUT OUTP OUTN BIAS_EN BAL_EN B0 B1 B2 B3 VDDA VSS
Xbias BIAS_EN ibias ibal VDDA VSS bias
Xdriver RFIN drv_out ibias BIAS_EN VDDA VSS driver
Xatten drv_out RFOUT B0 B1 B2 B3 VDDA VSS atten
Xbalun RFOUT OUTP OUTN BAL_EN ibal VDDA VSS balun

* wire estimates, routing between blocks
Cw_rfin RFIN VSS 30f
Cw_drv drv_out VSS 40f
Cw_rfout RFOUT VSS 30f
Cw_ibias ibias VSS 20f
Cw_ibal ibal VSS 20f
Cw_outp OUTP VSS 15f
Cw_outn OUTN VSS 15f
Cw_en BIAS_EN VSS 20f
Cw_bal_en BAL_EN VSS 15f
Cw_b0 B0 VSS 15f
Cw_b1 B1 VSS 15f
Cw_b2 B2 VSS 15f
Cw_b3 B3 VSS 15f
.ends ovastep_core

* macro: RF core under the sequencer
.subckt ovastep RFIN RFOUT OUTP OUTN EN CLK RST_N D0 D1 D2 D3 DIFF VDDA VDDD VSS
Xseq CLK RST_N EN D0 D1 D2 D3 DIFF bias_en_d bal_en_d b0_d b1_d b2_d b3_d VDDD VSS ovastep_seq
Xcore RFIN RFOUT OUTP OUTN bias_en bal_en b0 b1 b2 b3 VDDA VSS ovastep_core

* level shifters, VDDD to VDDA
* A VDDD high under a higher VDDA leaves the PMOS it drives partly on, so every sequencer
* output reaches VDDA through a shifter. B drives a gate-driver input of a few fF (drive 1);
* BIAS_EN drives the bias and driver enable gates, some 60 fF with its wire (drive 2).
Xls_en bias_en_d VDDD VSS VDDA VDDA bias_en sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2
Xls_bal bal_en_d VDDD VSS VDDA VDDA bal_en sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xls_b0 b0_d VDDD VSS VDDA VDDA b0 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xls_b1 b1_d VDDD VSS VDDA VDDA b1 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xls_b2 b2_d VDDD VSS VDDA VDDA b2 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xls_b3 b3_d VDDD VSS VDDA VDDA b3 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1

* wire estimates, sequencer to the shifters
Cw_en_d bias_en_d VSS 10f
Cw_bal_en_d bal_en_d VSS 10f
Cw_b0_d b0_d VSS 10f
Cw_b1_d b1_d VSS 10f
Cw_b2_d b2_d VSS 10f
Cw_b3_d b3_d VSS 10f

* wire estimates, pins to the sequencer
Cw_clk CLK VSS 10f
Cw_en EN VSS 10f
Cw_rst RST_N VSS 10f
Cw_d0 D0 VSS 10f
Cw_d1 D1 VSS 10f
Cw_d2 D2 VSS 10f
Cw_d3 D3 VSS 10f
Cw_diff DIFF VSS 10f
.ends ovastep
