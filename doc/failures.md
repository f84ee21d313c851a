# Design failures

Each failure met while building the column, with its cause and the fix. Figures are from schematic
runs at tt unless a note says otherwise.

## Narrow-width ratios in subthreshold

The first cut scaled mirrors by width (a 1 um copy of a 4 um Mp1, a 0.5 um clamp-load master for a
2 um load). In weak inversion the narrow-width effect moved the ratios by factors of 4 to 20: the
clamp load carried 7 nA instead of 40 nA and the replica of Mp2 set the stack current to 0.2 nA
instead of 10 nA. Every ratio is now a count of equal units, in parallel (`m`) or in series for
fractions, with masters drawn from the pixel's own unit.

## V_G from a fixed master did not track the photoreceptor

A long-channel PMOS master for V_G placed V_ph 0.12 V under vdd at 10 nA at tt but left only 53 mV
across Mp2 at 10 pA in the slow corner. V_G is now the gate of a diode-connected copy of Mp1, whose
source sits one lvt V_GS under vdd and which carries I_b1/16. The stack was widened from W/L 16 to 48,
which lowers V_log by about 0.1 V. The headroom bench gives 160 mV at slow in the whole sign-off run.

## Bench photodiode stalled ngspice in forward bias

With the clamp starved at power-up, pd goes negative. The kit's level-3 card, and a level-1 copy with
a sidewall term, both stopped the transient with "timestep too small" once pd passed fc x pb
(0.27 V of forward bias). A voltage-dependent capacitor stalled the time step at source breakpoints
instead. The bench photodiode now takes the kit card's area and sidewall capacitance at 0.42 V of
reverse bias as two plain capacitors with the card's temperature coefficients (35.0 fF at tt, within
1 % of the card over the 0.38 V to 0.46 V that pd spans in operation), and a forward-only current
with 1e-21 A saturation current, so the node clamps near -0.7 V as silicon would.

## Gmin leakage at picoampere nodes

The net dark current of the bench photodiode read 1.2 pA at 27 C instead of 0.014 pA. The default
gmin of 1 pS across each of its junctions leaks 0.4 pA at 0.4 V. All runs now set gmin to 1 fS, and
the bench photodiode has no junction element at all, because even 1 fS across it would be 120 % of
the 1 fA dark current at 0 C. A gmin of 1e-18 lost the operating point at the slow corner.

## Residue after a reset that follows a long excursion

In the mismatch bench, a 3 us bench reset after a 300 us ramp left the floating node about 8 mV from
its reset level. The differencing loop multiplies that by (C1 + C2)/C2, and pixel 0 fired an OFF event
8 us after release with constant light. Bench resets after a ramp are now held until the next ramp
has run for a while (100 us in the mismatch bench, 0.6 ms in the light bench).

## The light bench measured the photoreceptor's lag

Released before its ramp started, a pixel at 10 pA trips late by its own lag of some 100 us, and the
ramp adds that much contrast to the threshold: the light bench read 9.0 % at 10 pA against 7.2 % at
1 nA (33 % apart). Each release now comes well into its ramp, once the front end tracks it, so the
lag is the same at release and at the event and cancels. After that change, made together with the
retuned comparator currents, the same bench reads 21 % at tt.

## A reset of 150 cycles left a residue

In a block bench of the differencing amplifier and comparators (schematic, tt), the floating node
had not settled when a 3 us reset ended after an event. The residue reached vdiff multiplied by
(C1 + C2)/C2: +19 mV after an ON event and -19 mV after an OFF one, which moved the next threshold
by about 30 %. The settling is slow because the amplifier's unit runs at 10 nA against about 0.26 pF.
The residue is 3 mV at vdiff (0.23 mV on the floating node) after 8 us, so RESET_CYCLES is now 400.
A pixel can then fire at most every 8.1 us, which leaves the first event's latency unchanged.

## Pull-up assist latched vga at the top rail

A pull-up assist on vga, triggered by a copy of the replica against twice its sink current, coupled
its own edge back into its flag node through the gate-drain capacitance and held vga near vdd with a
20 us oscillation. It was removed; the pull-down assist stays.

## Start-up into a starved state

Started from the bottom rail, vga made every Mp2 take its clamp's whole current. pd of every pixel
fell to the forward clamp, no copy reached avg, and the replica photoreceptor saw no light and held
vga low. The column stayed there. A power-on preset now holds vga at vdd for about 0.25 ms while
four clamp-load units charge 2 pF, so the photoreceptors settle with every Mp2 off. The pull-down
assist then brings vga down at 20 nA. Its flag trips at n U_T ln 16 above the working point, which
covers the flag's own delay, so vga arrives from above without crossing the settling band. The
settle bench gives 1.57 ms at tt and at most 1.81 ms (slow_hot) in the whole sign-off run, with at
most one crossing.

## Pull-down assist overshoot

A pull-down of 1 uA, released by a flag at n U_T ln 2 above the working point, overshot by 150 mV,
because the flag node charges through the difference of two sub-nanoampere currents for about 10 us.
The assist is now limited to 20 nA and trips at n U_T ln 16 (about 0.1 V).

## V_G from the column mean could not start

A V_G servo that placed a pixel at the mean light 0.3 V under vdd removed the three-decade span of
V_ph, but it took its reference from avg, which carries no current until the pixels work, and the
pixels do not work until V_G is right. V_G now comes from a fixed reference current (I_b1/16), and
the stack was widened instead to keep Mp2 saturated at slow.

## A bright pixel goes blind at high light

With a clamp load of 40 nA, a pixel at three times a 10 nA column mean needs 30 nA in Mp2 and
37.5 nA in Mp1 and Mp3. Its pd falls to the forward clamp during a 20 % step and the step gives no
event (bright bench, bright.missed = 1 at tt). At a 1 nA mean the same pixel works. Attempts so far:

- A clamp-load master carrying ibpr plus twice the column mean from the avg diode (40 nA + 8 I_mean a
  load). The bright bench passed at every corner, but a pixel's own copy on avg raised its clamp
  load almost as fast as its sources drew current from vph (a local gain of 0.9 at 10 nA), and the
  clamp loop's return ratio turned negative at low frequency in the loops bench.
- ibpr of 12 nA plus one mean (48 nA + 4 I_mean). The clamp loop kept 58.7 degrees of phase margin
  at 10 nA (tt), but the bright bench still missed at fast.

Both were taken out. The fix that remains is a clamp output device that sources on demand with a
small standing current, which needs a second gain stage and its own compensation.

## A pixel instance with m did not multiply

The rest of the 64-pixel array was first one pixel instance with m = 60. ngspice 45 stopped with
"Mismatch: 0 formal but 1 actual params" on every block instance inside the pixel, and a block
instance with m whose subcircuit holds kit devices ran but carried the current of one copy (a
scratch deck of one nfet_01v8 in a subcircuit gave 18.8 uA with m = 60 and without it). The kit's
devices are subcircuits themselves, and the multiplier is not passed down through them. The rest of
the array is now benches/rest_pixel.spice, a flat copy of the pixel with every device's m multiplied
by a count, written by tools/rest_pixel.py from cells/ and checked against them by a test. A scratch
deck confirmed that m on a kit device line, on a MIM capacitor and on a plain capacitor multiplies
as expected inside a subcircuit with a parameter.

## The bias loop slowed down with the whole array on vga

With the other 60 pixels on the line, their Mp2 gates and the line added about 1.2 pF to the 4 pF
averaging capacitor. The loop crossing fell to 452 Hz, so the adaptation time constant grew to
0.35 ms at tt and 0.39 ms at slow_hot, and the settle bench's top-rail run at tt was not within 1 mV
until 2.94 ms. The averaging capacitor is now 1.6 pF, which puts the time constant back at 0.19 ms
at tt and 0.21 ms at slow_hot (loops bench crossing, schematic).

## The pull-down assist stopped too high

The flag that released the limited pull-down tripped at n U_T ln 16 above the working point, and
the subthreshold tail from there took about six time constants: with 1.6 pF the bottom-rail run
settled in 1.74 ms at tt. The assist is now current-mode. A copy of the replica (two units) works
against I_b1/4, and its shortfall, mirrored about sixteen times and limited to 20 nA, pulls vga
down from n U_T ln 2 above the working point and fades out as vga arrives.

## Start from the bottom rail crawled

Started truly low (vga at 0 V, por at vdd), every Mp2 took its clamp's whole current, every pd sat
at the forward clamp and the avg line carried picoamperes. The replica could follow the avg line
only as fast as that line charged, over 2 ms at tt, and a stronger pull-down on vg (tried next)
still left the bottom run at 2.72 ms. The fix re-arms the power-on preset: a copy of the replica's
Mp2 chain works against two units of the replica's clamp transistor, and while vga is so low that
the chain takes the whole clamp load, an NMOS empties por and the preset runs again as after
power-up. It cannot latch, because the copy lets go as soon as vga rises and por recharges at its
fixed rate. A first re-arm with a fixed 10 nA pull-up turned the operating point at 10 nA into a
transient one, which left the loops rows without a value at three corners. Its pull-up is now the
copy of the replica chain, which exists only while vga is far below its working point.

## The array's Mp1 gates lifted vg

The whole array's Mp1 gates couple a rise of V_ph into vg. After power-up vg rose by 0.2 to 0.4 V,
and its 0.625 nA sink could not pull it back in time. The V_G reference now runs at four times its
current (16 Mp1 units against one ib1 unit, the same current density, so vg moves by under 1 mV).

## A kit buffer on the readout's clock input doubled the clocked run time

Driving clk through a kit buffer on the bench side and a second one inside readout_io made the step
bench take 24 minutes at tt, against 4.6 minutes with the ideal clock (473 thousand time points
against 304 thousand, at three times the time a point). Without the readout-side buffer it took
17 minutes, and 0.1 ns source edges into the bench buffer saved another fifth. The readout keeps
its input gates on the request lines, where the pixels need the load, and takes clk, rst_n and
ev_ready from the bench's kit buffers directly. With the booster in the pixels the step bench still
took about 20 minutes at fast, and the threshold bench twice that, so the clocked benches are
shorter now: the step bench steps every 30 us (165 us in all), the threshold bench ramps 16 % each
way over 160 us (335 us in all, the least span that the ramps may have), and the step bench at
10 nA, which feeds only the stretch row, stops after its first two pairs of steps (70 us). Device bypass
(`.option bypass=1`) cut a 10 us piece of the step bench from 40 s to 26 s, but the whole step
bench at tt then gave a train of ON events every 8 us on pixels 0 to 2 and missed nine steps, so
it is not used.

## A bright pixel went blind, and the booster that fixed it

A pixel at three times a 10 nA mean asks its clamp for 67.5 nA, and the fixed PMOS load gave about
32 nA at tt (not the 40 nA its comment claimed: a single W/L 2/4 does not equal its four-unit
series master). The clamp now has a booster. A copy of the clamp input sinks I_s of about 5.6 nA
from a node that feeds an NMOS diode, and any shortfall is mirrored twelve times back onto vph. For
a pixel near the mean the clamp input has more than I_s to spare and the booster sleeps, so the loop
is the old single stage. What failed on the way:

- A booster that was always awake (I_s = 10 nA, K = 8, a 10 nA load) had 16 degrees of margin at a
  1 nA mean and -13 at 10 nA, because its internal nodes carried about 1 nA and their poles fell
  under the loop crossing. The standing load stays so that the booster sleeps for mean pixels.
- The copy of the input carries about 20 % less than the input itself, which sits at 1.6 V of V_DS
  against the copy's few hundred millivolts. With I_s = 10 nA the booster woke half-way at a 10 nA
  mean, with 20 degrees of margin there. I_s is now near 5.6 nA.
- Awake with K = 12 and nothing else, the loop had -14, -5 and 21 degrees at 1.5, 2 and 3 times a
  10 nA mean. A PMOS gate capacitor on the booster's node (W/L 16/10, about 1.4 pF) makes that node
  the booster's dominant pole: 80, 73 and 54 degrees. Smaller gates (W/L 4/5 and 8/10) gave 24 and
  41 degrees at three times the mean.
- A pfet_01v8 of L = 32 um has no model bin. Two W/L 2/16 in series gave I_s = 4.2 nA and 41 to 46
  degrees at three times the mean, under 45 at three corners; two W/L 2/12 give 5.6 nA.

## A dim pixel's follower sink left saturation at fast

At fast with a 1 nA mean a pixel at a tenth of it had vbuf at 37 mV, so the follower's sink left
saturation and the ON threshold read 31 % above a mean pixel's. The follower is now ten W/L 4/1
lvt units, whose V_GS is about 80 mV lower, and that pixel's vbuf is 114 mV. A pixel at a tenth of
a 10 nA mean at fast still sits at 80 mV (57 mV after its down step), which is why the scene range
stops at a tenth of the mean at fast.

## The booster's gates held up the power-on preset

The two W/L 2/12 booster sources of each pixel put about 10 pF of gate on the vbpr line over the
64-pixel array. The supply ramp couples vbpr up to vdd, and its 10 nA master brought it to its
working point only near 0.9 ms at slow. Until then every clamp load and the preset's charger were
off, vga was released at about 1.0 ms instead of 0.25 ms, and the power-up run settled in 2.02 ms
at slow with three crossings at fast. While por is low a switch now joins vbpr to an 80 nA sink
(32 ib1 units), which brings vbpr down in about 0.1 ms and lets go at half por. The clamp loads
carry at most about nine times their current meanwhile (19.5 uA of supply at slow, against 5.2 uA
steady). Power-up settles in 0.90 to 1.09 ms with one crossing at every corner.

## Noise at 10 pA

The noise bench's estimate at 10 pA stays above the project's 1.0 % row. Three attempts, each run
on the schematic at tt with the noise bench and, where kept or weighed, the step bench at slow_hot:

1. The bias cell's avg mirror at four times its area (64 diode units against four mirror units):
   its flicker noise reaches every pixel through vga and was a quarter of the noise power at vdiff
   at 10 pA. The estimate fell from 1.62 % to 1.41 %. Kept.
2. The differencing amplifier's load, the OFF comparator's load and the follower sink at twice
   their area (two series units each, masters likewise), run before the clamp booster went in:
   1.41 % to 1.38 % at 10 pA and 0.98 % to
   0.95 % at 1 nA, latency 6.50 us at slow_hot. Not kept: these devices now carry a few percent of
   the noise power, and each adds a device to every pixel.
3. The clamp input and its booster copy at four times their area (W/L 4/2), with the booster in:
   1.38 % to 1.23 % at 10 pA, but the photoreceptor slowed and the step bench's latency at slow_hot rose to 8.22 us,
   over the 8 us limit. Not kept.

At 10 pA the largest sources are now the clamp input's flicker and channel noise, the shot noise
of Mp1, which the estimate doubles for the photodiode's own, and the clamp load.

## The 10 nA step bench found no operating point at slow

In the whole sign-off run the step bench at 10 nA at slow stopped before its first time point: gmin
and source stepping failed, the transient operating point that ngspice falls back to finished, and
the transient then gave "Too many iterations without convergence". The other clocked benches at
slow converged, the step bench at 1 nA after one failed gmin stepping. The deck now sets a nodeset
of vdd on the power-on preset's node, the state that the array has once it is powered; with it the
first solve still fails, but the solve after the nodeset is released converges by true gmin
stepping and the run goes on. Why the 10 nA column alone needs it was not found.

## The probe variant's jumper broke the MIM spacing rule

The loop-gain bench needs the drawn pixel with both loops open. In its probe variant the
differencing amplifier's drain and its load's drain (amp) leave the vdiff track and join on a
jumper of their own. Cutting only the amplifier's via left the load's drain on vdiff, and LVS
against the probe schematic reported one nfet_01v8 source/drain on vdiff that belonged to amp.
The first jumper ran on metal3 0.74 um under the MIM array, where Magic asks for 1.34 um between a
mimcap and unrelated metal3 (capm.11) and KLayout for 1.2 um (capm.2b). The jumper now runs on
metal2 and climbs to the load's metal3 riser by one via, and both views pass DRC and LVS.

## A port primitive named port called itself

The layout script's first labelling primitive was called `port`, which hides Magic's own `port`
command, so its `port make` recursed and Magic stopped with "wrong # args". It is now `pin`.

## The photodiode stub ran over the booster capacitor

The photoreceptor band first carried pd to the right edge on a 22 um metal2 stub, like every
other port, and that stub crossed the booster's 16/10 gate capacitor (node boost) and the metal1
drops of four nets. On the 10 pA node every femtofarad of coupling counts, so the stub was dropped:
pd is a port on the pad at the photodiode keep-out alone.

## The reset line beside the mean line upset every pixel at low light

On the first extraction the light bench lost its events at 10 pA at tt and slow, and at 100 pA
the OFF threshold fell to 1 % at slow_hot and below zero at fast (light.dev_pct 300 % and 149 %).
The channel's rst track ran the whole pixel height next to the avg track, 0.35 um apart, and
coupled 5.15 fF into it. Every reset pulse kicked the array's mean line, the bias cell moved vga,
and at low light, where the photoreceptors and the avg diode recover slowly, the kick showed as a
common drift toward OFF. rst, on and off now run only from their stubs to the top edge, at the far
right of the channel behind the vss track. rst couples 0.4 fF to vph and nothing to avg, and the
light bench on the new extraction gives 20.8 % at tt and 20.0 % at slow_hot.

## vdiff beside the comparators' outputs slowed every event

On the same extraction the latency at 1 nA rose from 5.76 us (schematic) to 8.06 us at tt and
8.24 us at slow_hot, over the 8 us limit. The differencing band ran vdiff on a metal2 track between
the onx and offx tracks, about 15 um long, which coupled 1.77 fF to onx and 2.76 fF to offx. The
comparators' gain turns that into a Miller load on vdiff, which the amplifier's 10 nA load current
has to slew. vdiff now runs above the PMOS row, 1.26 um from the output tracks, the xload riser
and the offx riser are 2.4 um apart, and the couplings are 0.24 fF and 1.21 fF.

That brought the latency at tt to 7.36 us, still 1.6 us over the schematic, with OFF events 1 us
slower than ON. Runs of the 10 nA step at slow_hot on copies of the extraction with one node's
capacitors removed showed where the time goes: vdiff's 12.7 fF of wiring 0.7 us, vbuf's 0.2 us,
the floating node's 0.1 to 0.2 us, vlog's 0.1 us, vph's nothing. The OFF comparator's output alone
carries 8.1 fF of wiring, about three times its devices' own, because its load and inverter sit
at the far end of the band. The amplifier's load current and the two comparator load currents are
now twice their first values, with their ratios and so the thresholds kept: the 10 nA step at
slow_hot went from 6.24 us to 4.78 us (5.30 us at 1.5 times), the light bench's thresholds moved
by less than 0.1 %, the differencing loop's margin rose to 123 degrees, and the supply at tt is
118.9 nA against 140.

## The threshold bench outgrew its time-out on the extraction

In the whole clean-clone run on commit 73a0451 the threshold bench passed 90 minutes at tt,
slow_hot and fast and was stopped; only slow finished (ON 7.76 %, OFF 6.57 %). On four extracted
pixels every clocked bench takes about twice as long as on the schematic: the step bench took
47 minutes a corner with the whole run on the machine. Fingers and units are separate instances
in the extraction, so a pixel has 84 devices to evaluate against the schematic's 50 (the stack's
twelve fingers against three devices, the follower's ten against one). KLU in place of the
sparse solver saved only 8 % on an 8 us run of the step bench. The clocked benches now have a
150-minute time-out, which no whole run has used yet, and the run takes about 95 minutes against
the aim of 30. Merging parallel fingers in the extracted netlist, or a shorter threshold bench
that keeps its 16 % ramps, are the two ways left to shorten it.

Fix: the benches now simulate Magic's extraction with its parallel units merged
(`tools/merge_parallel.py`, `make merged`): 39 instances instead of 84, with the same junction
areas, nets and capacitors, and signoff's LVS matches it against the schematic. The clocked decks
also select KLU. Runs of the first 20 us of the threshold deck at tt, one at a time on the same
machine, all with 40,836 time points: Magic's netlist with the sparse solver 213 s, the merged
netlist with the sparse solver 121 s, the merged netlist with KLU 81 s. (The earlier 8 % for KLU
was on an 8 us step-bench run on Magic's netlist and was not repeated.) KLU has no noise
analysis in ngspice, so it is set in `benches/column_bench.spice` and not for every bench. With
eight simulations sharing the machine, `signoff sim` of the threshold bench at the four corners
took 28 minutes and of step and step10n 20 minutes, against about 95 and 47 minutes before, and
gave the same figures where both ran: step latency 5.54 / 5.44 / 6.12 / 5.72 us and step10n
4.42 / 4.32 / 4.78 / 4.58 us at tt / slow / slow_hot / fast, threshold at slow ON 7.76 % and OFF
6.57 %. The threshold rows at the three other corners, first measured in that run: ON 7.41 %,
6.82 %, 6.57 % and OFF 6.51 %, 6.14 %, 6.22 % at tt, slow_hot and fast. The whole clean-clone
`.ci/run` on commit 1496e41 then took 1590 s and gave the same threshold figures.

## Rows that moved on the extraction

Against the last whole run on the schematic pixel (worst corner each):

| row | schematic | extracted | why |
|---|---|---|---|
| latency | 6.72 us | 6.12 us | twice the load currents, after the wiring had added 1.6 us |
| light | 27.1 % | 29.5 % (slow) | at 10 pA the ON threshold rises from 6.02 % to 7.80 %; the extraction adds 3.4 fF on pd and 20 fF on vph, 0.86 fF of it between them across the clamp (which one matters was not isolated by a run) |
| threshold_on | 7.41 % | 7.76 % (slow) | the floating node's 2.2 fF to vdiff adds to C2, about 10 %, and so lowers the gain (an estimate, not isolated by a run) |
| pm_diffamp | 108.7 deg | 123.2 deg | twice the amplifier current |
| supply | 83.2 nA | 118.9 nA | twice the amplifier and comparator load currents |
| noise_margin | 1.55 % | 1.64 % (slow, 10 pA) | not isolated by a run |

Headroom (161 mV to 159 mV), settling, the other loop margins, crosstalk, scenes and power-up
moved by a few percent or not at all.

## The merged extraction drew one unit's mismatch for a whole device

The first merged netlist gave each merged device m alone. ngspice multiplies the kit subcircuit by
m, but the kit's mismatch terms divide by sqrt(w * l * mult), and mult stayed 1, so a device of
four fingers drew the mismatch of one finger instead of the mean of four. The whole clean-clone
run on commit bfa8e24 gave sigma 0.80 % (ON) and 0.56 % (OFF) at tt, against 0.61 % and 0.47 % on
Magic's unmerged extraction in the run on 73a0451; every other figure of the two runs that was
compared (step, step10n, threshold at slow) was equal. Fix: a merged instance carries mult as well
as m. `signoff sim` of the mismatch bench at tt then gave 0.77 % (ON) and 0.45 % (OFF). The ON
sigma rests mostly on single devices that the merge leaves alone (the ON comparator's input, the
amplifier's input, C2), and each of these figures is a 30-sample sigma, whose own standard
error is about 13 %; the run that separates the seed-to-seed spread from the netlists was not made.

## The mirror unit left weak inversion at 10 nA

Mp1, Mp2 and Mp3 were four, four and one units of W/L 1/1. Mp1 carries the photocurrent, and at
10 nA such a unit is in moderate inversion: its log slope grows from 31.5 mV per e-fold at 10 pA to
51.6 mV at 10 nA at slow. The pixel's gain follows Mp1's slope against Mp2's, which always carries
I_b1, so the ON threshold at the comparator outputs fell from 7.80 % at 10 pA to 4.67 % at 10 nA,
and the light row read 29.5 % at slow on the extraction.

We swept candidate units with a current forced into the tied source and well and the drain held at
0.4 V, as on pd (scratch decks on the kit's models, not kept). Slope in mV per e-fold at 10 pA,
100 pA, 1 nA and 10 nA, four units each, with the junction areas of shared diffusions:

| unit | slow | tt | fast |
|---|---|---|---|
| W/L 1/1 | 31.5 33.6 40.1 51.6 | 34.2 35.7 40.4 51.4 | 40.3 40.0 43.0 51.5 |
| W/L 4/1 | 30.1 31.3 34.7 43.9 | 32.8 33.7 36.2 43.4 | 37.8 38.0 39.8 44.8 |
| W/L 8/1 | 30.3 30.8 33.0 39.3 | 33.3 33.5 35.1 40.0 | 38.0 38.0 39.0 42.5 |
| W/L 16/1 | 30.0 30.5 32.1 36.9 | 33.0 33.3 34.4 38.0 | 38.0 37.8 38.7 41.2 |

Units with L = 0.5 were worse than L = 1 at the same W/L. The leak at fast that widens the slope at
10 pA comes from the drain junction's perimeter, not from the width: with the schematic's
unshared junctions (ad = 0.29 W, pd = 2 W + 0.58) four 8/1 units leaked 2.3 pA into pd at fast and
their slope at 10 pA rose to 47.9 mV, but drawn with shared diffusions the same units leak about
0.1 pA. We chose W/L 8/1 for every unit built from Mp1: Mp1, Mp2, Mp3, the replica photoreceptor,
the replica of Mp2, the V_G reference, the pull-down assist's copy and the re-arm's chain. The
schematic now carries the drawn junction shares.

In the drawing each unit is one finger of W 8. Mp1 and Mp3 keep their row of five fingers over the
photodiode, and Mp2 moved out of the preamplifier band into Mp1's well, as four gates across y
above the clamp, with vlog on a metal2 track up to the stack. The pixel grew from 51.75 um to
58.75 um in height.

Runs on commit 9e4597f, `signoff sim signoff/shrelo.toml light --corner tt,slow,slow_hot,fast` on
the extracted pixel: light.dev_pct 12.1, 15.8, 10.0 and 10.6 %, against 21.2, 29.5, 20.9 and
22.5 % before. The schematic gave 16.1 % at slow. The dark pixel (`make dark`, extracted) keeps pd
at 400 mV at fast and 439 mV at slow_hot, and Mp1's source-gate voltage sits 266 mV under that of a
pixel at 1 nA, as a channel carrying the 1 pA dark current should, so the clamp holds.

## The wider mirror gates coupled a global light step into vg and vga

With the 8/1 unit and the bias cell otherwise unchanged, the settle bench on the schematic at tt
gave two crossings on each light step (limit one), 1.88 ms after the supply ramp and 1.81 ms from
the bottom rail, and the bias loop's crossing fell from 840 Hz to 366 Hz. The array's Mp1 and Mp3
gates couple about 5 pF from the pixels' V_ph into vg, and their Mp2 gates about 4 pF into vga.
On a tenfold step down vg dipped by 128 mV, every V_ph undershot with it, and vga, which follows
the V_ph of every pixel through that coupling, passed its new working point and came back.

Steps taken, each run with the settle and loops benches on the schematic:

1. V_G reference at I_b1 (64 units against four ib1 units), averaging capacitor removed: settle
   1.14 ms at tt, but still two crossings on each light step.
2. V_G reference at 4 I_b1 (256 units against sixteen ib1 units, three lvt diodes on ibg so that
   V_G stays where it was) and 10 pF on vg: vg dips 25 mV. With 4 pF on vga and the replica at
   I_b1/4 the light steps gave no crossing, but from the bottom rail at slow vga crossed its band
   three times in the first 10 us.
3. The last came from the re-arm: its 0.42/4 pull-up was still near the working point when the
   pixels' V_ph jumped as their Mp2 let go, and the jump coupled into vga. A W/L 2/1 pull-up takes
   vga to vdd within a microsecond, so the jump lands far above the working point.
4. Final: replica at I_b1/2, 12 pF on vga, the pull-down assist's copy of four units against half
   of I_b1 with an 80 nA limit. The adaptation time constant is 0.14 ms at tt and 0.17 ms at
   slow_hot (loops bench crossing).

On the extraction (commit 9e4597f, `signoff sim signoff/shrelo.toml settle loops powerup crosstalk
scene headroom` at the four corners): settle 1.40 ms worst (slow), at most one crossing, no
crossing on a light step, pm_bias 87.2 degrees, pm_photoreceptor 58.2 degrees (slow, 10 nA), headroom
166.5 mV, scene 14.4 %, no crosstalk or power-up events.

## The probe's DC sweep crawled through gmin stepping

The first comparator bench swept the probe variant's vdiff in DC, with the probe in reset and the
other pixels, the bias cell and the rest of the array in place. With gmin at 1 fS every point fell
back to dynamic gmin stepping, and the sweep ran 18 minutes at tt without finishing. The trips now
come from a transient ramp of 0.5 mV/us at the comparators' input, about 1.4 times as fast as
vdiff moves on the threshold ramps, and the whole probe deck takes about 20 s.

## The leak across C2 spoilt vdiff's Elmore delay

The model bench first took each stage's time constant from Elmore delays over the whole step run.
After a step, vdiff relaxes through the leak across C2 (4.8 per s at tt, 576 per s at fast), and
over the 1.5 ms of the 10 pA run that relaxation made the differencing stage's time constant come
out at -1.5 us at tt; at fast a shorter window still gave 0.15 us against 2.6 us. The bench now
takes the relaxation rate from the slope of ln of vdiff's step once the front end has settled,
divides it out before the Elmore delay, and keeps the relaxation in the model as its leak term.
The stack, the differencing stage and the bias cell run on currents that do not follow the light,
so their time constants come from the 1 nA run alone.

## ngspice stopped a hair short of a computed stop time

A probe run whose stop time was 2 us past a ramp computed from a slope ended some
femtoseconds before it, so the trace reader took the run as truncated. Computed stop times are now
rounded up to 0.1 us, and the release of the ramp run to a whole microsecond.

## The model's OFF threshold reads high on the extraction

On the extracted pixel the model reads OFF 6 % to 9 % above the transistors' and ON up to 4 % below
at the four corners (model.err_pct 6.3 % to 9.3 %); on the schematic at tt they agree within 0.8 %.
The extraction couples the OFF comparator's first stage (offx) to the floating node (0.18 fF) and
to vbuf (0.45 fF), and as offx starts to fall both push vdiff toward the trip, so the comparator
fires before the trip that the probe measures with vdiff driven from a source. The pixels that
fire first also slow the others through the shared lines. No fix is taken in the model, because
its trips come from the probe as a block run. Moving the offx track away from the floating node's
strap and from vbuf, or shielding it, would remove the kick in the circuit itself; that drawing
change was not made or run.


## The floating node's junctions leak across C2 at 70 C

The reset switch and its two dummies sit in an n-well tied to vdiff, so that the floating node's
p+ diffusions have no bias at the reset level. Once a pixel is released, vdiff moves away from the
floating node by up to the trip (about 48 mV), and those junctions carry current between the two
ends of C2. An ON excursion (vdiff below the floating node) biases them forward. In a DC block run
at fast of the switch and the dummy alone they carried 0.55 pA out of the floating node with vdiff
50 mV below it and 0.16 pA into it with vdiff 50 mV above, against about 0.5 pA that a ramp of
0.002 % per us of log intensity drives through C2. The loop has to make up the leak on vdiff, so
slow ramps read high thresholds, ON most of all, and at 70 C the slowest ramp gives no ON event.

`make ramp` runs the ON and OFF thresholds at 1 nA at 0.05, 0.01 and 0.002 % per us of log
intensity at the comparator outputs (`signoff/ramp/ramp.toml`, outside CI). Each release comes
100 us into its ramp and 12 % of log intensity follows it. On commit c056664, extracted, ON and OFF
in % for the two pixels of each direction (first ramp, second ramp):

| corner | rate, % per us | ON | OFF |
|---|---|---|---|
| fast | 0.05 | 5.10, 5.10 | 5.22, 5.24 |
| fast | 0.01 | 6.21, 6.25 | 5.12, 5.05 |
| fast | 0.002 | none within 12.7 | 8.72, 8.88 |
| slow_hot | 0.05 | 5.53, 5.46 | 4.94, 4.96 |
| slow_hot | 0.01 | 6.05, 6.08 | 4.79, 4.74 |
| slow_hot | 0.002 | none within 12.7 | 6.59, 6.66 |
| tt | 0.05 | 6.16, 6.16 | 5.38, 5.38 |
| tt | 0.01 | 5.79, 5.85 | 4.94, 4.86 |
| tt | 0.002 | 5.68, 5.77 | 4.78, 4.69 |

Two changes of stimulus give the same picture at fast: the schematic (ON 4.81, 5.14 and none; OFF
4.93, 4.93 and 6.12, first ramp) and a release 400 us into each ramp in place of 100 us (ON 5.20,
6.23 and none; OFF 5.15, 5.10 and 8.71, first ramp). Because no ON event comes at 0.002 % per us
at fast and slow_hot, the bench's extractor stops there without a figure, and `make ramp` fails on
the drawn pixel, as it must.

We located the path with schematic runs of the same bench at fast (`signoff sim
signoff/ramp/ramp.toml ramp --corner fast --schematic`) on copies of `cells/diffamp.spice`, for
the pixels of the first ramp:

| variant | ON at 0.05, 0.01, 0.002 | OFF at 0.05, 0.01, 0.002 |
|---|---|---|
| as drawn, well on vdiff | 4.81, 5.14, none | 4.93, 4.93, 6.12 |
| no junction on the floating node (switch source and dummy at zero area and perimeter) | 4.54, 4.44, 4.69 | 4.74, 4.58, 4.65 |
| the switch's junction removed, the dummy's kept | 4.66, 4.81, 7.84 | 4.85, 4.77, 5.38 |
| the dummy's junctions removed, the switch's kept | 4.65, 4.72, 6.50 | 4.83, 4.73, 5.18 |
| well on vdd | 4.39, 3.93, 2.82 | 4.67, 4.89, 8.80 |
| gmin 1e-16 in place of 1e-15 | as drawn within 0.001 % | as drawn within 0.001 % |

Both devices' diffusions on the floating node carry the leak, and nothing else does: the kit's
cards model no gate current (igcmod and igbmod are 0), gmin plays no part, and vdiff is driven by
the amplifier. With the well on vdd the junctions are reverse biased by about 0.8 V and leak a
steady current into the floating node, which moves ON down and OFF up instead. Magic's extraction
gives the floating node 1.0 um2 and 9.3 um of junction against 0.57 um2 and 5.4 um drawn (the
dummy carries the node's whole junction once more), so the extracted pixel leaks about 1.7 times
what the drawing would.

At tt, where the junctions leak about ninety times less than at 70 C (from the kit's temperature
terms), the thresholds still move by 8 % (ON) and 13 % (OFF) between 0.05 and 0.002 % per us, most
of it between 0.05 and 0.01: the fastest rate reads high by the pixel's response time.

### A well held at the floating node's level, tried and taken out

Commit e333ac7 put the switch and both dummies in a well on vwell, a replica of the floating
node's reset level: a W/L 1.5/3 PMOS diode on a W/L 2/8 NMOS at vbdiff, the amplifier in reset at
half its current, drawn above the bias loads (the pixel grew to 54.60 um high). The floating
node's junctions then see only the replica's offset, whatever vdiff does. vwell sat 3.2 mV below
the floating node at fast and 2.9 mV above it at slow_hot in the column's operating point. DRC and
LVS were clean and the layout fault was caught (`signoff run signoff/pixel.toml`); the pixel's own
supply at tt rose from 116.3 nA to 125.6 nA. `make ramp`, extracted, in the same order:

| corner | rate, % per us | ON | OFF |
|---|---|---|---|
| fast | 0.05 | 4.52, 4.52 | 4.74, 4.75 |
| fast | 0.01 | 4.64, 4.68 | 4.22, 4.15 |
| fast | 0.002 | 4.66, 4.76 | 3.81, 3.72 |
| slow_hot | 0.05 | 4.87, 4.84 | 4.60, 4.62 |
| slow_hot | 0.01 | 4.74, 4.77 | 4.23, 4.18 |
| slow_hot | 0.002 | 4.31, 4.50 | 4.25, 4.20 |

Every ramp fired, and the schematic agreed (ON 4.44, 4.34 and 4.48 %, OFF 4.63, 4.41 and 4.23 % at
fast). The replica's offset still biased the junctions: with the well moved by a source in a copy
of the merged netlist (ngspice on the signoff run's deck, fast), no offset gave ON 4.49, 4.26 and
4.37 % and OFF 4.73, 4.29 and 4.10 %; 5 mV above the floating node gave ON 3.73 % at 0.002, 5 mV
below gave OFF 3.62 %. With about 5 mV sigma between the amplifier and the replica (an estimate
from the kit's area terms), a pixel one sigma out would still move by 10 to 13 % between 0.01 and
0.002 % per us at 70 C. The loops bench gave 131.3 degrees for the differencing loop at fast.

It was taken out (commit c58f88c) because a released pixel's floating node then has no DC path but
femtoampere junctions to vwell, and the operating point fails wherever a bench solves it with pixels
released. The step bench at tt stopped with "Too many iterations without convergence" after gmin and
source stepping failed, and an operating-point run of its deck at ss and 0 C (at 1.8 V) failed too,
while fast and ss at 70 C converged. An `.ic` of 0.9 V on the four floating nodes in
`benches/column_bench.spice` (commit abbd63f) let the step deck run through at tt, since the readout
resets every pixel from the first time point: `tools/step.py` on its trace gave 5.62 us and no bad
event (5.60 us at fast in a run without the `.ic`). That run was still voided by signoff, because
the `.ic` names each node twice, as extracted and as in the schematic, and ngspice warns of the
absent one. The loops bench has no such way: its probed pixel is released for the AC analysis, and
at tt no loop crossing was found. The old well on vdiff gave the floating node its DC path through
the very leak that this note is about.

The ramp dependence is therefore a datasheet limit, from the first table: at 70 C and 1 nA the ON
threshold reads 9 to 22 % higher at 0.01 % per us than at 0.05 % per us, and a ramp of 0.002 % per
us gives no ON event within 12.7 % while OFF reads 6.6 to 8.9 %. A mend needs both a well held at
the floating node's level and a DC state for released pixels in every bench that solves an operating
point with them, the loops bench's probed pixel included.

## The fast threshold ramp read the pixel's lag after its reversal

The threshold bench ramped pixels 0 and 2 up by 16 % over 160 us (0.1 % per us, linear in
current) while pixels 1 and 3 ramped down, held for 10 us and then reversed. The readout resets a
pixel after every event, and the extractor counted the first event of each sign after every
release. The rows take the value with the least margin to the window, and that was always the
first event after the reversal. Event lists of this deck (`make threshold-fast`,
`signoff sim signoff/records/threshold_fast.toml threshold_fast --corner tt,slow`, extracted pixel,
on the design of commit f9bc792), with the contrast from each event's last release:

| tt: time (us) | pixel | sign | contrast (%) | slow: time (us) | pixel | sign | contrast (%) |
|---|---|---|---|---|---|---|---|
| 69.22 | 1 | OFF | 5.966 | 70.16 | 1 | OFF | 6.061 |
| 69.24 | 3 | OFF | 5.968 | 70.18 | 3 | OFF | 6.063 |
| 70.90 | 0 | ON | 6.037 | 74.50 | 0 | ON | 6.395 |
| 70.92 | 2 | ON | 6.039 | 74.52 | 2 | ON | 6.397 |
| 133.50 | 1 | OFF | 6.084 | 135.48 | 1 | OFF | 6.203 |
| 133.52 | 3 | OFF | 6.084 | 135.50 | 3 | OFF | 6.203 |
| 144.86 | 0 | ON | 6.123 | 152.06 | 0 | ON | 6.436 |
| 144.88 | 2 | ON | 6.123 | 152.08 | 2 | ON | 6.436 |
| 244.42 | 0 | OFF | 6.507 | 239.20 | 0 | OFF | 6.565 |
| 244.44 | 2 | OFF | 6.511 | 239.22 | 2 | OFF | 6.569 |
| 244.60 | 3 | ON | 7.410 | 245.38 | 3 | ON | 7.763 |
| 244.62 | 1 | ON | 7.410 | 245.40 | 1 | ON | 7.763 |
| 302.04 | 3 | ON | 6.141 | 304.02 | 0 | OFF | 6.142 |
| 302.06 | 1 | ON | 6.141 | 304.04 | 2 | OFF | 6.142 |
| 308.32 | 0 | OFF | 6.077 | 307.88 | 3 | ON | 6.763 |
| 308.34 | 2 | OFF | 6.077 | 307.90 | 1 | ON | 6.763 |

The figures were ON 7.41 % and OFF 6.51 % at tt, and ON 7.76 % and OFF 6.57 % at slow, as in the
whole clean-clone run on commit 1496e41.

Cause. Pixels 1 and 3 were released at about 141.5 us, 20.5 us before their ramp turned. The light
then fell by another 2.4 %, and the ON event came once it had risen 10.0 % from its lowest point,
7.41 % above the light at the release. Across a turn the front end's lag no longer cancels between
release and event: at the release the pixel still sees the earlier, higher light, and at the event
the earlier, lower light, so both lags add to the contrast. The monotonic ON events of the same run
read 6.04 to 6.14 % at tt, so the turn added about 1.3 %, which is the lag of roughly 5 us at each end
at 0.12 % per us (an inference from these lists, not isolated by a run). On a monotonic ramp the lag
cancels and only the latency after the trip adds its rate times latency, about 0.6 % at 0.1 % per us
and a quarter of that at 0.04 % per us.

Fix. The threshold bench now ramps log intensity at 0.04 % per us as an exponential of time, one way
for each pixel (0 and 2 up, 1 and 3 down) and with no reversal. The clock starts at 190 us, so the
readout holds the pixels in reset while the ramps run for about 197 us before the first release,
and 251 us of clocked ramp follow it (9.5 % down, 10.6 % up), against 335 us clocked before. The
ramps span 16.4 % down and 19.6 % up from their start. The extractor takes each pixel's first event
after its first release, which must have the sign of the pixel's ramp. The old deck stays as the
datasheet's record of the threshold after a reversal on a 0.1 % per us ramp.

Event lists of the new bench (`signoff sim signoff/shrelo.toml threshold --corner tt,slow`,
extracted pixel, design of commit f9bc792), every pixel released at 199.04 us:

| corner | time (us) | pixel | sign | contrast (%) |
|---|---|---|---|---|
| tt | 334.88 | 1 | OFF | 5.289 |
| tt | 334.90 | 3 | OFF | 5.289 |
| tt | 342.94 | 0 | ON | 5.925 |
| tt | 342.96 | 2 | ON | 5.926 |
| slow | 338.02 | 1 | OFF | 5.407 |
| slow | 338.04 | 3 | OFF | 5.408 |
| slow | 349.64 | 0 | ON | 6.209 |
| slow | 349.66 | 2 | ON | 6.210 |

The figures are ON 5.93 % and OFF 5.29 % at tt, and ON 6.21 % and OFF 5.41 % at slow, against
7.41 % and 6.51 %, and 7.76 % and 6.57 %, from the fast deck. No pixel fires twice, because the
ramp left after a second release is at most 4.2 %. Each run had two simulations of its own and others'
on the machine: the fast deck took 98 minutes at tt and 99 at slow (689,675 time points at tt), the
new bench 112 and 109 minutes (631,901 time points at tt). The 190 us before the clock are not
cheap, because `tran 2n` caps the step at 2 ns: they take 95,028 points at tt, 500 a microsecond against
2065 a clocked microsecond, so the new bench saves only a tenth of the time points.

## The thresholds were not centred

The comparator loads dated from the schematic, before the pixel was drawn, and the ON and OFF
trips sat at about 46 and 57 mV from the reset level. The static thresholds at 1 nA then read
about 11 % apart at tt on the extraction. We set ibon and iboff once at tt on the extracted pixel,
after the mirror unit and the ramp-rate work, from runs of the light bench's 1 nA level alone
(0.01 % per us, comparator outputs; scratch copies of its deck). Each threshold is listed for the
pixel of the first ramp and of the second:

| ibon, iboff (nA) | reset switch's well | ON (%) | OFF (%) |
|---|---|---|---|
| 16.8, 25.8 | replica reference | 4.71, 4.67 | 4.22, 4.20 |
| 19.0, 18.0 | replica reference | 5.43, 5.37 | 6.10, 6.05 |
| 20.0, 19.5 | replica reference | 5.74, 5.67 | 5.68, 5.65 |
| 20.5, 17.0 | replica reference | 5.96, 5.81 | 6.39, 6.34 |
| 18.3, 21.2 | replica reference | 5.24, 5.16 | 5.25, 5.22 |
| 18.3, 21.2 | vdiff | 5.69, 5.61 | 5.68, 5.64 |
| 16.6, 23.8 | vdiff | 5.07, 5.01 | 5.03, 5.00 |
| 17.0, 23.2 | vdiff | 5.22, 5.15 | 5.17, 5.14 |

The thresholds move by about 6 % of contrast per e-fold of ibon and -5 % per e-fold of iboff. The
first set was made with the replica well of the note on the floating node's junctions, which came
out again, so the loads were set a second time on the final circuit: 17.0 nA and 23.2 nA, at every
corner. The OFF load stays above I_diff (1.16 times), so the OFF output still falls with at least
I_diff. The model bench's probe sweep at tt puts the trips at 49.5 mV (ON) and 58.0 mV (OFF) from
the reset level. At fast the same 1 nA run gives ON 5.59 % on the first ramp and 4.91 % on the
second, the ramp history of the leak across C2, and OFF 5.26 and 5.23 %.

## The slow threshold bench outgrew CI's two hours

The whole CI run of the slow-ramp threshold bench (190 us of ramp before the clock, 260 us
clocked) was stopped at its 7200 s limit inside the column's sign-off. A clean-clone run here
showed why: with eight simulations and one more on the machine, the step bench took 67 to 74
minutes a corner and the threshold bench had not finished after 84. A clocked time point now
costs 5 to 9 ms of one core, depending on how many simulations share the machine (a 16 us run
of the threshold deck at tt: 31,445 points in 227 s with two others), against about 2 ms when
the extraction was first merged (failure note above, 40,836 points in 81 s). The old circuit of
commit f9bc792 runs at the same cost today (10,883 points of a 6 us step run in 68 s, two
others on the machine), so the
pixel's new mirror unit is not the cause. A threshold run of 631,901 points then needs over an
hour a corner.

Tried first: a larger maximum step. `tran 2n 230u 0 20n` ran 230 us of the deck (190 us before
the clock) in 680 s against 1107 s, about the cost of the 95,028 points before the clock alone,
because the clock's edges, not the cap, set the step once it runs. Slower edges on the bench
clock source (0.5 and 1 ns in place of 0.1 ns, through the same kit buffer) saved 10 and 8 % of
the points of a 16 us run but took 18 and 37 % more Newton iterations, and ran 6 and 21 % slower.

Fix: the threshold deck releases each pixel about 50 us into its ramp (clock at 43 us), as the
model bench's transistor run does, and bench logic outside the column ends the run 2 us after
every pixel has fired once after its release. The rest of a ramp cannot change a pixel's first
event after its release. A pixel that never fires leaves the run to go on to 285 us, which holds
9.3 % of ramp after the release, and the extractor then reports the missing event. The
extractor accepts a trace that ends before its stop time only with `--ended-by done` and done
high at its last point, so a crashed run still reads as truncated. At tt the run now ends at
193.8 us with 333,182 points (about 151 us clocked) against 631,901.

`signoff sim signoff/shrelo.toml threshold --corner tt,slow,slow_hot,fast` on the extracted
pixel, five simulations on the machine, 48 minutes:

| corner | ON (%) | OFF (%) | run ended (us) |
|---|---|---|---|
| tt | 5.43 | 5.44 | 193.8 |
| slow | 5.97 | 5.71 | 201.1 |
| slow_hot | 4.95 | 4.98 | 181.8 |
| fast | 4.87 | 5.11 | 185.5 |

Each pair of pixels on the same ramp reads within 0.002 % of each other. With the clock at 80 us
instead (release about 87 us into the ramp, stop 322 us) the tt run gives ON 5.42 % and OFF
5.45 %, so the figure does not follow the release history.

## At 70 C the light rows hold only at the light bench's ramp rate

Before trusting the light rows we ran the light bench once at half its ramp rate: a scratch copy
of `benches/light.sp` with every time doubled (25 % ramps over 5 ms, releases at 1.6 and 6.8 ms),
`signoff sim` at the four corners on the extracted pixel, circuit of commit 0a04a05. tt and slow
hold, and the hot corners do not:

| corner | light.dev_pct (%), bench rate | at half rate | light.window_pct (%), bench rate | at half rate |
|---|---|---|---|---|
| tt | 11.8 | 12.1 | 4.57 | 4.48 |
| slow | 15.7 | 16.0 | 4.63 | 4.55 |
| slow_hot | 10.1 | 35.7 | 4.54 | 11.01 |
| fast | 10.3 | no ON event at 10 pA | 4.52 | no figure |

At slow_hot the ON threshold of the pixels on the first ramp (0 and 2) reads 8.11 % at 1 nA and
11.01 % at 10 pA at half rate, against 5.51 % and 5.87 % at the bench's rate. The pixels of the
second ramp and every OFF threshold stay between 4.7 and 6.3 %. This is the leak across C2 of the
note on the floating node's junctions: it pulls vdiff against an ON ramp, so the slower the ramp,
the more contrast an ON event needs, and at 0.002 % per us at 1 nA none comes at all (`make
ramp`). The light bench's 0.01 % per us is fast enough to hide it.

Not fixed. The leak was not mended (the replica well broke the operating point), so the ramp
dependence stays a datasheet limit, and the light and light_window rows are met at 70 C only at
the light bench's rate. It is listed in `signoff/pending` (light-ramp-rate).

## Yosys wrote its history into HOME

The readout's first run through the flow (`make -f $FLOW_HOME/Makefile` on `flow/config.mk`, HOME on
an empty folder) left `.local/state/yosys/history` in HOME, because yosys keeps its command history
even in batch mode. CI runs with an empty HOME that nothing may write to. `flow/run.sh` now runs the
flow and the timing sessions with a HOME of their own in `build/pnr/home`, with TERM and the XDG
folders unset, and KLayout makes its `.klayout` folder there too. After `make pnr` on commit
eb949ce, run without TERM, the caller's HOME was still empty.

## The readout's flow takes 21 minutes

`make pnr` on commit eb949ce took 21 minutes on two cores with other simulations on the machine.
The readout at N = 64 holds 6,319 instances with 989 registers, and routing takes most of the
time. In the pnr bench's run on the same commit, global
routing took 206 s and detailed routing 923 s. The router's pin access alone cost 170 s in global
routing and 182 s at the start of detailed routing. Detailed routing then made four passes of 1.3
to 2.4 minutes before it was clean, found one antenna violation, put in a diode and routed again
from pin access on (198 s), which added about 5 minutes.

Not fixed. The flow stays stock, and its three runs on this configuration wrote identical
databases at every step, so the same antenna is met every time. A floorplan that the global router's antenna repair leaves clean after detailed routing
would save those 5 minutes. The register count is the readout's own, because every pixel has an
8-bit reset count. With the column's 400-cycle reset (commit 0aed9ac) the counts
have 9 bits, the readout holds 6,708 instances with 1,053 registers, and `make pnr` took 17.6 minutes.

## Settling after a supply ramp at 10 pA

The settle bench ramped the supply at 1 nA only, and the power-up bench ran at 100 pA to 10 nA,
while the array's mean light reaches down to 10 pA. With a 10 pA power-up run added to both
(commit a3215eb, `signoff sim` on the extracted pixel), the bias cell settled in 2.22 ms with two
crossings at tt, 2.24 ms at slow_hot and 2.02 ms at fast, and at slow vga was outside its 1 mV
band until 2.94 ms. In the power-up bench at 10 pA at slow every pixel fired OFF at 3.134 ms,
0.11 ms after the start-up hold.

At 10 pA a photodiode node comes back down only on its photocurrent, so anything that pushes pd
up during start-up takes about a millisecond to undo. The waveforms showed four such paths:

- The vbpr sink let the clamp loads carry several times their current until half por, so every
  pd and the replica's pdr rose to carry it, and the pixels' vph and their copies on avg stayed
  low for about a millisecond after the loads relaxed.
- With vga preset at vdd the replica Mp2's drain junction was forward biased by 0.75 V into
  vphr's well, and the replica clamp took those 0.8 uA by raising pdr.
- The avg line's time constant was 0.72 ms at 10 pA: 64 diode units added 2.1 pF of gate to its
  1.4 pF of wiring and Mp3 drains, against 160 pA of copies.
- A slower supply ramp let por follow vdd, so the preset ended during a 1 ms ramp.

What was tried, on the 10 pA power-up run at tt unless stated. The figures of steps 1 to 7 come
from a scratch copy of that run in plain ngspice, without the start-up file that signoff writes
(compatibility mode hsa), and the two can differ: at ss, 1.98 V, 0 C the same circuit read
1.45 ms there and 2.39 ms under signoff, so every kept figure below is signoff's.

1. A switch that took the replica Mp2 off vga while por was low. vphr came up at once, but the run
   took 2.59 ms, now paced by the avg line. Taken out once the precharge below kept vphr high.
2. The replica fed by the avg line with no mirror. The line sources current where a photodiode
   sinks it, so nothing discharged it, and the column latched with vga at 0.22 V. Taken out.
3. A replica of npix/4 pixels behind a 1:1 mirror of four units, so the line carries its own
   current into a small diode: 0.29 ms. Kept.
4. avg lifted by one clamp-load unit while por is low, so that it arrives from above. Kept.
5. The vbpr sink released when a copy of the load carries under half its current, so the loads
   never run above it: 1.79 ms at tt and 1.81 ms at slow. Kept.
6. por on 0.5 pF and the assist at 160 nA: about 1.5 ms. Kept.
7. vg held at vdd, or a threshold under it, while por is low. No gain, and with vg at vdd the
   replica sat at the rail and vga followed it down before the pixels were up. Taken out, as was a
   current-mode assist on vg, which oscillated.
8. A hold that keeps por at zero while vdd rises faster than about 0.6 V/ms. With the diode alone
   on its node the loop bench's operating point at 10 nA became a transient one that ended in the
   preset; por now shorts the diode once high, and the operating point converges. Kept.
9. The assist's mirror gain from 16 to 64, for ss at 1.98 V and 0 C, where vga falls farthest. Kept.

With all of them (circuit of commit b3e1786, extracted pixel) the 10 pA run settles in 1.47,
1.42, 1.64 and 1.48 ms at tt, slow, slow_hot and fast with one crossing, and the power-up bench
gives no event at 10 pA to 10 nA. A 1 ms supply ramp settles within 1.42 to 1.54 ms of the ramp's
end with no crossing, and the power-up bench with a 1 ms ramp gives no event at the four corners
(scratch copies of both benches). At the crossed corners (`make crossed`) six settle within 1.35
to 1.61 ms, and sf misses: 2.14 ms with two crossings. There every pixel's pd sits about 17 mV
above its working level after the preset, and at 10 pA it comes down over about 1.5 ms, which
holds the copies on avg a few percent low. That case stood in `signoff/pending` until the
benches took the drawn array, below.

## Settling at 10 pA on the drawn array

The settle and power-up benches stood 60 of the array's 64 pixels in for a flat copy of the
schematic, with each line's extracted capacitance lumped to ground. With a copy of the pixel's
extraction in its place (every device and capacitor multiplied by 60, couplings kept between their
nets, `benches/array_drawn.spice`), the 10 pA power-up missed 2 ms: 2.44, 2.00, 1.98 and 2.29 ms
at tt, slow, slow_hot and fast after a 10 us supply ramp, and 2.42, 2.10, 2.20 and 2.42 ms after a
1 ms ramp, measured from the ramp's end (settle bench, extracted pixel, commit 1cbe191). The
schematic copy had read 1.42 to 1.64 ms.

The avg line settles on its own capacitance at the array's copies, about 160 pA at 10 pA, so any
charge coupled into it after the preset holds the replica and vga off their working point. Scratch
runs of the 10 pA power-up at tt, each moving one of the 60 pixels' couplings on avg to ground,
named the culprit: vbuf took the run from 2.20 to 1.57 ms, vph to 2.13, vboff and vg made no
difference, and all of them together gave 1.52 ms. Every pixel's vbuf rises from zero to about
0.5 V once Mp2 turns on, and the avg track ran beside the vbuf track for 19 um, 1.98 fF a pixel.

After a ramp the pixels themselves come up slowly at 10 pA. V_ph can only climb as fast as the
photocurrent discharges the capacitance between pd and V_ph (Mp1's drain in its well at V_ph,
Mnc's overlap and 2.7 fF of wiring, about 8 fF by estimate), near 1 V/ms at fast, and during a 1 ms ramp vg
rises with vdd and pumps pd up through Mp1's gate overlap, so V_ph is still some 1 V low when the
ramp ends. The avg line's time constant then sets how soon vga follows, which made the line's
capacitance the lever left in the layout. A scratch run with 30 % less wiring on avg took fast
after a 1 ms ramp from 2.10 to 1.90 ms.

What was tried, each on the settle bench at the four corners (10 us and 1 ms ramps):

1. vbuf moved off avg, same width: 1.77, 1.33, 1.48 and 1.79 ms, and 1.88, 1.52, 1.67 and
   1.95 ms, but 2.02 ms after the 1 ms ramp at the crossed corner ff_high_passives.
2. avg on the first track with an empty slot before vss (14.6 fF a pixel, was 18.7): 1.92 ms at
   worst, at ss_high_cold after the 1 ms ramp.
3. The same with the photoreceptor band's avg route on metal3, clear of the vg and vph routes on
   metal2 (14.1 fF): 1.78, 1.23, 1.30 and 1.63 ms, and 1.70, 1.38, 1.51 and 1.78 ms; the crossed
   corners settle within 1.72 and 1.87 ms. Kept. A second empty slot took the line to 13.4 fF
   only and was not kept.

The pixel is 0.65 um wider (43.70 um). The power-up bench gives no event at the four corners and
the crossed ones, nor in a scratch copy with a 1 ms ramp. With the light also ramping in over the
1 ms supply ramp (a scratch copy), less photocurrent during the ramp leaves V_ph lower at its end,
and ff_high_passives reads 2.00004 ms, at the limit; that case stood in `signoff/pending` until the mend of the next note.

## Settling at 10 pA at the top of the supply, between the ends of the temperature range

The locked corners put 1.98 V only at 0 C (ss_high_cold) and 70 C (fast, ff_high_passives). At
1.98 V and 30 C with slow transistors and high passives the 10 pA power-up after a 10 us ramp took
2.12 ms (settle bench with 0.25 us steps, extracted pixel, drawn array, commit 1c6e01f), and the
project's row `settle_warm` read 2.11 ms at 35 C (ss), 2.05 ms at 35 C (tt) and 2.08 ms at
50 C (ss, 1 ms ramp). The bench's 1 us steps had read up to 0.12 ms off, so both settle benches
now take steps of at most 0.25 us.

Waveforms of a scratch run at ss, 1.98 V, 30 C showed where the time went. During the 10 us ramp
the booster's gate capacitor to vdd lifts its boost node to about 0.6 V, its output turns on and
pulls V_ph to 1.19 V while vg, coming up through its diodes, is still at 0.52 V. Every Mp1 then
pours charge onto its pd node (pd at 0.56 V), and the clamp pulls V_ph down to near zero. Once the
loads come on V_ph jumps to 0.56 V and then climbs at 0.85 V/ms on the photocurrent, arriving
about 1.3 ms after the ramp. Meanwhile the climb's displacement current through the Mp3 drains in
V_ph's well holds avg about 15 mV high and vga 45 mV high, and vga settles only on avg's own time
constant after V_ph has arrived. At 0 C V_ph starts its climb higher and at 70 C it climbs faster,
so the time peaks in between.

What was tried, each on the 10 pA power-ups at tt, slow and fast and at ss, 1.98 V, 30 C (scratch
copies of the settle bench's runs under signoff):

1. A pull-up on vg while por is low, so that no Mp1 conducts during the ramp. V_ph came down from
   above at 0.8 ms, but that descent, after por had let avg go, pulled avg 15 mV low, and the
   runs took 1.91 to 2.16 ms (2.45 ms after a 1 ms ramp). Taken out.
2. The same pull-up gated by the vbpr start-up's sense node, to let vg go once the loads are up.
   It came on too late to stop the charge, and vg then took over 1 ms to come down with the array's
   gates in accumulation: 2.07 to 2.44 ms. Taken out.
3. vg's 10 pF capacitor to vdd in place of vss, so that vg rises with the supply. 0.97 to 1.72 ms,
   but at tt and slow vga passed 1.5 mV under its final value and back, two crossings, because vg's
   descent on the reference's 40 nA ended after por's release. A por capacitor 1.5 and 2 times
   larger delayed the release by 0.06 and 0.10 ms and left the crossing (at slow with the first,
   V_ph came within 5 mV at 0.57 ms and por passed 1 V at 0.34 ms). Not kept alone.
4. 3 with a sink of 8 I_b1 on vg through a switch that por turns off, so that vg reaches its
   working point within the preset. One crossing everywhere. Kept, with vga's 12 pF capacitor to
   vdd as well: in a scratch run at tt a 20 mV supply step in 1 us moved vbuf by 24 mV with both
   capacitors to vss, 30 mV with vg's alone to vdd, and 9 mV with both to vdd.

With 4 (commit b9f260b) `settle_warm` settles within 1.91 ms, at ss, 1.98 V, 50 C after the 1 ms
ramp, and within 1.33 ms after the 10 us ramp; ss at 60 and 70 C read 1.90 and 1.83 ms after
the 1 ms ramp (scratch). The crossed corners settle within 1.77 ms with at most one crossing and
give no power-up event (`signoff sim signoff/crossed/crossed.toml settle powerup`). With the light
ramping in over the 1 ms supply ramp (scratch) ff_high_passives reads 1.91 ms (was 2.00004),
fast 1.88, ss_high_cold 1.72 and tt 1.72 ms. The 1 ms ramp is now the slowest case: during a slow
ramp vg follows vdd at its working distance below it, and V_ph falls behind at about 1 V/ms.
