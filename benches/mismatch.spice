sweptcharge untrimmed threshold of one mismatch sample
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
save v(xdut.out) v(in) v(hit) v(vth) i(vleak)
set wr_singlescale
set wr_vecnames

* gain and return of this sample
alterparam qdet=1630
alterparam tdet=300n
reset
tran 0.1n 2.5u 0 1n
wrdata mismatch_pulse.dat v(xdut.out) v(in) i(vleak)
meas tran rest avg v(xdut.out) from=100n to=290n
let high = rest + 0.08
let low = rest - 0.08
set ramp_high = "$&high"
set ramp_low = "$&low"

* trip point at rest, from a slow falling ramp of VTH; no re-referencing,
* because that would be a trim
alterparam qdet=0
alterparam vth_set = $ramp_high
alterparam vth_end = $ramp_low
alterparam tvth=1u
alterparam tvth_end=17u
reset
tran 1n 18u 0 10n
wrdata mismatch_trip.dat v(hit) v(vth)
let supply = v(vdd)[0]
echo "vdd $&supply" > mismatch_scalars.txt
echo "charge 1630" >> mismatch_scalars.txt
echo "start 300e-9" >> mismatch_scalars.txt
echo "ramp_start 1e-6" >> mismatch_scalars.txt
echo "fixed_threshold 0.71" >> mismatch_scalars.txt
.endc
.end
