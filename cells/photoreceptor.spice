.subckt photoreceptor pd sense vph avg vg vbpr vdd vss

* SOURCE-DRIVEN INPUT
* four units of W/L 8/1, well at vph: same unit, source and well as Mp2 and Mp3, so ratios hold
* without body-effect mismatch. W/L 8/1 keeps the unit's log slope within 30.3 to 39.3 mV per e-fold
* from 10 pA to 10 nA at slow (W/L 1/1: 31.5 to 51.6), so the pixel's gain moves less over light.
* Drawn with shared diffusions, its drain junction leaks about 0.1 pA at fast; the schematic's ad
* and pd are the drawn shares.
xmp1 pd vg vph vph sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=1.36 as=1.36 pd=8.34 ps=8.34

* CLAMP AMPLIFIER
* The input gate is its own port, sense, joined to pd by the pixel, so that a bench can break the loop there.
* W/L 2/1 input: holds pd near 0.4 V, keeps Mp1 saturated at every corner
xmnc vph sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L 2/4 standing load at vbpr: about 32 nA at tt, above a mean pixel's demand at 10 nA of light
xmpl vph vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOSTER
* A copy of the input sinks I_s from boost. Once the demand on vph leaves the input less than I_s,
* the shortfall flows in the diode and returns to vph twelve times larger. A pixel near the mean
* leaves the input more than I_s, so the booster sleeps and the loop is the single stage alone.
* two W/L 2/12 in series: I_s near 5.5 nA. Two long devices in place of series units keep the
* clocked benches within their time-out.
xmbs boost vbpr nbs vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbt nbs vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the input's own unit
xmnb boost sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Hold the booster's pole well under the loop crossing, so that the input alone carries the loop
* there. Without it the phase margin at 1.5 to 3 times a 10 nA mean fell to -14 to 21 degrees.
* W/L 16/10 gate, about 1.4 pF in inversion
xmbc vdd boost vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
* small units keep the internal poles fast; their mismatch only moves the wake-up point
xmbd boost boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbm bgate boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbp bgate bgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four output units: 3 x 4 = 12 times the shortfall, up to about 67 nA
xmbo vph bgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* AVERAGE COPY
* one unit against Mp1's four: the four copies of a column add to its mean photocurrent
xmp3 avg vg vph vph sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
.ends
