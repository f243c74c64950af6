injection charge per edge
.include circuits/injection.spice

* step worth 1630 e- on the nominal injection capacitor
.param vstep=28.2m
.param vhi=0.8 vlo=0.7

vsupply vdd 0 {vdd}

* IN held at the input device's level, current read here
vin in 0 0.65

* tester pins
vhi hi_pin 0 {vhi}
rhi hi_pin hi 1k
vlo lo_pin 0 {vlo}
rlo lo_pin lo 1k
ven en_pin 0 pulse(0 {vdd} 100n 0.5n 0.5n 499.5n 2u 1)
ren en_pin en 1k

xinj in en hi lo vdd 0 injection

* charge counter, 1 V per 1000 electrons into IN
* The current is integrated on a capacitor rather than with integ(), because the capacitor
* takes the same integration steps as Cinj and so stays exact at every edge.
fcount count 0 vin 6241.509
ccount count 0 1p
rcount count 0 1e15

.control
let vstep = 29.0m
set edges = ( rise fall )
set window_from = ( 95n 595n )
set window_to = ( 400n 900n )
set failed = 0

* cases: 100 mV step, 1630 e- step, then equal levels across the tester range
set case_hi = ( 0.8 0.729 0.3 0.75 1.2 )
set case_lo = ( 0.7 0.7 0.3 0.75 1.2 )
set case_name = ( cinj step zero_low zero_mid zero_high )

let q_zero = 0
let glitch = 0
let k = 1
while k <= 5
  set name = $case_name[$&k]
  alterparam vhi = $case_hi[$&k]
  alterparam vlo = $case_lo[$&k]
  reset
  tran 10p 900n 0 20p
  let qin = 1000*v(count)

  let e = 1
  while e <= 2
    set edge = $edges[$&e]
    set from = $window_from[$&e]
    set to = $window_to[$&e]
    let start = 1e30
    let stop = 1e30
    let high = 1e30
    let low = 1e30
    meas tran start find qin at=$from
    meas tran stop find qin at=$to
    meas tran high max qin from=$from to=$to
    meas tran low min qin from=$from to=$to
    if start > 1e29 or stop > 1e29 or high > 1e29 or low > 1e29
      echo "error: charge of the $edge edge in case $name not measured"
      set failed = 1
    end
    let charge = stop - start
    let excursion = max(abs(high - start), abs(low - start))
    set q_{$name}_{$edge} = "$&charge"
    set x_{$name}_{$edge} = "$&excursion"
    echo "case $name $edge: charge $&charge e, excursion $&excursion e"
    let e = e + 1
  end
  let k = k + 1
end
.endc
.end
