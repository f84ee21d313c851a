Shrelo pixel column
===================

Shrelo is a column of four temporal-contrast pixels for a SKY130 event-vision sensor, with the
global adaptive bias cell that serves their array and a clocked readout. A pixel reports a signed
event when its photocurrent has moved by about 5 % contrast since its last reset, without trim.
Each pixel clamps its photodiode with an active-input photoreceptor, copies the photocurrent through
a source-driven PMOS mirror into a stack of three diode-connected nfet_01v8_lvt (a transimpedance
preamplifier with about four times the gain of a plain log photoreceptor), buffers the stack
voltage, and differentiates it with a switched-capacitor amplifier (C1/C2 = 12, MIM). Two
common-source comparators raise an ON or OFF request. The readout synchronises the requests, grants
them by fixed priority, presents the address and sign, and resets the granted pixel. The bias cell
holds the array's mean stack current at I_b1 = 10 nA over three decades of light.

Block diagram
-------------

::

     pd  +---------------+ vph +--------------+ vbuf +--------------+ vdiff +-------------+ on/off
    ---->| photoreceptor |---->| preamp       |----->| diffamp      |------>| comparators |-------+
         | Mp1, clamp,   |     | Mp2 mirror,  |      | C1 12 units, |       | ON, OFF     |       |
         | Mp3 copy      |     | lvt stack,   |      | C2, reset    |       +-------------+       |
         +---------------+     | follower     |      +--------------+                             |
              | avg            +--------------+             ^ rst                                 v
              v                       ^ vga                 |                      +----------------------+
         +-------------------------------------+            +----------------------| readout (per column) |
         | bias cell (one for the array):      |                      pix_rst      | synchronisers,       |
         | replica photoreceptor and Mp2,      |                                   | fixed priority,      |
         | averaging capacitor, V_G reference, |                                   | reset counters,      |
         | bias masters, power-on preset       |                                   | start-up hold        |
         +-------------------------------------+                                   +----------------------+
                                                                                     ev_valid ev_addr ev_sign

Pins
----

The column (``cells/column.spice``, subcircuit ``column``):

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - Pin
     - Direction
     - Domain
     - Meaning
   * - pd0 to pd3
     - in
     - vdd
     - Photodiode node of each pixel. The photodiode is outside the cell, and its cathode joins here.
   * - clk
     - in
     - vddd
     - Readout clock, 50 MHz.
   * - rst_n
     - in
     - vddd
     - Readout reset, active low, asserted asynchronously and released on the clock.
   * - ev_ready
     - in
     - vddd
     - The consumer takes the presented event at a rising clock edge where ev_valid and ev_ready
       are both high.
   * - ev_valid
     - out
     - vddd
     - An event is presented.
   * - ev_addr1, ev_addr0
     - out
     - vddd
     - Address of the presented pixel.
   * - ev_sign
     - out
     - vddd
     - 1 for an ON event (light up), 0 for OFF.
   * - pix_rst0 to pix_rst3
     - out
     - vddd
     - Each pixel's reset as the readout drives it, high while the pixel is held in reset.
   * - vg, vga, vbpr, vbsf, vbdiff, vbon, vboff
     - in
     - vdd
     - Bias lines from the bias cell, shared by every pixel of the array.
   * - avg
     - out
     - vdd
     - Each pixel's quarter copy of its photocurrent, summed over the array into the bias cell.
   * - vdd
     - supply
     -
     - Analog supply of the pixels and the bias cell.
   * - vddd
     - supply
     -
     - Logic supply of the readout and its input buffers, at the same voltage as vdd.
   * - vss
     - ground
     -
     - Common ground.

The bias cell (``cells/biascell.spice``, subcircuit ``biascell``, parameter ``npix``) takes the
bench currents below on its ``ib*`` pins, drives the bias lines, and sinks the array's avg line.
Its ``vgadrive`` pin is tied to vga.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd and vddd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Mean photocurrent of the array
     - 0.01
     - 1
     - 10
     - nA
   * - A pixel's photocurrent against the array mean
     - 1/10
     -
     - 3
     -
   * - Photodiode dark current (bench model), 1 pA at 70 C halving every 7 C
     -
     -
     - 1
     - pA
   * - Photodiode capacitance (bench model at 0.42 V reverse bias, tt)
     -
     - 35
     -
     - fF
   * - Clock
     -
     - 50
     -
     - MHz
   * - Pixels served by one bias cell (``npix``)
     - 20
     - 64
     -
     -

The corners of every figure below are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C), slow_hot
(ss, 1.62 V, 70 C) and fast (ff, 1.98 V, 70 C). The smallest array is the record of
``make array-size`` (run D below). An array of fewer pixels lets one pixel's change move the mean
enough that the bias cell's adaptation fires the others.

Bias currents
-------------

The bias currents come from the chip's reference and are the same at every corner. A current
"into" a pin is sunk by the bias cell.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 55

   * - Pin
     - Current
     - Direction
     - Use
   * - ib1
     - 10 nA
     - into
     - I_b1, the mean stack current that the loop holds, and the replica sinks' reference
   * - ibpr
     - 10 nA
     - out of
     - the photoreceptor's clamp load (four units in series, 40 nA a pixel)
   * - ibsf
     - 4 nA
     - into
     - the follower sink (8 nA a pixel)
   * - ibdiff
     - 20 nA
     - into
     - the differencing amplifier's load
   * - ibon
     - 17.0 nA
     - into
     - the ON comparator's load, set so that the static thresholds centre at tt
   * - iboff
     - 23.2 nA
     - into
     - the OFF comparator's load
   * - ibg
     - 20 nA
     - out of
     - the V_G reference, at 4 I_b1 through its diodes

Start-up and reset
------------------

- While rst_n is low every pix_rst is high and ev_valid is low, from the first instant, with or
  without a clock.
- rst_n is released on the clock through a two-flop synchroniser. The readout then holds every
  pixel in reset for 150000 cycles (3 ms at 50 MHz), and presents nothing meanwhile.
- The bias cell settles from a supply ramp from zero at 10 pA of mean light, after a 10 us ramp
  and, counted from the ramp's end, after a 1 ms ramp, within 1.74 ms at the four corners and
  within 1.91 ms at 1.98 V and 20, 35 and 50 C, where this settling peaks (ss, 50 C, 1 ms ramp),
  and within 0.96 ms at 1 nA (run A). At the seven crossed corners it settles within 1.77 ms, and
  with the light ramping in over a 1 ms supply ramp within 1.91 ms (run M). The hold therefore
  leaves more than 1 ms of margin. Settling takes longest at 10 pA after a slow ramp: V_G then
  follows vdd at its working distance below it, and each pixel's V_ph follows only as fast as the
  photocurrent discharges the capacitance between pd and V_ph, near 1 V/ms. After a fast ramp
  V_G, whose capacitor is on vdd, comes up with the supply, so no Mp1 charges its pd node, and a
  sink brings V_G to its working point while por is low, so V_ph arrives from above. While vdd
  rises faster than about 0.6 V/ms the preset's timer waits, so it starts when the ramp ends. No pixel fires within 1 ms after the hold
  ends, at 10 pA, 100 pA, 1 nA and 10 nA of constant light, at every corner (run A, powerup row),
  nor at 10 pA and 1 nA after a 1 ms ramp (run L, on the bias cell before V_G's capacitor moved
  to vdd; not rerun).
- After each granted event the pixel's pix_rst is high for 400 cycles (8 us), which lets the
  differencing amplifier settle. Each pixel has its own counter, so other pixels are granted
  meanwhile. A pixel is masked for two cycles after its reset falls, so a request that was still
  in the synchroniser is never granted.
- A pixel's request must fall within its reset plus those two cycles. The comparators' delays
  are about 0.6 us (ON) and 1.5 us (OFF) at tt (run C), well inside the 8 us reset.

Electrical characteristics
--------------------------

Run A is the whole clean-clone ``.ci/run`` on commit 7a1b5bf (2026-12-22, empty HOME, shared
limits beside it). Every figure of run A is from the extracted pixel: four drawn and extracted
pixels in the column, the bias cell, the rest of the array and the readout's kit cells from their
SPICE netlists. In the settle and power-up benches the rest of the array is a copy of the pixel's
extraction, and elsewhere a copy of its schematic. Each corner's figure is the worst of its bench there, and a threshold is the value
with the least margin to 3 % or 8 %. Min and max are over the four corners; typ is tt.

.. list-table::
   :header-rows: 1
   :widths: 34 26 8 8 8 8 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - ON threshold
     - ramp of log intensity at 0.04 % per us, 1 nA, first event after a release
     - 4.89
     - 5.45
     - 5.99
     - %
     - A
   * - OFF threshold
     - as above
     - 4.97
     - 5.43
     - 5.71
     - %
     - A
   * - Threshold sigma, ON
     - 30 fixed seeds, tt
     -
     - 0.74
     -
     - %
     - A
   * - Threshold sigma, OFF
     - 30 fixed seeds, tt
     -
     - 0.41
     -
     - %
     - A
   * - Threshold change over light
     - 10 pA, 100 pA, 10 nA against 1 nA, bias cell adapted, 0.01 % per us
     - 10.0
     - 11.8
     - 15.7
     - %
     - A
   * - Threshold over light nearest to 3 % or 8 %
     - every pixel at 10 pA, 100 pA, 1 nA and 10 nA, as above
     - 4.55
     - 4.58
     - 4.67
     - %
     - A
   * - Latency, 20 % step at 1 nA, through the readout
     - to the step's first event
     - 6.12
     - 6.22
     - 7.00
     - us
     - A
   * - Latency, 20 % step at 10 nA
     - as above
     - 4.62
     - 4.72
     - 5.16
     - us
     - A
   * - Bias settling
     - supply ramp from zero at 1 nA, and at 10 pA in 10 us and in 1 ms (from its end), vga from
       either rail, and light steps from 1 nA to 100 pA and back
     - 1.31
     - 1.62
     - 1.74
     - ms
     - A
   * - Bias settling at 1.98 V
     - the two 10 pA power-ups above at 1.98 V and 20, 35 and 50 C, with each corner's process
       and passives
     - 1.84
     - 1.89
     - 1.91
     - ms
     - A
   * - Mp2 source-drain voltage over the stack
     - 10 pA, 1 nA and 10 nA, bias cell adapted
     - 165
     - 577
     - 1083
     - mV
     - A
   * - Pixel supply current, biases included
     - tt, 1 nA, no events
     -
     - 120.7
     -
     - nA
     - A
   * - Phase margin, photoreceptor loop
     - pixel at the array mean, 10 pA, 1 nA and 10 nA
     - 58.8
     - 62.9
     - 66.5
     - deg
     - A
   * - Phase margin, differencing loop
     - reset switch open
     - 122.6
     - 122.6
     - 128.3
     - deg
     - A
   * - Phase margin, bias loop
     - 100 pA and 1 nA
     - 87.2
     - 87.8
     - 88.4
     - deg
     - A
   * - Threshold change of a pixel at 1/10 or 3 times the mean
     - 100 pA, 1 nA and 10 nA means, 25 % ramps
     - 10.3
     - 12.4
     - 14.2
     - %
     - A
   * - Noise between a reset and an event, rms contrast
     - 10 pA, estimate from .noise at vdiff, 100 Hz to 10 MHz
     - 1.10
     - 1.12
     - 1.22
     - %
     - A
   * - Difference of the model's thresholds from the transistors'
     - 1 nA ramp, timed model with parameters from block runs at the same corner
     - 5.11
     - 6.61
     - 7.87
     - %
     - A

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are
silent in transient. It is above the project's own 1.0 % target at 10 pA (see Known limits). At
1 nA it reads 0.90 to 0.98 % and at 10 nA 0.50 to 0.54 %.

Yield
-----

The mismatch bench ramps one pixel of the column at 1 nA with the kit's mismatch drawn for every
device, and takes the first ON and the first OFF threshold after a release. ``make yield`` runs it
at slow and fast with the same 30 fixed seeds as the sigma rows at tt (run B, extracted pixel).

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 12 12 26

   * - Corner
     - Seeds
     - ON lowest
     - ON highest
     - OFF lowest
     - OFF highest
     - Seeds outside 3 to 8 %
   * - slow
     - 30
     - 3.97
     - 7.85
     - 5.09
     - 6.80
     - 0
   * - fast
     - 30
     - 3.17
     - 6.29
     - 4.70
     - 5.96
     - 0

Thresholds are in %. Over the 30 seeds the ON threshold has a mean of 6.08 % and a sigma of
0.91 % at slow, and 4.83 % and 0.74 % at fast; OFF has a sigma of 0.42 % and 0.30 %. Every seed
is inside the window, but a normal distribution with those figures puts about 1.7 % of pixels
above 8 % (ON at slow) and about 0.7 % below 3 % (ON at fast). The specification holds the sigma
at typical only; an array of 64 pixels at the slow corner should expect about one pixel whose ON
threshold reads above 8 %.

Readout
-------

The readout is one SystemVerilog module (``rtl/readout.sv``) with parameters N (pixels),
RESET_CYCLES and STARTUP_CYCLES. The column uses N = 4, RESET_CYCLES = 400 (8 us) and
STARTUP_CYCLES = 150000 (3 ms). Each request passes a two-flop synchroniser, the lowest pending
address wins, and a pixel with both requests is reported ON first. An event stays presented until
ev_valid and ev_ready meet at a clock edge. In simulation the module runs inside ngspice through
d_cosim and Verilator; on the chip it is standard cells.

.. list-table::
   :header-rows: 1
   :widths: 44 16 16 24

   * - Figure
     - Value
     - Limit
     - Run
   * - Failures of the scene bench among pixel models (N = 4 and 64) and the reset test
     - 0
     - 0
     - A
   * - Checks made
     - 327,464
     -
     - A
   * - Unknown output bits after rst_n, inputs unknown before it
     - 0
     - 0
     - A
   * - Setup slack, worst of slow and fast, 5 % derate, 50 MHz
     - 4.28 ns
     - at least 0
     - A
   * - Hold slack, worst of slow and fast, 5 % derate
     - 0.100 ns
     - at least 0
     - A
   * - Routing DRC violations and unrouted nets
     - 0
     - 0
     - A
   * - Die area at N = 64 (routed, sky130_fd_sc_hd)
     - 121,309 um2
     -
     - A

The request inputs are asynchronous and are bounded to 5 ns from pin to the first synchroniser
flop. The readout at N = 64 holds 1,053 registers, 576 of them in the pixels' reset counts.

Curves
------

The plots are made by ``make plots`` (``tools/plots.py``) from run K, the records E, G and I and
the model curves of run H, each named in its plot's note, all with the bias cell of 4c6216b. A model curve is the timed model's with parameters from block runs of the extracted pixel at
its corner; a transistor point is from the extracted pixel.

.. figure:: plots/threshold_light.png

   ON and OFF thresholds against light with the bias cell adapted, at the comparator outputs (light
   bench, extracted), with the model's sweep as lines.

.. figure:: plots/latency_light.png

   Latency of a 20 % step through the readout against light (model), with the step benches'
   transistor points at 1 nA and 10 nA (extracted).

.. figure:: plots/threshold_ramp_rate.png

   First ON and OFF threshold at 1 nA against the ramp rate of log intensity (model), with
   ``make ramp`` and the fast-ramp record of ``make threshold-fast`` (extracted). Below 0.01 % per
   us at 70 C the model's curve does not follow the pixel, whose ON threshold at fast already
   fails the 8 % limit at 0.005 % per us.

.. figure:: plots/scene_range.png

   Threshold of a pixel away from the array mean against a pixel at the mean (``make
   scene-range``, extracted).

.. figure:: plots/settle_light.png

   The bias cell's settling after the whole array's light steps from 1 nA to 100 pA and back
   (settle bench, extracted).

.. figure:: plots/global_step.png

   Events of the four pixels after the whole array steps by 20 % and back (model).

.. figure:: pixel_layout.png

   The drawn pixel, 43.70 um by 58.75 um (``make plot``).

Known limits
------------

Adaptation events after a global change of light
   The bias cell adapts to the array's mean log intensity, so a global change of light is
   reported by every pixel and then adapted away. While the bias cell adapts, each pixel fires
   about ln(1 + c)/theta events of the opposite sign, about three after a 20 % step. This is the
   architecture's own behaviour. In the model (run H), after a global step of
   +20 % at 1 nA every pixel fires one ON event 3.1 to 6.5 us later and then two OFF events, and
   after a step of -20 % one OFF and three ON events, at tt, fast and slow_hot alike. The
   adaptation time constant is 0.12 ms at tt, and the opposite events come within 1 ms.

Smallest array per bias cell
   20 pixels. With 16 pixels or fewer, one pixel that steps +100 % and -50 % alone moves the
   mean enough that the adaptation fires the others (run D).

Private lines of the drawn pixel
   Only the bias lines and the supplies abut from pixel to pixel. Each pixel's rst, on and off
   leave it at its top edge and are not carried past the pixels above, so a drawn column must
   route twelve private tracks for four pixels at the column level, which is not drawn.

Ramp rate at 70 C
   A leak across C2 through the junctions of the floating node's diffusions pulls vdiff against
   an ON ramp at 70 C, so a slow rise of light needs more contrast for an ON event, and a very slow
   one gives none. The thresholds at 1 nA at the comparator outputs (run E, first ON and OFF of
   each pixel after a release 100 us into its ramp, in %):

   .. list-table::
      :header-rows: 1
      :widths: 16 28 28 28

      * - Corner
        - 0.05 % per us, ON / OFF
        - 0.01 % per us, ON / OFF
        - 0.002 % per us, ON / OFF
      * - tt
        - 5.42 / 5.52 to 5.56
        - 5.19 to 5.20 / 5.12 to 5.13
        - 5.19 to 5.28 / 4.96 to 4.97
      * - slow_hot
        - 4.89 to 4.95 / 5.03 to 5.07
        - 5.52 to 5.53 / 4.93 to 4.94
        - none within 12 % / 6.71 to 6.80
      * - fast
        - 4.68 to 4.73 / 5.29 to 5.32
        - 5.47 to 5.56 / 5.24 to 5.25
        - none within 12 % / 8.69 to 8.86

   At 70 C the ON threshold therefore rises as the rise of light slows. It is inside the
   specification's window at 0.01 % per us of log intensity (10 % per ms) and faster. At
   0.005 % per us the extracted pixel's ON threshold at fast already fails the 8 % limit, and no
   ON event comes at 0.002 % per us. The model's ramp-rate curve does not follow the pixel below
   0.01 % per us at 70 C, as the model notes say. The light rows hold at 70 C only at the light bench's rate of 0.01 % per us:
   at half that rate slow_hot reads a 35.7 % change over light and fast gives no ON event at 10 pA
   (run F). At tt each pixel's threshold moves by at most 4.5 % of its value (ON) and 11.9 % (OFF)
   over the three rates.

Threshold after a reversal of light
   On a fast ramp the threshold reads higher after the light has turned, because the front end's
   lag then adds at both ends: at the release the pixel still sees the earlier light, and at the
   event it sees the light from before the turn. ``make threshold-fast`` ramps log intensity by
   16 % each way at 0.1 % per us, holds for 10 us and reverses, through the readout (run I,
   extracted pixel, first events of each sign after each release, in %):

   .. list-table::
      :header-rows: 1
      :widths: 16 28 28 28

      * - Corner
        - Monotonic ramp, ON / OFF
        - After the reversal, ON / OFF
        - ``make ramp`` at 0.05 % per us, ON / OFF (run E)
      * - tt
        - 5.69 to 5.73 / 5.94 to 6.13
        - 7.05 / 6.89
        - 5.42 / 5.52 to 5.56
      * - slow
        - 6.20 to 6.23 / 6.22 to 6.41
        - 7.44 / 7.10
        -
      * - slow_hot
        - 5.15 to 5.22 / 5.46 to 5.69
        - 6.61 / 6.43
        - 4.89 to 4.95 / 5.03 to 5.07
      * - fast
        - 4.99 to 5.04 / 5.58 to 5.77
        - 6.35 / 6.48
        - 4.68 to 4.73 / 5.29 to 5.32

   The first event after a reversal reads 1.2 to 1.4 % above the monotonic ones and reaches
   7.44 % at slow, 0.56 % under the specification's 8 %. The threshold rows of run A take a slow
   ramp of 0.04 % per us with no reversal, which the specification defines.

Intra-scene range
   A pixel at a tenth or three times the array mean keeps its thresholds within 14.2 % of a mean
   pixel's at every corner (run A). Beyond that (run G, extracted pixel, 25 % ramps, at 100 pA,
   1 nA and 10 nA of mean light, within 30 % and none missed):

   - dimmest pixel that works: 1/50 of the mean at tt and slow, 1/20 at slow_hot (1/30 reads
     40 % off at a 10 nA mean), and 1/10 at fast (1/20 reads 85 to 145 % off);
   - brightest pixel that works: three times the mean at every corner, and six times at 100 pA
     and 1 nA means (at most 15.4 % off). At a 10 nA mean a pixel at four times reads 113 to
     176 % off, and at five or six times it misses events, because the clamp's booster tops out
     near 67 nA.

Noise at 10 pA
   The noise between a reset and an event is estimated at 1.10 to 1.22 % rms contrast at 10 pA
   (run A), above the project's own 1.0 % target, so a 5 % threshold is about 4 sigma clear
   there rather than 5. At 1 nA the estimate is 0.90 to 0.98 %, and at 10 nA 0.51 to 0.54 %.
   Three
   attempts to lower it are recorded in the design failure notes ("Noise at 10 pA").

Latency at 10 nA
   The stretch target of 3 us at 10 nA is not met: 4.62 to 5.16 us (run A).

Open items
   Every row of ``signoff/pending`` after run A, with its reason:

   - ``shrelo:spec:noise_margin``: the noise estimate above, 1.12 % at tt and 1.22 % at slow at
     10 pA, against the project's 1.0 %, after three attempts.
   - ``light-ramp-rate``: the ramp-rate dependence above, after three attempts to mend the leak.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 6 54 20 20

   * - Run
     - Command
     - Commit
     - Netlist
   * - A
     - ``.ci/run`` on a clean clone, with the shared limits beside it and an empty HOME
     - b7fdb7b
     - extracted pixel; RTL for the logic bench; routed layout for the pnr bench
   * - B
     - ``make yield`` (the same table from its command on a845feb)
     - e69bda2
     - extracted pixel
   * - C
     - ``signoff sim signoff/shrelo.toml model --corner tt`` (``make model``)
     - a845feb
     - extracted pixel, parameters of the model
   * - D
     - ``make array-size`` (the same counts as on 832129e)
     - b3e1786
     - extracted pixel
   * - E
     - ``signoff sim signoff/ramp/ramp.toml ramp --corner fast,slow_hot,tt`` (``make ramp`` with
       tt added); at fast and slow_hot the extractor stops at 0.002 % per us, and the two faster
       rates were read with ``tools/ramp.py`` alone
     - 642fd54
     - extracted pixel
   * - F
     - a scratch copy of the light bench with every time doubled, at the four corners
     - 0a04a05
     - extracted pixel
   * - G
     - the two sweeps of ``make scene-range``
     - 642fd54
     - extracted pixel
   * - H
     - ``make model-curves``, the first step of ``make plots``
     - aec8086
     - model, parameters from the extracted pixel
   * - I
     - ``make threshold-fast``
     - a845feb
     - extracted pixel
   * - K
     - ``.ci/run`` on a clean clone, as run A
     - 4c6216b
     - as run A
   * - L
     - scratch copies, in ngspice with signoff's start-up file, of the settle bench's power-up run
       at 100 pA, 1 nA and 10 nA with 10 us and 1 ms supply ramps at the four corners, and at 10 pA
       with the light also ramping in over a 1 ms supply ramp at tt, fast, ss_high_cold and
       ff_high_passives, and of the power-up bench with a 1 ms ramp and the release 3 ms after it
       at 10 pA and 1 nA at the four corners; ``signoff sim
       signoff/crossed/crossed.toml settle powerup`` at the seven crossed corners (the two benches
       of ``make crossed``)
     - b7fdb7b
     - extracted pixel, drawn array
   * - M
     - ``signoff sim signoff/crossed/crossed.toml settle powerup`` at the seven crossed corners,
       and scratch copies under signoff of the settle bench's 1 ms power-up at 10 pA with the
       light ramping in over the ramp, at tt, fast, ss_high_cold and ff_high_passives
     - b9f260b
     - extracted pixel, drawn array

No cell netlist or layout script of the column changed between commits 832129e and 4c6216b.
Runs B, C, E to I and K were made with the bias cell of 4c6216b, before its start-up was
reworked in b3e1786, and with the pixel drawn before b7fdb7b moved its avg track, with the same
readout as run A. The rework moved the bias cell's operating point at 10 pA at fast by 7 mV on
vga, and the avg track's move took the light row at fast from 15.0 to 10.5 % (README), so their
10 pA figures at the hot corners may differ from run A's.
