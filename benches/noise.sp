Shrelo noise: live and reset-sampled noise at vdiff against the trip voltage, estimated from .noise
.include benches/array_rest.spice
.include cells/column_pixels.spice
.param level=1

vdd vdd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
* pixel 0 has its reset switch open (rst high); the others are held in reset
xa pd0 pd1 pd2 pd3 vdd rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels
vl l 0 dc {level} ac 1
vlrest lrest 0 {level}
xpd0 pd0 l 0 photodiode
xpd1 pd1 l 0 photodiode
xpd2 pd2 l 0 photodiode
xpd3 pd3 l 0 photodiode
xrd vdd 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set sparse
foreach level 0.01 1 10
  alterparam level = $level
  let level_na = $level
  reset

  * gain at vdiff for a relative change of light, in volts per unit of ln I, at its mid-band peak
  ac dec 10 100 10meg
  let gain = vecmax(abs(v(xa.xp0.vdiff)))*$&level_na
  set acplot = $curplot

  * live noise at vdiff from 100 Hz, the rate of a pixel that fires every 10 ms, to 10 MHz
  noise v(xa.xp0.vdiff) vl dec 20 100 10meg
  let rms = onoise_total
  * The bench photocurrent is silent, and the photodiode's own shot noise equals Mp1's channel
  * noise (2 q I_ph), so the whole noise power is doubled for it, an upper bound since only the
  * photoreceptor's share doubles. Reset sampling doubles the power again.
  let sigma_pct = 100*2*rms/{$acplot}.gain
  let rms_mv = 1000*rms
  echo "light_na $level rms_mv $&rms_mv"
  echo "sigma_pct = $&sigma_pct"
end
.endc
.end
