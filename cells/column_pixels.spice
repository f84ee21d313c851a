.subckt column_pixels pd0 pd1 pd2 pd3 rst0 rst1 rst2 rst3 on0 on1 on2 on3 off0 off1 off2 off3
+ vg vga vbpr vbsf vbdiff vbon vboff avg vdd vss
xp0 pd0 on0 off0 rst0 vg vga vbpr vbsf vbdiff vbon vboff avg vdd vss pixel
xp1 pd1 on1 off1 rst1 vg vga vbpr vbsf vbdiff vbon vboff avg vdd vss pixel
xp2 pd2 on2 off2 rst2 vg vga vbpr vbsf vbdiff vbon vboff avg vdd vss pixel
xp3 pd3 on3 off3 rst3 vg vga vbpr vbsf vbdiff vbon vboff avg vdd vss pixel
.ends
