* Walspar column bench

.include $ROOT/build/rtl/walspar_ctrl.spice
.include $ROOT/spice/column_slice.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/row_decoder.sp

* supplies
* The supply rises from 0 in 0.2 ns while the cells hold their initial states:
* a step would charge the extracted slice's coupling capacitors in one
* time step, which ngspice could not resolve on the wordlines.
vsupply vdd 0 PWL(0 0 0.2n {vdd})
vbench vdd_bench 0 {vdd}
vnominal vdd_nominal 0 {vdd}
.param repair=5

* sequencer, row decoder, spare column and loads
.include $ROOT/benches/column_circuit.sp

.include $ROOT/benches/column_stimulus.sp

* uic: the transient starts from the initial states of the cells, so no
* operating point is searched.
.options method=gear reltol=1e-3

.control
set num_threads=1
* A 0.1 ns step limit: with 0.5 ns the run at sf stopped on "timestep too
* small" at 18.74 ns, in the routed sequencer's idle nets.
tran 50p 50n 0 0.1n uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
.endc

.end
