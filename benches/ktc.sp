* sampler kT/C noise: differential noise across b1 and c1 with the block held in track
.param vdd=1.2
.param vcm={vdd/2}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {vcm}

* track held, both clocks high
Vphi1 phi1 0 {vdd}
Vphi1e phi1e 0 {vdd}

* inputs at vcm, inp carries the noise analysis reference
Vinp inp 0 dc {vcm} ac 1
Vinn inn 0 {vcm}

* Hold each bootstrap capacitor at VDD, the charge it carries into track. A DC solution alone
* leaves the capacitors empty and the boosted gates near vdd instead of vin + VDD.
Vboot_p xdut.xboot_p.top xdut.xboot_p.bottom {vdd}
Vboot_n xdut.xboot_n.top xdut.xboot_n.bottom {vdd}
Vboot_driver xdut.xdriver.top xdut.xdriver.bottom {vdd}

Xdut inp inn xp xn b1p b1n c1p c1n
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ sump sumn vcm phi1 phi1e vdd vss sampler

* voltage across each array on each side, differenced by the noise output
Eb1p across_b1p 0 xp b1p 1
Eb1n across_b1n 0 xn b1n 1
Ec1p across_c1p 0 xp c1p 1
Ec1n across_c1n 0 xn c1n 1

.control
* ngspice's KLU solver has no noise analysis, so this deck goes back to the sparse one
option sparse

* boosted gates at the track operating point
op
echo boosted_gate_v = $&v(xdut.xboot_p.gate)
echo sum_gate_v = $&v(xdut.sum_gate)

* integrated noise in V^2, so a negative contribution keeps its sign
set sqrnoise

* 1 Hz to 100 THz, with every device's share written for the post script
noise v(across_b1p, across_b1n) vinp dec 50 1 1e14 1
print all > ktc_b1.txt
echo b1_noise_v2 = $&onoise_total
noise v(across_c1p, across_c1n) vinp dec 50 1 1e14 1
print all > ktc_c1.txt
echo c1_noise_v2 = $&onoise_total

* a decade more at each end
noise v(across_b1p, across_b1n) vinp dec 50 0.1 1e15
echo b1_wide_noise_v2 = $&onoise_total
noise v(across_c1p, across_c1n) vinp dec 50 0.1 1e15
echo c1_wide_noise_v2 = $&onoise_total
.endc
.end
