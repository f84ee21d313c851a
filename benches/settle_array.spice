* BIAS CELL AND ARRAY OF THE SETTLE BENCHES
* The bias cell with npix pixels: four of them as the column, the others as the drawn copy, every
* pixel on the bench photodiode, and reset held. benches/settle.sp and benches/settle_warm.sp run it.
.include benches/array_drawn.spice
.include cells/column_pixels.spice
.param ramp=1 tramp=20u light=1 steps=0 vgastart=0 porstart=0

* SUPPLY
* with ramp=1 the supply rises from zero in tramp; otherwise it is steady
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xa pd0 pd1 pd2 pd3 rb rb rb rb on0 on1 on2 on3 off0 off1 off2 off3 vg vga vbpr vbsf vbdiff vbon vboff avg
+ vdd 0 column_pixels

* LIGHT
* every pixel at one level, turned on with the supply; with steps=1, down tenfold at 0.1 ms and back at 3.1 ms
vl l 0 pwl(0 {light*(1-ramp)} 20u {light} 100u {light} 101u {light/(1+9*steps)} 3100u {light/(1+9*steps)} 3101u {light})
vlrest lrest l 0
xpd0 pd0 l 0 photodiode
xpd1 pd1 l 0 photodiode
xpd2 pd2 l 0 photodiode
xpd3 pd3 l 0 photodiode

* RESET HELD
xrd vdd 0 0 vdd vdd rb sky130_fd_sc_hd__inv_2

* START
* The power-up runs start with every node at zero (uic). The other runs start from the operating
* point found with vga and por held at these values, which are released when the transient begins.
.ic v(vga)={vgastart} v(xbias.por)={porstart}

