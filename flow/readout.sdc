# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set requests     [get_ports {req_on[*] req_off[*]}]
set asynchronous [concat $requests [get_ports rst_n]]
set event_out    [get_ports {ev_valid ev_addr[*] ev_sign}]
set pixel_resets [get_ports {pix_rst[*]}]

# DRIVERS AND LOADS
# The comparators reach the readout through the column's request buffers (buf_1). A pix_rst line
# can run the column's whole height (64 pixels of 58.75 um, 3.8 mm), about 0.6 pF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $requests
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n ev_ready}]
set_load 0.01 $event_out
set_load 0.6 $pixel_resets

# EVENT HANDSHAKE
# The event consumer runs on clk, so ev_ready and the event bus have half the period each way.
set_input_delay -max 10.0 -clock clk [get_ports ev_ready]
set_input_delay -min 0.0 -clock clk [get_ports ev_ready]
set_output_delay -max 10.0 -clock clk $event_out
set_output_delay -min 0.0 -clock clk $event_out

# ASYNCHRONOUS PORTS
# The requests and rst_n have no phase to clk and each lands on a two-flop synchroniser, so they
# carry no hold or removal check. A 5 ns bound on the path to the first flop keeps the sampling
# delay short and alike across the 129 pins.
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# A pixel takes pix_rst as a level that lasts 400 cycles, so it has no hold check and its
# edge need only arrive within the period.
set_output_delay 0.0 -clock clk $pixel_resets
set_false_path -hold -to $pixel_resets
