.subckt csa_follower AMP OUT VBN VDD VSS

* follower in its own p-well, body on OUT, wide and short for a low vgs
XMSF VDD AMP OUT OUT sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* 2 uA sink, 16 fingers of the l=4 bias unit
XMSINK OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends csa_follower
