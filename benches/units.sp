* unit cells against the kit device, full drive
.param vdd=1.2

Vdd vdd 0 {vdd}

* nfet_u4 and its reference, w 1 um, l 0.15 um, 4 fingers
Vdn4 dn4 0 {vdd}
xn4 dn4 vdd 0 0 nfet_u4
Vrn4 rn4 0 {vdd}
xr4a rn4 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xr4b rn4 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xr4c rn4 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xr4d rn4 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* nfet_u8 and its reference, w 2 um, l 0.15 um, 8 fingers
Vdn8 dn8 0 {vdd}
xn8 dn8 vdd 0 0 nfet_u8
Vrn8 rn8 0 {vdd}
xr8a rn8 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xr8b rn8 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xr8c rn8 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xr8d rn8 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xr8e rn8 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xr8f rn8 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xr8g rn8 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xr8h rn8 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15

* pfet_u4 and its reference, w 1 um, l 0.35 um, 4 fingers, source and well at vdd
Vdp4 dp4 0 0
xp4 dp4 0 vdd vdd 0 pfet_u4
Vrp4 rp4 0 0
xq4a rp4 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xq4b rp4 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xq4c rp4 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xq4d rp4 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35

.control
op
let loss_n4 = 100 * (1 - i(vdn4) / i(vrn4))
let loss_n8 = 100 * (1 - i(vdn8) / i(vrn8))
let loss_p4 = 100 * (1 - i(vdp4) / i(vrp4))
let ref_n4 = -1e6 * i(vrn4)
let ref_n8 = -1e6 * i(vrn8)
let ref_p4 = 1e6 * i(vrp4)
echo id_ref_n4_ua = $&ref_n4
echo id_ref_n8_ua = $&ref_n8
echo id_ref_p4_ua = $&ref_p4
echo loss_n4_pct = $&loss_n4
echo loss_n8_pct = $&loss_n8
echo loss_p4_pct = $&loss_p4
.endc
.end
