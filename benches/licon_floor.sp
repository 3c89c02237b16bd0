* loss floor from diffusion contacts alone, nfet_01v8_lvt w 1 um finger
.param vdd=1.2
.param rcon={185/3}

Vg g 0 {vdd}

* reference finger
Vr r 0 {vdd}
xr r g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* same finger behind its three drain and three source licons, 185 ohm each
Vd d 0 {vdd}
Rd d di {rcon}
Rs si 0 {rcon}
xa di g si 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

.control
op
let floor = 100 * (1 - i(vd) / i(vr))
echo floor_loss_pct = $&floor
.endc
.end
