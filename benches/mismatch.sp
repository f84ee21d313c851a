Shrelo mismatch: first ON and OFF threshold of pixel 0 after a bench reset release, one sample a seed
.include benches/array_rest.spice
.include cells/column_pixels.spice

vdd vdd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels

* LIGHT
* pixels 0 and 2 ramp up 20 % while 1 and 3 ramp down, then the reverse from there; the mean stays at 1 nA
vl0 l0 0 pwl(0 1 100u 1 500u 1.2 560u 1.2 960u 0.96)
vl1 l1 0 pwl(0 1 100u 1 500u 0.8 560u 0.8 960u 1.04)
vl2 l2 0 pwl(0 1 100u 1 500u 1.2 560u 1.2 960u 0.96)
vl3 l3 0 pwl(0 1 100u 1 500u 0.8 560u 0.8 960u 1.04)
xpd0 pd0 l0 0 photodiode
xpd1 pd1 l1 0 photodiode
xpd2 pd2 l2 0 photodiode
xpd3 pd3 l3 0 photodiode
vlrest lrest 0 1
bdark dark 0 v=1e-12*pow(2, (temper - 70)/7)

* BENCH RESET
* Pulses with 2 ns edges through a kit inverter. Each release comes 50 us into its ramp, once the
* pixel tracks it, so the pixel's lag cancels between release and event.
vrq rq 0 pwl(0 {vdd} 150u {vdd} 150.002u 0 510u 0 510.002u {vdd} 610u {vdd} 610.002u 0)
xrd rq 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(l0) v(l1) v(l2) v(l3) v(dark) v(rq) v(on0) v(on1) v(on2) v(on3) v(off0) v(off1) v(off2) v(off3)
tran 100n 970u
let light0 = v(l0)*1e-9 + v(dark)
let light1 = v(l1)*1e-9 + v(dark)
let light2 = v(l2)*1e-9 + v(dark)
let light3 = v(l3)*1e-9 + v(dark)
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
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat light0 light1 light2 light3 rst0 rst1 rst2 rst3 on0 on1 on2 on3 off0 off1 off2 off3
.endc
.end
