* nfet_u4 at full drive, reading a current that no source carries
.param vdd=1.2

Vdd vdd 0 {vdd}
Vdn4 dn4 0 {vdd}
xn4 dn4 vdd 0 0 nfet_u4

.control
op
let loss = 100 * i(vmissing)
echo id_loss_pct = $&loss
.endc
.end
