* a channel noise deck whose second ratio is not a number
.param vdd=1.2
V1 a 0 1
R1 a 0 1k
.control
op
echo dc_ratio = 0.79
echo track_ratio = nan
.endc
.end
