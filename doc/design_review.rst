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
     - Clocked benches start from the operating point and run at most 0.42 ms clocked. Slow
       ramps and settling run in benches without the readout.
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
     - The clamp load is 40 nA, which serves a pixel at 3.6 times a 1 nA mean. At a 10 nA mean the
       pixel still goes blind. Two clamp loads that track the column mean were tried and taken out
       (design failure notes, "A bright pixel goes blind at high light"). Still open, and listed.
     - The project's row ``bright_pixel`` (bright bench: a pixel at three times the mean and a dim
       one, each stepped 20 %, at 1 nA and 10 nA of mean light).
   * - S2
     - Shot noise at 10 pA, sampled again at reset, could bring the threshold within a few sigma
       and fire events in constant light. No bench runs ``.noise``.
     - serious
     - A noise bench estimates the live and reset-sampled noise at vdiff from ``.noise`` and refers
       it to contrast. It gives about 1.4 % rms at 10 pA and 1 nA, so a 5.2 % threshold stands 3.7
       to 3.9 sigma clear. The noise hardly changes with light and nearly all of it lies below
       100 kHz: its largest sources are the differencing amplifier's load and unit, the follower
       and its sink, and the OFF comparator's devices. Still open, and listed.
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
