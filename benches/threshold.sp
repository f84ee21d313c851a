Shrelo threshold: slow complementary ramps of log intensity through the readout
.include benches/column_bench.spice

* TIMING
* The readout holds every pixel in reset until about 9 us after clock_start, so each pixel is
* released about 197 us into its ramp, long after its front end tracks it. The clocked part then
* holds at least 9 % of ramp after that release, and the ramps span 16 % each way from their start.
.param rate=400                  ; log intensity per second, 0.04 % per us
.param ramp_start=2u
.param clock_start=190u
.param stop=450u                 ; 260 us clocked
.csparam tstop={stop}

* LIGHT
* Pixels 0 and 2 ramp up and 1 and 3 down, each one way only, as exponentials of time, so that
* every pixel sees the same contrast per microsecond all along its ramp. The array mean rises by
* about 0.1 % by the end, because the pairs carry exp(x) and exp(-x) times 1 nA.
bl0 l0 0 v=exp(rate*max(time - ramp_start, 0))
bl1 l1 0 v=exp(-rate*max(time - ramp_start, 0))
bl2 l2 0 v=exp(rate*max(time - ramp_start, 0))
bl3 l3 0 v=exp(-rate*max(time - ramp_start, 0))
vlrest lrest 0 1

.control
set num_threads=1
save v(l0) v(l1) v(l2) v(l3) v(dark) v(ev_valid) v(ev_sign) v(ev_addr0) v(ev_addr1)
+ v(pix_rst0) v(pix_rst1) v(pix_rst2) v(pix_rst3)
tran 2n $&tstop
let light0 = v(l0)*1e-9 + v(dark)
let light1 = v(l1)*1e-9 + v(dark)
let light2 = v(l2)*1e-9 + v(dark)
let light3 = v(l3)*1e-9 + v(dark)
let rst0 = v(pix_rst0)
let rst1 = v(pix_rst1)
let rst2 = v(pix_rst2)
let rst3 = v(pix_rst3)
let ev_valid = v(ev_valid)
let ev_sign = v(ev_sign)
let ev_addr0 = v(ev_addr0)
let ev_addr1 = v(ev_addr1)
set wr_singlescale
set wr_vecnames
wrdata threshold.dat light0 light1 light2 light3 rst0 rst1 rst2 rst3 ev_valid ev_sign ev_addr0 ev_addr1
.endc
.end
