.subckt readout_io clk rst_n ev_ready on0 on1 on2 on3 off0 off1 off2 off3
+ ev_valid ev_sign ev_addr0 ev_addr1 pix_rst0 pix_rst1 pix_rst2 pix_rst3
+ rstb0 rstb1 rstb2 rstb3 vdd vddd vss

* REQUEST INPUT CELLS
* The readout's own input gates, on the logic supply vddd, so the comparators drive a logic load.
* clk, rst_n and ev_ready come from kit buffers on the chip side and go straight to the bridge: a
* second buffer on the clock doubled the clocked benches' run time and adds no load that matters.
xbon0 on0 vss vss vddd vddd on0b sky130_fd_sc_hd__buf_1
xbon1 on1 vss vss vddd vddd on1b sky130_fd_sc_hd__buf_1
xbon2 on2 vss vss vddd vddd on2b sky130_fd_sc_hd__buf_1
xbon3 on3 vss vss vddd vddd on3b sky130_fd_sc_hd__buf_1
xboff0 off0 vss vss vddd vddd off0b sky130_fd_sc_hd__buf_1
xboff1 off1 vss vss vddd vddd off1b sky130_fd_sc_hd__buf_1
xboff2 off2 vss vss vddd vddd off2b sky130_fd_sc_hd__buf_1
xboff3 off3 vss vss vddd vddd off3b sky130_fd_sc_hd__buf_1

* INPUT BRIDGES
* thresholds follow the column supply parameter, so they sit near mid-rail at every corner
abridge_in [%vd(clk vss) %vd(rst_n vss) %vd(ev_ready vss)
+ %vd(on0b vss) %vd(on1b vss) %vd(on2b vss) %vd(on3b vss)
+ %vd(off0b vss) %vd(off1b vss) %vd(off2b vss) %vd(off3b vss)]
+ [dclk drst_n dready don0 don1 don2 don3 doff0 doff1 doff2 doff3] readout_adc
.model readout_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=5p fall_delay=5p)

* READOUT
* vectors are listed most significant bit first
adut [dready doff3 doff2 doff1 doff0 don3 don2 don1 don0 drst_n dclk]
+ [dpix_rst3 dpix_rst2 dpix_rst1 dpix_rst0 dev_sign dev_addr1 dev_addr0 dev_valid]
+ readout_cosim
.model readout_cosim d_cosim(simulation="$ROOT/build/cosim/readout_cosim.so" delay=100p)

* OUTPUT BRIDGES
abridge_out [dev_valid dev_sign dev_addr0 dev_addr1 dpix_rst0 dpix_rst1 dpix_rst2 dpix_rst3]
+ [%vd(ev_valid vss) %vd(ev_sign vss) %vd(ev_addr0 vss) %vd(ev_addr1 vss)
+ %vd(pix_rst0 vss) %vd(pix_rst1 vss) %vd(pix_rst2 vss) %vd(pix_rst3 vss)] readout_dac
.model readout_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=1n t_fall=1n)

* PIXEL RESET DRIVERS
xinv0 pix_rst0 vss vss vdd vdd rstb0 sky130_fd_sc_hd__inv_1
xinv1 pix_rst1 vss vss vdd vdd rstb1 sky130_fd_sc_hd__inv_1
xinv2 pix_rst2 vss vss vdd vdd rstb2 sky130_fd_sc_hd__inv_1
xinv3 pix_rst3 vss vss vdd vdd rstb3 sky130_fd_sc_hd__inv_1

.ends readout_io
