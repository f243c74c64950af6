discriminator hold-off after each hit

.param base = 0.62
.param vthr = {base + 0.025}
.param over = {vthr + 0.04}

vsup vdd 0 dc {vdd}
ibd 0 vbd dc 1u
xbias vbd vbd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUT 40 mV over VTH with 5 ns edges: one pulse, one pulse with a 150 ns dip
* under VTH, then two pulses 1 us apart
vout out_src 0 pwl(0 {base} 1u {base} 1.005u {over} 1.3u {over} 1.305u {base}
+ 2.5u {base} 2.505u {over} 2.8u {over} 2.805u {base} 2.95u {base} 2.955u {over} 3.25u {over} 3.255u {base}
+ 4.5u {base} 4.505u {over} 4.8u {over} 4.805u {base} 5.8u {base} 5.805u {over} 6.1u {over} 6.105u {base} 7u {base})
* 25 kOhm stands for the follower output
rout out_src out 25k
vth vth_src 0 dc {vthr}
rth vth_src vth 1k
chit hit 0 10f

xdisc out vth vbd hit vdd 0 discriminator

.control
save v(out) v(vth) v(hit) v(vdd)
tran 0.1n 7u 0 0.5n

let vhalf = v(vdd)[0] / 2
let failed = 0

* hold time from the fast fall of OUT through VTH
let t_cross = -1
let t_fall = -1
meas tran t_cross when v(out)=v(vth) fall=1 from=1.3u to=1.4u
meas tran t_fall when v(hit)=vhalf fall=1 from=1.3u to=2.4u
if t_cross > 0 & t_fall > 0
  let hold_ns = (t_fall - t_cross) * 1e9
  echo "hold_ns = $&hold_ns"
else
  echo "error: HIT did not fall within 1.1 us of OUT"
  let failed = 1
end

* HIT low before each case and at the end
meas tran hit_before_dip find v(hit) at=2.4u
meas tran hit_before_gap find v(hit) at=4.4u
meas tran hit_end find v(hit) at=7u
if hit_before_dip > vhalf | hit_before_gap > vhalf | hit_end > vhalf
  echo "error: HIT is high before a case or at the end"
  let failed = 1
end

* rising HIT edges in each case
let high = v(hit) gt vhalf
let count = length(high)
let rising = (high[1,count-1] - high[0,count-2]) gt 0
let later = time[1,count-1]
let in_dip = (later gt 2.4e-6) * (later lt 4.4e-6)
let in_gap = (later gt 4.4e-6) * (later lt 7e-6)
let dip_rises = mean(rising * in_dip) * length(rising)
let gap_rises = mean(rising * in_gap) * length(rising)
echo "dip_rises = $&dip_rises"
echo "gap_rises = $&gap_rises"

* an undefined vector turns any failure above into an ngspice error
if failed > 0
  let stop = measure_failed
end
.endc
.end
