* loss floor from diffusion contacts alone, nfet_01v8_lvt w 1 um finger
.param vdd=1.2
.param rcon={185/3}

* reference finger, with its own gate, drain and bulk sources for the small-signal terms
Vgr gr 0 {vdd}
Vr r 0 {vdd}
Vbr br 0 0
xr r gr 0 br sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* same finger behind its three drain and three source licons, 185 ohm each
Vg g 0 {vdd}
Vd d 0 {vdd}
Rd d di {rcon}
Rs si 0 {rcon}
xa di g si 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

.control
op
let id = -i(vr)
let floor = 100 * (1 - i(vd) / i(vr))
let vg1 = v(gr) + 1e-3
let vd1 = v(r) + 1e-3
set id = $&id
set floor = $&floor
set vg0 = $&v(gr)
set vd0 = $&v(r)
set vg1 = $&vg1
set vd1 = $&vd1

* small-signal terms of the reference by 1 mV steps
alter vgr dc = $vg1
op
let gm = (-i(vr) - $id) / 1e-3
set gm = $&gm
alter vgr dc = $vg0
alter vr dc = $vd1
op
let gds = (-i(vr) - $id) / 1e-3
set gds = $&gds
alter vr dc = $vd0
alter vbr dc = 1e-3
op
let gmb = (-i(vr) - $id) / 1e-3

* first-order loss: the source resistor lowers vgs and vbs, both resistors lower vds
let rcon = @rs[resistance]
let drop = ($gm + gmb) * rcon + $gds * 2 * rcon
let linear = 100 * drop / (1 + drop)
let id_ua = $id * 1e6
echo id_ua = $&id_ua
echo floor_loss_pct = $floor
echo linear_loss_pct = $&linear
.endc
.end
