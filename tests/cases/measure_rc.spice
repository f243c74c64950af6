rc step that generates measure_rc.dat for the measurement tests
* run from tests/cases with ngspice -b measure_rc.spice; measure_rc.dat is
* this deck's output, committed as it was written
v1 in 0 pulse(0 1 10n 0.1n 0.1n 50n 200n)
r1 in out 1k
c1 out 0 10p
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 100n
wrdata measure_rc.dat v(in) v(out)
.endc
.end
