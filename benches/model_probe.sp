Shrelo model: comparator trips and delays through the probe variant, at 1 nA
.include benches/array_rest.spice
.param level=1 slope=0.5k direction=-1 start=2u span=0.15
.param trip_slope=0.5k trip_stop=304u delay_slope=20k delay_stop=12u
.csparam trip_slope={trip_slope}
.csparam trip_stop={trip_stop}
.csparam delay_slope={delay_slope}
.csparam delay_stop={delay_stop}

vdd vdd 0 {vdd}

* PROBED PIXEL
* The probe variant's vdiff is driven at pixel 1's reset level plus an offset. Its reset switch is
* held closed, so the floating node follows vdiff, and its clamp loop is closed through vsense.
xp0 pd sense vdiffp amp on off rb vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 pixel_probe
vsense sense pd 0
bvdiff vdiffp 0 v=v(xp1.vdiff) + v(offset)
* The offset ramps from zero at start, at slope (V/s) in the direction given, slowly for the trips
* and at an event's pace for the delays.
voffset offset 0 pwl(0 0 {start} 0 {start + span/slope} {direction*span})

* OTHER PIXELS AND BIAS CELL
* held in reset, pixel 1 giving the reset level
xp1 pd1 on1 off1 rb vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 pixel
xp2 pd2 on2 off2 rb vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 pixel
xp3 pd3 on3 off3 rb vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 pixel
xb avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xrd vdd 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

* COMPARATOR LOADS
* the readout's input buffer and 20 fF of column wire, as in the column
xbon on 0 0 vdd vdd onb sky130_fd_sc_hd__buf_1
xboff off 0 0 vdd vdd offb sky130_fd_sc_hd__buf_1
cwon on 0 20f
cwoff off 0 20f

* LIGHT
vl l 0 {level}
xpd0 pd l 0 photodiode
xpd1 pd1 l 0 photodiode
xpd2 pd2 l 0 photodiode
xpd3 pd3 l 0 photodiode
vlrest lrest l 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(offset) v(on) v(off)

* trips: ON on a slowly falling vdiff, OFF on a slowly rising one
alterparam slope = $&trip_slope
alterparam direction = -1
reset
tran 1u $&trip_stop
let offset = v(offset)
let on = v(on)
wrdata trip_on.dat offset on
alterparam direction = 1
reset
tran 1u $&trip_stop
let offset = v(offset)
let off = v(off)
wrdata trip_off.dat offset off

* delays at an event's pace
alterparam slope = $&delay_slope
alterparam direction = -1
reset
tran 10n $&delay_stop
let offset = v(offset)
let on = v(on)
wrdata delay_on.dat offset on
alterparam direction = 1
reset
tran 10n $&delay_stop
let offset = v(offset)
let off = v(off)
wrdata delay_off.dat offset off
.endc
.end
