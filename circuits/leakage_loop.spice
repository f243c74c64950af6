.subckt leakage_loop FB RG IN VLN VDD VSS

* leakage source into the input
* about 1.5 nA at rest, the leakage plus the reset device's reverse current
XMSRC IN VL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset diode, 32 source units at 23 nA
* With the filter capacitor uncharged the source mirrors this diode at about
* 1.45 nA, near the current the loop settles at, so the channel counts from
* power-up before the loop has trimmed it. The sink units are 0.75 um wide
* for that ratio. The transconductor's current also flows here, so the diode
* is kept near 1.3 MOhm to hold that proportional kick on VL near a millivolt.
* The drawn core adds about 7 fF from FB onto VL and VPRE, which kicks VL by
* about 7 mV after 1.63 ke- at ss_hot and decays through this diode.
XMPRE VPRE VPRE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=32 ad=9.28 as=9.28 pd=66.58 ps=66.58
XMPSINK VPRE VLN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=1 nf=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* loop filter, 0.5 pF
* Referenced to the preset diode rather than a rail, so VL comes up with the
* supply at the preset level and the loop only trims it.
XCL VL VPRE sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1

* transconductor, OUT against the reference RG
* tail of 0.55 to 0.75 nA sets a loop time constant near 50 us and limits
* the windup on VL during start-up to about 1 mV/us
XMTAIL TAIL VLN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16 um2 pair for about 1.3 mV of offset
XMSENSE VL FB TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREFIN MIRROR RG TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror of 4 um2 units
* The mirror node starts at VDD and is pulled down by a third of a nanoampere,
* so its gate area sets how long the loop acts one-sided after power-up.
* 16 um2 units took over 100 us and let VL run away; 4 um2 units take about
* 20 us at the cost of about 3 mV of offset.
XMMIRD MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMIRO VL MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends leakage_loop
