Shrelo loops: loop gain of the clamp, differencing and bias loops, broken with a probe
.include benches/array_rest.spice
.param light=1 prv=0 pri=0 dfv=0 dfi=0 bsv=0 bsi=0

vdd vdd 0 {vdd}

* PROBED PIXEL
* Each probe is a series source (voltage injection) with a current source into its load side,
* after Middlebrook's double injection; the deck sets one injection at a time. The pixel is the
* drawn variant with its two loops open: the clamp input (sense) apart from pd, and the
* differencing amplifier's drain (amp) apart from vdiff.
xp0 pd sense vdiff amp on off rsta vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 pixel_probe
vprobe_pr sense pd dc 0 ac {prv}
iprobe_pr 0 sense dc 0 ac {pri}
vprobe_df vdiff amp dc 0 ac {dfv}
iprobe_df 0 vdiff dc 0 ac {dfi}

* OTHER PIXELS AND BIAS CELL
xp1 pd1 on1 off1 rstb vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 pixel
xp2 pd2 on2 off2 rstb vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 pixel
xp3 pd3 on3 off3 rstb vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 pixel
xb avg vga vgadrive vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
vprobe_bs vga vgadrive dc 0 ac {bsv}
iprobe_bs 0 vga dc 0 ac {bsi}

* LIGHT AND RESET
* every pixel at one level; the probed pixel's reset switch is open, the others are held in reset
vl l 0 {light}
xpd0 pd l 0 photodiode
xpd1 pd1 l 0 photodiode
xpd2 pd2 l 0 photodiode
xpd3 pd3 l 0 photodiode
vlrest lrest l 0
vrsta rsta 0 {vdd}
xrd vdd 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2

.control
set num_threads=1

* clamp loop at three decades, differencing loop at 1 nA, bias loop at 100 pA and 1 nA
foreach case 1 2 3 4 5 6
  if $case <= 3
    set probe = pr
    set vparam = prv
    set iparam = pri
    set driver = pd
    set load = sense
    set figure = pr_pm_deg
  end
  if $case = 1
    set level = 0.01
  end
  if $case = 2
    set level = 1
  end
  if $case = 3
    set level = 10
  end
  if $case = 4
    set probe = df
    set vparam = dfv
    set iparam = dfi
    set driver = amp
    set load = vdiff
    set figure = diff_pm_deg
    set level = 1
  end
  if $case >= 5
    set probe = bs
    set vparam = bsv
    set iparam = bsi
    set driver = vgadrive
    set load = vga
    set figure = bias_pm_deg
  end
  if $case = 5
    set level = 0.1
  end
  if $case = 6
    set level = 1
  end

  * voltage injection
  alterparam light = $level
  alterparam prv = 0
  alterparam dfv = 0
  alterparam bsv = 0
  alterparam pri = 0
  alterparam dfi = 0
  alterparam bsi = 0
  alterparam $vparam = 1
  reset
  ac dec 20 0.01 1g
  let tv = -v($driver)/v($load)
  set vplot = $curplot

  * current injection
  alterparam $vparam = 0
  alterparam $iparam = 1
  reset
  ac dec 20 0.01 1g
  let iy = i(vprobe_$probe)
  let ti = iy/(1 - iy)
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180*cph(t)/pi

  * negative feedback: phase within 120 degrees of 0 at the lowest frequency (the differencing
  * loop has its own pole below 0.01 Hz, from the leakage on the floating node), then a 0 dB crossing
  let dcph = tph[0]
  if abs(dcph) > 120
    echo "loop $probe at $level nA: phase $&dcph deg at the lowest frequency, not negative feedback"
    quit 1
  end
  meas ac crossing when tdb=0 fall=1
  meas ac phase find tph at=crossing
  let pm = 180 + phase
  echo "loop $probe light_na $level crossing_hz $&crossing"
  echo "$figure = $&pm"
end
.endc
.end
