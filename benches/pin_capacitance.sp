* Walspar pin capacitance bench

.include $ROOT/build/rtl/walspar_ctrl.spice
.include $ROOT/spice/column_slice.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/row_decoder.sp

* supplies
* The supply rises from 0 in 0.2 ns, as in the column bench, and the first
* pin moves 2 ns later.
vsupply vdd 0 PWL(0 0 0.2n {vdd})
vbench vdd_bench 0 {vdd}
vnominal vdd_nominal 0 {vdd}

* the routed sequencer with its outputs loaded as in the column bench
.include $ROOT/benches/column_circuit.sp

* Each input pin straight from an ideal source, one pin at a time: the
* charge that its source delivers over an edge, divided by the supply, is
* the pin's capacitance (benches/arraymeasure.py pins).
.include $ROOT/benches/pin_stimulus.sp

* uic: the cells' states do not matter here, and the sequencer starts in
* reset, so no operating point is searched.
.options method=gear reltol=1e-3

.control
set num_threads=1
tran 5p 68n 0 25p uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
.endc

.end
