Shrelo model: the transistors' threshold at 1 nA on a slow ramp of log intensity, at the comparator outputs
.include benches/array_rest.spice
.include cells/column_pixels.spice
.param level=1 rate=400 start=10u release=60u tstop=560u tmax=0.5u
.csparam tstop={tstop}
.csparam tmax={tmax}

vdd vdd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels

* LIGHT
* From start, pixels 0 and 2 ramp ln I up at rate (1/s, 400 is 0.04 % per us) and 1 and 3 ramp it down.
bl0 l0 0 v={level}*exp({rate}*max(time - {start}, 0))
bl1 l1 0 v={level}*exp(-{rate}*max(time - {start}, 0))
xpd0 pd0 l0 0 photodiode
xpd1 pd1 l1 0 photodiode
xpd2 pd2 l0 0 photodiode
xpd3 pd3 l1 0 photodiode
vlrest lrest 0 {level}
bdark dark 0 v=1e-12*pow(2, (temper - 70)/7)

* BENCH RESET
* every pixel released once, after the front end has tracked the ramp
vrq rq 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
xrd rq 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

* COMPARATOR LOADS
* the readout's input buffers and 20 fF of column wire, as in the column
xbon0 on0 0 0 vdd vdd on0b sky130_fd_sc_hd__buf_1
xbon1 on1 0 0 vdd vdd on1b sky130_fd_sc_hd__buf_1
xbon2 on2 0 0 vdd vdd on2b sky130_fd_sc_hd__buf_1
xbon3 on3 0 0 vdd vdd on3b sky130_fd_sc_hd__buf_1
xboff0 off0 0 0 vdd vdd off0b sky130_fd_sc_hd__buf_1
xboff1 off1 0 0 vdd vdd off1b sky130_fd_sc_hd__buf_1
xboff2 off2 0 0 vdd vdd off2b sky130_fd_sc_hd__buf_1
xboff3 off3 0 0 vdd vdd off3b sky130_fd_sc_hd__buf_1
cwon0 on0 0 20f
cwon1 on1 0 20f
cwon2 on2 0 20f
cwon3 on3 0 20f
cwoff0 off0 0 20f
cwoff1 off1 0 20f
cwoff2 off2 0 20f
cwoff3 off3 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(l0) v(l1) v(dark) v(rq) v(on0) v(on1) v(on2) v(on3) v(off0) v(off1) v(off2) v(off3)
tran $&tmax $&tstop
let light0 = v(l0)*1e-9 + v(dark)
let light1 = v(l1)*1e-9 + v(dark)
let light2 = light0
let light3 = light1
let rst0 = v(rq)
let rst1 = v(rq)
let rst2 = v(rq)
let rst3 = v(rq)
let on0 = v(on0)
let on1 = v(on1)
let on2 = v(on2)
let on3 = v(on3)
let off0 = v(off0)
let off1 = v(off1)
let off2 = v(off2)
let off3 = v(off3)
wrdata ramp.dat light0 light1 light2 light3 rst0 rst1 rst2 rst3 on0 on1 on2 on3 off0 off1 off2 off3
.endc
.end
