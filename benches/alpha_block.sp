* alpha of the boosted gates in the whole block: both input bootstraps and the sum-side driver
.param vdd=1.2
.param vcm={vdd/2}
.param swing=0.25
.param tmax=10p

* supplies and inputs, inp at the top and inn at the bottom of the range
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {vcm}
Vinp inp 0 {vcm+swing}
Vinn inn 0 {vcm-swing}

* clocks, tracking from 7.5 ns into each 25 ns period, phi1e falling 0.3 ns before phi1
Vphi1 phi1 0 pulse(0 {vdd} 7.5n 50p 50p 9.95n 25n)
Vphi1e phi1e 0 pulse(0 {vdd} 7.5n 50p 50p 9.65n 25n)

* DAC drives and summing plates at vcm, as in track
Xdut inp inn xp xn b1p b1n c1p c1n
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ sump sumn vcm phi1 phi1e vdd vss sampler

* second track phase from 32.5 ns, phi1e starts to fall at 42.2 ns
.tran 10p 43n 0 {tmax}

.control
save v(vdd) v(inp) v(inn) v(vcm) v(xdut.xboot_p.gate) v(xdut.xboot_n.gate) v(xdut.sum_gate)
run

* read 0.7 ns before phi1e falls, as the cell bench does
meas tran supply find v(vdd) at=41.5n
meas tran input_hi find v(inp) at=41.5n
meas tran input_lo find v(inn) at=41.5n
meas tran common find v(vcm) at=41.5n
meas tran gate_hi find v(xdut.xboot_p.gate) at=41.5n
meas tran gate_lo find v(xdut.xboot_n.gate) at=41.5n
meas tran gate_driver find v(xdut.sum_gate) at=41.5n
let alpha_lo = gate_lo / (supply + input_lo)
let alpha_hi = gate_hi / (supply + input_hi)
let alpha_min = min(alpha_lo, alpha_hi)
let alpha_driver = gate_driver / (supply + common)
echo gate_lo_v = $&gate_lo
echo gate_hi_v = $&gate_hi
echo gate_driver_v = $&gate_driver
echo alpha_lo = $&alpha_lo
echo alpha_hi = $&alpha_hi
echo alpha_min = $&alpha_min
echo alpha_driver = $&alpha_driver
.endc
.end
