Shrelo dark pixel: a pixel with its dark current alone is still clamped, the others at 1 nA
.include benches/array_rest.spice
.include cells/column_pixels.spice
.param light=1

vdd vdd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels

* LIGHT
* pixel 0 sees no light, so its photodiode carries the dark current alone
vl l 0 {light}
vlrest lrest l 0
vnone none 0 0
xpd0 pd0 none 0 photodiode
xpd1 pd1 l 0 photodiode
xpd2 pd2 l 0 photodiode
xpd3 pd3 l 0 photodiode
xrd 0 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
op
let pd_mv = 1000*v(pd0)
let lit_pd_mv = 1000*v(pd1)
let vsg_mv = 1000*(v(xa.xp0.vph) - v(vg))
let lit_vsg_mv = 1000*(v(xa.xp1.vph) - v(vg))
echo "pd_mv = $&pd_mv"
echo "lit_pd_mv = $&lit_pd_mv"
echo "vsg_mv = $&vsg_mv"
echo "lit_vsg_mv = $&lit_vsg_mv"
.endc
.end
