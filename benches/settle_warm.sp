Shrelo bias cell settling: the 10 pA power-ups after a 10 us and a 1 ms supply ramp
* The settle bench's two runs at 10 pA, the bottom of the array's mean light. Its row runs them at
* the top of the supply and between the ends of the temperature range, where this settling peaks.
.include benches/settle_array.spice

.control
* steps of at most 0.25 us, as in the settle bench
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vga) v(vdd)

alterparam tramp=10u
alterparam light=0.01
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
