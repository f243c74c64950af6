discriminator trip point and hysteresis

vsup vdd 0 dc {vdd}
ibd 0 vbd dc 1u
xbias vbd vbd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rest with OUT 25 mV under VTH, then ramps of 1 mV/us around 0.55 V and 1.05 V
vth vth_src 0 pwl(0 0.625 4u 0.625 5u 0.55 90u 0.55 92u 1.05 178u 1.05)
vout out_src 0 pwl(0 0.600 4u 0.600 5u 0.53 6u 0.53 46u 0.57 48u 0.57 88u 0.53
+ 90u 0.53 92u 1.03 94u 1.03 134u 1.07 136u 1.07 176u 1.03 178u 1.03)
rth vth_src vth 1k
rout out_src out 1k
chit hit 0 10f

xdisc out vth vbd hit vdd 0 discriminator

.control
save v(out_src) v(hit) v(xdisc.fire) v(vdd) i(vsup)
tran 10n 178u 0 20n

let vhalf = v(vdd)[0] / 2
let failed = 0

* supply current at rest
let idd_avg = 1
meas tran idd_avg avg i(vsup) from=3u to=4u
if idd_avg < 0
  let idd_ua = -idd_avg * 1e6
  echo "idd_ua = $&idd_ua"
else
  echo "error: no supply current at rest"
  let failed = 1
end

* each ramp must start with HIT low
meas tran hit_open_low find v(hit) at=6u
meas tran hit_open_high find v(hit) at=94u
if hit_open_low > vhalf
  echo "error: HIT is high before the ramp at 0.55 V"
  let failed = 1
end
if hit_open_high > vhalf
  echo "error: HIT is high before the ramp at 1.05 V"
  let failed = 1
end

* Trip points are read at HIT. Releases are read at the comparator's own
* output, because HIT falls a hold time later, 0.3 to 0.4 mV down the ramp.

* crossings, preset so that a missing one is seen
let t_up_low = -1
let t_down_low = -1
let t_up_high = -1
let t_down_high = -1
meas tran t_up_low when v(hit)=vhalf rise=1 from=6u to=48u
meas tran t_down_low when v(xdisc.fire)=vhalf fall=1 from=48u to=88u
meas tran t_up_high when v(hit)=vhalf rise=1 from=94u to=136u
meas tran t_down_high when v(xdisc.fire)=vhalf fall=1 from=136u to=176u

if t_up_low > 0
  meas tran v_up_low find v(out_src) at=$&t_up_low
  let trip_low_mv = (v_up_low - 0.55) * 1000
  echo "trip_low_mv = $&trip_low_mv"
else
  echo "error: no upward trip at 0.55 V"
  let failed = 1
end

if t_up_high > 0
  meas tran v_up_high find v(out_src) at=$&t_up_high
  let trip_high_mv = (v_up_high - 1.05) * 1000
  echo "trip_high_mv = $&trip_high_mv"
else
  echo "error: no upward trip at 1.05 V"
  let failed = 1
end

if t_down_low > 0
  if t_up_low > 0
    meas tran v_down_low find v(out_src) at=$&t_down_low
    let hysteresis_mv = (v_up_low - v_down_low) * 1000
    echo "hysteresis_mv = $&hysteresis_mv"
  end
else
  echo "error: no downward trip at 0.55 V"
  let failed = 1
end

if t_down_high > 0
  if t_up_high > 0
    meas tran v_down_high find v(out_src) at=$&t_down_high
    let hysteresis_high_mv = (v_up_high - v_down_high) * 1000
    echo "hysteresis_high_mv = $&hysteresis_high_mv"
  end
else
  echo "error: no downward trip at 1.05 V"
  let failed = 1
end

* an undefined vector turns any failure above into an ngspice error
if failed > 0
  let stop = measure_failed
end
.endc
.end
