* detector model: 100 fF electrode, charge pulses out of in, 1 nA leakage

.param qdet=1630 tdet=100n ndet=1 pdet=3u
.param qdet2=0 tdet2=100n ndet2=1 pdet2=3u

* electron charge and the pulse's effective width (1 ns flat plus half of each 0.5 ns edge)
.param qe=1.602176634e-19 twdet=1.5n

cdet in 0 100f

* pulse trains
idet in 0 pulse(0 {qdet*qe/twdet} {tdet} 0.5n 0.5n 1n {pdet} {ndet})
idet2 in 0 pulse(0 {qdet2*qe/twdet} {tdet2} 0.5n 0.5n 1n {pdet2} {ndet2})

* leakage with shot noise
* The instance runs at 27 C whatever the corner, because ngspice clamps EG to 0.1 eV and IS
* would otherwise still move with temperature.
vleak in leak 0
dleak 0 leak detector_leak temp=27
.model detector_leak d is=1n n=1 rs=0 cjo=0 xti=0 eg=0.1 kf=0
