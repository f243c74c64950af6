sweptcharge hit count, 16 x 800 e- then 16 x 1.63 ke-
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
save v(xdut.out) v(in) v(hit)

* threshold 400 e- above this corner's baseline
alterparam qdet=0
reset
tran 1n 600n
meas tran rest avg v(xdut.out) from=300n to=590n
set baseline = "$&rest"
alterparam qdet=1630
alterparam tdet=300n
reset
tran 0.1n 1u 0 1n
meas tran top max v(xdut.out) from=300n to=900n
let vth = $baseline + 400*(top - $baseline)/1630
set threshold = "$&vth"
alterparam vth_set = $threshold
alterparam vth_end = $threshold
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
