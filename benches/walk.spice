sweptcharge time walk from 800 e- to 8 ke-
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
save v(xdut.out) v(in) v(hit)

source benches/threshold.ngs
echo "threshold $threshold" > walk_scalars.txt
echo "start 300e-9" >> walk_scalars.txt
let supply = v(vdd)[0]
echo "vdd $&supply" >> walk_scalars.txt

set wr_singlescale
set wr_vecnames
alterparam qdet=800
reset
tran 0.1n 1u 0 1n
wrdata walk_mip.dat v(hit) v(xdut.out) v(in)
alterparam qdet=8000
reset
tran 0.1n 1u 0 1n
wrdata walk_big.dat v(hit) v(xdut.out) v(in)
.endc
.end
