.subckt csa IN AMP VBP VCAS VDD VSS

* input device, 22 uA for about 400 uS
XMIN CS IN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode, l=0.3 for output resistance
XMCAS AMP VCAS CS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.3 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load, 22 mirror units
* l=3 units run at a larger overdrive than l=2 ones, which lowers the load's
* transconductance and its noise, and still leave about 100 mV above
* saturation at the 1.63 ke- peak with slow pfets at 0 C and 1.62 V.
* l=4 units left 79 mV there and the gain fell to 37.8 mV/ke-.
XMLOAD AMP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=44 L=3 nf=22 ad=12.76 as=12.76 pd=88.58 ps=88.58

* band limit, about 22 fF of gate in inversion, beside about 30 fF of wiring
* A gate capacitor follows the transistor corner, so it is larger where the
* amplifier is fast and smaller where it is slow. That holds the rise time
* within 20 to 23 ns over the corners and narrows the noise band at ff.
XCC VSS AMP VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends csa
