* tiny from logic_tiny.v
.subckt tiny CLK ENABLE DATA0 DATA1 GATED Q0 Q1 VDD VSS
Xgate GATED CLK ENABLE VDD VSS sg13g2_lgcp_1
Xflop_0 n_held_0 GATED DATA1 n_high VDD VSS sg13g2_dfrbpq_1
Xtie n_high VDD VSS sg13g2_tiehi
Xselect n_select_n n_held_0 DATA0 VDD VSS sg13g2_nand2b_1
Xcombine Q1 DATA1 n_select_n ENABLE VDD VSS sg13g2_a21oi_1
Xdrive Q0 GATED VDD VSS sg13g2_buf_4
.ends tiny
