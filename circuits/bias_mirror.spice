.subckt bias_mirror IBIAS VBP VCAS VFB VBD RG VLN VDD VSS

* every mirror is built from one finger size per family to stay in one model bin:
* nmos w=1 l=4, pmos w=2 l=3, nanoamp pmos w=1 l=4, loop nmos w=1 l=1, reset w=1 l=1

* reference, 1 uA from the IBIAS pin, 125 nA a finger
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos reference, one load unit at 1 uA from eight nmos units
XMNP VBPR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPREF VBPR VBPR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference filter, about 200 kOhm into the 7 pF on VBP
* The load mirrors the reference 22 times, so its noise would otherwise be the
* third largest term of the channel. l=8 because the l=20 bin fails to
* converge at ss and 70 C.
XMRBP VBPR VDD VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* discriminator bias, 1 uA into its w=2 l=2 diode
XMPD VBD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND VBD VBD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias, 1 uA into a narrow long diode that tracks VT and leaves
* about 0.24 V across the input device at every corner
XMPC VCAS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input replica at two thirds of the input device's current density
* RG sits 16 to 23 mV under IN at every corner. The leakage loop holds OUT
* on RG, so the reset device rests with that reverse drop. At zero drop the
* noise rises by a fifth, and at 40 mV the opposite charge of a falling
* injection edge rebounds through the reset device past the threshold.
XMPR RG VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=3 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRC RG VCAS RCS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRI RCS RG VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=0.5 nf=2 ad=0.81 as=0.81 pd=6.18 ps=6.18

* nanoamp chain, 1 uA / 8 = 125 nA into eight units, 15.6 nA a unit
XMNA PNA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPNA PNA PNA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feedback replica, two chain units into 32 copies of the reset device
* Each copy carries about 1 nA, which is the reset device's discharge
* current above its rest current (Iex) whatever the loop's drop.
XMPFB VFB PNA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREP VFB VFB RG VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=32 ad=9.28 as=9.28 pd=64.58 ps=64.58

* loop bias, one chain unit into four short units, about 4 nA a unit
* short units charge their gates within a few microseconds at power-up
XMPLN VLN PNA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNLN VLN VLN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling, about 7 pF on VBP and 1 pF on VCAS
XMCBP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCCAS VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends bias_mirror
