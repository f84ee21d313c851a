.include photoreceptor.spice
.include preamp.spice
.include diffamp.spice
.include comparators.spice

* The pixel with its two loops open for the loop-gain bench: the clamp input (sense) apart from
* pd, and the differencing amplifier's drain (amp) apart from vdiff. The layout script draws it
* from the pixel, leaving out the two jumpers that close the loops.
.subckt pixel_probe pd sense vdiff amp on off rst vg vga vbpr vbsf vbdiff vbon vboff avg vdd vss
xpr pd sense vph avg vg vbpr vdd vss photoreceptor
xpa vph vga vbuf vbsf vdd vss preamp
xda vbuf vdiff amp rst vbdiff vdd vss diffamp
xcp vdiff on off vbon vboff vdd vss comparators
.ends
