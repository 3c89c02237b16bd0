* sampler end-of-track overlap: charge through each bootstrap's Minput after phi1 falls, and in one period
.param vdd=1.2
.param vcm={vdd/2}
.param swing=0.25
.param tmax=5p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {vcm}

* clocks, tracking from 7.5 ns into each 25 ns period
Vphi1 phi1 0 pulse(0 {vdd} 7.5n 50p 50p 9.95n 25n)
Vphi1e phi1e 0 pulse(0 {vdd} 7.5n 50p 50p 9.65n 25n)

* both input levels in one run, vcm + 0.25 V into xboot_p and vcm - 0.25 V into xboot_n
Vinp inp 0 {vcm+swing}
Vinn inn 0 {vcm-swing}

Xdut inp inn xp xn b1p b1n c1p c1n
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ sump sumn vcm phi1 phi1e vdd vss sampler

* three periods to warm up, then the period from the track edge at 82.5 ns
.tran 5p 108n 0 {tmax}

.control
save i(vinp) i(vinn) v(inp) v(inn) v(vdd) v(xdut.phi1_b)
+ v(xdut.xboot_p.gate) v(xdut.xboot_n.gate) v(xdut.sum_gate)
+ v(xdut.xboot_p.bottom) v(xdut.xboot_n.bottom) v(xdut.xdriver.bottom)
+ @m.xdut.xboot_p.xminput.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xboot_n.xminput.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xboot_p.xmbulk_tie.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xboot_n.xmbulk_tie.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xboot_p.xmbulk_hold.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xboot_n.xmbulk_hold.msky130_fd_pr__nfet_01v8_lvt[id]
run

* Minput's channel current from its drain on the input toward the bottom plate, signed, so charge
* that the input takes back later in the same window is netted and only the net loss is counted
let input_hi = @m.xdut.xboot_p.xminput.msky130_fd_pr__nfet_01v8_lvt[id]
let input_lo = @m.xdut.xboot_n.xminput.msky130_fd_pr__nfet_01v8_lvt[id]
let bulk_hi = -@m.xdut.xboot_p.xmbulk_tie.msky130_fd_pr__nfet_01v8_lvt[id]
let bulk_lo = -@m.xdut.xboot_n.xmbulk_tie.msky130_fd_pr__nfet_01v8_lvt[id]
let bulk_hold_hi = @m.xdut.xboot_p.xmbulk_hold.msky130_fd_pr__nfet_01v8_lvt[id]
let bulk_hold_lo = @m.xdut.xboot_n.xmbulk_hold.msky130_fd_pr__nfet_01v8_lvt[id]
let drawn_hi = -i(vinp)
let drawn_lo = -i(vinn)

* after phi1 falls, from its edge at 92.5 ns to the next rising edge at 107.5 ns
meas tran q_overlap_hi integ input_hi from=92.5n to=107.5n
meas tran q_overlap_lo integ input_lo from=92.5n to=107.5n
meas tran q_bulk_hi integ bulk_hi from=92.5n to=107.5n
meas tran q_bulk_lo integ bulk_lo from=92.5n to=107.5n
let overlap_fc_hi = 1e15 * q_overlap_hi
let overlap_fc_lo = 1e15 * q_overlap_lo
meas tran q_bulk_hold_hi integ bulk_hold_hi from=92.5n to=107.5n
meas tran q_bulk_hold_lo integ bulk_hold_lo from=92.5n to=107.5n
let bulk_fc_hi = 1e15 * q_bulk_hi
let bulk_fc_lo = 1e15 * q_bulk_lo
let bulk_hold_fc_hi = 1e15 * q_bulk_hold_hi
let bulk_hold_fc_lo = 1e15 * q_bulk_hold_lo
echo overlap_fc_hi = $&overlap_fc_hi
echo overlap_fc_lo = $&overlap_fc_lo
echo bulk_fc_hi = $&bulk_fc_hi
echo bulk_fc_lo = $&bulk_fc_lo
echo bulk_hold_fc_hi = $&bulk_hold_fc_hi
echo bulk_hold_fc_lo = $&bulk_hold_fc_lo

* one whole period from the input sources, and Minput's share of it
meas tran q_draw_hi integ drawn_hi from=82.5n to=107.5n
meas tran q_draw_lo integ drawn_lo from=82.5n to=107.5n
meas tran q_period_hi integ input_hi from=82.5n to=107.5n
meas tran q_period_lo integ input_lo from=82.5n to=107.5n
let draw_fc_hi = 1e15 * q_draw_hi
let draw_fc_lo = 1e15 * q_draw_lo
let minput_period_fc_hi = 1e15 * q_period_hi
let minput_period_fc_lo = 1e15 * q_period_lo
echo draw_fc_hi = $&draw_fc_hi
echo draw_fc_lo = $&draw_fc_lo
echo minput_period_fc_hi = $&minput_period_fc_hi
echo minput_period_fc_lo = $&minput_period_fc_lo

* boosted levels just before phi1 falls, for the hand estimate of Cp Vg
meas tran gate_v_hi find v(xdut.xboot_p.gate) at=92.3n
meas tran gate_v_lo find v(xdut.xboot_n.gate) at=92.3n

* overlap window for the hand estimate, from Mbottom's gate at vdd/2 to Minput's gate 0.5 V above the input
let gate_over_hi = v(xdut.xboot_p.gate) - v(inp)
let gate_over_lo = v(xdut.xboot_n.gate) - v(inn)
let half_vdd = 0.5 * v(vdd)
meas tran hold_on_time when v(xdut.phi1_b)=half_vdd rise=1 td=92.5n
meas tran gate_off_time_hi when gate_over_hi=0.5 fall=1 td=92.5n
meas tran gate_off_time_lo when gate_over_lo=0.5 fall=1 td=92.5n
let overlap_ps_hi = 1e12 * (gate_off_time_hi - hold_on_time)
let overlap_ps_lo = 1e12 * (gate_off_time_lo - hold_on_time)
echo overlap_ps_hi = $&overlap_ps_hi
echo overlap_ps_lo = $&overlap_ps_lo

* bottom plates at the start of track
meas tran undershoot_v_hi min v(xdut.xboot_p.bottom) from=82.5n to=85n
meas tran undershoot_v_lo min v(xdut.xboot_n.bottom) from=82.5n to=85n
meas tran undershoot_v_driver min v(xdut.xdriver.bottom) from=82.5n to=85n
.endc
.end
