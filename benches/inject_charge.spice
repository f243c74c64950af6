injection charge per edge, into the held input of the extracted core
.include circuits/csa_core.spice
.include benches/detector.spice
.include benches/testmode_held.spice
vdd vdd 0 {vdd}
.option method=gear reltol=1e-5

.control
save v(held_count)

* 1630 e- on the typical Cinj of 9.245 fF
let vstep = 28.24m

* cases: 100 mV, 1630 e- where the switches are weakest, then equal levels over the range
set case_name = ( cinj step zero zero zero zero )
set case_kind = ( 1 2 3 3 3 3 )
set case_lo = ( 0.75 0.82 0.3 0.6 0.9 1.2 )
set case_dv = ( 0.1 $&vstep 0 0 0 0 )

* edge windows of the held copy's INJ_EN, rising at 100 ns and falling at 600 ns
set edge_name = ( rise fall )
set edge_from = ( 95n 595n )
set edge_to = ( 400n 900n )

* A failed measure keeps its old value, so every one starts from a sentinel and is checked.
set failed = 0
set q_zero = 0
set glitch = 0

let k = 1
while k <= 6
  set name = $case_name[$&k]
  let kind = $case_kind[$&k]
  let lo = $case_lo[$&k]
  let hi = lo + $case_dv[$&k]
  alterparam held_lo = $&lo
  alterparam held_hi = $&hi
  reset
  tran 0.1n 900n 0 1n
  let qin = 1000*v(held_count)

  let e = 1
  while e <= 2
    set edge = $edge_name[$&e]
    set from = $edge_from[$&e]
    set to = $edge_to[$&e]
    let q_start = 1e30
    let q_stop = 1e30
    let q_high = 1e30
    let q_low = 1e30
    meas tran q_start find qin at=$from
    meas tran q_stop find qin at=$to
    meas tran q_high max qin from=$from to=$to
    meas tran q_low min qin from=$from to=$to
    if q_start > 1e29 or q_stop > 1e29 or q_high > 1e29 or q_low > 1e29
      echo "error: charge of the $edge edge not measured in case $name"
      set failed = 1
    end
    let charge = q_stop - q_start
    let excursion = max(abs(q_high - q_start), abs(q_low - q_start))

    if kind = 1
      set cinj_{$edge} = "$&charge"
    end
    if kind = 2
      set step_{$edge} = "$&charge"
    end
    if kind = 3
      let worst = max(abs(charge), $q_zero)
      set q_zero = "$&worst"
      let worst = max(excursion, $glitch)
      set glitch = "$&worst"
    end

    * settling to 99%, from the middle of the pin's edge
    if kind = 2 and e = 1
      let target = q_start + 0.99*charge
      let t_settle = 1e30
      meas tran t_settle when qin=target cross=last from=100n to=400n
      if t_settle > 1e29
        echo "error: settling of the 1630 e- step not measured"
        set failed = 1
      end
      let settle = (t_settle - 100.25n)*1e9
      set settle_ns = "$&settle"
    end
    let e = e + 1
  end

  let k = k + 1
end

if $failed eq 0
  let cinj_ff = ($cinj_rise - $cinj_fall)/2*1.602176634e-19/0.1*1e15
  let q_rise_e = $step_rise
  let q_fall_e = $step_fall
  let q_zero_e = $q_zero
  let glitch_e = $glitch
  let settle_ns = $settle_ns
  echo "cinj_ff = $&cinj_ff"
  echo "q_rise_e = $&q_rise_e"
  echo "q_fall_e = $&q_fall_e"
  echo "q_zero_e = $&q_zero_e"
  echo "glitch_e = $&glitch_e"
  echo "settle_ns = $&settle_ns"
end
.endc
.end
