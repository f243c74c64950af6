* copy of the core whose input is held, for the charge of its injection edges

.param held_hi=0.45 held_lo=0.42

* The input sits on 10 nF behind a 0 V sense source. The copy then rests at
* its own operating point with the detector's leakage, as the channel does,
* and an edge moves IN by well under a microvolt.
xheld held_in held_out held_out held_vbd held_en held_hi held_lo held_ibias vdd 0 csa_core
dheld 0 held_leak detector_leak temp=27
vheldleak held_in held_leak 0
vhold held_in held_store 0
chold held_store 0 10n

* tester pins of the copy
iheld 0 held_ibias 1u
rheld held_ibias 0 100meg
vheldhi held_hi_drive 0 {held_hi}
rheldhi held_hi_drive held_hi 1k
vheldlo held_lo_drive 0 {held_lo}
rheldlo held_lo_drive held_lo 1k

* INJ_EN rises at 100 ns and falls at 600 ns
vhelden held_en_drive 0 pulse(0 {vdd} 100n 0.5n 0.5n 499.5n 2u 1)
rhelden held_en_drive held_en 1k

* charge counter, 1 V per 1000 electrons into IN, integrated on a capacitor
* that takes the same time steps as the injection capacitor
fheld held_count 0 vhold 6241.509
cheldcount held_count 0 1p
rheldcount held_count 0 1e15
