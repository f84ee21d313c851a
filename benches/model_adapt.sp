Shrelo model: the bias cell's adaptation after a 5 % step of the array's mean light at 1 nA
.include benches/array_rest.spice
.include cells/column_pixels.spice
.param level=1 stepat=20u tstop=2m tmax=2u
.csparam tstop={tstop}
.csparam tmax={tmax}

vdd vdd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels

* LIGHT
* Every pixel but pixel 0 steps up 5 % at stepat. Pixel 0 keeps its light, so its vbuf moves only
* as the bias cell follows the new mean.
vl0 l0 0 {level}
vl l 0 pwl(0 {level} {stepat} {level} {stepat + 10n} {1.05*level})
xpd0 pd0 l0 0 photodiode
xpd1 pd1 l 0 photodiode
xpd2 pd2 l 0 photodiode
xpd3 pd3 l 0 photodiode
vlrest lrest l 0
bdark dark 0 v=1e-12*pow(2, (temper - 70)/7)

* RESET
* every pixel held in reset
xrd vdd 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(l0) v(l) v(dark) v(vga) v(xa.xp0.vbuf)
tran $&tmax $&tstop
let light0 = v(l0)*1e-9 + v(dark)
let light = v(l)*1e-9 + v(dark)
let vga = v(vga)
let vbuf0 = v(xa.xp0.vbuf)
wrdata adapt.dat light0 light vga vbuf0
.endc
.end
