* detector model between in and 0, included at the top level so that .control can alter it

* charge in electrons, start, pulse count (at least 1) and period of each train
.param qdet=1630 tdet=100n ndet=1 pdet=3u
.param qdet2=0 tdet2=100n ndet2=1 pdet2=3u

* electron charge, and the trapezoid's area over its height (1 ns flat plus two 0.5 ns edges)
.param qelectron=1.602176634e-19 tdet_area=1.5n

* electrode
cdet in 0 100f

* signal electrons, pulled out of in
idet in 0 pulse(0 {qdet*qelectron/tdet_area} {tdet} 0.5n 0.5n 1n {pdet} {ndet})
idet2 in 0 pulse(0 {qdet2*qelectron/tdet_area} {tdet2} 0.5n 0.5n 1n {pdet2} {ndet2})

* leakage with its shot noise, read as i(vleak)
* ileak sets the diode's saturation current, which the reverse-biased diode carries.
.param ileak=1n
* The diode runs at 27 C at every corner because ngspice clamps EG to at least 0.1 eV,
* so zeroed temperature terms alone would still move IS by -32% at 0 C and +62% at 70 C.
vleak in leak 0
dleak 0 leak detector_leak temp=27
.model detector_leak d is={ileak} n=1 rs=0 cjo=0 xti=0 eg=0.1 kf=0
