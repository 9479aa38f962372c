Walspar hold leakage of the bitcell and the reference cell

* Rails
* Every cell has its own ideal VDD, bitline and wordline sources, because in
* this DC bench they stand for the supply rails and the precharged bitlines.
.subckt hold_rails cell_vdd cell_bl cell_blb cell_wl
vcell cell_vdd 0 {vdd}
vbl cell_bl 0 {vdd}
vblb cell_blb 0 {vdd}
vwl cell_wl 0 0
.ends

* Cells in both states, of which the measurement takes the leakier
xcell_one bl_cell_one blb_cell_one wl_cell_one vdd_cell_one 0 bitcell
xrails_cell_one vdd_cell_one bl_cell_one blb_cell_one wl_cell_one hold_rails
xcell_zero bl_cell_zero blb_cell_zero wl_cell_zero vdd_cell_zero 0 bitcell
xrails_cell_zero vdd_cell_zero bl_cell_zero blb_cell_zero wl_cell_zero hold_rails
xreference_one bl_reference_one blb_reference_one wl_reference_one vdd_reference_one 0 bitcell_reference
xrails_reference_one vdd_reference_one bl_reference_one blb_reference_one wl_reference_one hold_rails
xreference_zero bl_reference_zero blb_reference_zero wl_reference_zero vdd_reference_zero 0 bitcell_reference
xrails_reference_zero vdd_reference_zero bl_reference_zero blb_reference_zero wl_reference_zero hold_rails

.ic v(xcell_one.q)={vdd} v(xcell_one.qb)=0
.ic v(xcell_zero.q)=0 v(xcell_zero.qb)={vdd}
.ic v(xreference_one.q)={vdd} v(xreference_one.qb)=0
.ic v(xreference_zero.q)=0 v(xreference_zero.qb)={vdd}

* Sub-picoampere currents need an abstol far below the default 1 pA.
.options method=gear reltol=1e-4 abstol=1e-16

.control
set num_threads=1
tran 100p 40n
set wr_singlescale
set wr_vecnames
wrdata leakage.txt
+ i(v.xrails_cell_one.vcell) i(v.xrails_cell_one.vbl) i(v.xrails_cell_one.vblb)
+ i(v.xrails_cell_zero.vcell) i(v.xrails_cell_zero.vbl) i(v.xrails_cell_zero.vblb)
+ i(v.xrails_reference_one.vcell) i(v.xrails_reference_one.vbl) i(v.xrails_reference_one.vblb)
+ i(v.xrails_reference_zero.vcell) i(v.xrails_reference_zero.vbl) i(v.xrails_reference_zero.vblb)
wrdata storage.txt v(vdd_cell_one) v(xcell_one.q) v(xcell_zero.q) v(xreference_one.q) v(xreference_zero.q)
.endc
.end
