* alpha of the boosted gates: both input bootstraps at the ends of the range and the sum-side driver
.param vdd=1.2
.param vcm={vdd/2}
.param swing=0.25
.param tmax=10p

* supplies and inputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {vcm}
Vlo in_lo 0 {vcm-swing}
Vhi in_hi 0 {vcm+swing}

* clocks, tracking from 7.5 ns into each 25 ns period, phi1e falling 0.3 ns before phi1
Vphi1 phi1 0 pulse(0 {vdd} 7.5n 50p 50p 9.95n 25n)
Vphi1e phi1e 0 pulse(0 {vdd} 7.5n 50p 50p 9.65n 25n)

* clock inverters of the sampler
xinv1_p phi1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xinv1_n phi1_b phi1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xinv2_p phi1_d phi1_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xinv2_n phi1_d phi1_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xinv3_p phi1e_b phi1e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xinv3_n phi1e_b phi1e vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xinv4_p phi1e_d phi1e_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xinv4_n phi1e_d phi1e_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15

* input switches at the bottom and the top of the range
xlo in_lo out_lo well_lo phi1_d phi1_b vdd vss bootstrap
xhi in_hi out_hi well_hi phi1_d phi1_b vdd vss bootstrap

* b1 and c1 arrays of each side, their other plates held at vcm while tracking
xb1_lo0 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_lo1 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_lo2 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_lo3 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_lo4 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_lo5 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_lo6 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_lo7 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo0 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo1 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo2 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo3 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo4 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo5 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo6 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo7 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo8 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo9 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo10 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo11 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo12 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo13 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo14 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo15 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo16 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo17 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo18 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_lo19 out_lo vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_hi0 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_hi1 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_hi2 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_hi3 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_hi4 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_hi5 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_hi6 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xb1_hi7 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi0 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi1 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi2 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi3 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi4 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi5 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi6 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi7 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi8 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi9 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi10 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi11 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi12 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi13 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi14 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi15 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi16 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi17 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi18 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725
xc1_hi19 out_hi vcm sky130_fd_pr__cap_mim_m3_1 w=3.725 l=3.725

* sum-side driver and its 30 switch fingers, both ends at vcm while tracking
xdriver vcm sum_gate phi1e_d phi1e_b vdd vss sum_driver
xsum_b1p0 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_b1p1 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_b1p2 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_b1p3 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_b1p4 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_c1p0 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_c1p1 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_c1p2 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_c1p3 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_c1p4 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_sump0 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_sump1 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_sump2 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_sump3 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_sump4 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_b1n0 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_b1n1 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_b1n2 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_b1n3 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_b1n4 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_c1n0 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_c1n1 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_c1n2 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_c1n3 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_c1n4 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_sumn0 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_sumn1 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_sumn2 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_sumn3 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsum_sumn4 vcm sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15

* second track phase from 32.5 ns, phi1e starts to fall at 42.2 ns
.tran 10p 43n 0 {tmax}

.control
save v(vdd) v(in_lo) v(in_hi) v(vcm) v(xlo.gate) v(xhi.gate) v(sum_gate)
run

* read 0.7 ns before phi1e falls, as the smoke deck does
meas tran supply find v(vdd) at=41.5n
meas tran input_lo find v(in_lo) at=41.5n
meas tran input_hi find v(in_hi) at=41.5n
meas tran common find v(vcm) at=41.5n
meas tran gate_lo find v(xlo.gate) at=41.5n
meas tran gate_hi find v(xhi.gate) at=41.5n
meas tran gate_driver find v(sum_gate) at=41.5n
let alpha_lo = gate_lo / (supply + input_lo)
let alpha_hi = gate_hi / (supply + input_hi)
let alpha_min = min(alpha_lo, alpha_hi)
let alpha_driver = gate_driver / (supply + common)
echo gate_lo_v = $&gate_lo
echo gate_hi_v = $&gate_hi
echo gate_driver_v = $&gate_driver
echo alpha_lo = $&alpha_lo
echo alpha_hi = $&alpha_hi
echo alpha_min = $&alpha_min
echo alpha_driver = $&alpha_driver
.endc
.end
