.subckt column pd0 pd1 pd2 pd3 clk rst_n ev_ready ev_valid ev_sign ev_addr0 ev_addr1
+ pix_rst0 pix_rst1 pix_rst2 pix_rst3 vg vga vbpr vbsf vbdiff vbon vboff avg vdd vddd vss
xa pd0 pd1 pd2 pd3 rstb0 rstb1 rstb2 rstb3 on0 on1 on2 on3 off0 off1 off2 off3
+ vg vga vbpr vbsf vbdiff vbon vboff avg vdd vss column_pixels
xro clk rst_n ev_ready on0 on1 on2 on3 off0 off1 off2 off3
+ ev_valid ev_sign ev_addr0 ev_addr1 pix_rst0 pix_rst1 pix_rst2 pix_rst3
+ rstb0 rstb1 rstb2 rstb3 vdd vddd vss readout_io

* ESTIMATED COLUMN-LINE LOADS
* plain capacitors: request and reset lines run the column to the readout, about 0.2 fF/um
cwon0 on0 vss 20f
cwon1 on1 vss 20f
cwon2 on2 vss 20f
cwon3 on3 vss 20f
cwoff0 off0 vss 20f
cwoff1 off1 vss 20f
cwoff2 off2 vss 20f
cwoff3 off3 vss 20f
cwrst0 rstb0 vss 20f
cwrst1 rstb1 vss 20f
cwrst2 rstb2 vss 20f
cwrst3 rstb3 vss 20f
.ends
