* nmirror_1to4 current ratio, 20 uA reference, both drains at the reference's gate voltage
.param vdd=1.2
.param iref=20u
.csparam ratio=4
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

Vdd vdd 0 {vdd}

* reference fed from vdd and diode-connected at the cell's ports
Iref vdd g {iref}

* output drain held at the gate voltage
Ehold hold 0 g 0 1
Vout hold db 0

xdut g db g 0 0 nmirror_1to4

.control
op
let iout = i(vout)
let iref_ua = 1e6 * @iref[dc]
let iout_ua = 1e6 * iout
let vg = v(g)
let signed = 100 * (iout / ($&ratio * @iref[dc]) - 1)
let error = abs(signed)
echo iref_ua = $&iref_ua
echo iout_ua = $&iout_ua
echo vg_v = $&vg
echo ratio_signed_pct = $&signed
echo ratio_error_pct = $&error
.endc
.end
