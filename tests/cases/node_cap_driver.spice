* small sum_driver netlist in the form Magic writes, for the boosted-node capacitance
.subckt sum_driver in gate track hold vdd vss
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725 m=3
X1 vcm gate__label2xt0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
R0 gate gate__label2xt0 4.0
Cw0 gate vss 4e-15
Cw1 gate__label2xt0 cascode 1e-15
.ends
