Shrelo idle: array supply current with its bias cell and bias currents, per pixel, at 1 nA with no events
.include benches/column_bench.spice

vl0 l0 0 1
vl1 l1 0 1
vl2 l2 0 1
vl3 l3 0 1
vlrest lrest 0 1

* PIXEL COUNT
* read back in the control section, which cannot see parameters
vcount count 0 {npix}

.control
set num_threads=1
save i(vdd) v(ev_valid) v(count)
tran 2n 40u
* the average is taken from a transient, well after the power-on reset of the pixels
meas tran supply avg i(vdd) from=20u to=40u
meas tran events integ v(ev_valid) from=20u to=40u
let pixels = v(count)[0]
let pixel_na = -1e9*supply/pixels
echo "pixel_na = $&pixel_na"
echo "valid_vus = $&events"
.endc
.end
