Walspar column slice read on its drawn bitlines

.include $ROOT/build/cells/bitcell_load.spice
.include $ROOT/build/cells/precharge.spice
.include $ROOT/build/cells/sense_amplifier.spice
.include $ROOT/build/cells/shift_mux.spice

* supplies
vdd_array vdd_array 0 {vdd}
vdd_sense vdd_sense 0 {vdd}
vdd_write vdd_write 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* Controls through kit buffers
* Row 0 is written 0, read, written 1 and read again. Sense enable follows
* the wordline by 1.6 ns at the sources, the slow-corner budget of the sequencer.
vs_pre_n s_pre_n 0 PWL(0 0 0.95n 0 1.05n {vdd} 6.95n {vdd} 7.05n 0 10.95n 0 11.05n {vdd} 16.95n {vdd} 17.05n 0
+ 20.95n 0 21.05n {vdd} 26.95n {vdd} 27.05n 0 30.95n 0 31.05n {vdd} 36.95n {vdd} 37.05n 0)
rs_pre_n s_pre_n b_pre_n 100
xbuf_pre_n pre_n b_pre_n vdd_bench 0 sg13g2_buf_8
vs_wl s_wl 0 PWL(0 0 1.95n 0 2.05n {vdd} 5.95n {vdd} 6.05n 0 11.45n 0 11.55n {vdd} 13.05n {vdd} 13.15n 0
+ 21.95n 0 22.05n {vdd} 25.95n {vdd} 26.05n 0 31.45n 0 31.55n {vdd} 33.05n {vdd} 33.15n 0)
rs_wl s_wl b_wl 100
xbuf_wl wl0 b_wl vdd_bench 0 sg13g2_buf_4
vs_sae s_sae 0 PWL(0 0 13.05n 0 13.15n {vdd} 16.45n {vdd} 16.55n 0 33.05n 0 33.15n {vdd} 36.45n {vdd} 36.55n 0)
rs_sae s_sae b_sae 100
xbuf_sae sae b_sae vdd_bench 0 sg13g2_buf_8
vs_wde s_wde 0 PWL(0 0 1.45n 0 1.55n {vdd} 6.45n {vdd} 6.55n 0 21.45n 0 21.55n {vdd} 26.45n {vdd} 26.55n 0)
rs_wde s_wde b_wde 100
xbuf_wde wde b_wde vdd_bench 0 sg13g2_buf_1
vs_data s_data 0 PWL(0 0 19.95n 0 20.05n {vdd})
rs_data s_data b_data 100
xbuf_data d_own b_data vdd_bench 0 sg13g2_buf_1

* Slice under test, no repair: the neighbour inputs sit at VSS
xslice bl blb wl0 0 0 0 0 0 0 0 pre_n sae wde q 0 0 dout d_own 0 0
+ vdd_array vdd_sense vdd_write 0 column_slice

* the column's other 24 rows
xrow8 bl blb 0 vdd_array 0 bitcell_load
xrow9 bl blb 0 vdd_array 0 bitcell_load
xrow10 bl blb 0 vdd_array 0 bitcell_load
xrow11 bl blb 0 vdd_array 0 bitcell_load
xrow12 bl blb 0 vdd_array 0 bitcell_load
xrow13 bl blb 0 vdd_array 0 bitcell_load
xrow14 bl blb 0 vdd_array 0 bitcell_load
xrow15 bl blb 0 vdd_array 0 bitcell_load
xrow16 bl blb 0 vdd_array 0 bitcell_load
xrow17 bl blb 0 vdd_array 0 bitcell_load
xrow18 bl blb 0 vdd_array 0 bitcell_load
xrow19 bl blb 0 vdd_array 0 bitcell_load
xrow20 bl blb 0 vdd_array 0 bitcell_load
xrow21 bl blb 0 vdd_array 0 bitcell_load
xrow22 bl blb 0 vdd_array 0 bitcell_load
xrow23 bl blb 0 vdd_array 0 bitcell_load
xrow24 bl blb 0 vdd_array 0 bitcell_load
xrow25 bl blb 0 vdd_array 0 bitcell_load
xrow26 bl blb 0 vdd_array 0 bitcell_load
xrow27 bl blb 0 vdd_array 0 bitcell_load
xrow28 bl blb 0 vdd_array 0 bitcell_load
xrow29 bl blb 0 vdd_array 0 bitcell_load
xrow30 bl blb 0 vdd_array 0 bitcell_load
xrow31 bl blb 0 vdd_array 0 bitcell_load

* the other 16 columns on the wordline, precharge and sense enable
xwl_a0 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a1 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a2 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a3 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a4 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a5 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a6 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a7 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a8 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a9 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a10 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a11 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a12 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a13 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a14 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xwl_a15 vdd_array vdd_array wl0 vdd_array 0 bitcell_load
xpre_a0 vdd_array vdd_array pre_n vdd_array precharge
xpre_a1 vdd_array vdd_array pre_n vdd_array precharge
xpre_a2 vdd_array vdd_array pre_n vdd_array precharge
xpre_a3 vdd_array vdd_array pre_n vdd_array precharge
xpre_a4 vdd_array vdd_array pre_n vdd_array precharge
xpre_a5 vdd_array vdd_array pre_n vdd_array precharge
xpre_a6 vdd_array vdd_array pre_n vdd_array precharge
xpre_a7 vdd_array vdd_array pre_n vdd_array precharge
xpre_a8 vdd_array vdd_array pre_n vdd_array precharge
xpre_a9 vdd_array vdd_array pre_n vdd_array precharge
xpre_a10 vdd_array vdd_array pre_n vdd_array precharge
xpre_a11 vdd_array vdd_array pre_n vdd_array precharge
xpre_a12 vdd_array vdd_array pre_n vdd_array precharge
xpre_a13 vdd_array vdd_array pre_n vdd_array precharge
xpre_a14 vdd_array vdd_array pre_n vdd_array precharge
xpre_a15 vdd_array vdd_array pre_n vdd_array precharge
xsense_a0 vdd_array vdd_array sae load_q0 vdd_sense 0 sense_amplifier
xsense_a1 vdd_array vdd_array sae load_q1 vdd_sense 0 sense_amplifier
xsense_a2 vdd_array vdd_array sae load_q2 vdd_sense 0 sense_amplifier
xsense_a3 vdd_array vdd_array sae load_q3 vdd_sense 0 sense_amplifier
xsense_a4 vdd_array vdd_array sae load_q4 vdd_sense 0 sense_amplifier
xsense_a5 vdd_array vdd_array sae load_q5 vdd_sense 0 sense_amplifier
xsense_a6 vdd_array vdd_array sae load_q6 vdd_sense 0 sense_amplifier
xsense_a7 vdd_array vdd_array sae load_q7 vdd_sense 0 sense_amplifier
xsense_a8 vdd_array vdd_array sae load_q8 vdd_sense 0 sense_amplifier
xsense_a9 vdd_array vdd_array sae load_q9 vdd_sense 0 sense_amplifier
xsense_a10 vdd_array vdd_array sae load_q10 vdd_sense 0 sense_amplifier
xsense_a11 vdd_array vdd_array sae load_q11 vdd_sense 0 sense_amplifier
xsense_a12 vdd_array vdd_array sae load_q12 vdd_sense 0 sense_amplifier
xsense_a13 vdd_array vdd_array sae load_q13 vdd_sense 0 sense_amplifier
xsense_a14 vdd_array vdd_array sae load_q14 vdd_sense 0 sense_amplifier
xsense_a15 vdd_array vdd_array sae load_q15 vdd_sense 0 sense_amplifier
* Drawn wire of the other 16 columns, from the slice's extraction (1.4, 1.5 and 6.7 fF a column)
cwire_wl0 wl0 0 22.6f
cwire_pre_n pre_n 0 24.2f
cwire_sae sae 0 106.8f

* Q and data out loads: the left neighbour's multiplexer, 10 fF and a kit gate
xmux_left 0 q 0 dout_left 0 0 0 wd_left vdd_write 0 shift_mux
cdout dout 0 10f
xload_dout dout_gate dout vdd_bench 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.save v(bl) v(blb) v(sae) v(wl0) v(q) v(vdd_bench)

.control
set num_threads=1
tran 10p 40n
meas tran half find v(vdd_bench) at=0.5n
let mid = half / 2
meas tran wl_read when v(wl0)=$&mid rise=2
meas tran sae_first when v(sae)=$&mid rise=1
meas tran sae_second when v(sae)=$&mid rise=2
meas tran zero_split find v(blb) at=sae_first
meas tran zero_low find v(bl) at=sae_first
meas tran one_split find v(bl) at=sae_second
meas tran one_low find v(blb) at=sae_second
meas tran q_zero find v(q) at=16n
meas tran q_one find v(q) at=36n
let after_zero = (zero_split - zero_low) * 1000
let after_one = (one_split - one_low) * 1000
let worst = after_zero
if after_one < worst
  let worst = after_one
end
let errors = 0
if q_zero > mid
  let errors = errors + 1
end
if q_one < mid
  let errors = errors + 1
end
let delay = (sae_first - wl_read) * 1e9
echo differential_zero_mv = $&after_zero
echo differential_one_mv = $&after_one
echo bitline_differential_mv = $&worst
echo wl_to_sae_ns = $&delay
echo read_errors = $&errors
.endc
.end
