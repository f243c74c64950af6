sweptcharge settling after power-up
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
save v(xdut.out) v(hit)

* band of 5% of a 1.63 ke- pulse around the settled rest level
source benches/threshold.ngs
let band = 0.05*(top - $baseline)
set band_value = "$&band"

* supply from 0 V over 1 us, then rest only
alterparam supply_start=0
alterparam tsupply=1u
alterparam qdet=0
reset
tran 5n 300u 0 20n
meas tran settled avg v(xdut.out) from=260u to=300u
let high = settled + $band_value
let low = settled - $band_value
meas tran last_high when v(xdut.out)=high cross=last
meas tran last_low when v(xdut.out)=low cross=last
let last_out = last_high
if last_low > last_high
  let last_out = last_low
end
let settle_us = (last_out - 1u)*1e6
print settle_us
let rest_shift_mv = (settled - $baseline)*1e3
print rest_shift_mv
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(xdut.out) v(hit)
.endc
.end
