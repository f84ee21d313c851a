# Timed pixel model

The pixel model (`model/pixel.sv`, module `pixel_model`) is a real-valued, timed SystemVerilog
model of one pixel from its photocurrent to its ON and OFF requests. It runs in Icarus with a fixed
step of 50 ns. Every parameter comes from block runs of the extracted pixel and its probe variant
that the `model` bench of `signoff/shrelo.toml` makes at its own corner, so the model follows
whatever circuit is in the tree. `model/model_tb.sv` drives four models with light ramps (bench
reset) or with 20 % steps through the column's own readout (`readout_cosim`, 400 reset cycles),
and its `global` mode steps the whole array (below).

## Equations

For a pixel at photocurrent I (dark current included) in an array of mean photocurrent I_m:

- Photoreceptor: x follows ln I with one lag, dx/dt = (ln I - x) / tau_pr(I). ln tau_pr is
  linear in ln I between the three levels and carries on beyond them, so tau_pr goes as a power
  of 1/I.
- Bias cell: a replica lag m_pr follows ln I_m with tau_pr(I_m), and the adapted level m follows
  m_pr with tau_adapt. This is the first-order high-pass of the array's mean log intensity.
- Log conversion: V_log = F(x) - F(m), where dF/dx = A(x) is the gain at vbuf, linear in ln I
  between its values at 10 pA, 1 nA and 10 nA and held beyond them.
- Stack and follower: V_buf lags V_log with tau_stack.
- Differencing stage: from a release at t_r, V_amp lags V_buf with tau_diff starting from rest,
  and the signal s obeys ds/dt = -G dV_amp/dt - lambda s, where lambda is the leak across C2.
  V_diff - V_reset = V_f(I_r) + D(I_r) (t - t_r) + s, with the reset offset V_f and drift D at
  the light of the release, both linear in ln I between the levels.
- Comparators: ON when V_diff - V_reset <= -T_on, OFF when it is >= T_off. Each output follows
  its request after a transport delay (d_on, d_off).
- Refractory reset and readout delay: in the step runs the readout RTL itself grants the event
  and holds the pixel in reset. During reset V_diff sits at V_reset.

## Parameters and their runs

| parameter | meaning | block run |
|---|---|---|
| LEVEL_10P, LEVEL_1N, LEVEL_10N | photocurrent of each level, dark current included | `benches/model_steps.sp` |
| GAIN_* | dV_buf / d ln I | the same: 2 % steps up (pixel 0) and down (pixel 1) against pixel 2, mean of the two |
| TAU_PR_* | photoreceptor time constant | Elmore delay of vph's step |
| OFFSET_*, DRIFT_* | V_diff after a release at constant light, from the reset level | line through pixels 2 and 3 from 50 us to 550 us after the release, taken back to it |
| TAU_STACK, TAU_DIFF | stack and follower, differencing amplifier | Elmore delays of vbuf and vdiff less the stage before, 1 nA run |
| DIFF_GAIN, LEAK | -dV_diff / dV_buf, relaxation of vdiff's step | the 1 nA run: slope of ln of vdiff's step after the front end settles, and the step with that relaxation taken out |
| TRIP_ON, TRIP_OFF | comparator trips from the reset level | `benches/model_probe.sp`: vdiff of the probe variant driven at a pixel's reset level plus a 0.5 mV/us ramp |
| DELAY_ON, DELAY_OFF | comparator delays | the same at the slope that a 20 % step gives vdiff at 1 nA |
| TAU_ADAPT | bias cell adaptation | `benches/model_adapt.sp`: exponential fit to pixel 0's vbuf after every other pixel steps 5 % |

Stack, differencing stage and bias cell run on bias currents that do not follow the light, so
they are taken at 1 nA alone. The measurements are in `model/extract.py` and are tested in
`tests/test_model.py` on generated traces with known answers, together with the model itself.

## Bench

The bench runs the block decks two at a time, fits the parameters, then compares the model with one
transistor run (`benches/model_ramp.sp`): four extracted pixels, the bias cell and the rest of the
array at 1 nA, not clocked, with ln I ramping at 400 per s (0.04 % per us), pixels 0 and 2 up and
1 and 3 down. Every pixel is released once, 50 us after the ramp starts (at least five front-end
time constants), and the ramp runs 500 us past the release. The threshold is the contrast from the
release to the pixel's first event at its comparator output. The model runs the same stimulus, then
its own sweep over ten levels from 10 pA to 10 nA with the release five front-end time constants
into each ramp (at least 50 us).

| figure | definition |
|---|---|
| model.err_pct | 100 \|model / transistors - 1\| at 1 nA, the worst of the four pixels |
| model.threshold_pct | the model's ON or OFF threshold over the sweep with the least margin to 3 % and 8 % |

`make model` runs the bench at tt and prints the sweep's thresholds and its latencies through the
readout. `signoff sim signoff/shrelo.toml model --corner tt --at release_us=150` moves the release
of the transistor run and of the model's 1 nA run to 150 us after the ramp's start.

## Results

Figures from `make model` (tt) and `signoff sim signoff/shrelo.toml model --corner C` (the other
corners) on commit 88136d3, on the extracted pixel, with the bias cell and the kit cells from their
netlists. Each corner took 70 s to 86 s of wall time with the machine shared by other runs. Earlier
runs of the same bench files gave the same figures to every printed digit.

| | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| gain at vbuf, 10 pA / 1 nA / 10 nA (mV per e-fold) | 76.2 / 89.6 / 113.4 | 63.1 / 79.7 / 102.6 | 98.3 / 107.8 / 129.3 | 100.0 / 108.5 / 130.1 |
| photoreceptor tau, 10 pA / 1 nA / 10 nA (us) | 71.0 / 1.02 / 0.55 | 56.2 / 0.87 / 0.44 | 90.3 / 1.38 / 0.74 | 78.0 / 1.32 / 0.75 |
| stack and follower tau, differencing tau (us) | 3.06, 2.51 | 3.04, 2.59 | 3.70, 2.91 | 3.21, 2.58 |
| differencing gain | 9.82 | 9.97 | 9.97 | 9.71 |
| reset offset at 1 nA (mV), drift (mV per ms) | 1.28, -0.26 | 0.90, -0.18 | 0.62, -0.41 | -0.80, 0.09 |
| leak across C2 (per s) | 4.8 | 0.27 | 418 | 576 |
| ON and OFF trips (mV) | 48.6, 51.8 | 47.0, 47.4 | 52.5, 54.5 | 50.5, 56.2 |
| ON and OFF delays (us) | 0.62, 1.42 | 0.60, 1.37 | 0.66, 1.35 | 0.63, 1.46 |
| adaptation tau (us) | 188 | 206 | 197 | 171 |
| ON at 1 nA, transistors / model (%) | 6.15 / 5.93 | 6.47 / 6.31 | 5.57 / 5.33 | 5.14 / 5.13 |
| OFF at 1 nA, transistors / model (%) | 5.30 / 5.74 | 5.42 / 5.85 | 4.88 / 5.19 | 5.15 / 5.64 |
| model.err_pct (%) | 8.35 | 7.93 | 6.32 | 9.34 |
| model.threshold_pct (%) | 6.91 (ON, 10 pA) | 7.92 (ON, 10 pA) | 4.36 (OFF, 10 nA) | 4.27 (ON, 10 nA) |

The model's sweep at tt (same run):

| light | ON (%) | OFF (%) | ON latency (us) | OFF latency (us) |
|---|---|---|---|---|
| 10 pA | 6.91 | 6.80 | 34.3 | 37.9 |
| 100 pA | 6.44 | 6.18 | 8.9 | 10.1 |
| 1 nA | 5.93 | 5.74 | 4.7 | 5.3 |
| 10 nA | 4.71 | 4.61 | 3.7 | 4.3 |

With the release 150 us into the ramp (tt, extracted, `--at release_us=150`, on the files of
commit a5f9d6b) the transistors read 6.17 % ON and 5.29 % OFF
and model.err_pct is 8.52 %, against 8.35 % with the release at 50 us. On the schematic pixel
(`--schematic`, tt, same files) the model agrees within 0.8 %: 5.44 % against 5.42 % ON and 5.39 % against
5.34 % OFF.

## Where the model and the extraction differ

On the extraction the model reads OFF 6 % to 9 % high and ON up to 4 % low at every corner, while on
the schematic the two agree within 1 %, so the difference comes from the drawing. We read it as
coupling that the model does not have:

- Each comparator's first stage couples back into its own pixel. The extraction has 0.18 fF from
  the OFF stage's output (offx) to the floating node and 0.45 fF from it to vbuf. As offx starts to
  fall near the trip, both push vdiff further up, so the OFF comparator fires a few millivolts
  before its trip as the probe measures it, with vdiff driven from a source. In the tt ramp deck,
  rerun by hand with vbuf and vdiff saved, pixel 1's vbuf and vdiff bend toward the trip over the
  last 15 us before its OFF event.
- The first comparators to fire disturb the others through the shared lines. In the same deck
  pixel 0's vdiff slows from 0.35 to about 0.25 mV/us after pixels 1 and 3 fire their OFF events,
  and its ON event comes later than the model's.

The planted fault `c1_six_units` (C1 of six units in the schematic and the layout script), in the
fault stage of `signoff run signoff/shrelo.toml --only faults` on commit a5f9d6b, gives
model.threshold_pct of 13.4 % at tt, 15.5 % at slow, 11.5 % at slow_hot and 11.7 % at fast, so the
row fails at every corner. The bench ran to its figures under the fault (model.err_pct 10.2 % to
14.8 %). That run was stopped in its clean stage, which reruns every row of the configuration,
clocked benches included, so signoff's verdict on the fault was not reached.

## Curves for the datasheet

`make model-curves` runs the model bench at tt, fast and slow_hot into
`build/signoff/model-curves` and then `model/curves.py`, which compiles the testbench with each
corner's `pixel_parameters.svh` and writes two curves at 1 nA into `build/model-curves/`:

- `ramp_rate.txt`: the first ON of pixel 0 and the first OFF of pixel 1 on ramps of log intensity
  at 0.002, 0.005, 0.01, 0.02, 0.04 and 0.1 % per us, released as in the bench's sweep (five
  front-end time constants into the ramp, at least 50 us). Each ramp runs 0.25 of ln I past its
  release, and "none" means that no event came within it.
- `global.txt`: every readout event in the testbench's `global` mode. All 64 pixels of the array
  (the four models and the 60 in the array mean) step by +20 % or -20 % and return to 1 nA 1 ms
  later, and the readout resets the pixels as in the step runs. The driver prints the count of
  each pixel and sign within 1 ms of each step, which is at least five adaptation time
  constants at every corner of the run.

Figures from `make model-curves` on the circuit of commit a845feb (extracted pixel, model bench
at each corner), thresholds in %:

| rate (% per us) | tt ON | tt OFF | fast ON | fast OFF | slow_hot ON | slow_hot OFF |
|---|---|---|---|---|---|---|
| 0.002 | 5.17 | 5.97 | none | none | 10.09 | none |
| 0.005 | 5.31 | 5.78 | 6.13 | 8.45 | 5.78 | 6.60 |
| 0.01 | 5.37 | 5.74 | 5.15 | 6.38 | 5.19 | 5.63 |
| 0.02 | 5.42 | 5.75 | 4.82 | 5.82 | 4.97 | 5.32 |
| 0.04 | 5.49 | 5.81 | 4.73 | 5.65 | 4.93 | 5.25 |
| 0.1 | 5.69 | 6.04 | 4.84 | 5.76 | 5.08 | 5.41 |

At tt the curve is flat within 0.5 %, apart from the latency times the rate at 0.1 % per us. At
the hot corners the leak across C2 (579 per s at fast and 421 per s at slow_hot) relaxes the
signal within a few milliseconds, so slow ramps read high and the slowest gives no event. The
transistors show the same rise, but at 0.002 % per us it is their ON event that never comes
(failure note "The floating node's junctions leak across C2 at 70 C"). The model's leak is linear
and the same for both signs, while the junctions leak most on an ON excursion, and its drift after
a release is a line fitted over 0.5 ms that the slowest ramp carries for about 25 ms. Below about
0.01 % per us at 70 C the model shows that the leak matters, not which sign fails first.

After a global step every pixel fires once with the step's sign, 3.1 us to 6.5 us later, and
then events of the opposite sign while the bias cell adapts. The four pixels gave the same counts at
every corner:

| step | tt | fast | slow_hot |
|---|---|---|---|
| +20 % | 1 ON, 2 OFF | 1 ON, 2 OFF | 1 ON, 2 OFF |
| back (-17 %) | 1 OFF, 2 ON | 1 OFF, 3 ON | 1 OFF, 2 ON |
| -20 % | 1 OFF, 3 ON | 1 OFF, 3 ON | 1 OFF, 3 ON |
| back (+25 %) | 1 ON, 3 OFF | 1 ON, 2 OFF | 1 ON, 3 OFF |

ln(1 + c)/theta, with the sweep's thresholds at 1 nA, is 3.0 to 4.8 events of the opposite sign.
Fewer come, because the bias cell adapts during the first event's latency and reset (about
13 us of a 116 us to 142 us time constant), and the part of ln(1 + c) left under one threshold is
never reported.
