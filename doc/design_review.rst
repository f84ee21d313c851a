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
       it to contrast. At 1 nA and 10 nA it stays under 1.0 %; at 10 pA it does not, because the
       clamp input, Mp1's shot noise and the clamp load dominate there. Three attempts are recorded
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
       every seed. The model's rows will take the same rule when the model is built.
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
       latency of 4.0 to 4.7 us at 10 nA. Nothing failed, so no row was added. The mismatch,
       threshold, step and idle benches were not run there.
     - The runs above, recorded here; the locked corners stay as they are.
