* small bootstrap netlist in the form Magic writes, for the boosted-node capacitance
.subckt bootstrap in out bulk track hold vdd vss
X0 in gate__label9xt0 out bulk sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X1 top__label7xt0 bottom__label8xt0 sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X2 top__label7xt1 bottom sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725 m=2
X3 top bottom__label8xt1 sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X4 vss vdd sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
R0 gate gate__label9xt0 12.5
R1 gate__label9xt0 gate__label9xn3 3.1
Cw0 gate vss 2e-15
Cw1 vdd gate__label9xt0 0.5f
Cw2 gate__label9xn3 top 2.5e-16
Cw3 gate gate__label9xn3 1e-15
Cw4 top vss 3e-15
Cw5 bulk gate 1.25e-16
.ends
