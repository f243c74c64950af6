.subckt injection IN INJ_EN INJ_HI INJ_LO VDD VSS

* input inverter
* minimum device, sharpens the pin's slow edge
XMI0N enx INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the pull-down for even edges
XMI0P enx INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase splitter
* minimum device, drives en
XMSN en enx VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the pull-down for even edges
XMSP en enx VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* always-on pass gate drives enb, minimum size matches the inverter's delay
XMTN enb VDD enx VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* other half of the pass gate, minimum size
XMTP enb VSS enx VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* high-level switch, on while INJ_EN is low
* The switch wells sit on the tester levels (p-well on INJ_LO in deep n-well, n-well on INJ_HI)
* to remove body effect. With the wells on the rails a switch reaches about 0.9 MOhm near 0.8 V
* at ss and 1.62 V, against 90 kOhm here. INJ_LO must therefore never exceed INJ_HI by a diode drop.
* minimum size to keep channel charge small
XMHN bot enb INJ_HI INJ_LO sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, carries the upper part of the range
XMHP bot en INJ_HI INJ_HI sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low-level switch, on while INJ_EN is high
* minimum size to keep channel charge small
XMLN bot en INJ_LO INJ_LO sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, carries the upper part of the range
XMLP bot enb INJ_LO INJ_HI sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injection capacitor
* smallest mim the generator draws, about 9 fF
XCINJ IN bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* bottom-plate reservoir
* About 295 fF, so the switches' channel charge and the enable lines' coupling move the bottom
* plate, and IN, about thirty times less. The cost is a settling time constant of about 28 ns
* at ss, 0 C and levels near 0.85 V.
XCBOT bot VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12

.ends injection
