sweptcharge hit count at the leakage of the run
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5
.csparam leakage_of_run={ileak}

.control
let leakage_value = leakage_of_run
set leakage = "$&leakage_value"
source benches/count.ngs
.endc
.end
