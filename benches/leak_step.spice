sweptcharge leakage loop step response
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

* 0.2 nA more leakage from 20 us on, as a detector's leakage would step
istep in 0 pwl(0 0 20u 0 21u 0.2n)

.control
save v(xdut.out)
set wr_singlescale
set wr_vecnames
tran 50n 520u 0 200n
wrdata leak_step.dat v(xdut.out)
echo "step 20e-6" > leak_step_scalars.txt
.endc
.end
