* Walspar supply ripple bench

.include $ROOT/build/rtl/walspar_ctrl.spice
.include $ROOT/spice/column_slice.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/walspar.sp

.param repair=5

* supplies
* 100 mV peak-to-peak at 50 MHz through 2 ohm, trough at 10 ns and every 20 ns after
vsupply vdd_ripple 0 SIN({vdd} 0.05 50meg 0 0 90)
* The supply rises from 0 in 0.2 ns while the cells hold their initial states:
* a step would charge the extracted slice's coupling capacitors in one
* time step, which ngspice could not resolve on the wordlines.
vstart vdd_source vdd_ripple PWL(0 {-vdd-0.05} 0.2n 0)
rsupply vdd_source vdd_macro 2
varray vdd_macro vdd_array 0
vsense vdd_macro vdd_sense 0
vwrite vdd_macro vdd_write 0
vdecode vdd_macro vdd_decode 0
vlogic vdd_macro vdd_logic 0
vbench vdd_bench 0 {vdd}
vnominal vdd_nominal 0 {vdd}
vrepair repair_code 0 {repair}

* macro
xmacro clk rst_n ce we addr0 addr1 addr2 addr3 addr4
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ repair0 repair1 repair2 repair3 repair4
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_array vdd_sense vdd_write vdd_decode vdd_logic 0 walspar_reduced

.include $ROOT/benches/dout_load.sp
.include $ROOT/benches/ripple_stimulus.sp

* uic: the transient starts from the initial states of the cells, so no
* operating point is searched, which took most of the run at every corner.
* A 0.2 ns step limit: with 0.5 ns the run at fs stopped at 62 ns with
* "timestep too small" on the supply node behind the 2 ohm.
.options method=gear reltol=1e-3

.control
set num_threads=1
tran 50p 82n 0 0.2n uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
.endc

.end
