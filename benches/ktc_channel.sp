* channel noise of one nfet_01v8_lvt finger at Vds = 0, against kT/C of a resistor
.param vdd=1.2
.param vcm={vdd/2}
.param alpha=0.9

Vs s 0 dc {vcm} ac 1
Vb b 0 0

* gate at vdd, where the ktc bench's operating point leaves the switch gates
Vgdc gdc 0 {vdd}
xdc dc gdc s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Cdc dc s 1p

* gate at vcm + alpha vdd, about the boosted level while tracking
Vgtrack gtrack 0 {vcm + alpha * vdd}
xtrack track gtrack s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Ctrack track s 1p

* resistor reference, kT/C at the run's own temperature
Rreference reference s 10k
Creference reference s 1p

.control
set sqrnoise
noise v(reference, s) vs dec 20 1e-3 1e14
set reference = $&onoise_total
noise v(dc, s) vs dec 20 1e-3 1e14
let dc_ratio = onoise_total / $reference
set dc_ratio = $&dc_ratio
noise v(track, s) vs dec 20 1e-3 1e14
let track_ratio = onoise_total / $reference
echo reference_v2 = $reference
echo dc_ratio = $dc_ratio
echo track_ratio = $&track_ratio
.endc
.end
