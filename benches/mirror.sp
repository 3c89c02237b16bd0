* nmirror_1to4 and pmirror_1to4 current ratios, 20 uA references, each output drain at its reference's gate voltage
.param vdd=1.2
.param iref=20u
.csparam ratio=4
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

Vdd vdd 0 {vdd}

* nfet mirror, reference fed from vdd and diode-connected at the cell's ports
Irefn vdd gn {iref}
Eholdn holdn 0 gn 0 1
Voutn holdn dbn 0
xn gn dbn gn 0 0 nmirror_1to4

* pfet mirror, reference drawn to ground and diode-connected at the cell's ports
Irefp gp 0 {iref}
Eholdp holdp 0 gp 0 1
Voutp dbp holdp 0
xp gp dbp gp vdd vdd 0 pmirror_1to4

.control
op
let signed_n = 100 * (i(voutn) / (ratio * @irefn[dc]) - 1)
let signed_p = 100 * (i(voutp) / (ratio * @irefp[dc]) - 1)
let error_n = abs(signed_n)
let error_p = abs(signed_p)
let iref_ua = 1e6 * @irefn[dc]
let iout_n = 1e6 * i(voutn)
let iout_p = 1e6 * i(voutp)
let vgs_n = v(gn)
let vsg_p = v(vdd) - v(gp)
echo iref_ua = $&iref_ua
echo iout_n_ua = $&iout_n
echo iout_p_ua = $&iout_p
echo vgs_n_v = $&vgs_n
echo vsg_p_v = $&vsg_p
echo ratio_n_signed_pct = $&signed_n
echo ratio_p_signed_pct = $&signed_p
echo ratio_error_n_pct = $&error_n
echo ratio_error_p_pct = $&error_p
.endc
.end
