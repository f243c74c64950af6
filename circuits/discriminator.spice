.subckt discriminator OUT VTH VBD HIT VDD VSS

* first stage
* 3 uA tail, W ratio 3 to the vbd diode at L 2
XMTAIL tail VBD VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3.5 um2 pair for about 3 mV rms offset, keeps the load on OUT under 20 fF
XMINP ref OUT tail VSS sky130_fd_pr__nfet_01v8 W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 3.5 um2 pair for about 3 mV rms offset, same as the OUT side
XMINN first VTH tail VSS sky130_fd_pr__nfet_01v8 W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 0.12 of the pair, gives nVt ln 1.12 (2.8 to 4 mV) of hysteresis while fire is high
XMHYS hyst OUT tail VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum switch on the drain side, so fire edges stay off the tail
XMHSW ref fire hyst VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loads in equal 0.5 um fingers, because pfet current per um grows several times at narrow width
* diode unit 1 of 8, 4 um2 in all for under 3 mV of input offset
XMREF1 ref ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* diode unit 2 of 8, 4 um2 in all for under 3 mV of input offset
XMREF2 ref ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* diode unit 3 of 8, 4 um2 in all for under 3 mV of input offset
XMREF3 ref ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* diode unit 4 of 8, 4 um2 in all for under 3 mV of input offset
XMREF4 ref ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* diode unit 5 of 8, 4 um2 in all for under 3 mV of input offset
XMREF5 ref ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* diode unit 6 of 8, 4 um2 in all for under 3 mV of input offset
XMREF6 ref ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* diode unit 7 of 8, 4 um2 in all for under 3 mV of input offset
XMREF7 ref ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* diode unit 8 of 8, 4 um2 in all for under 3 mV of input offset
XMREF8 ref ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror unit 1 of 7, one short of the diode for a first stage gain of about 6
XMMIR1 first ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror unit 2 of 7, one short of the diode for a first stage gain of about 6
XMMIR2 first ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror unit 3 of 7, one short of the diode for a first stage gain of about 6
XMMIR3 first ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror unit 4 of 7, one short of the diode for a first stage gain of about 6
XMMIR4 first ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror unit 5 of 7, one short of the diode for a first stage gain of about 6
XMMIR5 first ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror unit 6 of 7, one short of the diode for a first stage gain of about 6
XMMIR6 first ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror unit 7 of 7, one short of the diode for a first stage gain of about 6
XMMIR7 first ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* diode unit on first, holds its swing to about 0.15 V below ref
XMCLAMP first first VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gain stage
* short channel for 2 to 4 uA at the ref level, same as its partner
XMGREF sink ref VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short channel for 2 to 4 uA at the first level, same as its partner
XMGFIRST second first VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 1 keeps the sink mirror offset small before the first stage gain divides it
XMSINKD sink sink VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 1 keeps the sink mirror offset small before the first stage gain divides it
XMSINK second sink VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision inverter
* minimum nfet sets a high threshold, so fire rises early as second falls
XMOUTN fire second VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives only the hysteresis switch and the timer clear
XMOUTP fire second VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold-off bias
* four units of the vbd diode's own size in series take a quarter of its
* current at every corner, where a narrow long device drifted by 30%
XMHB1 hbias VBD hs1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHB2 hs1 VBD hs2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHB3 hs2 VBD hs3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHB4 hs3 VBD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* seven diode units against one timer unit, about 33 nA into the timer
XMHD1 hbias hbias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD2 hbias hbias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD3 hbias hbias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD4 hbias hbias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD5 hbias hbias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD6 hbias hbias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD7 hbias hbias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold-off timer
* The clear device empties the timer on every comparator decision, and the
* timer unit then charges it to the output inverter's threshold in 330 to
* 400 ns. A return of the comparator within that time clears it again, so
* HIT stays high and makes no second edge.
XMHT hold hbias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLR hold fire VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* smallest MIM the generator draws, tracks the MIM corner
XCHOLD hold VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* weak keeper snaps hold high once HIT starts to fall; the clear device
* overpowers it about tenfold
XMKEEP hold HIT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
XMHITN HIT hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 um pfet for a sharp HIT edge into 10 fF
XMHITP HIT hold VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cw_tail tail VSS 0.5f
cw_ref ref VSS 0.5f
cw_first first VSS 0.5f
cw_hyst hyst VSS 0.5f
cw_sink sink VSS 0.5f
cw_second second VSS 0.5f
cw_fire fire VSS 0.5f
cw_hbias hbias VSS 0.5f
cw_hold hold VSS 0.5f
.ends
