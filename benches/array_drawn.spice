* REST OF THE ARRAY, AS DRAWN
* The other npix - 4 pixels are one copy of the pixel's extraction with every device and every
* capacitor multiplied by npix - 4 (build/rest/rest_drawn.spice, written by make build). Each line
* keeps its extracted coupling to the pixel's other nets, which the schematic copy lumps to ground;
* the start-up benches need it, since the nets that the avg line couples to move for milliseconds
* after a supply ramp at 10 pA.
.include benches/array_common.spice
.include build/rest/rest_drawn.spice

xrest pdrest onrest offrest 0 vg vga vbpr vbsf vbdiff vbon vboff avg vdd 0 rest_drawn count={npix-4}
