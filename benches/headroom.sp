Shrelo headroom: source-drain voltage of Mp2 over the stack, bias cell adapted
.include benches/array_rest.spice
.include cells/column_pixels.spice
.param light=1

vdd vdd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels
vl l 0 {light}
vlrest lrest l 0
xpd0 pd0 l 0 photodiode
xpd1 pd1 l 0 photodiode
xpd2 pd2 l 0 photodiode
xpd3 pd3 l 0 photodiode
xrd 0 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
foreach level 0.01 1 10
  alterparam light=$level
  reset
  op
  let vsd0 = v(xa.xp0.vph) - v(xa.xp0.xpa_vlog)
  let vsd1 = v(xa.xp1.vph) - v(xa.xp1.xpa_vlog)
  let vsd2 = v(xa.xp2.vph) - v(xa.xp2.xpa_vlog)
  let vsd3 = v(xa.xp3.vph) - v(xa.xp3.xpa_vlog)
  let low = vsd0
  if vsd1 < low
    let low = vsd1
  end
  if vsd2 < low
    let low = vsd2
  end
  if vsd3 < low
    let low = vsd3
  end
  let vsd_mv = 1000*low
  let vph = v(xa.xp0.vph)
  let vlog = v(xa.xp0.xpa_vlog)
  echo "light_na $level vph $&vph vlog $&vlog"
  echo "vsd_mv = $&vsd_mv"
end
.endc
.end
