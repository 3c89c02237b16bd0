* operating-point figures with a garbled value and one printed twice
V1 a 0 1
R1 a 0 1k
.control
op
echo main_vth_0 = 0.6o8
echo main_ron_0 = 2075.8
echo main_ron_0 = 2075.8
.endc
.end
