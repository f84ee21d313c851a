Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, with only the
specification and the plan in hand. Each row below is a fault that they showed with a failing case,
the fix taken into the plan, and the bench, row or test that covers it now. A second set of cases,
found later by reading the plan and the specification, follows in the second table.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The kit photodiode card leaks 5 pA (14 pA for the n+/p-well card) at 70 C on top of the
       1 pA dark current, so the 10 pA threshold reads 1.6 to 2.5 times its 1 nA value.
     - serious
     - The bench photodiode takes only the kit card's junction capacitance, with no saturation
       current. All dark current comes from the bench source, 1 pA x 2^((T - 70)/7).
     - Row ``light`` at every corner. The bench photodiode is checked by reading its netlist:
       its only current elements are the light and dark sources and a forward-only clamp.
   * - R2
     - Reset injection of 30 mV at fast against a 65 mV trip, with A1 nearer 4.2 than 5.2, moves
       ON to 2.3 to 2.7 % and OFF to 8.1 to 8.4 %.
     - serious
     - C1/C2 = 12 with a 20 fF unit, a half-size dummy switch on the complementary phase, and a
       floating node with minimal diffusion. V_f is budgeted at 10 mV at every corner.
     - Rows ``threshold_on`` and ``threshold_off`` at every corner.
   * - R3
     - With a short reset the differencing amplifier keeps a residue that reaches vdiff ten times
       larger and fires a wrong-sign event; the reset kick also moves the unbuffered stack.
     - serious
     - Per-pixel reset counters and a follower between the stack and C1. RESET_CYCLES is 400
       (8 us) rather than 150, because a block bench still left 19 mV at vdiff after 3 us (S3).
     - Row ``function`` (``step.bad_events`` counts every wrong-sign event) and the threshold
       rows at every corner.
   * - R4
     - The OFF output falls through only I_diff/7, and the photoreceptor is slower than budgeted,
       so the 20 % down step takes 7.2 to 8.9 us at slow_hot.
     - serious
     - The OFF comparator uses r PMOS units against a load near I_diff, the ON comparator one
       unit against r I_diff, so both outputs move with at least I_diff.
     - Row ``latency`` on the down steps at slow_hot, and ``step10n``.
   * - R5
     - A subthreshold integrator slews vga from a rail at about I_b1 only, so start-up takes 2.3
       to 9 ms.
     - serious
     - The averaging capacitor is charged by a replica of Mp2 whose current grows exponentially
       with the error. A limited pull-down assist discharges it when vga is far above its working
       point, and a power-on preset holds vga at vdd for 0.25 ms so that no Mp2 starves its clamp
       while the column starts.
     - Rows ``settle`` and ``settle_ringing``, from both rails and after light steps.
   * - R6
     - A missing measurement drops out of a worst case or a sigma and the row passes on what is
       left.
     - serious
     - Every extractor fails, printing no figure, on a missing event, level, step or crossing,
       or a truncated trace. Ramps span 20 % each way.
     - Tests in ``tests/`` with a missing event, level, step, column, a truncated file and a
       garbled row.
   * - R7
     - The 50 MHz clock forces about 1.1 million time points a simulated millisecond.
     - minor
     - Clocked benches start from the operating point and run at most 0.34 ms clocked. Slow
       ramps and settling run in benches without the readout. Since the clock comes through a kit
       buffer (R13) a clocked microsecond costs three to five times as much, so the step and
       threshold benches were shortened (design failure notes).
     - CI wall time, printed by ``.ci/run``.

Second review of the plan
-------------------------

These cases were found later by reading the plan and the specification. Each was run on the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - A pixel at three times the column mean asks its clamp for 3 I_b1 in Mp2 plus its own
       photocurrent in Mp1 and Mp3. A fixed clamp load runs out, pd falls and a 20 % step on that
       pixel gives no event, while every bench lights all pixels alike.
     - serious
     - Fixed with R9: the clamp's booster sources a bright pixel's demand (67.5 nA at three times
       a 10 nA mean) and sleeps for pixels near the mean. Two earlier clamp loads that tracked the
       column mean were taken out (design failure notes).
     - The project's rows ``scene_threshold`` and ``scene_missed``.
   * - S2
     - Shot noise at 10 pA, sampled again at reset, could bring the threshold within a few sigma
       and fire events in constant light. No bench runs ``.noise``.
     - serious
     - A noise bench estimates the live and reset-sampled noise at vdiff from ``.noise`` and refers
       it to contrast. At 10 nA it stays under 0.6 %, at 1 nA it reads 0.90 to 0.98 %, and at
       10 pA 1.09 to 1.21 % (whole clean-clone run on b3e1786), because the clamp input, Mp1's
       shot noise and the clamp load dominate there. Three attempts are recorded
       in the design failure notes ("Noise at 10 pA"); one of them, a larger avg mirror in the bias
       cell, is kept. Still open, and listed.
     - The project's row ``noise_margin`` (noise bench, at most 1.0 %).
   * - S3
     - The allowed 3 mV residue on the floating node reaches vdiff 13 times larger and adds to the
       injection, leaving too little of the trip voltage against mismatch.
     - serious
     - RESET_CYCLES is 400 (8 us). A block bench of the differencing amplifier gave 19 mV at vdiff
       after 3 us and 3 mV (0.23 mV on the floating node) after 8 us.
     - Rows ``function`` and the threshold rows, through the readout's own resets.
   * - S4
     - A row that takes one number from several thresholds can pass a miss: a mean hides a wide
       spread, and the largest or smallest value hides a miss on the other side of a window.
     - serious
     - Already handled. The threshold bench prints, for each sign, the value with the least margin
       to either limit of 3 % to 8 %. The mismatch bench prints pixel 0's first thresholds for
       every seed. The model bench's model.threshold_pct is the value of least margin over its light
       sweep, and the light bench's light.window_pct the same over its four levels.
     - Extractor tests with a value outside the window on each side, and in both orders.

Review of the first cut
-----------------------

The landed column was read as a designer would read it, and each case was confirmed with a short
simulation on the schematic. Every locked row was met when this review started; these cases lie
outside what the benches drove then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R8
     - The bias cell averaged the four simulated pixels only. Pixel 0 stepping +30 % alone lowered
       every mirror gain by about 7 %, and pixels 1 to 3 each fired a false OFF.
     - serious
     - The column's avg, vga, vg and bias lines are ports that the array joins, and the bias
       cell's averaging is sized for npix = 64 pixels (a parameter). Every bench holds the other 60
       pixels as a flat copy of the pixel with every device multiplied by 60, held in reset, with
       its own bench photodiode at the mean light (ngspice ignores m on a pixel instance, see the
       design failure notes). The idle bench divides the whole array's supply current by 64.
     - The project's row ``crosstalk`` (one pixel steps +100 % and then -50 % alone, no event on
       the others within 2 ms, every corner) and ``make array-size`` for the smallest array.
   * - R9
     - A pixel at a tenth of a 1 nA mean read +31 % at fast, one at a thirtieth was blind, and one
       at three times a 10 nA mean was blind at every corner.
     - serious
     - The clamp keeps a standing load and gains a booster: a copy of its input compares itself
       with a small current, and the shortfall, mirrored twelve times, sources a bright pixel's
       demand. The follower is ten units wide, so its V_GS is about 80 mV lower and the sink stays
       saturated for the dimmest pixel at fast.
     - The project's rows ``scene_threshold`` and ``scene_missed`` (pixels at 1/10 and 3 times the
       mean at 100 pA, 1 nA and 10 nA, every corner).
   * - R10
     - The readout released the pixels 400 cycles after rst_n, about 1.4 ms before vbuf came
       within one threshold of its final level, so each released pixel would fire some 140
       events.
     - serious
     - The readout holds every pixel in reset for STARTUP_CYCLES = 150000 cycles (3 ms at 50 MHz,
       1.5 times the 2 ms settling limit) after its synchronised rst_n, with one shared counter.
       Requests seen in the hold are masked for the synchroniser's depth after it.
     - The project's row ``powerup`` (supply ramp from zero, release at the hold, no event in
       the next 1 ms, every corner) and the hold checks in ``tb/readout_tb.sv`` at 150000, 1000
       and 400 cycles.
   * - R11
     - Both settle runs used uic, so the "bottom rail" run was the same start as the top one.
       Started truly low the loop took 4.45 ms at tt.
     - serious
     - The settle bench starts from power-up, from vga at vdd with por released, and from vga at
       0 V with por at vdd, each held through the operating point. The bias cell re-arms its
       power-on preset when the replica's Mp2 chain takes the replica clamp's whole current, and
       its pull-down assist is current-mode.
     - Rows ``settle`` and ``settle_ringing`` from the three starts and the light steps.
   * - R12
     - The dark_current row compared the bench source with the same formula and could not fail.
     - minor
     - Removed. The bench photodiode's only current elements are the light and dark sources and
       a forward-only clamp, which a reader can check in its netlist.
     - Row ``light`` at every corner.
   * - R13
     - Clock, rst_n and ev_ready were ideal pulses, the comparator outputs met only a bridge, and
       decks named the kit's cell library by a machine path.
     - minor
     - The bench drives clk, rst_n and ev_ready through kit buffers on a logic supply, every on
       and off line enters the readout through a kit buffer before its bridge, and no deck names
       a machine path (signoff supplies the kit cells; the smoke test fills in $PDK_ROOT).
     - The step bench and its latency, and the d_cosim smoke test.
   * - R14
     - The locked corners cross process with supply and temperature one way only.
     - check
     - Run once outside CI with ``make crossed`` (``signoff/crossed/crossed.toml``, schematic) at
       ff with 1.62 V at 0 C and at 70 C, ss with 1.98 V at 0 C, sf and fs at 1.8 V and 27 C, ss
       (1.62 V, 0 C) with low passives and ff (1.98 V, 70 C) with high passives. The headroom,
       loops, crosstalk, scene and light benches ran before the vbpr start-up sink went into the
       bias cell (it acts only while por is low), and settle, powerup and step10n (two pairs of
       20 % steps at 10 nA through the readout) after it. Every row was met: headroom 161 mV at
       least (ss, low passives), clamp, differencing and bias
       loop margins of at least 78.0, 106.1 and 88.4 degrees, scene 17.0 % and no missed
       threshold (ff, 1.62 V, 70 C), light 27.1 % (ss, low passives), settling 1.16 ms with at
       most one crossing (ss, 1.98 V), no crosstalk or power-up event, and no bad event with a
       latency of 4.0 to 4.7 us at 10 nA. The settle and powerup benches ran again on the
       extracted pixel and the drawn array of commit b9f260b, with their 10 pA runs after 10 us
       and 1 ms supply ramps: settling within 1.77 ms with at most one crossing at every crossed
       corner, and no power-up event. No row was added here; the 10 pA settling at 1.98 V between
       the ends of the temperature range has the project's row ``settle_warm``. The mismatch, threshold,
       step and idle benches were not run there.
     - The runs above, recorded here; the locked corners stay as they are.

Review of the drawn pixel
-------------------------

The drawn column was run whole and its netlists, event lists and waveforms were read. Every locked
row was met when this review started; these cases are margins that the rows did not show. Figures
below are from the extracted pixel unless a cell says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R15
     - Mp1's unit of W/L 1/1 left weak inversion at 10 nA (51.6 mV per e-fold against 31.5 mV
       at 10 pA, slow), so the pixel's gain rose with light and the light row read 29.5 % at slow.
     - serious
     - Every unit built from Mp1 is W/L 8/1 (30.3 to 39.3 mV per e-fold at slow): Mp1, Mp2, Mp3
       and the bias cell's replica photoreceptor, replica of Mp2, V_G reference, pull-down copy
       and re-arm chain. Drawn with shared diffusions, its drain leaks about 0.1 pA at fast. The
       wider gates coupled a global light step into vg and vga, so the V_G reference, the
       averaging capacitor, the replica current, the pull-down limit and the preset pull-up were
       resized (design failure notes). The light row now reads 15.7 % worst (slow; 11.8, 10.1 and 10.3 % at tt, slow_hot and fast, whole clean-clone run on 0a04a05).
     - Row ``light`` at every corner, ``make dark`` for the dark pixel at the hot corners, and
       the model's gain at three light levels.
   * - R16
     - The threshold bench ramped 16 % in 160 us and reversed, and its rows took an event after
       the reversal (7.76 % at slow) where the same pixel read about 6 % on a slow ramp.
     - serious
     - The bench ramps log intensity at 0.04 % per us as an exponential of time, one way per
       pixel in complementary pairs, releases each pixel about 50 us into its ramp and ends 2 us
       after every pixel has fired once, with 9.3 % of ramp after the release if one has not. The
       rows read ON 5.43 / 5.97 / 4.95 / 4.87 % and OFF 5.44 / 5.71 / 4.98 / 5.11 % (tt / slow /
       slow_hot / fast, extracted pixel), and a release 37 us later moves tt by 0.01 % (design
       failure notes on the fast ramp and on the bench outgrowing CI).
     - Rows ``threshold_on`` and ``threshold_off`` at every corner; ``make threshold-fast``
       keeps the fast ramp with its reversal as a record.
   * - R17
     - ON and OFF tripped 46 and 57 mV from the reset level, 15 % apart in contrast, and no row
       held the thresholds at 10 pA to 10 nA inside 3 to 8 %.
     - serious
     - ibon and iboff were set once at tt on the extracted pixel, after R15 and R19, to 17.0 nA
       and 23.2 nA: the static thresholds at 1 nA read 5.22 and 5.15 % ON and 5.17 and 5.14 % OFF
       (light bench's 1 nA level, two ramps). They stay fixed at every corner. ``tools/light.py`` prints ``light.window_pct``, the threshold of
       least margin to 3 % and 8 % over the four levels, every pixel and both signs.
     - The project's row ``light_window`` (3 to 8 %, every corner) with its extractor tests, and
       the threshold rows.
   * - R18
     - Only the bias lines and supplies abut; rst, on and off stop at the pixel's top edge, so four
       abutted pixels would leave three sets of private lines unconnected.
     - minor for the specification, serious for the product
     - Not drawn here. The README and the datasheet say that only the bias lines and supplies
       abut and that the column's private lines are routed at the column level, which is not
       drawn; a drawn column must carry twelve such tracks.
     - The README's layout section and the datasheet's known limits.
   * - R19
     - At the hot corners the ON threshold depended on the ramp and its history: a leak across C2
       through the reset switch's and dummies' junctions, whose well sat on vdiff.
     - check
     - Runs located the leak in the junctions of the floating node's diffusions in the switch's
       well, which sits on vdiff. A well on a replica reference instead stopped the drift, but
       left a released pixel's floating node with no DC path, and the operating point then failed
       in the step and loop benches at tt and slow, so that change was taken out. The dependence
       stays a datasheet limit. On the extracted pixel at fast the ON threshold reads 4.73, 5.56 %
       and no event at 0.05, 0.01 and 0.002 % per us, and OFF 5.29, 5.24 and 8.69 % (first of two
       pixels each, ``make ramp``). The model carries the drift of vdiff after a release. The
       light rows at 70 C hold only at the light bench's rate: at half of it slow_hot reads
       35.7 % and fast gives no ON event at 10 pA (listed in ``signoff/pending``). The datasheet
       states the rate dependence with a run of ``make ramp`` on commit 642fd54 at tt, slow_hot
       and fast, which gave the same ON and OFF thresholds at fast as above.
     - ``make ramp`` (``signoff/ramp/ramp.toml``, outside CI), the design failure note on the
       floating node's junctions, and the datasheet's known limits.
   * - R20
     - At 10 pA after a supply ramp the bias settled late; pixels fired.
     - serious
     - npix/4 replica, avg precharge, limited vbpr sink, ramp hold, moved avg track, vdd-referred V_G and vga, V_G preset sink.
     - Rows ``settle``, ``settle_warm``, ``powerup``; drawn array.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - A model with no leak term, compared with a first-ramp transistor run at fast, would use
       most of the 15 % agreement limit.
     - serious
     - The ramp dependence was settled before the trips were centred. The model takes the drift
       of vdiff after a release and the leak rate across C2 from block runs, and its transistor
       run uses the threshold bench's ramp rate (0.04 % per us) and release history.
     - Rows ``model_agreement`` and ``model_threshold`` at every corner, and the fault
       ``c1_six_units``.
   * - P2
     - A 16 % slow ramp after a release does not fit the clocked budget, and a second release
       with 4 % of ramp left could never fire.
     - minor
     - The span counts from the ramp's start, which runs about 50 us before the first release
       while the readout holds the pixels; 9.3 % follows the release, the extractor takes each
       pixel's first event after it, and the run ends 2 us after every pixel has fired.
     - The threshold extractor's tests and the threshold rows.
   * - P3
     - Centring the trips before the leak was mended would be undone by the mend.
     - minor
     - Done in that order: the reset switch's well was moved and taken out again (R19), and
       then ibon and iboff were set on the final circuit.
     - The light and threshold rows.
   * - P4
     - Model timing typed into the readout bench would go stale when the circuit changes.
     - minor
     - The scene bench of the readout (``tb/readout_scene_tb.sv``) sets its pixel models'
       comparator delays, time constants and refractory times as stimulus, spread over ranges
       that hold the values of the model bench at tt on commit a845feb, which its comment names.
       No value of a model run is read as the pixel's own.
     - Rows ``logic_bench`` and ``logic_reset``, and the fault ``arbiter_highest``.
