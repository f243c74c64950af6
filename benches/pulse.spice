sweptcharge pulse response at 1.63 ke-
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge

* the input is a virtual ground that must hold to microvolts
.option method=gear reltol=1e-5

* one load unit at the reference current, outside the channel
* The extracted core has no device names, so the load's saturation voltage is
* read from this copy, which runs at the load's own current density.
iloadcopy loadcopy 0 1u
xloadcopy loadcopy loadcopy vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let vdsat = @m.xloadcopy.msky130_fd_pr__pfet_01v8[vdsat]
let supply = v(vdd)
echo "vdsat $&vdsat" > pulse_scalars.txt
echo "vdd $&supply" >> pulse_scalars.txt
echo "charge 1630" >> pulse_scalars.txt
echo "start 300e-9" >> pulse_scalars.txt

alterparam qdet=1630
alterparam tdet=300n
reset
save v(xdut.out) v(in) v(xdut.xcore.amp) i(vleak)
tran 0.1n 6u 0 2n
set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(xdut.out) v(in) v(xdut.xcore.amp) i(vleak)
.endc
.end
