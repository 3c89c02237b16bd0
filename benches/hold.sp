* sampler hold feedthrough: the in-side plates in hold against a full-scale differential tone
.param vdd=1.2
.param vcm={vdd/2}
.param swing=0.25
.param side_n=-1
.param tmax=1n
.param reltol=1e-4
.param fs=40e6
.param tone={31/128*fs}
.param warmup=400n
.param record={128/fs}
.csparam tone={tone}
.csparam tmax={tmax}
.csparam reltol={reltol}
.csparam start={warmup}
.csparam stop={warmup+record*1023/1024}
.csparam step={record/1024}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {vcm}

* clocks held in hold
Vphi1 phi1 0 0
Vphi1e phi1e 0 0

* 1.0 Vpp differential tone, with an AC part for the small-signal reading
Vinp inp 0 dc {vcm} ac {swing} sin({vcm} {swing} {tone})
Vinn inn 0 dc {vcm} ac {swing} 180 sin({vcm} {side_n*swing} {tone})

* The plates float in hold, so their DC level would be set by leakage (0.1 V at tt, 0.35 V at
* ff_hot). Hold them at vcm, as after a mid-scale sample, through resistors that shunt the tone
* by less than 1e-6 dB.
Rhold_p xp vcm 100meg
Rhold_n xn vcm 100meg

* sum-side plates and DAC drives on vcm
Xdut inp inn xp xn vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm phi1 phi1e vdd vss sampler

.control
option reltol=$&reltol
save v(inp) v(inn) v(xp) v(xn)
set wr_singlescale
set wr_vecnames

ac lin 1 $&tone $&tone
let ac_ratio = mag(v(xp) - v(xn)) / mag(v(inp) - v(inn))
let ac_feedthrough = db(ac_ratio)
echo ac_feedthrough_db = $&ac_feedthrough

* 31 tone cycles in 1024 points after the warm-up
tran $&step $&stop $&start $&tmax
let input = v(inp) - v(inn)
let inside = v(xp) - v(xn)
linearize input inside
wrdata hold_record.txt input inside

* The same tone on both inputs gives no differential signal on a symmetric block, so whatever
* the record then holds at the tone is the solver's own floor.
alterparam side_n = 1
reset
tran $&step $&stop $&start $&tmax
let input = v(inp) - v(inn)
let inside = v(xp) - v(xn)
linearize input inside
wrdata hold_common.txt input inside
.endc
.end
