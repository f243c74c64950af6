csa_core pulse response at 1.63 ke-, core alone with FB joined to OUT
.include benches/core_fixture.spice
xdut in out out vbd inj_en inj_hi inj_lo ibias vdd 0 csa_core

* discriminator input pair and hysteresis device on OUT
cdisc out 0 20f

* the input is a virtual ground that must hold to microvolts
.option method=gear reltol=1e-5

.control
let charge = 1630
alterparam qdet=$&charge
alterparam tdet=500n
reset
save v(out) v(in)
tran 0.1n 1.2u 0 2n

meas tran baseline_v avg v(out) from=300n to=490n
meas tran peak_v max v(out) from=500n to=1.1u
let gain_mv_per_ke = (peak_v - baseline_v) * 1e6 / charge

* an undefined vector voids the run when OUT rests off its window
if baseline_v < 0.45
  let fail = baseline_below_window
end
if baseline_v > 0.95
  let fail = baseline_above_window
end
print gain_mv_per_ke baseline_v
.endc
.end
