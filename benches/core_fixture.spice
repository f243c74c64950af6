* tester pins of the core, each through its source impedance

.param inj_hi=0.45 inj_lo=0.45 tinj=1 winj=1u pinj=2u ninj=1
.param supply_start=1 tsupply=1n

* supply_start=0 ramps the supply up from zero in tsupply
vdd vdd 0 pwl(0 {vdd*supply_start} {tsupply} {vdd})

* 1 uA reference sunk into the channel, with the tester's shunt
ibias 0 ibias 1u
rbias ibias 0 100meg

vinjhi inj_hi_drive 0 {inj_hi}
rinjhi inj_hi_drive inj_hi 1k
vinjlo inj_lo_drive 0 {inj_lo}
rinjlo inj_lo_drive inj_lo 1k

* tinj beyond the run keeps INJ_EN low
vinjen inj_en_drive 0 pulse(0 {vdd} {tinj} 0.5n 0.5n {winj} {pinj} {ninj})
rinjen inj_en_drive inj_en 1k

.include benches/detector.spice
