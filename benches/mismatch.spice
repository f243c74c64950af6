sweptcharge untrimmed threshold, return and zero-charge injection of one mismatch sample
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

* reads back the run's mismatch switch, which the nominal part turns off
vdraw draw 0 {MC_MM_SWITCH}

.control
save v(xdut.out) v(in) v(hit) v(vth) i(vleak)
set wr_singlescale
set wr_vecnames

* draw as loaded, read from the discriminator pair (equal geometry)
let switch = @vdraw[dc]
set switch = "$&switch"
let draw = @m.xdut.xdiscriminator.xminp.msky130_fd_pr__nfet_01v8[delvto]
echo "draw_loaded_p $&draw" > mismatch_scalars.txt
let draw = @m.xdut.xdiscriminator.xminn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw_loaded_n $&draw" >> mismatch_scalars.txt

* The fixed VTH is the corner's nominal threshold, taken with mismatch switched
* off. It is never re-referenced to the sample, because that would be a trim.
alterparam MC_MM_SWITCH=0
source benches/threshold.ngs
let draw = @m.xdut.xdiscriminator.xminp.msky130_fd_pr__nfet_01v8[delvto]
echo "draw_nominal_p $&draw" >> mismatch_scalars.txt
let draw = @m.xdut.xdiscriminator.xminn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw_nominal_n $&draw" >> mismatch_scalars.txt
echo "fixed_threshold $threshold" >> mismatch_scalars.txt
echo "nominal_baseline $baseline" >> mismatch_scalars.txt

* the sample's own draw from here on
alterparam MC_MM_SWITCH = $switch
alterparam qdet=1630
alterparam tdet=300n
reset
let draw = @m.xdut.xdiscriminator.xminp.msky130_fd_pr__nfet_01v8[delvto]
echo "draw_sample_p $&draw" >> mismatch_scalars.txt
let draw = @m.xdut.xdiscriminator.xminn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw_sample_n $&draw" >> mismatch_scalars.txt

* gain, return and the fall of HIT, at the fixed VTH
* The record ends 2.2 us after the charge: past the 1 us limit of the
* return, and past a discriminator hold-off of up to 1 us with the window
* in which HIT must be low.
tran 0.1n 2.5u 0 2n
wrdata mismatch_pulse.dat v(xdut.out) v(in) v(hit) i(vleak)
meas tran sample_rest avg v(xdut.out) from=100n to=290n
let high = sample_rest + 0.08
let low = sample_rest - 0.08
set ramp_high = "$&high"
set ramp_low = "$&low"

* trip point at rest, from a slow falling ramp of VTH
alterparam qdet=0
alterparam vth_set = $ramp_high
alterparam vth_end = $ramp_low
alterparam tvth=1u
alterparam tvth_end=17u
reset
tran 1n 18u 0 50n
wrdata mismatch_trip.dat v(hit) v(vth)

* zero-charge injection at the fixed VTH, INJ_EN rising at 1 us and falling at 2.5 us
alterparam vth_set = $threshold
alterparam vth_end = $threshold
alterparam inj_hi=0.45
alterparam inj_lo=0.45
alterparam tinj=1u
alterparam winj=1.5u
alterparam pinj=10u
alterparam ninj=1
reset
tran 0.1n 4u 0 4n
wrdata mismatch_zero.dat v(hit) v(xdut.out) v(in)

let supply = v(vdd)[0]
echo "vdd $&supply" >> mismatch_scalars.txt
echo "charge 1630" >> mismatch_scalars.txt
echo "start 300e-9" >> mismatch_scalars.txt
echo "ramp_start 1e-6" >> mismatch_scalars.txt
echo "injection_rise 1e-6" >> mismatch_scalars.txt
echo "injection_fall 2.5e-6" >> mismatch_scalars.txt
.endc
.end
