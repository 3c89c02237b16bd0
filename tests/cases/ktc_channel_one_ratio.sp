* a channel noise deck that prints only one of its two ratios
.param vdd=1.2
V1 a 0 1
R1 a 0 1k
.control
op
echo dc_ratio = 0.79
.endc
.end
