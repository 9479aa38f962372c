* Walspar column bench circuit: the routed sequencer, the row decoder and the
* spare column with slice 15's multiplexer, with the other 16 columns as loads
* on the shared lines. The column bench and the pin capacitance bench include it;
* it takes vdd, vdd_bench and the sequencer's input pins from the bench.

* sequencer and row decoder
xctrl clk rst_n ce we addr0 addr1 addr2 addr3 addr4
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ repair0 repair1 repair2 repair3 repair4
+ pre_n wle sae wde0 wde1 wde2 wde3 wde4 wde5 wde6 wde7 wde8 wde9 wde10 wde11 wde12 wde13 wde14 wde15 wde16
+ shift0 shift1 shift2 shift3 shift4 shift5 shift6 shift7 shift8 shift9 shift10 shift11 shift12 shift13 shift14 shift15
+ a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vdd vdd vdd vdd 0 walspar_ctrl
xdecoder a0 a1 a2 a3 a4 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdd 0 row_decoder

* spare column, every cell real: the column subcircuit's drawn slice and rows
* above it, with the slice instantiated here so that signoff reaches its inner
* nets by their schematic names (xspare.xcell0.q) on the extracted slice too
xspare bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ pre_n sae wde16 q16 0 0 dout_spare 0 d15 shift15 vdd vdd vdd 0 column_slice
xspare_upper bl blb wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdd 0 column_upper

* slice 15's multiplexer carries the spare to dout15
* Its own column is not simulated, so Q_OWN sits at VSS and a wrong select reads as a stuck zero.
xmux15 0 q16 shift15 dout15 d15 d14 shift14 wd15 vdd 0 shift_mux
cwire_q16 q16 0 1.5f
cdout15 dout15 0 10f
xload_dout dout_gate dout15 vdd_bench 0 sg13g2_buf_1

* the other 16 columns on the accessed wordlines
xrow_a0 vdd vdd wl2 vdd 0 bitcell_load
xrow_a1 vdd vdd wl2 vdd 0 bitcell_load
xrow_a2 vdd vdd wl2 vdd 0 bitcell_load
xrow_a3 vdd vdd wl2 vdd 0 bitcell_load
xrow_a4 vdd vdd wl2 vdd 0 bitcell_load
xrow_a5 vdd vdd wl2 vdd 0 bitcell_load
xrow_a6 vdd vdd wl2 vdd 0 bitcell_load
xrow_a7 vdd vdd wl2 vdd 0 bitcell_load
xrow_a8 vdd vdd wl2 vdd 0 bitcell_load
xrow_a9 vdd vdd wl2 vdd 0 bitcell_load
xrow_a10 vdd vdd wl2 vdd 0 bitcell_load
xrow_a11 vdd vdd wl2 vdd 0 bitcell_load
xrow_a12 vdd vdd wl2 vdd 0 bitcell_load
xrow_a13 vdd vdd wl2 vdd 0 bitcell_load
xrow_a14 vdd vdd wl2 vdd 0 bitcell_load
xrow_a15 vdd vdd wl2 vdd 0 bitcell_load
xrow_b0 vdd vdd wl5 vdd 0 bitcell_load
xrow_b1 vdd vdd wl5 vdd 0 bitcell_load
xrow_b2 vdd vdd wl5 vdd 0 bitcell_load
xrow_b3 vdd vdd wl5 vdd 0 bitcell_load
xrow_b4 vdd vdd wl5 vdd 0 bitcell_load
xrow_b5 vdd vdd wl5 vdd 0 bitcell_load
xrow_b6 vdd vdd wl5 vdd 0 bitcell_load
xrow_b7 vdd vdd wl5 vdd 0 bitcell_load
xrow_b8 vdd vdd wl5 vdd 0 bitcell_load
xrow_b9 vdd vdd wl5 vdd 0 bitcell_load
xrow_b10 vdd vdd wl5 vdd 0 bitcell_load
xrow_b11 vdd vdd wl5 vdd 0 bitcell_load
xrow_b12 vdd vdd wl5 vdd 0 bitcell_load
xrow_b13 vdd vdd wl5 vdd 0 bitcell_load
xrow_b14 vdd vdd wl5 vdd 0 bitcell_load
xrow_b15 vdd vdd wl5 vdd 0 bitcell_load
* wire of the other 16 columns, 1.46 fF a slice as extracted from the drawn slice
cwire_wl2 wl2 0 23.4f
cwire_wl5 wl5 0 23.4f

* the other 16 columns on precharge and sense enable
xload_pre0 vdd vdd pre_n vdd precharge
xload_pre1 vdd vdd pre_n vdd precharge
xload_pre2 vdd vdd pre_n vdd precharge
xload_pre3 vdd vdd pre_n vdd precharge
xload_pre4 vdd vdd pre_n vdd precharge
xload_pre5 vdd vdd pre_n vdd precharge
xload_pre6 vdd vdd pre_n vdd precharge
xload_pre7 vdd vdd pre_n vdd precharge
xload_pre8 vdd vdd pre_n vdd precharge
xload_pre9 vdd vdd pre_n vdd precharge
xload_pre10 vdd vdd pre_n vdd precharge
xload_pre11 vdd vdd pre_n vdd precharge
xload_pre12 vdd vdd pre_n vdd precharge
xload_pre13 vdd vdd pre_n vdd precharge
xload_pre14 vdd vdd pre_n vdd precharge
xload_pre15 vdd vdd pre_n vdd precharge
xload_sense0 vdd vdd sae load_q0 vdd 0 sense_amplifier
xload_sense1 vdd vdd sae load_q1 vdd 0 sense_amplifier
xload_sense2 vdd vdd sae load_q2 vdd 0 sense_amplifier
xload_sense3 vdd vdd sae load_q3 vdd 0 sense_amplifier
xload_sense4 vdd vdd sae load_q4 vdd 0 sense_amplifier
xload_sense5 vdd vdd sae load_q5 vdd 0 sense_amplifier
xload_sense6 vdd vdd sae load_q6 vdd 0 sense_amplifier
xload_sense7 vdd vdd sae load_q7 vdd 0 sense_amplifier
xload_sense8 vdd vdd sae load_q8 vdd 0 sense_amplifier
xload_sense9 vdd vdd sae load_q9 vdd 0 sense_amplifier
xload_sense10 vdd vdd sae load_q10 vdd 0 sense_amplifier
xload_sense11 vdd vdd sae load_q11 vdd 0 sense_amplifier
xload_sense12 vdd vdd sae load_q12 vdd 0 sense_amplifier
xload_sense13 vdd vdd sae load_q13 vdd 0 sense_amplifier
xload_sense14 vdd vdd sae load_q14 vdd 0 sense_amplifier
xload_sense15 vdd vdd sae load_q15 vdd 0 sense_amplifier
xload_write0 0 wde0 vdd vdd vdd 0 write_driver
xload_write1 0 wde1 vdd vdd vdd 0 write_driver
xload_write2 0 wde2 vdd vdd vdd 0 write_driver
xload_write3 0 wde3 vdd vdd vdd 0 write_driver
xload_write4 0 wde4 vdd vdd vdd 0 write_driver
xload_write5 0 wde5 vdd vdd vdd 0 write_driver
xload_write6 0 wde6 vdd vdd vdd 0 write_driver
xload_write7 0 wde7 vdd vdd vdd 0 write_driver
xload_write8 0 wde8 vdd vdd vdd 0 write_driver
xload_write9 0 wde9 vdd vdd vdd 0 write_driver
xload_write10 0 wde10 vdd vdd vdd 0 write_driver
xload_write11 0 wde11 vdd vdd vdd 0 write_driver
xload_write12 0 wde12 vdd vdd vdd 0 write_driver
xload_write13 0 wde13 vdd vdd vdd 0 write_driver
xload_write14 0 wde14 vdd vdd vdd 0 write_driver
xload_write15 0 wde15 vdd vdd vdd 0 write_driver
* wire of the other 16 columns, 1.51 fF (PRE_N) and 6.67 fF (SAE) a slice as extracted
cwire_pre_n pre_n 0 24.2f
cwire_sae sae 0 106.8f
