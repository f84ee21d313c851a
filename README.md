# Shrelo

Shrelo is a temporal-contrast event-vision pixel column for a SKY130 sensor chip. Each pixel emits a
signed event when its photocurrent moves by about 5 % contrast, within microseconds and without trim.
A source-driven PMOS mirror scales the photocurrent into three stacked diode-connected
nfet_01v8_lvt, a transimpedance preamplifier that raises the log gain about fourfold, so the
switched-capacitor differencing stage reaches a 5 % threshold with C1/C2 = 12. A global bias cell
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
                  biascell (one for the 64-pixel array): replica photoreceptor, replica Mp2 on a 1.6 pF
                  averaging capacitor, V_G reference, bias masters, power-on preset and its re-arm,
                  current-mode pull-down assist, vbpr start-up sink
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
60 times that line's capacitance in the extracted pixel. Cells are hand-written SPICE subcircuits
in `cells/`, one block a file; `pixel.spice` (the schematic that the layout is checked against),
`column_pixels.spice` and `column.spice` are the tops that the benches include.

## Results

The figures below come from one whole run of `.ci/run` on a clean clone of commit 1496e41 on
2026-12-20, with shared/ beside it and an empty HOME (the sign-off run of `signoff/shrelo.toml`
inside it). Every bench ran on the extracted pixel: four extracted pixels in the column, the
extracted probe variant in the loop bench, and the bias cell, the rest of the array and the
readout's kit cells from their SPICE netlists, since only the pixel is drawn. signoff therefore
words every row "met on the schematic"; each run folder's `cells.spice` begins with "pixel,
extracted by the project" (Magic's extraction with its parallel units merged). The last column
is the same row's worst figure in the previous whole run, on the schematic pixel, with the amplifier and comparator load currents at half their present
values. Each figure is the worst of its bench at that corner, and for the thresholds the value
with the least margin to 3 % or 8 %. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C),
slow_hot (ss, 1.62 V, 70 C) and fast (ff, 1.98 V, 70 C). The rows from crosstalk down are the
project's own.

| row | figure | limit | tt | slow | slow_hot | fast | status (extracted) | schematic, worst |
|---|---|---|---|---|---|---|---|---|
| function_typ, function | step.bad_events (events) | at most 0 | 0 | 0 | 0 | 0 | met | 0 |
| threshold_on | threshold.on_pct (%) | 3 to 8 | 7.41 | 7.76 | 6.82 | 6.57 | met | 7.41 |
| threshold_off | threshold.off_pct (%) | 3 to 8 | 6.51 | 6.57 | 6.14 | 6.22 | met | 5.98 |
| sigma_on (stretch 1.0) | mismatch.on_pct, sigma of 30 seeds (%) | at most 1.5 | 0.77 |  |  |  | met, stretch met | 0.67 |
| sigma_off (stretch 1.0) | mismatch.off_pct, sigma of 30 seeds (%) | at most 1.5 | 0.45 |  |  |  | met, stretch met | 0.51 |
| light | light.dev_pct (%) | at most 30 | 21.2 | 29.5 | 20.9 | 22.5 | met | 27.1 |
| latency | step.latency_us (us) | at most 8 | 5.54 | 5.44 | 6.12 | 5.72 | met | 6.72 |
| latency_stretch | step10n.latency_us (us) | at most 3 | 4.42 | 4.32 | 4.78 | 4.58 | stretch missed | 4.84 |
| settle | settle.ms (ms) | at most 2 | 1.07 | 1.20 | 1.12 | 1.07 | met | 1.09 |
| settle_ringing | settle.ringing (crossings) | at most 1 | 1 | 1 | 1 | 1 | met | 1 |
| headroom | headroom.vsd_mv (mV) | at least 100 | 574 | 159 | 529 | 1092 | met | 161 |
| supply | idle.pixel_na (nA) | at most 140 | 118.9 |  |  |  | met | 83.2 |
| pm_photoreceptor | loops.pr_pm_deg (deg) | at least 45 | 77.3 | 74.3 | 80.3 | 80.5 | met | 78.4 |
| pm_diffamp | loops.diff_pm_deg (deg) | at least 45 | 123.2 | 123.9 | 128.5 | 123.2 | met | 108.7 |
| pm_bias | loops.bias_pm_deg (deg) | at least 60 | 88.9 | 89.1 | 88.5 | 88.5 | met | 88.4 |
| model_agreement, model_threshold | model.* |  |  |  |  |  | not built |  |
| logic_bench, logic_reset | logic.* |  |  |  |  |  | not built |  |
| pnr_setup, pnr_hold, pnr_violations | pnr.* |  |  |  |  |  | not built |  |
| crosstalk | crosstalk.events (events) | at most 0 | 0 | 0 | 0 | 0 | met | 0 |
| scene_threshold | scene.dev_pct (%) | at most 30 | 14.9 | 12.7 | 17.1 | 20.2 | met | 17.5 |
| scene_missed | scene.missed (thresholds) | at most 0 | 0 | 0 | 0 | 0 | met | 0 |
| powerup | powerup.events (events) | at most 0 | 0 | 0 | 0 | 0 | met | 0 |
| noise_margin | noise.sigma_pct (%), estimate from .noise | at most 1.0 | 1.44 | 1.64 | 1.32 | 1.42 | missed at 10 pA, listed | 1.55 |

That whole `.ci/run` took 1590 s (26.5 minutes) on 8 cores, exited 0 and ended SIGNOFF OPEN:
everything that failed is on the pending list (the noise row and the parts not built yet). The
threshold bench was the longest, 21 to 25 minutes a corner with the run sharing the machine. An
earlier whole run, on 73a0451 with Magic's unmerged extraction and the sparse solver, took 91
minutes and timed out in the threshold bench at three corners (failure note "The threshold
bench outgrew its time-out on the extraction"). The drawn pixel's own configuration,
`signoff/pixel.toml`, passed in the same run: zero DRC errors in Magic and KLayout, an LVS match,
the planted layout fault caught by LVS, and the pixel's own supply current of 116.3 nA at tt.

The step bench shows one event per 20 % step, of the right sign and address, through the
transimpedance stack, the bias cell and the Verilator readout, with the other 60 pixels of the
array on the bias lines. The thresholds through the readout include about 0.6 % of ramp during the
latency. Everything that is not met or not built is listed, with its reason, in `signoff/pending`.

## Scenes, array size and start-up

These figures come from records outside CI, on the schematic pixel before it was drawn, on 2026-12-20. A pixel "works" when
its ON and OFF thresholds on 25 % ramps are within 30 % of a mean pixel's and none is missed, at
100 pA, 1 nA and 10 nA of mean light.

| figure | value | run |
|---|---|---|
| dimmest pixel that works | a tenth of the mean at every corner; a twentieth at tt, slow and slow_hot (at most 22.3 % off), and at fast only at a 100 pA mean | `make scene-range` |
| brightest pixel that works | three times the mean at every corner; six times at 100 pA and 1 nA means (at most 13 % off); four times a 10 nA mean misses, because the clamp's booster tops out near 67 nA | `make scene-range` |
| smallest array per bias cell | 24 pixels: the crosstalk bench passes with 24 and 32 pixels at every corner, gives 3 events with 20 pixels at slow_hot and 6 with 16 pixels at every corner | `make array-size` |
| start-up hold | 150000 cycles of 50 MHz (3 ms) after rst_n, against a worst power-up settling of 1.09 ms (tt and slow) | settle bench |

The array-size and scene-range runs were made before the bias cell's vbpr start-up sink went in,
which acts only while por is low and so does not touch these benches, which start from the
operating point. A global change of light is adapted away after it has been reported, so every
pixel then fires events of the opposite sign over the adaptation time (0.19 ms at tt, from the
loops bench). That is the architecture's own behaviour; no bench here counts those events yet.

## Layout

The pixel is drawn by one Magic script, `layout/pixel.tcl`, which paints every device from a few
primitives (a fingered MOS, taps, vias, a MIM unit) and writes `build/layout/pixel.mag` and its
GDS; `make layout` runs it and `make pixel` draws, checks and reruns every bench on the extraction.
The pixel is 43.70 um wide and 51.75 um high, in three bands over the photodiode's corner:

- Photoreceptor, bottom. The photodiode's 10 um x 10 um square (x and y from 0.7 to 10.7 um) is
  kept free of every layer, and pd is a port on a metal2 pad at its edge. Mp1 and Mp3 share an
  n-well tied to vph; the clamp input and its booster copy sit next to the square, so pd's wire is
  about 5 um long.
- Preamplifier, middle. The three stack transistors share one diffusion as twelve fingers of W 12,
  in the order n1 n2 n3 n3 n2 n1 twice, with p-taps on both sides. The follower's ten fingers sit in
  an isolated p-well on vbuf inside a deep n-well, ringed by an n-well on vdd. Mp2 has its own
  n-well on vph.
- Differencing amplifier and comparators, top. C1 and C2 are a 5 x 3 array of unit MIM capacitors
  at one pitch: C2 in the centre on its own metal3 island, C1's twelve units around it, and two
  dummies at the ends of the middle row. The amplifier's and the comparators' PMOS units are one
  row of seven (dummy, OFF, ON, OFF, amplifier, OFF, dummy), with the amplifier under C2. The reset
  switch and its two dummies have their own n-well on vdiff; only the switch's and one dummy's
  minimum diffusion touch the floating node, and the rst, rstb, on and off wires stay at least
  2 um from its wiring.

Every port leaves its band on a metal2 stub and climbs to a vertical metal3 track in a channel on
the right. The bias lines and supplies run the whole height, so pixels abut into a column; the
pixel's own rst, on and off run from their stubs to the top edge, at the far right behind the vss
track, away from avg. vdiff runs above the PMOS row, clear of the comparator output tracks. A probe
variant (`pixel_probe`) is the same drawing with the two loops opened, for the loop-gain bench; its
amp node joins the two drains on a metal3 lane over the comparator output tracks, which the pixel
does not have. Two MIM dummies do not give every unit the same neighbours; a full ring would need
a 7 x 5 array. The extraction finds 305.7 fF of wiring capacitance in the pixel (`make pixel`).

![drawn pixel](doc/pixel_layout.png)

The plot is made from the GDS by `make plot` (`tools/plot_layout.py`, KLayout's Python module).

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
| `make test` | the extractor tests (pytest), the readout testbench (Icarus) and the d_cosim smoke test |
| `make crossed` | the short benches of every block at the crossed corners of `signoff/crossed/crossed.toml`, outside CI |
| `make array-size` | the crosstalk bench with 12 to 32 pixels per bias cell, outside CI |
| `make scene-range` | the scene bench with dimmer and brighter pixels than its rows use, outside CI |

`make check` is the test command; `.ci/run` installs what it uses, runs it and prints its wall time.
The clocked benches (step, step10n, threshold, idle) drive the 50 MHz clock through kit buffers and
take 10 to 30 minutes a corner with eight simulations on the machine, so they set CI's length.

## Files

| path | contents |
|---|---|
| `cells/` | one subcircuit a file: photoreceptor, preamp, diffamp, comparators, biascell, and the tops pixel, pixel_probe, column_pixels, column, readout_io |
| `layout/` | the Magic script that draws the pixel and its probe variant |
| `rtl/` | `readout.sv` and its d_cosim wrapper `readout_cosim.v`, with the make rules that build the Verilator library |
| `benches/` | ngspice decks, one a question, the bench photodiode and bias currents, the rest of the array (`array_rest.spice` and the generated `rest_pixel.spice`) |
| `tools/` | the event, threshold, latency, light, settling, quiet-pixel and scene extractors, the rest-of-array generator, the parallel-unit merge of the extraction and the layout plot |
| `tb/` | the readout's self-checking Icarus testbench |
| `tests/` | extractor and generator tests, `cases/` (generated traces and their generator), `cosim/` (d_cosim smoke test), `faults/` (planted faults) |
| `signoff/` | the column's configuration (`shrelo.toml`), the drawn pixel's (`pixel.toml`), the copy of the locked limits, the pending list, and `crossed/` (crossed corners, outside CI) |
| `doc/` | design review table, design failure notes and the layout plot |

## References

- T. Serrano-Gotarredona, B. Linares-Barranco, "A 128x128 1.5% Contrast Sensitivity 0.9% FPN 3 us
  Latency 4mW Asynchronous Frame-Free Dynamic Vision Sensor Using Transimpedance Preamplifiers",
  sections II to IV (the source-driven mirror, the transimpedance stack, eqs. 10 to 20, and the
  adaptive bias cell).
- T. Serrano-Gotarredona et al., "Improved Contrast Sensitivity DVS and its Application to
  Event-Driven Stereo Vision".
