.subckt csa IN AMP VBP VCAS VDD VSS

* input device, nine fingers of the replica unit, 18 uA for about 330 uS
XMIN CS IN VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=0.5 nf=9 ad=5.22 as=5.22 pd=36.58 ps=36.58

* cascode, nine fingers of the replica unit, l=0.3 for output resistance
XMCAS AMP VCAS CS VSS sky130_fd_pr__nfet_01v8 W=9 L=0.3 nf=9 ad=2.61 as=2.61 pd=18.58 ps=18.58

* load, 18 mirror units, vsd_sat near 0.15 V to fit under amp at 1.62 V
XMLOAD AMP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=2 nf=18 ad=10.44 as=10.44 pd=72.58 ps=72.58

* band limit, trades rise time against series noise
XCC AMP VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1

* estimated wire loads
Ccw_in IN VSS 2f
Ccw_cs CS VSS 0.5f
Ccw_amp AMP VSS 0.5f
.ends csa
