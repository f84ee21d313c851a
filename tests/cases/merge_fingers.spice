* Hand-written case for tools/merge_parallel.py, in the form of Magic's extraction through signoff.
* Three fingers of one device, written with drain and source in both orders; two fingers of another
* size on the same nets; three MIM units and one with its plates the other way; a dummy; wires.
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=1 ps=5 w=4 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=4 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=3 ps=12 w=4 l=1
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1
X4 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1
X5 a b sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X6 a b sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X7 b a sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X8 a b sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0 ps=0 w=1.5 l=1.5
Cw0 a b 1.5e-16
Cw1 a vss 2e-15
.ends cell
