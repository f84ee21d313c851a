.subckt biascell avg vga vgadrive vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd vss
+ params: npix=64

* V_G REFERENCE
* V_G is set so that a pixel at 0.6 nA sits at V_ph = vdd - V_GS(lvt at ibg), at every corner; the
* three decades of light then span V_ph from about 0.16 V below that point to 0.12 V above it (tt).
* three W/L 4/1 lvt diodes, body tied to source in their own p-well: about 0.3 V below vdd at
* 20 nA a diode (ibg plus the reference branch below)
xmgn vdd vdd ibg ibg sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The array's Mp1 and Mp3 gates couple about 5 pF from the pixels' V_ph into vg, so a global
* light step dips vg, every V_ph undershoots with it, and the pixels' Mp2 gates carry that into vga.
* The reference therefore runs at 4 I_b1 and the line has its own capacitor.
* 256 Mp1 units, diode-connected at 4 I_b1: Mp1's current density at 0.6 nA
xmg1 vg vg ibg ibg sky130_fd_pr__pfet_01v8 w=8 l=1 m=256 ad=1.36 as=1.36 pd=8.34 ps=8.34
* sixteen ib1 units: 4 I_b1
xmgs vg ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 pF: holds the dip of a tenfold global step to about 25 mV (tt). To vdd, as V_G's working
* point is: during a supply ramp V_G rises with vdd, so no Mp1 conducts while the booster's
* coupling lifts V_ph, and the pd nodes carry no charge that only 10 pA could remove.
xcvg vg vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* While por is low a sink of 8 I_b1 brings V_G down from near vdd within the preset, so the pixels'
* V_ph arrive from above before avg and vga are let go. It takes V_G at most about 50 mV under its
* working point (fast), which V_ph climbs back within some 60 us at 10 pA. W/L 2/1 switch, off
* once por is high.
xmgp vg por ngp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 32 ib1 units: 80 nA, with the reference's 40 nA for the 10 pF and the pixels' Mp1 and Mp3 gates
xmgq ngp ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS MASTERS
* Each bench current enters a diode-connected master; a short poly strap joins the master to its line.
* Masters use the pixel's own unit and scale by count, because W ratios in subthreshold are off by the narrow-width effect.
* four clamp-load units in series at 10 nA: each pixel load carries 40 nA
xmpr1 ibpr ibpr npr1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr2 npr1 ibpr npr2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr3 npr2 ibpr npr3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr4 npr3 ibpr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpr ibpr vbpr sky130_fd_pr__res_generic_po w=0.33 l=1.65
* one follower-sink unit at 4 nA: the pixel's two units carry 8 nA
xmsf ibsf ibsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsf ibsf vbsf sky130_fd_pr__res_generic_po w=0.33 l=1.65
* W/L 4/8, the differencing amplifier's load unit
xmdiff ibdiff ibdiff vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdiff ibdiff vbdiff sky130_fd_pr__res_generic_po w=0.33 l=1.65
* three ON-load units of W/L 3/2 in series at ibon (0.85 I_diff): the pixel's one unit carries about 2.55 I_diff at a trip
xmon1 ibon ibon non1 vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmon2 non1 ibon non2 vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmon3 non2 ibon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xron ibon vbon sky130_fd_pr__res_generic_po w=0.33 l=1.65
* 1 pF each: a reset after an event kicks the shared comparator loads through their channel charge
xcbon vbon vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcboff vboff vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* W/L 4/8, equal to the OFF comparator's load
xmoff iboff iboff vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xroff iboff vboff sky130_fd_pr__res_generic_po w=0.33 l=1.65
* four units of W/L 1/4 at I_b1 = 10 nA, reference of the replica sinks
xmb1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AVERAGE PHOTOCURRENT
* The avg line carries a quarter copy from each of the npix pixels of the array, npix/4 times the
* mean photocurrent, and a 1:1 mirror hands the whole of it to a replica of npix/4 pixels. The
* line's time constant is its capacitance times n U_T over its current, and at 10 pA of mean light
* only a small diode keeps it near 0.25 ms (tt), set by the 1.1 pF of wiring and Mp3 drains.
* W/L 2/8 units, long for matching at 10 pA. Four mirror units: the mirror's flicker noise reaches
* every pixel through vga, and with one unit it was a quarter of the noise at vdiff at 10 pA.
xmavg avg avg vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrep pdr avg vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REPLICA PHOTORECEPTOR
* npix/4 pixels' photoreceptors in parallel: Mp1 at a pixel's current density, so vphr is a
* pixel's V_ph at the mean light
xmp1r pdr vg vphr vphr sky130_fd_pr__pfet_01v8 w=8 l=1 m={npix} ad=1.36 as=1.36 pd=8.34 ps=8.34
* one clamp input per pixel of the replica
xmncr vphr pdr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={npix/4} ad=0.58 as=0.58 pd=4.58 ps=4.58
* two clamp-load units in series per pixel of the replica, 20 nA each: 320 nA for 64 pixels, above
* the 176 nA that Mp1 and the Mp2 copies draw at 10 nA of mean light
xmplr vphr vbpr nplr vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m={npix/4} ad=0.58 as=0.58 pd=4.58 ps=4.58
xmplr2 nplr vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m={npix/4} ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
* With vga low every Mp2 starves its clamp, no copy reaches avg, and the replica can rest with vphr low.
* While vphr is under the inverter's threshold, pdr is pulled down to start the replica.
* minimum inverter, threshold near vdd/2, well under vphr in operation
xmsup start vphr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsun start vphr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W/L 0.42/4: a few hundred nA while starting, off in operation
xmsupd pdr start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REPLICA OF MP2 AND AVERAGING CAPACITOR
* The replica's drain is its own port, vgadrive, joined to vga by the array, so that a bench can break the loop.
* two Mp2 units carry I_b1/2, so a pixel's four at the mean light carry I_b1
xmpc vgadrive vga vphr vphr sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=1.36 as=1.36 pd=8.34 ps=8.34
* two ib1 units: I_b1/2
xmsc vgadrive ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 12 pF. The Mp2 gates of a 64-pixel array couple about 4 pF from the pixels' V_ph into vga, and
* with that alone a global light step carried vga past its new working point and back. With this
* capacitor vga moves about a quarter of a V_ph step at once and the loop does the rest from one
* side. tau = C n U_T 2 / I_b1 is about 0.14 ms at tt and 0.17 ms at slow_hot, independent of light.
* To vdd, like V_G's capacitor: a supply step then moves V_ph and vga together and Mp2's current
* stays put. In a scratch run at tt a 20 mV supply step moved vbuf by 9 mV at most, and by 30 mV
* with this capacitor to vss.
xcga vga vdd sky130_fd_pr__cap_mim_m3_1 w=77 l=77

* PULL-DOWN ASSIST
* The sink alone slews vga down at only I_b1/2. A copy of four Mp2 units (I_b1 at the working
* point) works against half of I_b1, and any shortfall, once vga is more than n U_T ln 2 above
* its working point, is mirrored and multiplied into a limited pull-down. The error is a current, so
* the pull-down fades out as vga nears the threshold instead of switching off late.
* four units: twice the replica's current at the working point
xmdc nerr vga vphr vphr sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=1.36 as=1.36 pd=8.34 ps=8.34
* two ib1 units: I_b1/2
xmda nerr ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* shortfall mirror, off while the copy holds nerr at vphr
xmdp nerr nerr vphr vphr sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdq nassist nerr vphr vphr sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 0.42/4 diode against sixteen 0.42/1 units: gain near 64 (tt), and still enough at ss with
* 1.98 V, where vga has the farthest to fall from the preset
xmdn nassist nassist vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd vgadrive nassist npd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 64 ib1 units: 160 nA at most, for the 17 pF of the averaging capacitor and the array's Mp2 gates
xmpdl npd ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-ON PRESET
* With vga low every Mp2 takes its clamp's whole current, and the column can rest there with no
* photocurrent copy on avg. Once the supply is up, four clamp-load units in series charge 0.5 pF,
* and until por passes the pull-up's threshold (about 0.25 ms) vga is held at vdd, every Mp2 is
* off and the photoreceptors settle. The pull-down assist then brings vga to its working point.
xmpor1 por vbpr npor1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpor2 npor1 vbpr npor2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpor3 npor2 vbpr npor3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpor4 npor3 vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpor por vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* one ib1 unit, 2.5 nA: gives por a defined operating point at vdd
xmporsink por ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 2/1: tens of microamperes while por is low, so vga reaches vdd within a microsecond. A
* re-arm from the bottom rail then lifts vga past its working point before the pixels' V_ph jump
* as their Mp2 let go; a 0.42/4 pull-up was still near the working point when that jump coupled
* into vga and carried it back across. Picoamperes of leakage once por is at vdd.
xmpup vgadrive por vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AVG PRECHARGE
* At 10 pA the line's copies alone would take milliseconds to charge it from zero. While por is low
* one clamp-load unit lifts it well above its working point, and at release it falls back through
* the diode's exponential current, so the line arrives from above and never starves the replica.
* W/L 2/1 switch, off once por is high
xmpre1 avg por npre vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpre2 npre vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBPR START-UP
* The supply ramp couples vbpr up to vdd through the gates of every clamp load and booster source,
* about 10 pF over the array, and the 10 nA master alone takes some 0.9 ms to pull it down. A
* limited sink helps while a copy of the clamp load carries under half its working current, so vbpr
* stops about 30 mV above its working point and the loads never carry more than their current.
* A load that overshoots pushes every photodiode node up, and at 10 pA pd needs a millisecond to come back.
* four clamp-load units in series against two ib1 units: 10 nA at the working point against 5 nA
xmvc1 vsen vbpr nvc1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvc2 nvc1 vbpr nvc2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvc3 nvc2 vbpr nvc3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvc4 nvc3 vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvk vsen ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long inverter: little crossbar current while vsen passes its threshold
xmvip vbhigh vsen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmvin vbhigh vsen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W/L 0.42/4 switch: leaks picoamperes from vbpr once off
xmvs vbpr vbhigh nvs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 32 ib1 units, 80 nA: vbpr comes down in about 0.1 ms
xmvl nvs ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUPPLY RAMP HOLD
* The preset is a timer, and on a slow supply ramp por would follow vdd and let vga go before the
* photoreceptors are up. While vdd rises faster than about 0.6 V/ms, 2 pF from vdd into a diode
* and an eightfold mirror hold por at zero, so the timer starts when the ramp ends. Once por is
* high it shorts the diode, so a later supply step cannot run the preset again.
xcsr vdd nsr sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* ib1's unit, so the mirror ratio holds by count
xmsrd nsr nsr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* eight diode units against the 10 nA charger
xmsrm por nsr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 1/1: holds the diode off once por is high
xmsrs nsr por vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RE-ARM
* A vga far below its working point (vga at the bottom rail) starves every pixel, and the replica
* follows the starved avg line up only as fast as that line charges, which took over 2 ms at tt.
* Such a vga also makes the replica's Mp2 take its clamp's whole load current. A copy of that chain
* then outweighs a copy of the clamp transistor and empties por, so the preset runs again as after
* power-up. Once vga is lifted the copy stops, and por recharges as after power-up.
* four Mp2 units in series: I_b1/16 at the working point
xmrc1 rearm vga nrc1 vphr sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
xmrc2 nrc1 vga nrc2 vphr sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
xmrc3 nrc2 vga nrc3 vphr sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
xmrc4 nrc3 vga vphr vphr sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
* two units of the clamp transistor: twice one replica clamp unit's current (9 to 19 nA a unit),
* above the copy's I_b1/16 at rest and its tenfold after a decade step up to 10 nA
xmrx rearm pdr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one ib1 unit holds rearm low while both copies are off
xmrs rearm ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 1/1: tens of microamperes, so por is empty before the pull-up lifts vga out of the overload
xmrd por rearm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
