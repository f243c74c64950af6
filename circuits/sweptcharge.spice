.subckt sweptcharge IN HIT VTH INJ_EN INJ_HI INJ_LO IBIAS VDD VSS

xcore IN OUT OUT VBD INJ_EN INJ_HI INJ_LO IBIAS VDD VSS csa_core
xdiscriminator OUT VTH VBD HIT VDD VSS discriminator
.ends sweptcharge
