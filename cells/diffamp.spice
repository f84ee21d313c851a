.subckt diffamp vbuf vdiff amp rst vbdiff vdd vss

* C1, TWELVE UNITS
* w = l = 3.01: (3.01 + 0.15)^2 um^2 x 2 fF/um^2 = 20.0 fF a unit
* Top plates (c0) go on the floating node and bottom plates on the driven side.
xc1a float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc1b float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc1c float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc1d float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc1e float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc1f float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc1g float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc1h float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc1i float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc1j float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc1k float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc1l float vbuf sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* C2, ONE UNIT
xc2 float vdiff sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* AMPLIFIER
* The drain is its own port, amp, joined to vdiff by the pixel, so that a bench can break the loop there.
* W/L 1.5/1.5: matched unit, sigma Vt 3.9 mV. Larger units slow the loop and the
* reset through their gate load on vdiff.
xamp amp float vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* W/L 4/8: one master copy at I_diff, sigma Vt 0.6 mV (0.8 mV at vdiff)
xload amp vbdiff vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET SWITCH AND DUMMIES
* All three sit in their own n-well tied to vdiff, so the floating node's junctions
* stay near zero bias. With the well at vdd their leakage (2.5 pA at tt, mostly
* the model's gbmin) drifted vdiff by 0.12 mV/us. The price is about 1.2 fF of
* junction across C2, which lowers the closed-loop gain from 10.9 to 10.3.
* Only the minimum diffusion touches the floating node.
* W/L 0.84/0.15: twice the dummy, 18 kOhm at tt and 0.5 MOhm at slow, far below 1/gm of the amplifier
xswitch vdiff rst float vdiff sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W/L 0.42/0.15: half the switch's channel charge, and the same overlap on the floating node
xdummy float rstb float vdiff sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W/L 0.42/0.15: the same on the vdiff side. Without it the switch's charge
* lifts vdiff by 17 mV at release (23 mV at fast) and the loop takes 10 us to remove it.
xdummyout vdiff rstb vdiff vdiff sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUMMY PHASE
* minimum, loaded by the two dummy gates alone
xrstbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.35: leaks 6 pA at fast, where L 0.15 leaks 2 nA
xrstbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
