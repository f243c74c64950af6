sweptcharge leakage loop step response
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

* 0.2 nA more leakage from 20 us on, as a detector's leakage would step
istep in 0 pwl(0 0 20u 0 21u 0.2n)

.control
save v(xdut.out) v(in)
tran 50n 520u 0 200n

* A failed measure keeps its old value, so each starts from a sentinel.
let before = -1
let after = -1
let high = -1
meas tran before avg v(xdut.out) from=10u to=19u
meas tran after avg v(xdut.out) from=480u to=520u
meas tran high max v(xdut.out) from=20u to=520u
let failed = 0
if before < 0 | after < 0 | high < 0
  echo "error: the step response was not measured"
  let failed = 1
end

* peak, then how far OUT swings past its final level, and the settling time
* The peak comes within a microsecond of the step, so both are read from 25 us.
if failed = 0
  let peak_mv = (high - before) * 1000
  let dip = 1e30
  meas tran dip min v(xdut.out) from=25u to=520u
  let overshoot_pct = 100 * max(0, after - dip) / (high - after)
  let level = after + 0.1 * (high - after)
  let t_settle = -1
  meas tran t_settle when v(xdut.out)=level fall=last from=25u to=520u
  if dip > 1e29 | t_settle < 0 | peak_mv < 0.5
    echo "error: no settling after the step"
    let failed = 1
  else
    let settle_us = (t_settle - 20u) * 1e6
    let residual_mv = (after - before) * 1000
    echo "step_peak_mv = $&peak_mv"
    echo "leak_overshoot_pct = $&overshoot_pct"
    echo "leak_settle_us = $&settle_us"
    echo "step_residual_mv = $&residual_mv"
  end
end

* an undefined vector turns any failure above into an ngspice error
if failed > 0
  let stop = measure_failed
end
.endc
.end
