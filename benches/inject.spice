sweptcharge injection of 1.63 ke- through the test capacitor
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
.include benches/testmode_held.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
save v(xdut.out) v(in) v(hit) v(held_count)

source benches/threshold.ngs
echo "threshold $threshold" > inject_scalars.txt
let supply = v(vdd)[0]
echo "vdd $&supply" >> inject_scalars.txt

* The step between the levels comes from this corner's own charge per volt,
* measured on a held copy of the core, because the capacitor corner moves it.
source benches/testmode_charge.ngs
if $charge_failed = 0
  echo "charge_per_volt $charge_per_volt" >> inject_scalars.txt
end
let level_high = 0.42 + $inj_step
echo "inj_lo 0.42" >> inject_scalars.txt
echo "inj_hi $&level_high" >> inject_scalars.txt

* INJ_EN rises at 2 us and falls at 5 us
alterparam qdet=0
alterparam inj_hi=$&level_high
alterparam inj_lo=0.42
alterparam tinj=2u
alterparam winj=3u
alterparam pinj=10u
alterparam ninj=1
reset
echo "rise 2e-6" >> inject_scalars.txt
echo "fall 5e-6" >> inject_scalars.txt
tran 0.1n 8u 0 2n
set wr_singlescale
set wr_vecnames
wrdata inject.dat v(hit) v(xdut.out) v(in)
.endc
.end
