* COLUMN WITH READOUT
* The clock runs from clock_start and rst_n rises 1 us later; the bias cell starts settled from the
* operating point. The deck drives the light sources l0 to l3 and lrest (one nA a volt).
* The clock forces about 40 time points a cycle on the whole column, and KLU solves each of them
* in two thirds of the time that ngspice's default sparse solver takes on this netlist. (ngspice
* has no noise analysis under KLU, so the option stays in the clocked decks.)
.options klu
.include benches/array_rest.spice
.include cells/column_pixels.spice
.include cells/readout_io.spice
.include cells/column.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xbias avg vga vga vg vbpr vbsf vbdiff vbon vboff ib1 ibpr ibsf ibdiff ibon iboff ibg vdd 0 biascell
+ npix={npix}
xcol pd0 pd1 pd2 pd3 clk rst_n ready ev_valid ev_sign ev_addr0 ev_addr1
+ pix_rst0 pix_rst1 pix_rst2 pix_rst3 vg vga vbpr vbsf vbdiff vbon vboff avg vdd vddd 0 column

* CLOCK, RESET AND READY
* pulses through kit buffers on the logic supply, which give them the edges of the chip's own drivers
* A deck may set clock_start later to run a ramp before any pixel is released, because the readout
* holds every pixel in reset from its first evaluation. A microsecond before the clock still takes
* 500 time points of 2 ns, against about 2050 clocked.
.param clock_start=1u
vclk clksrc 0 pulse(0 {vdd} {clock_start} 0.1n 0.1n 9.9n 20n)
vrst rstsrc 0 pwl(0 0 {clock_start+1u} 0 {clock_start+1.002u} {vdd})
vready readysrc 0 {vdd}
xdclk clksrc 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xdrst rstsrc 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
xdready readysrc 0 0 vddd vddd ready sky130_fd_sc_hd__buf_2

xpd0 pd0 l0 0 photodiode
xpd1 pd1 l1 0 photodiode
xpd2 pd2 l2 0 photodiode
xpd3 pd3 l3 0 photodiode
bdark dark 0 v=1e-12*pow(2, (temper - 70)/7)
