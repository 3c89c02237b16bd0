* sampler Monte Carlo sample: a full-scale step, then the THD record, in one transient
.param vdd=1.2
.param vcm={vdd/2}
.param swing=0.25
.param tmax=50p
.param fs=40e6
.param tone={31/128*fs}
.options reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {vcm}

* clocks, tracking from 7.5 ns into each 25 ns period, mid-hold on multiples of 25 ns
Vphi1 phi1 0 pulse(0 {vdd} 7.5n 50p 50p 9.95n 25n)
Vphi1e phi1e 0 pulse(0 {vdd} 7.5n 50p 50p 9.65n 25n)

* -0.5 V differential, +0.5 V from mid-hold at 75 ns, then the 1.0 Vpp differential tone from
* its crest at 100 ns. The sine holds its crest until its delay ends, so the tone joins the step
* without a jump.
Vstepp inp tonep pwl(0 {-2*swing} 75n {-2*swing} 75.05n 0)
Vstepn inn tonen pwl(0 {2*swing} 75n {2*swing} 75.05n 0)
Vtonep tonep 0 sin({vcm} {swing} {tone} 100n 0 90)
Vtonen tonen 0 sin({vcm} {-swing} {tone} 100n 0 90)

Xdut inp inn xp xn b1p b1n c1p c1n
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ sump sumn vcm phi1 phi1e vdd vss sampler

* step read at 92.2 ns before phi1e falls, tone samples from 175 ns to 3350 ns
.tran 25n 3350n 0 {tmax}

.control
save v(inp) v(inn) v(xp) v(xn) v(b1p) v(b1n) v(c1p) v(c1n)
run
let input = v(inp) - v(inn)
let across_b1 = (v(xp) - v(b1p)) - (v(xn) - v(b1n))
let across_c1 = (v(xp) - v(c1p)) - (v(xn) - v(c1n))

* settling step
meas tran start find input at=70n
meas tran target find input at=92.2n
let full_scale = target - start
let error_b1 = abs(input - across_b1)
let error_c1 = abs(input - across_c1)
meas tran error_b1_v find error_b1 at=92.2n
meas tran error_c1_v find error_c1 at=92.2n
let error_b1_pct = 100 * error_b1_v / full_scale
let error_c1_pct = 100 * error_c1_v / full_scale
echo error_b1_pct = $&error_b1_pct
echo error_c1_pct = $&error_c1_pct

* every mid-hold instant; the post script keeps the 128 from 175 ns
linearize across_b1 across_c1
set wr_singlescale
set wr_vecnames
wrdata mc_samples.txt across_b1 across_c1
.endc
.end
