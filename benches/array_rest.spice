* REST OF THE ARRAY
* The other npix - 4 pixels are one flat copy of the schematic pixel whose devices are all
* multiplied by npix - 4 (benches/rest_pixel.spice).
.include benches/array_common.spice
.include benches/rest_pixel.spice

xrest pdrest onrest offrest 0 vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 rest_pixel count={npix-4}

* ARRAY LINE LOADS
* plain capacitors: each line's capacitance in one drawn pixel, the sum of every capacitor on that
* net in Magic's extraction (coupling to the neighbouring tracks lumped to ground), times the other
* pixels
cwavgr avg 0 {14.1e-15*(npix-4)}
cwvgar vga 0 {20.2e-15*(npix-4)}
cwvgr vg 0 {24.8e-15*(npix-4)}
cwbprr vbpr 0 {26.7e-15*(npix-4)}
cwbsfr vbsf 0 {17.0e-15*(npix-4)}
cwbdiffr vbdiff 0 {18.4e-15*(npix-4)}
cwbonr vbon 0 {16.6e-15*(npix-4)}
cwboffr vboff 0 {16.2e-15*(npix-4)}
