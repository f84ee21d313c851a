Shrelo threshold: slow complementary ramps of log intensity through the readout
.include benches/column_bench.spice

* TIMING
* The readout holds every pixel in reset until about 9 us after clock_start, so each pixel is
* released about 50 us into its ramp, long after its front end tracks it, as in the model bench's
* transistor run. By stop the ramps have run 9.3 % past that release and 11.3 % from their start.
.param rate=400                  ; log intensity per second, 0.04 % per us
.param ramp_start=2u
.param clock_start=43u
.param stop=285u                 ; at most 242 us clocked
.csparam tstop={stop}
.csparam done_level={0.9*vdd}

* LIGHT
* Pixels 0 and 2 ramp up and 1 and 3 down, each one way only, as exponentials of time, so that
* every pixel sees the same contrast per microsecond all along its ramp. The array mean rises by
* about 0.1 % by the end, because the pairs carry exp(x) and exp(-x) times 1 nA.
bl0 l0 0 v=exp(rate*max(time - ramp_start, 0))
bl1 l1 0 v=exp(-rate*max(time - ramp_start, 0))
bl2 l2 0 v=exp(rate*max(time - ramp_start, 0))
bl3 l3 0 v=exp(-rate*max(time - ramp_start, 0))
vlrest lrest 0 1

* RUN END
* Bench logic, outside the column, that ends the run 2 us after every pixel has fired once after
* its release: the rest of the ramp cannot change a first event. Each pixel's release latch is held
* clear until clock_start, while the readout holds the pixel in reset. A pixel that never fires
* leaves done low, and the run goes on to stop. ngspice logs the stop as "tran simulation
* interrupted", after a "Too many iterations without convergence" line that every run of this deck
* here has printed with it; the data up to the stop are written.
aend_in [%vd(pix_rst0 0) %vd(pix_rst1 0) %vd(pix_rst2 0) %vd(pix_rst3 0) %vd(armsrc 0)]
+ [end_rst0 end_rst1 end_rst2 end_rst3 end_arm] end_adc
.model end_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
varm armsrc 0 pwl(0 0 {clock_start} 0 {clock_start+1n} {vdd})
aend_one end_one end_high
.model end_high d_pullup
aend_clear end_arm end_clear end_not
aend_rel0 end_rst0 end_relclk0 end_not
aend_rel1 end_rst1 end_relclk1 end_not
aend_rel2 end_rst2 end_relclk2 end_not
aend_rel3 end_rst3 end_relclk3 end_not
.model end_not d_inverter
aend_released0 end_one end_relclk0 end_low end_clear end_released0 end_nreleased0 end_latch
aend_released1 end_one end_relclk1 end_low end_clear end_released1 end_nreleased1 end_latch
aend_released2 end_one end_relclk2 end_low end_clear end_released2 end_nreleased2 end_latch
aend_released3 end_one end_relclk3 end_low end_clear end_released3 end_nreleased3 end_latch
.model end_latch d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
aend_fired0 end_released0 end_rst0 end_low end_low end_fired0 end_nfired0 end_hold
aend_fired1 end_released1 end_rst1 end_low end_low end_fired1 end_nfired1 end_hold
aend_fired2 end_released2 end_rst2 end_low end_low end_fired2 end_nfired2 end_hold
aend_fired3 end_released3 end_rst3 end_low end_low end_fired3 end_nfired3 end_hold
.model end_hold d_dff(clk_delay=2u ic=0)
aend_zero end_low end_low_model
.model end_low_model d_pulldown
aend_all [end_fired0 end_fired1 end_fired2 end_fired3] end_all end_and
.model end_and d_and
aend_out [end_all] [done] end_dac
.model end_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)

.control
set num_threads=1
save v(l0) v(l1) v(l2) v(l3) v(dark) v(ev_valid) v(ev_sign) v(ev_addr0) v(ev_addr1)
+ v(pix_rst0) v(pix_rst1) v(pix_rst2) v(pix_rst3) v(done)
stop when v(done) > $&done_level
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
let done = v(done)
set wr_singlescale
set wr_vecnames
wrdata threshold.dat light0 light1 light2 light3 rst0 rst1 rst2 rst3 ev_valid ev_sign ev_addr0 ev_addr1 done
.endc
.end
