* small nfet_u4 netlist in the form Magic writes, for the wiring scaler
.subckt nfet_u4 d g s b
X0 d__label0xt0 g__label2xt0 s__label1xt0 b sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=1.96 as=0.48 ps=1.96 w=4 l=0.15
Rw0 d d__label0xt0 40
Rw1 g g__label2xt0 1.5k
Rw2 s s__label1xt0 25.5
Cw0 b d__label0xt0 7.7235e-17
Cw1 d__label0xt0 g__label2xt0 0.25f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends nfet_u4
