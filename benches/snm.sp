Walspar read static noise margin of one bitcell

* Read condition
vsupply vdd 0 {vdd}
xcell vdd vdd vdd vdd 0 bitcell

* Storage node forcing
* Each half-cell curve is taken with the other storage node forced through a
* resistor that alter switches between 1 mohm and 1 Tohm. The forcing defines
* the butterfly measurement and keeps one mismatch draw for both curves.
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e-3
vforce_q force_q 0 0
rforce_q force_q xcell.q 1e12

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
let step = supply / 500

* Sweep QB and record Q
dc vforce_qb 0 $&supply $&step
wrdata butterfly_q.txt v(xcell.q)

* Sweep Q and record QB
alter rforce_qb = 1e12
alter rforce_q = 1e-3
dc vforce_q 0 $&supply $&step
wrdata butterfly_qb.txt v(xcell.qb)
.endc
.end
