.subckt preamp vph vga vbuf vbsf vdd vss

* SOURCE-DRIVEN MIRROR
* four units of W/L 8/1, equal to Mp1: A_I = exp((V_G - V_GA)/(n_p U_T))
xmp2 vlog vga vph vph sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=1.36 as=1.36 pd=8.34 ps=8.34

* TRANSIMPEDANCE STACK
* W/L 48/1 each: deep weak inversion at I_b1, so V_log stays near 0.95 V at ss, 1.62 V, 0 C
xmn1 vs1 vs1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2 vs2 vs2 vs1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn3 vlog vlog vs2 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* FOLLOWER TO C1
* ten units of W/L 4/1, body tied to source in its own p-well: g_buf near 1, and V_GS about
* 80 mV under a single unit's, so the sink stays saturated for a pixel at a tenth of the mean at fast
xmsf vdd vlog vbuf vbuf sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two units of W/L 2/4, twice the master: 8 nA
xmsk vbuf vbsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
