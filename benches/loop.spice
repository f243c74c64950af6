sweptcharge amplifier loop, broken at FB
.include circuits/csa_core.spice
.include benches/fixture.spice
.option method=gear reltol=1e-5

* the follower drives FB through the injection source, so the loop is closed
* for the operating point; the follower's 20 kOhm against the feedback pair's
* megohms at the crossing keeps the voltage injection exact to under 1%
xcore in out fb vbd inj_en inj_hi inj_lo ibias vdd 0 csa_core
vloop fb out dc 0 ac 1
xdiscriminator out vth vbd hit vdd 0 discriminator
itest in 0 dc 0 ac 0

.control
op
let rest = v(out)
let input = v(in)
echo "baseline $&rest" > loop_scalars.txt
echo "input $&input" >> loop_scalars.txt

ac dec 40 10k 1g
let gain = -v(out)/v(fb)
let gain_db = real(db(gain))
let phase_deg = real(cph(gain)*180/pi)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat gain_db phase_deg

* feedback admittance of the closed loop, from the electrode's transimpedance
alter vloop ac = 0
alter itest ac = 1
ac dec 40 10k 1g
let feedback = real(imag(1/v(out))/(2*pi*real(frequency)))
wrdata loop_feedback.dat feedback
.endc
.end
