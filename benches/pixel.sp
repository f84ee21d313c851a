Shrelo pixel: supply current of one drawn pixel at 1 nA with no events
.include benches/photodiode.spice
.include benches/bias.spice
.include benches/rest_pixel.spice
.include cells/biascell.spice
.param npix=64

* The pixel has its own supply, vddp; the bias cell and the other 63 pixels of its array share vdd.
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
xbb ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 benchbias
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xp pd on off rst vg vga vbpr vbsf vbdiff vbon vboff avg vddp 0 pixel
xrest pdrest onrest offrest 0 vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 rest_pixel count={npix-1}

* LIGHT
vl l 0 1
xpd pd l 0 photodiode
xpdrest pdrest l 0 photodiode m={npix-1}

* RESET AND LOADS
* reset held for 10 us, then released by a kit inverter; the outputs drive kit inverters
vrst rstsrc 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
xrd rstsrc 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
xlon on 0 0 vdd vdd onb sky130_fd_sc_hd__inv_1
xloff off 0 0 vdd vdd offb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(vddp) v(on) v(off)
tran 5n 40u
* averaged well after the release; an event would lift on or off in the window
meas tran supply avg i(vddp) from=20u to=40u
meas tran on_max max v(on) from=12u to=40u
meas tran off_max max v(off) from=12u to=40u
let idle_na = -1e9*supply
echo "idle_na = $&idle_na"
echo "on_max_v = $&on_max"
echo "off_max_v = $&off_max"
.endc
.end
