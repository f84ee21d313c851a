Shrelo threshold_fast: 16 % complementary ramps at 0.1 % per us with a reversal, through the readout
.include benches/column_bench.spice

* LIGHT
* Pixels 0 and 2 ramp from 1 nA up 16 % while 1 and 3 ramp down 16 %, then the reverse from there,
* each ramp over 160 us, so the column mean stays at 1 nA. The first ramp starts while the pixels
* are still in their power-on reset, so the front end tracks it before the first release.
vl0 l0 0 pwl(0 1 2u 1 162u 1.16 172u 1.16 332u 0.9744)
vl1 l1 0 pwl(0 1 2u 1 162u 0.84 172u 0.84 332u 1.0256)
vl2 l2 0 pwl(0 1 2u 1 162u 1.16 172u 1.16 332u 0.9744)
vl3 l3 0 pwl(0 1 2u 1 162u 0.84 172u 0.84 332u 1.0256)
vlrest lrest 0 1

.control
set num_threads=1
save v(l0) v(l1) v(l2) v(l3) v(dark) v(ev_valid) v(ev_sign) v(ev_addr0) v(ev_addr1)
+ v(pix_rst0) v(pix_rst1) v(pix_rst2) v(pix_rst3)
tran 2n 335u
let light0 = v(l0)*1e-9 + v(dark)
let light1 = v(l1)*1e-9 + v(dark)
let light2 = v(l2)*1e-9 + v(dark)
let light3 = v(l3)*1e-9 + v(dark)
let rst0 = v(pix_rst0)
let rst1 = v(pix_rst1)
let rst2 = v(pix_rst2)
let rst3 = v(pix_rst3)
let ev_valid = v(ev_valid)
let ev_sign = v(ev_sign)
let ev_addr0 = v(ev_addr0)
let ev_addr1 = v(ev_addr1)
set wr_singlescale
set wr_vecnames
wrdata threshold_fast.dat light0 light1 light2 light3 rst0 rst1 rst2 rst3 ev_valid ev_sign ev_addr0 ev_addr1
.endc
.end
