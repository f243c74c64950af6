.subckt csa_core IN OUT FB VBD INJ_EN INJ_HI INJ_LO IBIAS VDD VSS

* FB is the output side of the feedback pair and the leakage loop's sense
* input. The channel joins it to OUT, and the loop bench opens both loops there.

xbias IBIAS VBP VCAS VFB VBD RG VLN VDD VSS bias_mirror
xamp IN AMP VBP VCAS VDD VSS csa
xfeedback IN FB VFB VSS csa_feedback
xfollower AMP OUT IBIAS VDD VSS csa_follower
xloop FB RG IN VLN VDD VSS leakage_loop
xinjection IN INJ_EN INJ_HI INJ_LO VDD VSS injection
.ends csa_core
