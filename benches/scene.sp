Shrelo scene: pixels at a tenth and at three times the array mean against a pixel at the mean
.include benches/array_rest.spice
.include cells/column_pixels.spice
.param level=1 dim=0.1 bright=3

vdd vdd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels

* LIGHT
* Pixel 0 sits at dim times the level, pixel 1 at bright times it and pixel 2 at it. The three ramp
* up 25 % over 2.5 ms and then down 25 % from there, while pixel 3, also at the level, ramps the
* other way. The rest of the array moves against their sum, so the array mean stays where it
* started.
vl0 l0 0 pwl(0 {dim*level} 0.3m {dim*level} 2.8m {1.25*dim*level} 2.9m {1.25*dim*level}
+ 5.4m {0.9375*dim*level})
vl1 l1 0 pwl(0 {bright*level} 0.3m {bright*level} 2.8m {1.25*bright*level} 2.9m {1.25*bright*level}
+ 5.4m {0.9375*bright*level})
vl2 l2 0 pwl(0 {level} 0.3m {level} 2.8m {1.25*level} 2.9m {1.25*level} 5.4m {0.9375*level})
vl3 l3 0 pwl(0 {level} 0.3m {level} 2.8m {0.75*level} 2.9m {0.75*level} 5.4m {1.0625*level})
vlrest lrest 0 pwl(0 {level} 0.3m {level} 2.8m {level*(1-0.25*(dim+bright)/(npix-4))}
+ 2.9m {level*(1-0.25*(dim+bright)/(npix-4))} 5.4m {level*(1+0.0625*(dim+bright)/(npix-4))})
xpd0 pd0 l0 0 photodiode
xpd1 pd1 l1 0 photodiode
xpd2 pd2 l2 0 photodiode
xpd3 pd3 l3 0 photodiode
bdark dark 0 v=1e-12*pow(2, (temper - 70)/7)

* BENCH RESET
* released 0.5 ms into each ramp, once the front ends track it, as in the light bench
vrq rq 0 pwl(0 {vdd} 0.8m {vdd} 0.800002m 0 2.8m 0 2.800002m {vdd} 3.4m {vdd} 3.400002m 0)
xrd rq 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(l0) v(l1) v(l2) v(l3) v(dark) v(rq) v(on0) v(on1) v(on2) v(on3) v(off0) v(off1) v(off2) v(off3)
foreach level 0.1 1 10
  alterparam level = $level
  reset
  tran 1u 5.4m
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
  wrdata scene_$level light0 light1 light2 light3 rst0 rst1 rst2 rst3 on0 on1 on2 on3 off0 off1 off2 off3
end
.endc
.end
