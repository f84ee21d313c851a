Shrelo bright pixel: a pixel at three times the column mean still sees a 20 % step
.include benches/array_rest.spice
.include cells/column_pixels.spice
.param mean=1

vdd vdd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels

* LIGHT
* Pixel 0 at three times the mean and the others at a third of it make a column mean of {mean} nA.
* At 50 us pixel 0 steps up 20 % and pixel 1 down 20 %, with 50 ns edges.
vl0 l0 0 pwl(0 {3*mean} 50u {3*mean} 50.05u {3.6*mean})
vl1 l1 0 pwl(0 {mean/3} 50u {mean/3} 50.05u {0.8*mean/3})
vl2 l2 0 {mean/3}
vl3 l3 0 {mean/3}
xpd0 pd0 l0 0 photodiode
xpd1 pd1 l1 0 photodiode
xpd2 pd2 l2 0 photodiode
xpd3 pd3 l3 0 photodiode
vlrest lrest 0 {mean}

* BENCH RESET
* released at 20 us through a kit inverter
vrq rq 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
xrd rq 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(on0) v(off1) v(pd0)
foreach level 1 10
  alterparam mean = $level
  reset
  tran 20n 80u
  * a failed measure keeps an old value, so each is preset and read against the step time
  let missed = 0
  let ton = 0
  let toff = 0
  meas tran ton when v(on0)=0.9 rise=1 from=50u
  meas tran toff when v(off1)=0.9 rise=1 from=50u
  if ton < 50u
    let missed = missed + 1
  end
  if toff < 50u
    let missed = missed + 1
  end
  let pdlow = vecmin(v(pd0))
  echo "mean_na $level bright_pd_min $&pdlow"
  echo "missed = $&missed"
end
.endc
.end
