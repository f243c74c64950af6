sweptcharge baseline shift against pulse rate and charge
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.param rate=100k
.csparam train_period={1/rate}
.csparam train_size={floor(180u*rate)}

.control
save v(xdut.out) v(hit)
source benches/threshold.ngs
let gain = (top - $baseline)/1630
set gain_value = "$&gain"

* a train from 10 us to 190 us, then the level 20 ns ahead of its last pulse
* Under 100 kHz the record holds too few pulses for the leakage loop to settle.
let period = train_period
let last = 10u + (train_size - 1)*period
let probe = last - 20n
set period_value = "$&period"
set size_value = "$&train_size"
set probe_value = "$&probe"

foreach charge 1630 8000
  alterparam qdet=$charge
  alterparam tdet=10u
  alterparam ndet=$size_value
  alterparam pdet=$period_value
  reset
  tran 0.5n 195u 0 10n
  meas tran level find v(xdut.out) at=$probe_value
  let shift_mv = (level - $baseline)*1e3
  let shift_e = (level - $baseline)/$gain_value
  echo "shift_mv_$charge = $&shift_mv"
  echo "shift_e_$charge = $&shift_e"
end
.endc
.end
