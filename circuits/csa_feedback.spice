.subckt csa_feedback IN FB VFB VSS

* feedback capacitance, gate overlap of both edges, 2.0 fF
* gate on IN keeps the channel off over the whole output swing
XMCF FB IN FB VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* continuous reset in weak inversion, one replica finger
* l=1 because longer devices show several fF of gate-drain and a negative
* drain-source transcapacitance near threshold, which sets up a relaxation
* oscillation of the reset loop
XMFB FB VFB IN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends csa_feedback
