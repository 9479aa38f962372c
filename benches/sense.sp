Walspar sense amplifier offset on the drawn column slice

.include $ROOT/build/cells/bitcell_load.spice

* supplies
vdd_array vdd_array 0 {vdd}
vdd_sense vdd_sense 0 {vdd}
vdd_write vdd_write 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* Controls through kit buffers
* Precharge is released at 0.05 ns and sense enable rises at 0.6 ns at the sources.
vs_pre_n s_pre_n 0 PWL(0 0 0.05n 0 0.15n {vdd})
rs_pre_n s_pre_n b_pre_n 100
xbuf_pre_n pre_n b_pre_n vdd_bench 0 sg13g2_buf_8
vs_sae s_sae 0 PWL(0 0 0.6n 0 0.7n {vdd})
rs_sae s_sae b_sae 100
xbuf_sae sae b_sae vdd_bench 0 sg13g2_buf_8

* Read signal
* After precharge the bitlines float. A charge packet from 0.35 to 0.55 ns
* lowers BL for a read of 0 or BLB for a read of 1; the control section sets
* its size and measures what it delivers on the drawn lines.
ibl bl 0 PWL(0 0 0.35n 0 0.37n 0 0.53n 0 0.55n 0)
iblb blb 0 PWL(0 0 0.35n 0 0.37n 0 0.53n 0 0.55n 0)

* Slice under test: every wordline low, no write, no repair
.param q_start=0
xslice bl blb 0 0 0 0 0 0 0 0 pre_n sae 0 q 0 0 dout 0 0 0
+ vdd_array vdd_sense vdd_write 0 column_slice
.ic v(q)={q_start*vdd} v(xslice.xsense.hold_n)={vdd - q_start*vdd}
.ic v(xslice.xcell0.q)=0 v(xslice.xcell0.qb)={vdd} v(xslice.xcell1.q)=0 v(xslice.xcell1.qb)={vdd}
.ic v(xslice.xcell2.q)=0 v(xslice.xcell2.qb)={vdd} v(xslice.xcell3.q)=0 v(xslice.xcell3.qb)={vdd}
.ic v(xslice.xcell4.q)=0 v(xslice.xcell4.qb)={vdd} v(xslice.xcell5.q)=0 v(xslice.xcell5.qb)={vdd}
.ic v(xslice.xcell6.q)=0 v(xslice.xcell6.qb)={vdd} v(xslice.xcell7.q)=0 v(xslice.xcell7.qb)={vdd}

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

* Other 16 columns on precharge and sense enable
* Their gates are kit devices repeated with m and biased as in an idle column.
* Their wire is the slice's extraction, 1.51 fF of PRE_N and 6.67 fF of SAE a column.
xpre_others_a vdd_array pre_n vdd_array vdd_array sg13_lv_pmos w=1u l=0.13u m=32
xpre_others_b vdd_array pre_n vdd_array vdd_array sg13_lv_pmos w=0.5u l=0.13u m=16
xtail_others 0 sae 0 0 sg13_lv_nmos w=4u l=0.5u m=16
xsae_others vdd_sense sae vdd_sense vdd_sense sg13_lv_pmos w=0.4u l=0.13u m=64
cwire_pre_n pre_n 0 24f
cwire_sae sae 0 107f

* Q load of the left neighbour: the two gates of its multiplexer that Q drives
xq_next_p vdd_write q vdd_write vdd_write sg13_lv_pmos w=0.4u l=0.13u
xq_next_n 0 q 0 0 sg13_lv_nmos w=0.4u l=0.13u
cdout dout 0 10f

.options method=gear reltol=1e-4
.save v(bl) v(blb) v(sae) v(q) v(vdd_bench) v(xslice.xsense.out_bl) v(xslice.xsense.out_blb)

.control
set num_threads=1

* Keep the search state in the const plot, which every later run can see
setplot const
let half = 0
let value = 0
let amps = 0
let gain = 0
let sample = 0
let stop = 0
let resolve = 0
let bottom = 0
let top = 0
let steps = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let widen = 0
let offset_zero = 0
let offset_one = 0
let failed = 0
let undecided = 0

foreach read 0 1
  if const.failed + const.undecided > 0
    break
  end

  * Check: a 64 mV packet reads right at Q, from Q holding the other value
  let const.middle = 1 - $read
  alterparam q_start = $&const.middle
  reset
  let const.amps = 64e-3 * 30e-15 / 0.18e-9
  if $read > 0
    alter @iblb[pwl] = [ 0 0 0.35n 0 0.37n $&const.amps 0.53n $&const.amps 0.55n 0 ]
  else
    alter @ibl[pwl] = [ 0 0 0.35n 0 0.37n $&const.amps 0.53n $&const.amps 0.55n 0 ]
  end
  tran 20p 2.2n
  meas tran level find v(vdd_bench) at=0.2n
  let const.half = level / 2
  meas tran bl_before find v(bl) at=0.34n
  meas tran blb_before find v(blb) at=0.34n
  meas tran bl_after find v(bl) at=0.57n
  meas tran blb_after find v(blb) at=0.57n
  meas tran q_end find v(q) at=2.15n
  meas tran sae_half when v(sae)=$&const.half rise=1
  let const.gain = abs((bl_after - blb_after) - (bl_before - blb_before)) * 1000 / 64
  let const.sample = sae_half + 0.45e-9
  let const.stop = const.sample + 0.05e-9
  let const.value = 0
  if q_end > const.half
    let const.value = 1
  end
  if const.value eq $read
    if $read > 0
      meas tran q_half when v(q)=$&const.half rise=1
    else
      meas tran q_half when v(q)=$&const.half fall=1
    end
    let const.middle = (q_half - sae_half) * 1e9
    if const.middle > const.resolve
      let const.resolve = const.middle
    end
    echo read of $read: a 64 mV packet gives $&const.gain mV per mV and Q in $&const.middle ns
  else
    echo read of $read: a 64 mV packet read wrong, Q = $&q_end V
    let const.failed = 1
    break
  end

  * Search window: the read of 0 spans 64 mV either way, the read of 1
  * starts 4 mV either side of where the read of 0 turned.
  let const.steps = 8
  let const.bottom = -64
  let const.top = 64
  if $read > 0
    let const.steps = 4
    let const.bottom = const.offset_zero / const.gain - 4
    let const.top = const.bottom + 8
  end

  * Bisect on the packet, reading the amplifier's outputs; a larger one reads right
  * The outputs take the sign of the input long before Q settles, so these
  * runs stop early and take a looser tolerance.
  option reltol=1e-3
  let const.widen = 1
  while const.widen > 0
    let const.widen = 0
    let const.low = const.bottom
    let const.high = const.top
    let const.step = 0
    while const.step < const.steps
      let const.middle = (const.low + const.high) / 2
      let const.amps = const.middle * 1e-3 * 30e-15 / 0.18e-9
      if $read > 0
        alter @iblb[pwl] = [ 0 0 0.35n 0 0.37n $&const.amps 0.53n $&const.amps 0.55n 0 ]
      else
        alter @ibl[pwl] = [ 0 0 0.35n 0 0.37n $&const.amps 0.53n $&const.amps 0.55n 0 ]
      end
      tran 20p $&const.stop
      meas tran out_bl find v(xslice.xsense.out_bl) at=$&const.sample
      meas tran out_blb find v(xslice.xsense.out_blb) at=$&const.sample
      let const.value = 2
      if out_blb - out_bl > 1e-3
        let const.value = 1
      end
      if out_bl - out_blb > 1e-3
        let const.value = 0
      end
      if const.value eq $read
        let const.high = const.middle
      else
        let const.low = const.middle
      end
      echo read of $read, bisection step $&const.step at $&const.middle mV, read $&const.value
      let const.step = const.step + 1
    end

    * A bracket still at one end of its window holds no turn: widen once, then give up
    if const.low eq const.bottom
      let const.widen = 1
    end
    if const.high eq const.top
      let const.widen = 1
    end
    if const.widen > 0
      if const.steps eq 8
        let const.undecided = 1
        let const.widen = 0
      else
        echo read of $read: no turn between $&const.bottom and $&const.top mV, searching 64 mV either way
        let const.steps = 8
        let const.bottom = -64
        let const.top = 64
      end
    end
  end

  * Offset as BL minus BLB at the inputs where the read turns
  let const.middle = const.gain * (const.low + const.high) / 2
  if $read > 0
    let const.offset_one = const.middle
  else
    let const.offset_zero = 0 - const.middle
  end
end

if const.failed > 0
  echo Error: the sense amplifier read a 64 mV packet wrong
else
  if const.undecided > 0
    echo Error: the offset search found no turn inside 64 mV
  else
    let high = const.offset_zero
    let low = const.offset_one
    if const.offset_one > const.offset_zero
      let high = const.offset_one
      let low = const.offset_zero
    end
    let mean = (const.offset_zero + const.offset_one) / 2
    echo offset_read0_mv = $&const.offset_zero
    echo offset_read1_mv = $&const.offset_one
    echo offset_high_mv = $&high
    echo offset_low_mv = $&low
    echo offset_mean_mv = $&mean
    echo resolve_ns = $&const.resolve
  end
end
.endc
.end
