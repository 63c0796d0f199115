* cell_a, extracted by Magic
.subckt cell_a in out bias vdd vss
X0 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.5
X1 tail in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.5
X2 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X3 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=2
X4 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 out vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X7 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=1
Cw0 out vss 1.5e-15
Cw1 in tail 2e-16
.ends cell_a
