discriminator edges on a slow return of OUT with noise

* 1.63 ke- at 43 mV/ke- over a threshold of 17.3 mV, as at ss_cold, with a
* return of 0.15 mV/ns that turns exponential (130 ns) near the baseline
.param base = 0.65
.param vthr = {base + 0.0173}
.param amp = 0.070
.param trise = 20n
.param tau = 130n
.param vknee = {0.15e6 * tau}
.param first = 1u
.param period = 1.5u
.param pulses = 24
.param finish = {first + pulses * period}
.csparam first = {first}
.csparam period = {period}
.csparam pulses = {pulses}
.csparam finish = {finish}

* held white noise through two 20 MHz poles, about 3.5 mV rms at OUT with an
* rms frequency near 20 MHz
.param hold = 1n
.param sigma = 20m
.param rfilter = 1k
.param cfilter = {1 / (6.2832 * 20e6 * rfilter)}

.func shape(p) {p < trise ? amp * p / trise : vknee * ln(1 + (exp(amp / vknee) - 1) * exp(-(p - trise) / tau))}

vsup vdd 0 dc {vdd}
ibd 0 vbd dc 1u
xbias vbd vbd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

bclean clean 0 v = {base} + ((time > first && time < finish) ? shape(time - first - period * floor((time - first) / period)) : 0)
vnoise raw 0 dc 0 trrandom(2 {hold} 0 {sigma})
rpole1 raw pole1 {rfilter}
cpole1 pole1 0 {cfilter}
epole1 buffer 0 pole1 0 1
rpole2 buffer noise {rfilter}
cpole2 noise 0 {cfilter}
bout out_src 0 v = v(clean) + v(noise)
* 25 kOhm stands for the follower output
rout out_src out 25k
vth vth_src 0 dc {vthr}
rth vth_src vth 1k
chit hit 0 10f

xdisc out vth vbd hit vdd 0 discriminator

.control
save v(noise) v(hit) v(vdd)
tran 0.2n $&finish 0 0.2n

let vhalf = v(vdd)[0] / 2
let failed = 0

* noise at OUT, rms and rms frequency
meas tran noise_rms rms v(noise) from=0.1u to=$&finish
let slope = deriv(v(noise))
meas tran slope_rms rms slope from=0.1u to=$&finish
let noise_rms_mv = noise_rms * 1000
let noise_f0_mhz = slope_rms / (2 * pi * noise_rms) / 1e6
echo "noise_rms_mv = $&noise_rms_mv"
echo "noise_f0_mhz = $&noise_f0_mhz"

meas tran hit_open find v(hit) at=$&first
if hit_open > vhalf
  echo "error: HIT is high before the first pulse"
  let failed = 1
end

* rising HIT edges in each pulse's window
let high = v(hit) gt vhalf
let count = length(high)
let rising = (high[1,count-1] - high[0,count-2]) gt 0
let later = time[1,count-1]
let noise_hits = 0
let noise_extra_edges = 0
let index = 0
while index < pulses
  let from = first + index * period
  let window = (later ge from) * (later lt from + period)
  let edges = mean(rising * window) * length(rising)
  if edges > 0
    let noise_hits = noise_hits + 1
    let noise_extra_edges = noise_extra_edges + edges - 1
  end
  let index = index + 1
end
let noise_pulses = pulses
echo "noise_pulses = $&noise_pulses"
echo "noise_hits = $&noise_hits"
echo "noise_extra_edges = $&noise_extra_edges"

* an undefined vector turns any failure above into an ngspice error
if failed > 0
  let stop = measure_failed
end
.endc
.end
