sweptcharge injection of 1.63 ke- through the test capacitor
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
save v(xdut.out) v(in) v(hit)

source benches/threshold.ngs
echo "threshold $threshold" > inject_scalars.txt
let supply = v(vdd)[0]
echo "vdd $&supply" >> inject_scalars.txt


* 28.25 mV on the nominal 9.245 fF of the 2 um x 2 um capacitor is 1630 e-, at
* levels low enough for the switches to settle in nanoseconds at ss_cold;
* INJ_EN rises at 2 us and falls at 5 us
alterparam qdet=0
alterparam inj_hi=0.45
alterparam inj_lo=0.42175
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
