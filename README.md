# Shrelo

Shrelo is a temporal-contrast event-vision pixel column for a SKY130 sensor chip. Each pixel emits a
signed event when its photocurrent moves by about 5 % contrast, within microseconds and without trim.
A source-driven PMOS mirror scales the photocurrent into three stacked diode-connected
nfet_01v8_lvt, a transimpedance preamplifier that raises the log gain about fourfold, so the
switched-capacitor differencing stage reaches a 5 % threshold with C1/C2 = 12. Mp1, Mp2, Mp3 and
every copy of them in the bias cell are built from one PMOS unit of W/L 8/1, which stays in weak
inversion up to 10 nA, so the pixel's gain moves little over the light range. A global bias cell
serves an array of 64 pixels and holds their mean stack current at I_b1 = 10 nA over three decades
of light. A SystemVerilog readout arbitrates the requests, reports address and sign, resets the
pixel, and holds every pixel in reset for 3 ms after rst_n while the bias settles; in simulation it
runs inside ngspice through d_cosim and Verilator.

```
             pd                 vph                     vbuf                     vdiff
 photodiode ----> photoreceptor ----> preamp -------------> diffamp ---------------> comparators --on/off--> readout
  (bench)         Mp1, clamp with    Mp2 mirror,            C1 = 12 x 20 fF MIM,      ON: 1 unit,          synchronisers,
                  booster, Mp3 copy  3 x lvt stack,         C2 = 20 fF, PMOS amp,     OFF: 3 units,        fixed priority,
                    |                10-unit follower       reset switch + dummies    inverters            pix_rst 400 cycles,
                    | avg                ^ vga                     ^ rst <-------------------------------  start-up hold
                    v                    |                                                                 150000 cycles
                  biascell (one for the 64-pixel array): replica photoreceptor of npix/4 pixels fed
                  by the whole avg line, replica Mp2 on a 12 pF averaging capacitor, V_G reference at
                  4 I_b1 on 10 pF, bias masters, power-on preset with its supply-ramp hold and re-arm,
                  avg precharge, current-mode pull-down assist, vbpr start-up sink
```

The column has four pixels and the readout; its avg, vga, vg and bias lines are ports that the
array joins, and the bias cell is sized for an array of npix = 64 pixels (a parameter). The pixel is
drawn, and every bench simulates its extraction: Magic's extraction through signoff with its
parallel fingers and units merged into one instance each by `tools/merge_parallel.py` (`make
merged`: 39 instances instead of 84, with every junction area, net and capacitor kept, and matched
against the schematic by signoff's LVS). A bench holds one column of four extracted pixels, the bias cell
(schematic), and the other 60 pixels as one flat copy of the schematic pixel with every device
multiplied by 60, held in reset, with its own bench photodiode at the mean light
(`benches/rest_pixel.spice`, written from `cells/` by `tools/rest_pixel.py`) and, on each bias line,
60 times that line's capacitance in the extracted pixel. The settle and power-up benches take a
copy of the pixel's extraction in its place, with every device and capacitor multiplied by 60 and
every coupling kept between its nets (`benches/array_drawn.spice`, with the copy that `make build` writes to `build/rest/rest_drawn.spice`),
because after a supply ramp the nets beside the avg line move while it settles. Cells are hand-written SPICE subcircuits
in `cells/`, one block a file; `pixel.spice` (the schematic that the layout is checked against),
`column_pixels.spice` and `column.spice` are the tops that the benches include.

## Results

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, bias currents,
start-up sequence, electrical table over the corners, yield record, curves and known limits.

The figures below come from one whole run of `.ci/run` on a clean clone of commit 7a1b5bf on
2026-12-22, with shared/ beside it and an empty HOME (the sign-off run of `signoff/shrelo.toml`
inside it). Every bench ran on the extracted pixel: four extracted pixels in the column, the
extracted probe variant in the loop and model benches, and the bias cell, the rest of the array
and the readout's kit cells from their SPICE netlists, since only the pixel is drawn. signoff
therefore words every row "met on the schematic"; each run folder's `cells.spice` begins with
"pixel, extracted by the project" (Magic's extraction with its parallel units merged). The last
column is the same row's worst figure in the previous whole run, on b7fdb7b, before V_G's and
vga's capacitors went to vdd with a sink on V_G during the preset, and with the settle bench's 1 us steps. Each figure is the worst of its bench at that corner,
and for the thresholds the value with the least margin to 3 % or 8 %. The model rows come from
the timed model with parameters from block runs of the extracted pixel. The corners are tt
(1.8 V, 27 C), slow (ss, 1.62 V, 0 C), slow_hot (ss, 1.62 V, 70 C) and fast (ff, 1.98 V, 70 C).
The rows from light_window down are the project's own.

| row | figure | limit | tt | slow | slow_hot | fast | status (extracted) | b7fdb7b, worst |
|---|---|---|---|---|---|---|---|---|
| function_typ, function | step.bad_events (events) | at most 0 | 0 | 0 | 0 | 0 | met | 0 |
| threshold_on | threshold.on_pct (%) | 3 to 8 | 5.45 | 5.99 | 4.97 | 4.89 | met | 4.89 |
| threshold_off | threshold.off_pct (%) | 3 to 8 | 5.43 | 5.71 | 4.97 | 5.11 | met | 4.97 |
| sigma_on (stretch 1.0) | mismatch.on_pct, sigma of 30 seeds (%) | at most 1.5 | 0.74 |  |  |  | met, stretch met | 0.63 |
| sigma_off (stretch 1.0) | mismatch.off_pct, sigma of 30 seeds (%) | at most 1.5 | 0.41 |  |  |  | met, stretch met | 0.37 |
| light | light.dev_pct (%) | at most 30 | 11.8 | 15.7 | 10.0 | 10.5 | met | 15.7 |
| latency | step.latency_us (us) | at most 8 | 6.22 | 6.12 | 7.00 | 6.50 | met | 7.00 |
| latency_stretch | step10n.latency_us (us) | at most 3 | 4.72 | 4.62 | 5.16 | 4.88 | stretch missed | 5.16 |
| settle | settle.ms (ms) | at most 2 | 1.62 | 1.31 | 1.49 | 1.74 | met | 1.78, 1 us steps |
| settle_ringing | settle.ringing (crossings) | at most 1 | 1 | 1 | 1 | 1 | met | 1 |
| settle_warm | settle_warm.ms (ms), at 1.98 V and 20, 35, 50 C | at most 2 | 1.89 | 1.91 | 1.91 | 1.84 | met | not run |
| headroom | headroom.vsd_mv (mV) | at least 100 | 577 | 165 | 540 | 1083 | met | 165 |
| supply | idle.pixel_na (nA) | at most 140 | 120.7 |  |  |  | met | 120.7 |
| pm_photoreceptor | loops.pr_pm_deg (deg) | at least 45 | 62.9 | 58.8 | 65.1 | 66.5 | met | 58.8 |
| pm_diffamp | loops.diff_pm_deg (deg) | at least 45 | 122.6 | 123.2 | 128.3 | 122.8 | met | 122.6 |
| pm_bias | loops.bias_pm_deg (deg) | at least 60 | 87.8 | 88.4 | 87.5 | 87.2 | met | 87.2 |
| model_agreement | model.err_pct (%) | at most 15 | 6.61 | 6.46 | 5.11 | 7.87 | met | 7.87 |
| model_threshold | model.threshold_pct (%) | 3 to 8 | 6.37 | 6.87 | 4.56 | 4.54 | met | 6.87 |
| logic_bench, logic_reset | logic.failures, logic.unknowns (RTL, no corner) | at most 0 | 0, 0 |  |  |  | met | 0, 0 |
| pnr_setup, pnr_hold, pnr_violations | pnr.setup_ns, pnr.hold_ns (worst of slow and fast), pnr.violations | at least 0, at least 0, at most 0 | 4.28, 0.100, 0 |  |  |  | met | 4.28, 0.100, 0 |
| light_window | light.window_pct (%) | 3 to 8 | 4.58 | 4.64 | 4.55 | 4.67 | met | 4.55 |
| crosstalk | crosstalk.events (events) | at most 0 | 0 | 0 | 0 | 0 | met | 0 |
| scene_threshold | scene.dev_pct (%) | at most 30 | 12.4 | 14.2 | 10.3 | 13.7 | met | 14.2 |
| scene_missed | scene.missed (thresholds) | at most 0 | 0 | 0 | 0 | 0 | met | 0 |
| powerup | powerup.events (events) | at most 0 | 0 | 0 | 0 | 0 | met | 0 |
| noise_margin | noise.sigma_pct (%), estimate from .noise | at most 1.0 | 1.12 | 1.22 | 1.10 | 1.14 | missed at 10 pA, listed | 1.22 |

That whole `.ci/run` took 1747 s (29.1 minutes) on 8 cores, exited 0 and ended SIGNOFF OPEN:
the noise row, which is on the pending list, was the only row that failed. The bias cell is the
only netlist that changed since the previous whole run: V_G's and vga's capacitors go to vdd, and
a sink of 8 I_b1 brings V_G to its working point while por is low, so that after a supply ramp
the pixels' V_ph arrive from above within the preset. The settle benches now take steps of at
most 0.25 us. settle_warm is the project's own row for the 10 pA power-ups at 1.98 V between the
ends of the temperature range, where this settling peaks; its worst figure, 1.91 ms, is after
the 1 ms ramp at ss and 50 C. Every figure outside the settle rows equals the previous run's,
except the mismatch run's sigmas (0.74 and 0.41 % against 0.63 and 0.37 %). The mismatch bench
includes the bias cell, and whether its two new devices changed the fixed-seed draw was not checked. The
three planted faults of the column were caught (faults: 3 of 3). The drawn pixel's own
configuration, `signoff/pixel.toml`, passed in the same run: zero DRC errors in Magic and KLayout,
an LVS match and the planted layout fault caught by LVS.

At 70 C the light and light_window rows hold only at the light bench's own ramp rate: a run at
half that rate gave 35.7 % at slow_hot and no ON event at 10 pA at fast, from the leak across C2
that is not mended (failure note "At 70 C the light rows hold only at the light bench's ramp
rate", listed in `signoff/pending`).

The step bench shows one event per 20 % step, of the right sign and address, through the
transimpedance stack, the bias cell and the Verilator readout, with the other 60 pixels of the
array on the bias lines. The threshold bench's ramp of 0.04 % per us adds about 0.25 % of contrast
during the latency. Everything that is not met or not built is listed, with its reason, in
`signoff/pending`.

## Scenes, array size and start-up

These figures come from records outside CI. A pixel "works" when its ON and OFF thresholds on
25 % ramps are within 30 % of a mean pixel's and none is missed, at 100 pA, 1 nA and 10 nA of mean
light.

| figure | value | run |
|---|---|---|
| dimmest pixel that works | a fiftieth of the mean at tt and slow (at most 20.4 % off), a twentieth at slow_hot (a thirtieth reads 40.3 % off at a 10 nA mean), and a tenth at fast (a twentieth reads 85 to 145 % off) | `make scene-range`, extracted pixel, commit 642fd54 |
| brightest pixel that works | three times the mean at every corner; six times at 100 pA and 1 nA means (at most 15.4 % off); at a 10 nA mean four times reads 113 to 176 % off and five or six times miss events, because the clamp's booster tops out near 67 nA | `make scene-range`, extracted pixel, commit 642fd54 |
| smallest array per bias cell | 20 pixels: the crosstalk bench passes with 20, 24 and 32 pixels at every corner; 16 pixels give 12, 3, 9 and 9 events and 12 pixels 6, 6, 9 and 9 (tt, slow, slow_hot, fast) | `make array-size`, extracted pixel, circuit of commit b3e1786 (the same counts as on 832129e) |
| start-up hold | 150000 cycles of 50 MHz (3 ms) after rst_n, against the settle row's worst power-up settling (results above) | settle bench |

The scene rows of the results above, at a tenth and three times the mean, and the scene-range
rows are the drawn pixel's. A global change of light is adapted away after it has been reported,
so every pixel then fires events of the opposite sign over the adaptation time (a time constant of
0.12 ms at tt and 1 nA). That is the architecture's own behaviour. In the model (`make
model-curves`), a global step of +20 % at 1 nA gives every pixel one ON and then two OFF events,
and a step of -20 % one OFF and three ON events, at tt, fast and slow_hot (`doc/model.md`).

## Layout

The pixel is drawn by one Magic script, `layout/pixel.tcl`, which paints every device from a few
primitives (a fingered MOS, taps, vias, a MIM unit) and writes `build/layout/pixel.mag` and its
GDS; `make layout` runs it and `make pixel` draws, checks and reruns every bench on the extraction.
The pixel is 43.70 um wide and 58.75 um high, in three bands over the photodiode's corner:

- Photoreceptor, bottom. The photodiode's 10 um x 10 um square (x and y from 0.7 to 10.7 um) is
  kept free of every layer, and pd is a port on a metal2 pad at its edge. Mp3 and Mp1 are a row of
  five fingers of W 8 above the square, and Mp2's four gates of W 8 lie across y beside them, above
  the clamp, in the same n-well on vph, with their shared diffusions keeping pd's junction small.
  The clamp input and its booster copy sit next to the square, so pd's wire is about 5 um long.
  vlog climbs to the stack on a metal2 track.
- Preamplifier, middle. The three stack transistors share one diffusion as twelve fingers of W 12,
  in the order n1 n2 n3 n3 n2 n1 twice, with p-taps on both sides. The follower's ten fingers sit in
  an isolated p-well on vbuf inside a deep n-well, ringed by an n-well on vdd.
- Differencing amplifier and comparators, top. C1 and C2 are a 5 x 3 array of unit MIM capacitors
  at one pitch: C2 in the centre on its own metal3 island, C1's twelve units around it, and two
  dummies at the ends of the middle row. The amplifier's and the comparators' PMOS units are one
  row of seven (dummy, OFF, ON, OFF, amplifier, OFF, dummy), with the amplifier under C2. The reset
  switch and its two dummies have their own n-well on vdiff; only the switch's and one dummy's
  minimum diffusion touch the floating node, and the rst, rstb, on and off wires stay at least
  2 um from its wiring.

Every port leaves its band on a metal2 stub and climbs to a vertical metal3 track in a channel on
the right. The bias lines and supplies run the whole height, so they abut from pixel to pixel. The
pixel's own rst, on and off run from their stubs to the top edge only, at the far right, away
from avg. avg takes the first track, with an empty slot before vss, and reaches it from Mp3 on
metal3, so that no net that moves after power-up runs beside it. Four abutted pixels do not yet make a column: the private lines of
the pixels below must be carried past each pixel at the column level (twelve tracks for four
pixels), which is not drawn. vdiff runs above the PMOS row, clear of the comparator output tracks. A probe
variant (`pixel_probe`) is the same drawing with the two loops opened, for the loop-gain bench; its
amp node joins the two drains on a metal3 lane over the comparator output tracks, which the pixel
does not have. Two MIM dummies do not give every unit the same neighbours; a full ring would need
a 7 x 5 array. The extraction finds 329.4 fF of wiring capacitance in the pixel (`make pixel`).

![drawn pixel](doc/pixel_layout.png)

The plot is made from the GDS by `make plot` (`tools/plot_layout.py`, KLayout's Python module).

## Readout logic

Besides the directed testbench, the readout has two Icarus benches, which `make logic` and the
logic bench of `signoff/shrelo.toml` run (`tb/logic_bench.py`). The scene bench places the readout
among timed pixel models, four and then 64, and drives them from fixed seeds with random scenes:
steps of both signs from 8 % to 150 %, several pixels stepped at once, bursts at one pixel,
reversals that raise both requests of a pixel, and global steps that move the array mean, so that
the bias cell's adaptation follows. The consumer holds ev_ready low at random. The models' time
constants, comparator delays and refractory times are stimulus, spread over ranges that hold the
model bench's values at tt. The four-pixel run uses the readout's least reset of 150 cycles and
the 64-pixel run the column's 400. A request must fall within its reset plus one synchroniser
stage to be masked, so the comparator delays stop just short of that (2.97 us and 7.97 us). Every
event is checked against the crossings that the models report and against a cycle reference of
the synchronisers, the mask and the fixed priority. Every pixel reset must last its set length,
and the start-up hold its full length with nothing presented; this bench shortens the hold to
2000 cycles, and the reset test and the directed testbench run the product's 150000. The reset
test drives every input unknown, asserts rst_n, keeps the requests unknown through the start-up
hold, then gives traffic, and counts the unknown output bits from rst_n on. It runs on the readout with its own parameters, on a 64-pixel readout
and on the d_cosim wrapper. Note that Icarus reads an unknown condition as false, so an unknown
request that escaped the mask would not show in this test.

| figure | N = 4 | N = 64 | reset test | total |
|---|---|---|---|---|
| logic.failures | 0 | 0 | 0 | 0 |
| logic.unknowns |  |  | 0 | 0 |
| logic.checks | 117011 | 47011 | 163442 | 327464 |
| events | 235 | 418 |  |  |
| grants among simultaneous requests | 26 | 262 |  |  |
| cycles with an event held | 34748 | 12758 |  |  |
| global steps | 10 | 3 |  |  |

The figures come from the logic bench of the whole `.ci/run` on commit 4c6216b, which took 2
minutes on one core; the whole runs on b3e1786 and b7fdb7b gave the same 327,464 checks with
no failure and no unknown. The planted fault arbiter_highest
(`tests/faults/arbiter_highest.patch`), an arbiter that grants the highest pending address, raised
logic.failures to 548 in the same run's fault check.

## Using it

The sign-off tool `signoff` (installed on the machine, see `signoff help`) is a tool this project
needs: it runs every bench of `signoff/shrelo.toml` at every corner and holds each figure to the
specification's limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which `make check` prints.

| command | what it does |
|---|---|
| `make step` | the step bench at tt: paired 20 % steps at 1 nA through the readout, each event's sign, address and latency |
| `make check` | builds the readout library, the rest-of-array netlist and the layout, runs the tests, then `signoff run` on each configuration in `signoff/`, and prints the pixel's figures and `signoff/pending` |
| `make threshold` | the threshold bench at tt, the contrast at each ON and OFF event |
| `make pixel` | draws the pixel, runs `signoff/pixel.toml` (DRC, LVS, extraction, the pixel's supply current), prints its area, pitch and wiring capacitance, and reruns every bench of `signoff/shrelo.toml` on the extraction |
| `make layout` | draws the pixel and its probe variant into `build/layout/` |
| `make merged` | extracts both through signoff and merges their parallel units into `build/merged/`, the netlists that the benches simulate |
| `make plot` | redraws `doc/pixel_layout.png` from the GDS |
| `make bench BENCH=scene CORNER=slow_hot` | any bench at any corner |
| `make test` | the extractor tests (pytest), the readout testbenches (Icarus) and the d_cosim smoke test |
| `make logic` | the readout's scene bench among pixel models and its reset test, the logic bench of `signoff/shrelo.toml` (about 2 minutes) |
| `make crossed` | the short benches of every block at the crossed corners of `signoff/crossed/crossed.toml`, outside CI |
| `make array-size` | the crosstalk bench with 12 to 32 pixels per bias cell, outside CI |
| `make scene-range` | the scene bench with dimmer and brighter pixels than its rows use, outside CI |
| `make model` | the model bench at tt: block runs on the extracted pixel, the model's parameters, its check against one transistor threshold at 1 nA, and the model's threshold and latency at each light level from 10 pA to 10 nA |
| `make threshold-fast` | the threshold bench as it was before the slow ramp (16 % each way at 0.1 % per us with a reversal), every event listed, outside CI |
| `make ramp` | the ON and OFF thresholds at 1 nA at 0.05, 0.01 and 0.002 % per us of log intensity at fast and slow_hot, at the comparator outputs, outside CI; it exits non-zero on the drawn pixel, because no ON event comes at 0.002 % per us at 70 C |
| `make dark` | a pixel with its dark current alone beside pixels at 1 nA at fast and slow_hot: its pd and Mp1's source-gate voltage, outside CI |
| `make pnr` | the readout at N = 64 through the stock OpenROAD flow into `build/pnr` (emptied first), then the worst setup and hold slack of the slow and fast corners, the routing violations and the die area, all from the routed layout |
| `make model-curves` | the model bench at tt, fast and slow_hot, then the model's first ON and OFF thresholds at 1 nA on ramps of 0.002 to 0.1 % per us and every readout event after the whole array steps by +20 % and -20 % and back, into `build/model-curves/`, outside CI |
| `make yield` | the mismatch bench at slow and fast with 30 seeds each, then the lowest and highest ON and OFF threshold and the number of seeds outside 3 to 8 % at each corner, outside CI |
| `make plots` | the datasheet's plots in `doc/plots/` (`tools/plots.py`, with matplotlib in a venv under `build/`), after `make model-curves`; a whole sign-off run in `build/signoff/shrelo`, `make threshold-fast` and `make scene-range` must be there first, and `make ramp` is drawn when its folder exists |

`make check` is the test command; `.ci/run` installs what it uses, runs it and prints its wall time.
The clocked benches (step, step10n, threshold, idle) drive the 50 MHz clock through kit buffers and
take 15 to 60 minutes a corner with eight simulations on the machine, so they set CI's length.

`make pnr` takes the readout through synthesis, placement, clock tree, routing and GDS with the
configuration and SDC in `flow/`, on sky130_fd_sc_hd at 50 MHz, repairing timing at the slow and
fast corners. It then times the routed layout at slow (ss, 100 C, 1.60 V, maximum interconnect) and
fast (ff, -40 C, 1.95 V, minimum interconnect), each in an OpenROAD session of its own with
parasitics extracted by OpenRCX and the SDC's 5 % derate. The pnr bench of `signoff/shrelo.toml`
runs the same script. The readout takes the column's parameters: 64 pixels, a 400-cycle pixel
reset and the 3 ms start-up hold. The figures below come from the routed layout of `make pnr` on
commit 0aed9ac, which took 17.6 minutes on two cores with other simulations on the machine
(failure note "The readout's flow takes 21 minutes"); the pnr bench of the whole `.ci/run` on
4c6216b gave the same figures in 18 minutes, that of b3e1786 the same in 6 minutes, and that of
b7fdb7b the same in 9 minutes.

| figure | value |
|---|---|
| setup slack, worst of slow and fast | 4.28 ns at slow, on the 5 ns bound from a request pin to its first synchroniser flop |
| hold slack, worst of slow and fast | 0.100 ns at fast |
| detailed routing DRC violations and unrouted nets | 0 |
| die area | 121,309 um2 (348 um square), 47.8 % of the core in cells |
| cells | 6,708 instances, 56,649 um2, with 1,053 registers, 576 of them in the 64 pixels' 9-bit reset counts |

## Files

| path | contents |
|---|---|
| `cells/` | one subcircuit a file: photoreceptor, preamp, diffamp, comparators, biascell, and the tops pixel, pixel_probe, column_pixels, column, readout_io |
| `layout/` | the Magic script that draws the pixel and its probe variant |
| `rtl/` | `readout.sv` and its d_cosim wrapper `readout_cosim.v`, with the make rules that build the Verilator library |
| `flow/` | the readout's OpenROAD flow configuration and SDC, the run script of `make pnr` and its per-corner timing session |
| `benches/` | ngspice decks, one a question, the bench photodiode and bias currents, the rest of the array (`array_common.spice`, with `array_rest.spice` and the generated `rest_pixel.spice` or `array_drawn.spice` on the extraction's copy) |
| `tools/` | the event, threshold, latency, light, ramp-rate, settling, quiet-pixel and scene extractors, the rest-of-array generator, the parallel-unit merge of the extraction and the layout plot |
| `model/` | the timed SystemVerilog pixel model, its Icarus testbench, and the model bench's driver and measurements (its decks are `benches/model_*.sp`) |
| `tb/` | the readout's Icarus testbenches (directed, among pixel models, from unknown inputs) and the logic bench's runner |
| `tests/` | extractor and generator tests, `cases/` (generated traces and their generator), `cosim/` (d_cosim smoke test), `faults/` (planted faults) |
| `signoff/` | the column's configuration (`shrelo.toml`), the drawn pixel's (`pixel.toml`), the copy of the locked limits, the pending list, and, outside CI, `crossed/` (crossed corners), `ramp/` (ramp rate) and `records/` (the fast-ramp threshold and the dark pixel) |
| `doc/` | the datasheet (`datasheet.rst`) and its plots (`plots/`), the design review table, design failure notes, the model's notes and the layout plot |

## References

- T. Serrano-Gotarredona, B. Linares-Barranco, "A 128x128 1.5% Contrast Sensitivity 0.9% FPN 3 us
  Latency 4mW Asynchronous Frame-Free Dynamic Vision Sensor Using Transimpedance Preamplifiers",
  sections II to IV (the source-driven mirror, the transimpedance stack, eqs. 10 to 20, and the
  adaptive bias cell).
- T. Serrano-Gotarredona et al., "Improved Contrast Sensitivity DVS and its Application to
  Event-Driven Stereo Vision".
