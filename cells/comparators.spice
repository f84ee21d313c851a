.subckt comparators vdiff on off vbon vboff vdd vss

* ON COMPARATOR
* W/L 1.5/1.5: the differencing amplifier's unit, sigma Vt 3.9 mV
xonp onx vdiff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* W/L 3/2: carries about 2.55 I_diff (ibon into a master of three such devices in series),
* so ON trips about 50 mV below the reset level (tt).
* It idles in triode, where its channel capacitance loads onx and kicks vbon,
* so its area is kept small (sigma Vt 1.4 mV, 1.9 mV at vdiff).
xonn onx vbon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OFF COMPARATOR
* W/L 1.5/1.5 each: separate units, so their mismatch averages over three
xoffpa offx vdiff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoffpb offx vdiff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoffpc offx vdiff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* W/L 4/8: one master copy at iboff (1.16 I_diff), so the three units trip about 58 mV above the reset
* level (tt); sigma Vt 0.6 mV (0.8 mV at vdiff)
xoffn offx vboff vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ON OUTPUT
* The PMOS devices here have L 0.35, because at L 0.15 a 1 um PMOS leaks 0.3 nA
* at tt and 32 nA at fast.
* minimum width, to keep the load on onx small
xon1n onb onx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon1p onb onx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42/1: drives a logic inverter input and 20 fF of wire
xon2n on onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon2p on onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OFF OUTPUT
* Minimum devices, the least load on offx. They drive a logic inverter input and
* 20 fF of wire. L 0.25 would cut the PMOS leakage at fast from 2 nA to 23 pA but
* delays OFF by 0.2 us.
xoff1n off offx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1p off offx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
