* Walspar standby bench

.include $ROOT/build/rtl/walspar_ctrl.spice
.include $ROOT/spice/column_slice.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/walspar.sp

* supplies, one branch a budget line
* The supply rises from 0 in 0.2 ns while the cells hold their initial states,
* as in the other array benches.
vsupply vdd_macro 0 PWL(0 0 0.2n {vdd})
varray vdd_macro vdd_array 0
vsense vdd_macro vdd_sense 0
vwrite vdd_macro vdd_write 0
vdecode vdd_macro vdd_decode 0
vlogic vdd_macro vdd_logic 0
vbench vdd_bench 0 {vdd}
vnominal vdd_nominal 0 {vdd}

* full macro, every cell real
xmacro clk rst_n ce we addr0 addr1 addr2 addr3 addr4
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ repair0 repair1 repair2 repair3 repair4
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_array vdd_sense vdd_write vdd_decode vdd_logic 0 walspar

.include $ROOT/benches/dout_load.sp
.include $ROOT/benches/standby_stimulus.sp

* A cell leaks a few femtoamperes at the slow corner, so abstol is set far
* below the default 1 pA.
.options method=gear reltol=1e-3 abstol=1e-15

* Run to 100 ms, because nodes charged only by leakage settle slowly: at slow
* the array branch is still 7% high after 0.1 ms. Once the clock stops, the
* time step grows to the 1 ms cap, so the long run stays cheap.
.control
set num_threads=1
tran 1m 100m 0 1m uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
.endc

.end
