sweptcharge counting after power-up, 16 x 1.63 ke-
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
save v(xdut.out) v(in) v(hit)

* threshold from the settled channel, as a tester would set it
source benches/threshold.ngs
echo "threshold $threshold" > startup_scalars.txt
let supply = v(vdd)[0]
echo "vdd $&supply" >> startup_scalars.txt

* supply from 0 V over 1 us, then 16 x 1.63 ke- from 10 us, 2.5 us apart,
* so that the last pulse window closes by 49 us
alterparam supply_start=0
alterparam tsupply=1u
alterparam qdet=1630
alterparam tdet=10u
alterparam ndet=16
alterparam pdet=2.5u
reset
echo "ramp_end 1e-6" >> startup_scalars.txt
echo "first_pulse 10e-6" >> startup_scalars.txt
echo "period 2.5e-6" >> startup_scalars.txt
echo "pulses 16" >> startup_scalars.txt
tran 0.5n 50u 0 10n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(hit) v(xdut.out) v(in)
.endc
.end
