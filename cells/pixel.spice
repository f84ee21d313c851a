.include photoreceptor.spice
.include preamp.spice
.include diffamp.spice
.include comparators.spice

.subckt pixel pd on off rst vg vga vbpr vbsf vbdiff vbon vboff avg vdd vss
xpr pd pd vph avg vg vbpr vdd vss photoreceptor
xpa vph vga vbuf vbsf vdd vss preamp
xda vbuf vdiff vdiff rst vbdiff vdd vss diffamp
xcp vdiff on off vbon vboff vdd vss comparators
.ends
