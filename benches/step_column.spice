* STEP STIMULUS
* Paired 20 % steps with 50 ns edges on a base light of {base} nA: pixel 0 up and 1 down at 20 us,
* 2 up and 3 down at 50 us, the reverse at 80 us and 110 us, and all four at once at 140 us. The
* deck's tstop ends the run after the steps that it needs.
.csparam tstop={tstop}
.include benches/column_bench.spice

vl0 l0 0 pwl(0 {base} 20u {base} 20.05u {1.2*base} 80u {1.2*base} 80.05u {0.96*base}
+ 140u {0.96*base} 140.05u {1.152*base})
vl1 l1 0 pwl(0 {base} 20u {base} 20.05u {0.8*base} 80u {0.8*base} 80.05u {0.96*base}
+ 140u {0.96*base} 140.05u {0.768*base})
vl2 l2 0 pwl(0 {base} 50u {base} 50.05u {1.2*base} 110u {1.2*base} 110.05u {0.96*base}
+ 140u {0.96*base} 140.05u {1.152*base})
vl3 l3 0 pwl(0 {base} 50u {base} 50.05u {0.8*base} 110u {0.8*base} 110.05u {0.96*base}
+ 140u {0.96*base} 140.05u {0.768*base})
vlrest lrest 0 {base}

.control
set num_threads=1
save v(l0) v(l1) v(l2) v(l3) v(dark) v(ev_valid) v(ev_sign) v(ev_addr0) v(ev_addr1)
tran 2n $&tstop
let light0 = v(l0)*1e-9 + v(dark)
let light1 = v(l1)*1e-9 + v(dark)
let light2 = v(l2)*1e-9 + v(dark)
let light3 = v(l3)*1e-9 + v(dark)
let ev_valid = v(ev_valid)
let ev_sign = v(ev_sign)
let ev_addr0 = v(ev_addr0)
let ev_addr1 = v(ev_addr1)
set wr_singlescale
set wr_vecnames
wrdata step.dat light0 light1 light2 light3 ev_valid ev_sign ev_addr0 ev_addr1
.endc
