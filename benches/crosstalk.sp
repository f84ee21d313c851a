Shrelo crosstalk: one pixel steps alone, the other pixels of the array must not fire
.include benches/array_rest.spice
.include cells/column_pixels.spice

vdd vdd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels

* LIGHT
* Every pixel at 1 nA. Pixel 0 alone steps up 100 % at 0.5 ms and down 50 % at 2.8 ms, with 50 ns
* edges, so the array mean moves by 1/npix of the pixel's level each time.
vl0 l0 0 pwl(0 1 0.5m 1 0.50005m 2 2.8m 2 2.80005m 1)
vl1 l1 0 1
vl2 l2 0 1
vl3 l3 0 1
vlrest lrest 0 1
xpd0 pd0 l0 0 photodiode
xpd1 pd1 l1 0 photodiode
xpd2 pd2 l2 0 photodiode
xpd3 pd3 l3 0 photodiode
bdark dark 0 v=1e-12*pow(2, (temper - 70)/7)

* BENCH RESET
* released at 0.3 ms from the settled operating point, pulsed for 10 us at 2.6 ms so that pixel 0
* can give its second event
vrq rq 0 pwl(0 {vdd} 0.3m {vdd} 0.300002m 0 2.6m 0 2.600002m {vdd} 2.61m {vdd} 2.610002m 0)
xrd rq 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(l0) v(dark) v(rq) v(on0) v(on1) v(on2) v(on3) v(off0) v(off1) v(off2) v(off3)
tran 1u 4.8m
let light0 = v(l0)*1e-9 + v(dark)
let rst = v(rq)
let on0 = v(on0)
let on1 = v(on1)
let on2 = v(on2)
let on3 = v(on3)
let off0 = v(off0)
let off1 = v(off1)
let off2 = v(off2)
let off3 = v(off3)
wrdata crosstalk.dat light0 rst on0 on1 on2 on3 off0 off1 off2 off3
.endc
.end
