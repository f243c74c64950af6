* tester pins of the channel, each through its source impedance

.include benches/core_fixture.spice

.param vth_set=0.7 vth_end=0.7 tvth=1 tvth_end=2

* a ramp from vth_set to vth_end between tvth and tvth_end, flat by default
vthsource vth_drive 0 pwl(0 {vth_set} {tvth} {vth_set} {tvth_end} {vth_end})
rvth vth_drive vth 1k

chit hit 0 10f
