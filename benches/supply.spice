sweptcharge supply current after power-up
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
source benches/threshold.ngs

* supply ramped from zero over 1 us, then 29 us to settle and 2 us of rest
alterparam qdet=0
alterparam supply_start=0
alterparam tsupply=1u
reset
save v(xdut.out) v(in) v(hit) i(vdd) i(vleak)
tran 1n 32u 0 20n
let supply_current = -i(vdd)
echo "start 31.8e-6" > supply_scalars.txt
echo "rest_from 30e-6" >> supply_scalars.txt
echo "rest_to 32e-6" >> supply_scalars.txt
echo "bias_current 1e-6" >> supply_scalars.txt
set wr_singlescale
set wr_vecnames
wrdata supply.dat supply_current v(xdut.out) v(in) v(hit) i(vleak)
.endc
.end
