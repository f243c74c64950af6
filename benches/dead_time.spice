sweptcharge delay, time over threshold and dead time against charge
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
save v(xdut.out) v(hit)
source benches/threshold.ngs
let half = v(vdd)[0]/2
set half_value = "$&half"
echo "charge_e delay_ns tot_ns dead_ns" > dead_time.dat

* The dead time is the shortest spacing at which an 800 e- pulse that follows
* the first one gives a HIT edge of its own within 1.5 us, found by bisection
* from the time over threshold (never counted) to 6 us later.
foreach charge 800 1630 4000 8000 20000 40000
  alterparam qdet=$charge
  alterparam tdet=1u
  alterparam qdet2=0
  reset
  tran 0.1n 12u 0 2n
  meas tran first_rise when v(hit)=$half_value rise=1
  meas tran first_fall when v(hit)=$half_value fall=1
  let delay = first_rise - 1u
  let tot = first_fall - first_rise
  set delay_value = "$&delay"
  set tot_value = "$&tot"
  let lower = first_fall - 1u
  let upper = lower + 6u
  set lower_value = "$&lower"
  set upper_value = "$&upper"

  repeat 8
    let trial = ($lower_value + $upper_value)/2
    let second = 1u + trial
    let stop = second + 2u
    set trial_value = "$&trial"
    set second_value = "$&second"
    set stop_value = "$&stop"
    alterparam qdet2=800
    alterparam tdet2=$second_value
    reset
    tran 0.1n $stop_value 0 2n
    let second_rise = 1
    meas tran second_rise when v(hit)=$half_value rise=2
    if second_rise < $second_value + 1.5u
      set upper_value = "$trial_value"
    else
      set lower_value = "$trial_value"
    end
  end

  let delay_ns = $delay_value*1e9
  let tot_ns = $tot_value*1e9
  let dead_ns = $upper_value*1e9
  echo "$charge $&delay_ns $&tot_ns $&dead_ns" >> dead_time.dat
  echo "delay_ns_$charge = $&delay_ns"
  echo "tot_ns_$charge = $&tot_ns"
  echo "dead_ns_$charge = $&dead_ns"
end
.endc
.end
