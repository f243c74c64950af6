.subckt csa_core IN OUT FB VBD INJ_EN INJ_HI INJ_LO IBIAS VDD VSS

* FB is the output side of the feedback pair. The channel joins it to OUT,
* and the loop bench opens the loop there.

xbias IBIAS VBP VCAS VFB VBD VDD VSS bias_mirror
xamp IN AMP VBP VCAS VDD VSS csa
xfeedback IN FB VFB VSS csa_feedback
xfollower AMP OUT IBIAS VDD VSS csa_follower
xinjection IN INJ_EN INJ_HI INJ_LO VDD VSS injection
.ends csa_core
