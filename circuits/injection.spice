.subckt injection IN INJ_EN INJ_HI INJ_LO VDD VSS

* enable drive
* minimum inverter, sharpens the pin's slow edge
XMI1N enb0 INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up twice the pull-down for even edges
XMI1P enb0 INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter
XMI2N en enb0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up twice the pull-down for even edges
XMI2P en enb0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* always-on pass gate, delay matched to the inverter
XMDN enb VDD enb0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* always-on pass gate, delay matched to the inverter
XMDP enb VSS enb0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* high-level switch, on while INJ_EN is low
* minimum size to keep channel charge small
XMHN bot enb INJ_HI VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, conducts the upper half of the range
XMHP bot en INJ_HI VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low-level switch, on while INJ_EN is high
* minimum size to keep channel charge small
XMLN bot en INJ_LO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, conducts the upper half of the range
XMLP bot enb INJ_LO VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injection capacitor
* smallest mim the generator draws, about 9 fF
XCINJ IN bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* wire loads
cw_enb0 enb0 VSS 0.5f
cw_enb enb VSS 0.5f
cw_en en VSS 0.5f
cw_bot bot VSS 0.5f

.ends injection
