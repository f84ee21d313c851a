Shrelo ramp: ON and OFF thresholds at 1 nA at three ramp rates of log intensity, at the comparator outputs
.include benches/array_rest.spice
.include cells/column_pixels.spice

* rate in % of log intensity per us; span of log intensity after each release
.param rate=0.01 span=0.12
.param slope={rate*1e4}
.param ta0=100u tra={ta0 + 100u} ta1={tra + span/slope}
.param tb0={ta1 + 50u} trb={tb0 + 100u} tb1={trb + span/slope}

vdd vdd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels

* LIGHT
* Exponential ramps, so that log intensity moves at a constant rate. Pixels 0 and 2 rise from ta0 to
* ta1 while 1 and 3 fall, then the reverse from tb0 to tb1. The array's mean moves by under 0.1 %.
bl0 l0 0 v=exp({slope}*(min(max(time, {ta0}), {ta1}) - {ta0}) - {slope}*(min(max(time, {tb0}), {tb1}) - {tb0}))
bl1 l1 0 v=exp(-{slope}*(min(max(time, {ta0}), {ta1}) - {ta0}) + {slope}*(min(max(time, {tb0}), {tb1}) - {tb0}))
bl2 l2 0 v=exp({slope}*(min(max(time, {ta0}), {ta1}) - {ta0}) - {slope}*(min(max(time, {tb0}), {tb1}) - {tb0}))
bl3 l3 0 v=exp(-{slope}*(min(max(time, {ta0}), {ta1}) - {ta0}) + {slope}*(min(max(time, {tb0}), {tb1}) - {tb0}))
xpd0 pd0 l0 0 photodiode
xpd1 pd1 l1 0 photodiode
xpd2 pd2 l2 0 photodiode
xpd3 pd3 l3 0 photodiode
vlrest lrest 0 1
bdark dark 0 v=1e-12*pow(2, (temper - 70)/7)

* BENCH RESET
* Each release comes 100 us into its ramp, once the front end tracks it. The reset is asserted at the
* end of the first ramp and held until 100 us into the second, to clear the long excursion.
vrq rq 0 pwl(0 {vdd} {tra} {vdd} {tra + 2n} 0 {ta1} 0 {ta1 + 2n} {vdd} {trb} {vdd} {trb + 2n} 0)
xrd rq 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(l0) v(l1) v(l2) v(l3) v(dark) v(rq) v(on0) v(on1) v(on2) v(on3) v(off0) v(off1) v(off2) v(off3)
foreach rate 0.05 0.01 0.002
  alterparam rate = $rate
  reset
  * tb1 of the parameters above; the post line of signoff/ramp/ramp.toml has the same stop times
  let tstop = 350e-6 + 2*0.12/($rate*1e4)
  tran 1u $&tstop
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
  wrdata ramp_$rate light0 light1 light2 light3 rst0 rst1 rst2 rst3 on0 on1 on2 on3 off0 off1 off2 off3
end
.endc
.end
