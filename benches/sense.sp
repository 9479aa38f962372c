Walspar sense amplifier offset and resolve time

vsupply vdd 0 {vdd}

* Bitline levels
* A read pulls one bitline about 100 mV below the precharge level, so the pair
* sits 50 mV below VDD on average. Each line is held through 100 kohm, about
* the read resistance of a cell, so the kickback of the latch stays on the line.
.param differential_mv=100 common_drop_mv=50 q_start=0
vbl bl_source 0 {vdd - common_drop_mv/1000 + differential_mv/2000}
vblb blb_source 0 {vdd - common_drop_mv/1000 - differential_mv/2000}
rbl bl_source bl 100k
rblb blb_source blb 100k

* Bitline loads: cells and wire as one estimate, precharge and write driver off
cbl bl 0 30f
cblb blb 0 30f
xprecharge bl blb vdd vdd precharge
xwrite 0 0 bl blb vdd 0 write_driver

* Sense enable through a kit buffer
vs_sae s_sae 0 PWL(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0)
rs_sae s_sae b_sae 100
xbuf_sae sae b_sae vdd 0 sg13g2_buf_1

* Sense amplifier
xsense bl blb sae q vdd 0 sense_amplifier
.ic v(q)={q_start*vdd} v(xsense.hold)={q_start*vdd} v(xsense.hold_n)={vdd - q_start*vdd}

* Q loads: its own column's multiplexer, the one below it, and their wire
cq q 0 5f
xmux_own q 0 0 dout_own 0 0 0 wd_own vdd 0 shift_mux
xmux_below 0 q vdd dout_below 0 0 0 wd_below vdd 0 shift_mux
cdout_own dout_own 0 10f
xload_own load_own dout_own vdd 0 sg13g2_buf_1
cdout_below dout_below 0 10f
xload_below load_below dout_below vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.save v(q) v(sae) v(vdd)

.control
set num_threads=1

* Keep the search state in the const plot, which every later run can see
setplot const
let supply = 0
let half = 0
let low = -100
let high = 100
let middle = 0
let step = 0
let resolve = 0
let failed = 0

* Resolve +100 mV from Q low, and time it
tran 5p 2.5n
meas tran supply_level find v(vdd) at=0.5n
let const.supply = supply_level
let const.half = supply_level / 2
meas tran sae_half when v(sae)=$&const.half rise=1
meas tran q_half when v(q)=$&const.half rise=1
meas tran q_high find v(q) at=2.4n
let const.resolve = (q_half - sae_half) * 1e9
if q_high < const.half
  let const.failed = 1
end

* Resolve -100 mV from Q high
alterparam differential_mv = -100
alterparam q_start = 1
reset
tran 5p 2.5n
meas tran q_low find v(q) at=2.4n
if q_low > const.half
  let const.failed = 1
end

* Bisect on the differential from Q low
* The two checks above bracket the offset between -100 and +100 mV, so the
* search runs only when both passed.
alterparam q_start = 0
if const.failed < 1
  while const.step < 10
    let const.middle = (const.low + const.high) / 2
    alterparam differential_mv = $&const.middle
    reset
    tran 5p 2.5n
    meas tran q_end find v(q) at=2.4n
    if q_end > const.half
      let const.high = const.middle
    else
      let const.low = const.middle
    end
    echo bisection step $&const.step at $&const.middle mV, Q = $&q_end V
    let const.step = const.step + 1
  end
end

if const.failed > 0
  echo Error: the sense amplifier did not resolve 100 mV both ways
else
  echo resolve_ns = $&const.resolve
  let const.middle = (const.low + const.high) / 2
  echo offset_mv = $&const.middle
end
.endc
.end
