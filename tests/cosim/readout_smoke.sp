readout_io smoke test: d_cosim readout behind its kit buffers, bridges and kit inverters

* run_smoke.sh fills in the kit's root here, and the project's root in its copy
* of readout_io.spice next to this deck
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include readout_io.spice

.param vdd=1.8
.temp 27

* SUPPLY AND CONTROL
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 1.01u 0.5n 0.5n 9.5n 20n)
vrst rst_n 0 pwl(0 0 1.503u 0 1.5035u {vdd})
vready ev_ready 0 {vdd}

* REQUESTS
* Every input changes at a falling clock edge, or 7 ns before a rising one for
* rst_n, so the kit buffers' delay of under 0.1 ns cannot move a sample.
* After the start-up hold (about 9.5 us): two pixels at once (0 OFF, 2 ON),
* a pulse inside pixel 2's reset, pixel 1 with both signs, pixel 3 during pixel 1's reset,
* pixel 0 again after its reset
von0 on0 0 pwl(0 0 22u 0 22.0005u {vdd} 22.2u {vdd} 22.2005u 0)
von1 on1 0 pwl(0 0 16u 0 16.0005u {vdd} 16.2u {vdd} 16.2005u 0)
von2 on2 0 pwl(0 0 12u 0 12.0005u {vdd} 12.2u {vdd} 12.2005u 0
+ 13u 0 13.0005u {vdd} 13.1u {vdd} 13.1005u 0)
von3 on3 0 0
voff0 off0 0 pwl(0 0 12u 0 12.0005u {vdd} 12.2u {vdd} 12.2005u 0)
voff1 off1 0 pwl(0 0 16u 0 16.0005u {vdd} 16.2u {vdd} 16.2005u 0)
voff2 off2 0 0
voff3 off3 0 pwl(0 0 16.5u 0 16.5005u {vdd} 16.7u {vdd} 16.7005u 0)

* DUT
xio clk rst_n ev_ready on0 on1 on2 on3 off0 off1 off2 off3
+ ev_valid ev_sign ev_addr0 ev_addr1 pix_rst0 pix_rst1 pix_rst2 pix_rst3
+ rstb0 rstb1 rstb2 rstb3 vdd vdd vss readout_io

* pixel reset switch, its dummy driver and wire
crstb0 rstb0 0 30f
crstb1 rstb1 0 30f
crstb2 rstb2 0 30f
crstb3 rstb3 0 30f

.tran 1n 32u

.control
set num_threads=1
save v(ev_valid) v(ev_sign) v(ev_addr0) v(ev_addr1)
+ v(pix_rst0) v(pix_rst1) v(pix_rst2) v(pix_rst3)
+ v(rstb0) v(rstb1) v(rstb2) v(rstb3)
run

* UNIFORM 1 NS GRID
linearize v(ev_valid) v(ev_sign) v(ev_addr0) v(ev_addr1) v(pix_rst0) v(pix_rst1) v(pix_rst2) v(pix_rst3) v(rstb0) v(rstb1) v(rstb2) v(rstb3)

* PULSE WIDTH
* preset the results, because a failed meas leaves an old value in place
let rstb2_low = 0
let pix_rst2_high = 0
meas tran rstb2_low trig v(rstb2) val=0.9 fall=2 targ v(rstb2) val=0.9 rise=2
meas tran pix_rst2_high trig v(pix_rst2) val=0.9 rise=2 targ v(pix_rst2) val=0.9 fall=2

* CYCLE SAMPLES
* outputs settle about 1.3 ns after a rising edge of the source clock
* (1010 ns + 20 ns k), kit buffer included, so each cycle is read 12 ns after
* its edge
let half = 0.9
let cycles = floor((length(v(ev_valid)) - 1043) / 20)
let want_addr = vector(5)
let want_sign = vector(5)
let want_addr[0] = 0
let want_sign[0] = 0
let want_addr[1] = 2
let want_sign[1] = 1
let want_addr[2] = 1
let want_sign[2] = 1
let want_addr[3] = 3
let want_sign[3] = 0
let want_addr[4] = 0
let want_sign[4] = 1

let failures = 0

* RESET WITH THE CLOCK HELD
if v(ev_valid)[500] gt half
  echo "ev_valid high in reset before the clock runs"
  let failures = failures + 1
end
if v(pix_rst0)[500] lt half or v(pix_rst1)[500] lt half or v(pix_rst2)[500] lt half or v(pix_rst3)[500] lt half
  echo "pix_rst low in reset before the clock runs"
  let failures = failures + 1
end
if v(rstb0)[500] gt half or v(rstb1)[500] gt half or v(rstb2)[500] gt half or v(rstb3)[500] gt half
  echo "rstb high in reset before the clock runs"
  let failures = failures + 1
end

* START-UP HOLD AND OUTPUT DELAY
* rst_n is first sampled at 1510 ns, so the wrapper's hold of 400 cycles ends at
* the edge at 1530 ns + 400 x 20 ns. Each output edge must land within 6 ns of
* its clock edge, well ahead of the sample at 12 ns.
let hold_edge = 9.53025e-6
let output_delay = 0
let j = 0
while j lt 4
  let fall_time = 0
  let rise_time = 0
  meas tran fall_time when v(pix_rst$&j)=0.9 fall=1
  meas tran rise_time when v(rstb$&j)=0.9 rise=1
  let fall_delay = fall_time - hold_edge
  let rise_delay = rise_time - hold_edge
  if fall_delay lt 0 or fall_delay gt 6e-9 or rise_delay lt 0 or rise_delay gt 6e-9
    echo "pixel $&j: start-up hold not released at 9.530 us"
    let failures = failures + 1
  end
  if rise_delay gt output_delay
    let output_delay = rise_delay
  end
  let j = j + 1
end
let valid_rise = 0
meas tran valid_rise when v(ev_valid)=0.9 rise=1
let valid_delay = valid_rise - 1.01025e-6 - 20e-9 * floor((valid_rise - 1.01025e-6) / 20e-9)
if valid_delay gt 6e-9
  echo "ev_valid rose $&valid_delay s after its clock edge"
  let failures = failures + 1
end
if valid_delay gt output_delay
  let output_delay = valid_delay
end

let events = 0
let resets = 0
let pix = vector(4)
let last = vector(4)
let run_length = vector(4)
let started = vector(4)
let pix = pix * 0
let last = last * 0
let run_length = run_length * 0
let started = started * 0
let rstb = vector(4)
let k = 0
while k lt cycles
  let idx = 1022 + 20 * k
  let pix[0] = v(pix_rst0)[idx] gt half
  let pix[1] = v(pix_rst1)[idx] gt half
  let pix[2] = v(pix_rst2)[idx] gt half
  let pix[3] = v(pix_rst3)[idx] gt half
  let rstb[0] = v(rstb0)[idx] gt half
  let rstb[1] = v(rstb1)[idx] gt half
  let rstb[2] = v(rstb2)[idx] gt half
  let rstb[3] = v(rstb3)[idx] gt half

  * an event is taken at the next edge, since ev_ready is high
  if v(ev_valid)[idx] gt half
    let addr = (v(ev_addr0)[idx] gt half) + 2 * (v(ev_addr1)[idx] gt half)
    let sign = v(ev_sign)[idx] gt half
    if events lt 5
      if addr ne want_addr[events] or sign ne want_sign[events]
        echo "event $&events: pixel $&addr sign $&sign, wrong"
        let failures = failures + 1
      end
    end
    if pix[addr] eq 1 or v(pix_rst$&addr)[idx + 20] lt half
      echo "event $&events: pixel $&addr reset not raised by the event"
      let failures = failures + 1
    end
    let started[addr] = 1
    let events = events + 1
  end

  * reset lengths, from the first reset after power-on
  let j = 0
  while j lt 4
    if rstb[j] eq pix[j]
      echo "cycle $&k: rstb$&j does not invert pix_rst$&j"
      let failures = failures + 1
    end
    if pix[j] eq 1
      let run_length[j] = run_length[j] + 1
    end
    if pix[j] eq 0 and last[j] eq 1
      if started[j] eq 1
        let resets = resets + 1
        if run_length[j] ne 400
          let held = run_length[j]
          echo "pix_rst$&j held $&held cycles"
          let failures = failures + 1
        end
      end
      let run_length[j] = 0
    end
    let last[j] = pix[j]
    let j = j + 1
  end
  let k = k + 1
end

if events ne 5
  echo "$&events events, expected 5"
  let failures = failures + 1
end
if resets ne 5
  echo "$&resets pixel resets ended, expected 5"
  let failures = failures + 1
end
if abs(rstb2_low - 8e-6) gt 5e-9 or abs(pix_rst2_high - 8e-6) gt 5e-9
  echo "pixel 2 reset width wrong"
  let failures = failures + 1
end

let rstb2_low_us = rstb2_low * 1e6
let output_delay_ns = output_delay * 1e9
echo "events = $&events"
echo "resets = $&resets"
echo "rstb2_low_us = $&rstb2_low_us"
echo "output_delay_ns = $&output_delay_ns"
echo "failures = $&failures"
if failures eq 0
  echo "readout_smoke: PASS"
  quit 0
else
  echo "readout_smoke: FAIL"
  quit 1
end
.endc

.end
