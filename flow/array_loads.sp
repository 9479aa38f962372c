* Walspar array-line loads of the sequencer's outputs
* Gate charge of each array line's pins, from the leaf cells' schematics
* at typical. Run from the project's root after make cells:
*   ngspice -b flow/array_loads.sp
* Each line rises at 1 ns and falls at 6 ns in 50 ps, and the charge that
* its source gives over each edge, over VDD, is the pin's capacitance. The
* other pins sit at their states in an access: bitlines high, the address
* low. flow/constraint.sdc takes the larger edge of each line.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 25
.param vdd=1.2
.param edge=50p
.include build/cells/sense_amplifier.spice
.include build/cells/precharge.spice
.include build/cells/write_driver.spice
.include build/cells/shift_mux.spice
.include build/cells/predecoder_2to4.spice
.include build/cells/predecoder_3to8.spice

vdd vdd 0 {vdd}

* sae: one sense amplifier's SAE, bitlines high
vsae sae 0 PWL(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
xsense vdd vdd sae q_sense vdd 0 sense_amplifier

* pre_n: one precharge and equaliser's PRE_N, bitlines high
vpre_n pre_n 0 PWL(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
xprecharge bl_p blb_p pre_n vdd precharge
cbl_p bl_p 0 40f
cblb_p blb_p 0 40f

* wde: one write driver's WDE, data high, bitlines high
vwde wde 0 PWL(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
xwrite vdd wde bl_w blb_w vdd 0 write_driver
cbl_w bl_w 0 40f
cblb_w blb_w 0 40f

* d: D_OWN of one shift multiplexer and D_PREVIOUS of the next
* shift: SHIFT of one shift multiplexer and SHIFT_PREVIOUS of the next
vd d 0 PWL(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
vshift shift 0 PWL(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
xmux_own 0 0 shift dout_own d 0 0 wd_own vdd 0 shift_mux
xmux_next 0 0 0 dout_next 0 d shift wd_next vdd 0 shift_mux

* wle: the 2-to-4 predecoder's WLE, address low
vwle wle 0 PWL(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
xlow_wle 0 0 wle pw0 pw1 pw2 pw3 vdd 0 predecoder_2to4

* a[0] and a[1]: the 2-to-4 predecoder's A0 and A1, WLE high
va0 a0 0 PWL(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
xlow_a0 a0 0 vdd pa0 pa1 pa2 pa3 vdd 0 predecoder_2to4
va1 a1 0 PWL(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
xlow_a1 0 a1 vdd pb0 pb1 pb2 pb3 vdd 0 predecoder_2to4

* a[2] to a[4]: the 3-to-8 predecoder's A0 to A2
va2 a2 0 PWL(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
xhigh_a2 a2 0 0 pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7 vdd 0 predecoder_3to8
va3 a3 0 PWL(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
xhigh_a3 0 a3 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vdd 0 predecoder_3to8
va4 a4 0 PWL(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
xhigh_a4 0 0 a4 pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 vdd 0 predecoder_3to8

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
tran 2p 10n
echo "pin capacitance in fF, rising and falling edge"
foreach line sae pre_n wde d shift wle a0 a1 a2 a3 a4
  meas tran rising integ i(v$line) from=0.9n to=4n
  meas tran falling integ i(v$line) from=5.9n to=9n
  let c_rise = -rising / 1.2 * 1e15
  let c_fall = falling / 1.2 * 1e15
  echo "load $line $&c_rise $&c_fall"
end
.endc

.end
