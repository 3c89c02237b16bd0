* small DAC netlist in the form Magic writes, for the coupling report
.subckt mim_dac dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 sump sumn dummy
X0 dacp0 sump sky130_fd_pr__cap_mim_m3_1 l=3.385 w=3.385
Cw0 dacp0 sump 4.8e-16
Cw1 dacp0 dummy 9e-16
Cw2 dacp0 sumn 1.9e-17
Cw3 dacp1 sump 4.8e-16
Cw4 dacp1 dummy 9e-16
Cw5 dacp1 sumn 1.9e-17
Cw6 dacp2 sump 4.8e-16
Cw7 dacp2 dummy 9e-16
Cw8 dacp2 sumn 1.9e-17
Cw9 sump dacp3 4.8e-16
Cw10 dacp3 dummy 9e-16
Cw11 dacp3 sumn 1.9e-17
Cw12 dacp4 sump 4.8e-16
Cw13 dacp4 dummy 9e-16
Cw14 dacp4 sumn 1.9e-17
Cw15 dacp5__label5xt0 sump__label16xn4 2.4e-16
Cw16 dacp5__label5xt0 sump__label16xt1 0.244f
Cw17 dacp5 dummy 9e-16
Cw18 dacp5 sumn 1.9e-17
Cw19 dacp6 sump 4.8e-16
Cw20 dacp6 dummy 9e-16
Cw21 dacp6 sumn 1.9e-17
Cw22 dacp7 sump 4.8e-16
Cw23 dacp7 dummy 9e-16
Cw24 dacp7 sumn 1.9e-17
Cw25 dacn0 sumn 4.7e-16
Cw26 dacn0 sump 2.4e-18
Cw27 dacn1 sumn 4.7e-16
Cw28 dacn1 sump 2.4e-18
Cw29 dacn2 sumn 4.58e-16
Cw30 dacn2 sump 2.4e-18
Cw31 dacn3 sumn 4.7e-16
Cw32 dacn3 sump 2.4e-18
Cw33 dacn4 sumn 4.7e-16
Cw34 dacn4 sump 2.4e-18
Cw35 dacn5 sumn 4.7e-16
Cw36 dacn5 sump 2.4e-18
Cw37 dacn6 sumn 4.7e-16
Cw38 dacn6 sump 2.4e-18
Cw39 dacn7 sumn 4.7e-16
Cw40 dacn7 sump 2.4e-18
Cw41 sumn sump 5.47e-15
Rsubstrate untied_substrate 0 1m
.ends mim_dac
