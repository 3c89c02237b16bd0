* npair_abba input offset, 20 uA tail, both drains held at vdd
.param vdd=1.2
.param itail=20u
.param vcm=0.7
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

Vdd vdd 0 {vdd}
Vda vdd da 0
Vdb vdd db 0
Itail s 0 {itail}

* differential input about a fixed common mode
Vcm cm 0 {vcm}
Vid id 0 0
Ega ga cm id 0 0.5
Egb gb cm id 0 -0.5

xdut da db ga gb s 0 npair_abba

.control
dc vid -1m 1m 1u
let unbalance = i(vda) - i(vdb)
meas dc balance when unbalance=0
let signed = 1e6 * balance
let offset = abs(signed)
let ida = 1e6 * i(vda)[1000]
echo id_a_ua = $&ida
echo offset_signed_uv = $&signed
echo offset_uv = $&offset
.endc
.end
