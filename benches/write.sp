Walspar write ability of one bitcell in both directions

vsupply vdd 0 {vdd}

* Control inputs through kit buffers
* The first write clears the cell (BL low), the second sets it (BLB low).
vs_pre_n s_pre_n 0 PWL(0 0 0.95n 0 1.05n {vdd} 6.45n {vdd} 6.55n 0 8.95n 0 9.05n {vdd} 14.45n {vdd} 14.55n 0)
rs_pre_n s_pre_n b_pre_n 100
xbuf_pre_n pre_n b_pre_n vdd 0 sg13g2_buf_1
vs_wde s_wde 0 PWL(0 0 1.45n 0 1.55n {vdd} 5.95n {vdd} 6.05n 0 9.45n 0 9.55n {vdd} 13.95n {vdd} 14.05n 0)
rs_wde s_wde b_wde 100
xbuf_wde wde b_wde vdd 0 sg13g2_buf_1
vs_clear s_clear 0 PWL(0 0 1.45n 0 1.55n {vdd} 5.95n {vdd} 6.05n 0)
rs_clear s_clear b_clear 100
xbuf_clear clear b_clear vdd 0 sg13g2_buf_1
vs_set s_set 0 PWL(0 0 9.45n 0 9.55n {vdd} 13.95n {vdd} 14.05n 0)
rs_set s_set b_set 100
xbuf_set set b_set vdd 0 sg13g2_buf_1
vs_wl s_wl 0 PWL(0 0 1.95n 0 2.05n {vdd} 5.45n {vdd} 5.55n 0 9.95n 0 10.05n {vdd} 13.45n {vdd} 13.55n 0)
rs_wl s_wl b_wl 100
xbuf_wl wl b_wl vdd 0 sg13g2_buf_1

* Cell under test
xcell bl blb wl vdd 0 bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* Precharge stand-in
* Both bitlines float at their precharge level during a write, so the high
* side droops where a write driver would hold it, which makes the test harder.
xprecharge_bl bl pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xprecharge_blb blb pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* Write driver stand-in, the series pull-down path of each bitline
xpath_bl bl clear stack_bl 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xenable_bl stack_bl wde 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xpath_blb blb set stack_blb 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xenable_blb stack_blb wde 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

* Other rows of the column
xrow1 bl blb 0 vdd 0 bitcell_load
xrow2 bl blb 0 vdd 0 bitcell_load
xrow3 bl blb 0 vdd 0 bitcell_load
xrow4 bl blb 0 vdd 0 bitcell_load
xrow5 bl blb 0 vdd 0 bitcell_load
xrow6 bl blb 0 vdd 0 bitcell_load
xrow7 bl blb 0 vdd 0 bitcell_load
xrow8 bl blb 0 vdd 0 bitcell_load
xrow9 bl blb 0 vdd 0 bitcell_load
xrow10 bl blb 0 vdd 0 bitcell_load
xrow11 bl blb 0 vdd 0 bitcell_load
xrow12 bl blb 0 vdd 0 bitcell_load
xrow13 bl blb 0 vdd 0 bitcell_load
xrow14 bl blb 0 vdd 0 bitcell_load
xrow15 bl blb 0 vdd 0 bitcell_load
xrow16 bl blb 0 vdd 0 bitcell_load
xrow17 bl blb 0 vdd 0 bitcell_load
xrow18 bl blb 0 vdd 0 bitcell_load
xrow19 bl blb 0 vdd 0 bitcell_load
xrow20 bl blb 0 vdd 0 bitcell_load
xrow21 bl blb 0 vdd 0 bitcell_load
xrow22 bl blb 0 vdd 0 bitcell_load
xrow23 bl blb 0 vdd 0 bitcell_load
xrow24 bl blb 0 vdd 0 bitcell_load
xrow25 bl blb 0 vdd 0 bitcell_load
xrow26 bl blb 0 vdd 0 bitcell_load
xrow27 bl blb 0 vdd 0 bitcell_load
xrow28 bl blb 0 vdd 0 bitcell_load
xrow29 bl blb 0 vdd 0 bitcell_load
xrow30 bl blb 0 vdd 0 bitcell_load
xrow31 bl blb 0 vdd 0 bitcell_load

* Other columns on the wordline
xcolumn1 vdd vdd wl vdd 0 bitcell_load
xcolumn2 vdd vdd wl vdd 0 bitcell_load
xcolumn3 vdd vdd wl vdd 0 bitcell_load
xcolumn4 vdd vdd wl vdd 0 bitcell_load
xcolumn5 vdd vdd wl vdd 0 bitcell_load
xcolumn6 vdd vdd wl vdd 0 bitcell_load
xcolumn7 vdd vdd wl vdd 0 bitcell_load
xcolumn8 vdd vdd wl vdd 0 bitcell_load
xcolumn9 vdd vdd wl vdd 0 bitcell_load
xcolumn10 vdd vdd wl vdd 0 bitcell_load
xcolumn11 vdd vdd wl vdd 0 bitcell_load
xcolumn12 vdd vdd wl vdd 0 bitcell_load
xcolumn13 vdd vdd wl vdd 0 bitcell_load
xcolumn14 vdd vdd wl vdd 0 bitcell_load
xcolumn15 vdd vdd wl vdd 0 bitcell_load
xcolumn16 vdd vdd wl vdd 0 bitcell_load

* Wire estimates
cwire_bl bl 0 12f
cwire_blb blb 0 12f
cwire_wl wl 0 12f

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 10p 17n
linearize
set wr_singlescale
set wr_vecnames
wrdata write.txt v(vdd) v(wl) v(xcell.q) v(xcell.qb) v(bl) v(blb)
.endc
.end
