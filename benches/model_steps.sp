Shrelo model: 2 % light steps at one level, for the gain, time constants, reset offset and drift
.include benches/array_rest.spice
.include cells/column_pixels.spice
.param level=1 release=10u stepat=30u tstop=600u tmax=0.2u
.csparam tstop={tstop}
.csparam tmax={tmax}

vdd vdd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels

* LIGHT
* Pixel 0 steps up 2 % and pixel 1 down 2 % at stepat, so the array's mean photocurrent stays put.
* Pixels 2 and 3 hold their light and give the reset level, the reset offset and the drift.
vl0 l0 0 pwl(0 {level} {stepat} {level} {stepat + 10n} {1.02*level})
vl1 l1 0 pwl(0 {level} {stepat} {level} {stepat + 10n} {0.98*level})
vl2 l2 0 {level}
vl3 l3 0 {level}
xpd0 pd0 l0 0 photodiode
xpd1 pd1 l1 0 photodiode
xpd2 pd2 l2 0 photodiode
xpd3 pd3 l3 0 photodiode
vlrest lrest 0 {level}
bdark dark 0 v=1e-12*pow(2, (temper - 70)/7)

* BENCH RESET
* every pixel released once, before the steps
vrq rq 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
xrd rq 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(l0) v(l1) v(dark) v(rq) v(on0) v(on1) v(on2) v(on3) v(off0) v(off1) v(off2) v(off3)
+ v(xa.xp0.vph) v(xa.xp0.vbuf) v(xa.xp0.vdiff) v(xa.xp1.vph) v(xa.xp1.vbuf) v(xa.xp1.vdiff)
+ v(xa.xp2.vph) v(xa.xp2.vbuf) v(xa.xp2.vdiff) v(xa.xp3.vdiff)
tran $&tmax $&tstop
let light0 = v(l0)*1e-9 + v(dark)
let light1 = v(l1)*1e-9 + v(dark)
let dark = v(dark)
let rst = v(rq)
let vph0 = v(xa.xp0.vph)
let vbuf0 = v(xa.xp0.vbuf)
let vdiff0 = v(xa.xp0.vdiff)
let vph1 = v(xa.xp1.vph)
let vbuf1 = v(xa.xp1.vbuf)
let vdiff1 = v(xa.xp1.vdiff)
let vph2 = v(xa.xp2.vph)
let vbuf2 = v(xa.xp2.vbuf)
let vdiff2 = v(xa.xp2.vdiff)
let vdiff3 = v(xa.xp3.vdiff)
let on0 = v(on0)
let on1 = v(on1)
let on2 = v(on2)
let on3 = v(on3)
let off0 = v(off0)
let off1 = v(off1)
let off2 = v(off2)
let off3 = v(off3)
wrdata steps.dat light0 light1 dark rst vph0 vbuf0 vdiff0 vph1 vbuf1 vdiff1 vph2 vbuf2 vdiff2 vdiff3
+ on0 on1 on2 on3 off0 off1 off2 off3
.endc
.end
