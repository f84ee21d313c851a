Shrelo bias cell settling: power-up at 1 nA and 10 pA, vga from either rail, light steps 1 nA to 100 pA and back
.include benches/settle_array.spice

.control
* Every run takes steps of at most 0.25 us: with 1 us steps the 10 pA power-up read up to 0.12 ms
* off, and halving 0.25 us moves it by under 0.01 ms.
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vga) v(vdd)

* power-up: supply ramp from zero, light 1 nA, por presets vga
tran 0.25u 3m 0 0.25u uic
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
tran 0.25u 3m 0 0.25u
let vga = v(vga)
wrdata settle_top.dat vga

* vga at the bottom rail, every pixel starved, por released, supply steady
alterparam vgastart=0
reset
tran 0.25u 3m 0 0.25u
let vga = v(vga)
wrdata settle_bottom.dat vga

* light steps from 1 nA, from the settled vga
alterparam steps=1
alterparam vgastart=$vgaend
reset
tran 0.25u 6.1m 0 0.25u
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
tran 0.25u 3m 0 0.25u uic
let vga = v(vga)
wrdata settle_ramp_10p.dat vga

alterparam tramp=1m
reset
tran 0.25u 4m 0 0.25u uic
let vga = v(vga)
wrdata settle_slowramp_10p.dat vga
.endc
.end
