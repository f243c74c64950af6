sweptcharge hit count, 16 x 800 e- then 16 x 1.63 ke-
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
save v(xdut.out) v(in) v(hit)

source benches/threshold.ngs
echo "threshold $threshold" > count_scalars.txt
let supply = v(vdd)[0]
echo "vdd $&supply" >> count_scalars.txt


* 16 x 800 e- from 2 us, then 16 x 1.63 ke- from 50 us, 3 us apart, then 10 us of rest
alterparam qdet=800
alterparam tdet=2u
alterparam ndet=16
alterparam pdet=3u
alterparam qdet2=1630
alterparam tdet2=50u
alterparam ndet2=16
alterparam pdet2=3u
reset
echo "mip_start 2e-6" >> count_scalars.txt
echo "ref_start 50e-6" >> count_scalars.txt
echo "period 3e-6" >> count_scalars.txt
echo "pulses 16" >> count_scalars.txt
tran 0.5n 108u 0 10n
set wr_singlescale
set wr_vecnames
wrdata count.dat v(hit) v(xdut.out) v(in)
.endc
.end
