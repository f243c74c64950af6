test-mode record with a 2 ns and a 100 ns HIT pulse

* OUT of the channel, read as v(xdut.out)
.subckt stub
vout out 0 pwl(0 0.648 3u 0.648 3.01u 0.7 3.3u 0.648)
.ends stub
xdut stub

vinj inj_en_seq 0 pwl(0 0 1.2u 0 1.2005u 1.8 2.2u 1.8 2.2005u 0 7.2u 0 7.2005u 1.8 8.2u 1.8 8.2005u 0)
vhit hit 0 pwl(0 0 3.0015u 0 3.002u 1.8 3.0035u 1.8 3.004u 0 4u 0 4.0005u 1.8 4.1u 1.8 4.1005u 0)
vdone done 0 pwl(0 0 5u 0 5.0005u 1.8 5.2u 1.8 5.2005u 0 11u 0 11.0005u 1.8)

* count read back as 1 after each burst
vcount7 count7 0 0
vcount6 count6 0 0
vcount5 count5 0 0
vcount4 count4 0 0
vcount3 count3 0 0
vcount2 count2 0 0
vcount1 count1 0 0
vcount0 count0 0 1.8
