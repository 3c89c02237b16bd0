* deck with an unknown device model, so ngspice stops
V1 a 0 1
x1 a 0 nokit_nfet w=1 l=0.15
.control
op
echo main_vth_0 = 0.6
.endc
.end
