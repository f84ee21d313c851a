* ARRAY AROUND THE COLUMN
* The bias cell serves npix pixels. The deck simulates four of them one by one and its own bias cell;
* the other npix - 4 are one instance, held in reset, with a bench photodiode of the same m on the
* light node lrest (one nA a volt), which the deck drives. benches/array_rest.spice and
* benches/array_drawn.spice each add that instance.
.include benches/photodiode.spice
.include benches/bias.spice
.include cells/pixel.spice
.param npix=64

xbb ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 benchbias
xpdrest pdrest lrest 0 photodiode m={npix-4}
