* REST OF THE ARRAY, AS DRAWN
* As benches/array_rest.spice, but the other npix - 4 pixels are one copy of the pixel's extraction
* with every device and every capacitor multiplied by npix - 4 (build/rest/rest_drawn.spice, written
* by make build). Each line keeps its extracted coupling to the pixel's other nets, which the
* schematic copy lumps to ground; the start-up benches need it, since the nets that the avg line
* couples to move for milliseconds after a supply ramp at 10 pA.
.include benches/photodiode.spice
.include benches/bias.spice
.include build/rest/rest_drawn.spice
.include cells/pixel.spice
.param npix=64

xbb ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 benchbias
xrest pdrest onrest offrest 0 vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 rest_drawn count={npix-4}
xpdrest pdrest lrest 0 photodiode m={npix-4}
