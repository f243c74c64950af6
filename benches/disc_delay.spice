discriminator delay against overdrive

* OUT baseline, threshold 25 mV above
.param base = 0.60
.param vthr = {base + 0.025}
* a tanh edge rises 10-90 % in 2.2 tau
.param tau = 6.83n
.param slew = 0.2e6

vsup vdd 0 dc {vdd}
ibd 0 vbd dc 1u
xbias vbd vbd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUT to VTH + 20 mV and to VTH + 400 mV, each falling back at 0.2 mV/ns,
* spaced for HIT to fall a hold time after each
bsig out_src 0 v = {base}
+ + 0.045 * 0.5 * (1 + tanh((time - 1u) / tau)) - min(0.045, uramp(time - 1.3u) * slew)
+ + 0.425 * 0.5 * (1 + tanh((time - 2.5u) / tau)) - min(0.425, uramp(time - 2.8u) * slew)
* 25 kOhm stands for the follower output
rout out_src out 25k

* VTH ramps at 1 mV/ns under a quiet OUT, so the glitch on OUT comes from HIT switching
vth vth_src 0 pwl(0 {vthr} 6u {vthr} 6.05u {vthr - 0.05} 6.5u {vthr - 0.05} 6.55u {vthr} 7.5u {vthr})
rth vth_src vth 1k
chit hit 0 10f

xdisc out vth vbd hit vdd 0 discriminator

.control
save v(out) v(vth) v(vth_src) v(hit) v(vdd)
tran 0.05n 7.5u 0 0.1n

let vhalf = v(vdd)[0] / 2
let failed = 0

* crossings, preset so that a missing one is seen
let t_in_small = -1
let t_hit_small = -1
let t_in_large = -1
let t_hit_large = -1
let t_in_fall = -1
let t_hit_fall = -1
meas tran t_in_small when v(out)=v(vth) rise=1 from=0.9u to=1.3u
meas tran t_hit_small when v(hit)=vhalf rise=1 from=0.9u to=1.3u
meas tran t_in_large when v(out)=v(vth) rise=1 from=2.4u to=2.8u
meas tran t_hit_large when v(hit)=vhalf rise=1 from=2.4u to=2.8u
meas tran t_in_fall when v(out)=v(vth) fall=1 from=1.3u to=2.4u
meas tran t_hit_fall when v(hit)=vhalf fall=1 from=1.3u to=2.4u

if t_in_small > 0 & t_hit_small > 0 & t_in_large > 0 & t_hit_large > 0
  let delay_small_ns = (t_hit_small - t_in_small) * 1e9
  let delay_large_ns = (t_hit_large - t_in_large) * 1e9
  let disc_walk_ns = abs(delay_small_ns - delay_large_ns)
  echo "delay_small_ns = $&delay_small_ns"
  echo "delay_large_ns = $&delay_large_ns"
  echo "disc_walk_ns = $&disc_walk_ns"
else
  echo "error: a crossing of OUT or HIT is missing on a rising edge"
  let failed = 1
end

if t_in_fall > 0 & t_hit_fall > 0
  let fall_delay_ns = (t_hit_fall - t_in_fall) * 1e9
  echo "fall_delay_ns = $&fall_delay_ns"
else
  echo "error: HIT did not fall after the slow return of OUT"
  let failed = 1
end

* two edges per event, so a chattering slow fall fails
let high = v(hit) gt vhalf
let count = length(high)
let steps = abs(high[1,count-1] - high[0,count-2])
let hit_edges = mean(steps) * length(steps)
echo "hit_edges = $&hit_edges"
if hit_edges > 6.5 | hit_edges < 5.5
  echo "error: HIT made $&hit_edges edges where 6 were expected"
  let failed = 1
end

* kickback, OUT through 25 kOhm and VTH through 1 kOhm
meas tran out_rest find v(out) at=5.9u
let out_error = abs(v(out) - out_rest)
meas tran kick_out max out_error from=5.9u to=7.5u
let kick_out_mv = kick_out * 1000
echo "kick_out_mv = $&kick_out_mv"
let vth_error = abs(v(vth) - v(vth_src))
meas tran kick_vth max vth_error from=5.9u to=7.5u
let kick_vth_mv = kick_vth * 1000
echo "kick_vth_mv = $&kick_vth_mv"

* an undefined vector turns any failure above into an ngspice error
if failed > 0
  let stop = measure_failed
end
.endc
.end
