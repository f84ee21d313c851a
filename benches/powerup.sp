Shrelo power-up: supply ramp from zero, pixels released at the readout's start-up hold, constant light
.include benches/array_drawn.spice
.include cells/column_pixels.spice
.param level=1

* SUPPLY
* rises in 20 us with every node at zero
vdd vdd 0 pwl(0 0 20u {vdd})
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels

* LIGHT
* Every pixel of the array at one level from the start. Pixel 0 steps up 20 % at 4.05 ms, after the
* quiet millisecond, to show that the released pixels do fire.
vl l 0 {level}
vl0 l0 0 pwl(0 {level} 4.05m {level} 4.05005m {1.2*level})
xpd0 pd0 l0 0 photodiode
xpd1 pd1 l 0 photodiode
xpd2 pd2 l 0 photodiode
xpd3 pd3 l 0 photodiode
vlrest lrest l 0

* RELEASE
* The readout holds every pixel in reset for STARTUP_CYCLES = 150000 cycles of 50 MHz after its
* synchronised rst_n, which the chip releases once the supply is up at 20 us: 3.02 ms. A kit gate
* releases the pixels at that time here, because a clocked run of 4 ms is too slow;
* tb/readout_tb.sv checks the hold itself.
vrq rq 0 pwl(0 0 20u {vdd} 3.02m {vdd} 3.020002m 0)
xrd rq 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(on0) v(on1) v(on2) v(on3) v(off0) v(off1) v(off2) v(off3) v(vga)
foreach level 0.01 0.1 1 10
  alterparam level = $level
  reset
  tran 1u 4.2m uic
  let on0 = v(on0)
  let on1 = v(on1)
  let on2 = v(on2)
  let on3 = v(on3)
  let off0 = v(off0)
  let off1 = v(off1)
  let off2 = v(off2)
  let off3 = v(off3)
  let vga = v(vga)
  wrdata powerup_$level on0 on1 on2 on3 off0 off1 off2 off3 vga
end
.endc
.end
