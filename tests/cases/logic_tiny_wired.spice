* tiny from logic_tiny.v
* Wire load from logic_tiny.spef: each net's total capacitance, to ground and to its neighbours, as one capacitor to VSS, without wire resistance
.subckt tiny CLK ENABLE DATA0 DATA1 GATED Q0 Q1 VDD VSS
Xgate GATED CLK ENABLE VDD VSS sg13g2_lgcp_1
Xflop_0 n_held_0 GATED DATA1 n_high VDD VSS sg13g2_dfrbpq_1
Xtie n_high VDD VSS sg13g2_tiehi
Xselect n_select_n n_held_0 DATA0 VDD VSS sg13g2_nand2b_1
Xcombine Q1 DATA1 n_select_n ENABLE VDD VSS sg13g2_a21oi_1
Xdrive Q0 GATED VDD VSS sg13g2_buf_4
Cwire_CLK CLK VSS 1.2f
Cwire_DATA0 DATA0 VSS 0.3f
Cwire_DATA1 DATA1 VSS 2.1f
Cwire_ENABLE ENABLE VSS 0.9f
Cwire_GATED GATED VSS 8.1f
Cwire_Q0 Q0 VSS 4.5f
Cwire_Q1 Q1 VSS 0.6f
Cwire_n_held_0 n_held_0 VSS 0.2f
Cwire_n_high n_high VSS 0.15f
Cwire_n_select_n n_select_n VSS 0.7f
.ends tiny
