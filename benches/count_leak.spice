sweptcharge hit count at 1.5 nA of detector leakage
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
set leakage = 1.5e-9
source benches/count.ngs
.endc
.end
