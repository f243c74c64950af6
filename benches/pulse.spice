sweptcharge pulse response at 1.63 ke-
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge

* the input is a virtual ground that must hold to microvolts
.option method=gear reltol=1e-5

.control
op
let vdsat = @m.xdut.xcore.xamp.xmload.msky130_fd_pr__pfet_01v8[vdsat]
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
