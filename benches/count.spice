sweptcharge hit count, 16 x 800 e- then 16 x 1.63 ke-
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
set leakage = 1e-9
source benches/count.ngs
.endc
.end
