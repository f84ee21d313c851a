Shrelo bias cell settling: power-up at 1 nA and 10 pA, vga from either rail, light steps 1 nA to 100 pA and back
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vga) v(vdd)

* power-up: supply ramp from zero, light 1 nA, por presets vga
tran 1u 3m uic
let vga = v(vga)
wrdata settle_ramp.dat vga

let vgafinal = vga[length(vga) - 1]
set vgaend = "$&vgafinal"
let vtop = v(vdd)[length(vga) - 1]
set vddend = "$&vtop"

* vga at the top rail, por released, supply steady
alterparam ramp=0
alterparam vgastart=$vddend
alterparam porstart=$vddend
reset
tran 1u 3m
let vga = v(vga)
wrdata settle_top.dat vga

* vga at the bottom rail, every pixel starved, por released, supply steady
alterparam vgastart=0
reset
tran 1u 3m
let vga = v(vga)
wrdata settle_bottom.dat vga

* light steps from 1 nA, from the settled vga
alterparam steps=1
alterparam vgastart=$vgaend
reset
tran 1u 6.1m
let vga = v(vga)
wrdata settle_light.dat vga

* power-up again at 10 pA, the bottom of the array's mean light, from a 10 us and a 1 ms ramp
alterparam ramp=1
alterparam tramp=10u
alterparam steps=0
alterparam light=0.01
alterparam vgastart=0
alterparam porstart=0
reset
tran 1u 3m uic
let vga = v(vga)
wrdata settle_ramp_10p.dat vga

alterparam tramp=1m
reset
tran 1u 4m uic
let vga = v(vga)
wrdata settle_slowramp_10p.dat vga
.endc
.end
