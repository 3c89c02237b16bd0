* Sampler netlist before the end-of-track repair: the xschem netlist of the schematic at commit 5d7c8be
* (15-unit bootstrap, Mbottom and Mbulk_hold on hold), written by make build/spice/sampler.spice there.
* Generated, kept for the hand check of the overlap charge that the repair was judged against.
.subckt sampler inp inn xp xn b1p b1n c1p c1n dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacn0 dacn1 dacn2 dacn3 dacn4 dacn5
+ dacn6 dacn7 sump sumn vcm phi1 phi1e vdd vss
*.PININFO inp:B inn:B xp:B xn:B b1p:B b1n:B c1p:B c1n:B dacp0:B dacp1:B dacp2:B dacp3:B dacp4:B dacp5:B dacp6:B dacp7:B dacn0:B
*+ dacn1:B dacn2:B dacn3:B dacn4:B dacn5:B dacn6:B dacn7:B sump:B sumn:B vcm:B phi1:B phi1e:B vdd:B vss:B
xboot_p inp xp well_p phi1_d phi1_b vdd vss bootstrap
xboot_n inn xn well_n phi1_d phi1_b vdd vss bootstrap
XMdummy_p[5] xp vss inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMdummy_p[4] xp vss inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMdummy_p[3] xp vss inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMdummy_p[2] xp vss inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMdummy_p[1] xp vss inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMdummy_p[0] xp vss inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMdummy_n[5] xn vss inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMdummy_n[4] xn vss inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMdummy_n[3] xn vss inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMdummy_n[2] xn vss inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMdummy_n[1] xn vss inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMdummy_n[0] xn vss inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XCb1p[7] xp b1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1p[6] xp b1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1p[5] xp b1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1p[4] xp b1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1p[3] xp b1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1p[2] xp b1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1p[1] xp b1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1p[0] xp b1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[19] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[18] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[17] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[16] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[15] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[14] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[13] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[12] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[11] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[10] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[9] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[8] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[7] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[6] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[5] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[4] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[3] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[2] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[1] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1p[0] xp c1p sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1n[7] xn b1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1n[6] xn b1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1n[5] xn b1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1n[4] xn b1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1n[3] xn b1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1n[2] xn b1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1n[1] xn b1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCb1n[0] xn b1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[19] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[18] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[17] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[16] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[15] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[14] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[13] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[12] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[11] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[10] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[9] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[8] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[7] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[6] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[5] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[4] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[3] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[2] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[1] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCc1n[0] xn c1n sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCdacp0 dacp0 sump sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacn0 dacn0 sumn sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacp1 dacp1 sump sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacn1 dacn1 sumn sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacp2 dacp2 sump sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacn2 dacn2 sumn sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacp3 dacp3 sump sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacn3 dacn3 sumn sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacp4 dacp4 sump sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacn4 dacn4 sumn sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacp5 dacp5 sump sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacn5 dacn5 sumn sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacp6 dacp6 sump sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacn6 dacn6 sumn sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacp7 dacp7 sump sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XCdacn7 dacn7 sumn sky130_fd_pr__cap_mim_m3_1 W=3.385 L=3.385 m=1
XMsum_b1p[4] b1p sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_b1p[3] b1p sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_b1p[2] b1p sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_b1p[1] b1p sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_b1p[0] b1p sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_c1p[4] c1p sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_c1p[3] c1p sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_c1p[2] c1p sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_c1p[1] c1p sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_c1p[0] c1p sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_sump[4] sump sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_sump[3] sump sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_sump[2] sump sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_sump[1] sump sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_sump[0] sump sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_b1n[4] b1n sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_b1n[3] b1n sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_b1n[2] b1n sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_b1n[1] b1n sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_b1n[0] b1n sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_c1n[4] c1n sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_c1n[3] c1n sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_c1n[2] c1n sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_c1n[1] c1n sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_c1n[0] c1n sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_sumn[4] sumn sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_sumn[3] sumn sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_sumn[2] sumn sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_sumn[1] sumn sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMsum_sumn[0] sumn sum_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
xdriver vcm sum_gate phi1e_d phi1e_b vdd vss sum_driver
XMinv1_p phi1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 m=1
XMinv1_n phi1_b phi1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMinv2_p phi1_d phi1_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 m=1
XMinv2_n phi1_d phi1_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMinv3_p phi1e_b phi1e vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 m=1
XMinv3_n phi1e_b phi1e vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMinv4_p phi1e_d phi1e_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 m=1
XMinv4_n phi1e_d phi1e_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
.ends

* expanding   symbol:  bootstrap.sym # of pins=7
.subckt bootstrap in out bulk track hold vdd vss
*.PININFO in:B out:B bulk:B track:B hold:B vdd:B vss:B
XCboot[14] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[13] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[12] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[11] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[10] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[9] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[8] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[7] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[6] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[5] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[4] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[3] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[2] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[1] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[0] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XMcharge top gate vdd top sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XMlink gate link top top sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XMlink_reset link track vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMlink_down link track bottom vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XMinput in gate bottom vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMbottom bottom hold vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMcascode gate vdd cascode vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XMpull_down cascode hold vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XMswitch[5] out gate in bulk sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMswitch[4] out gate in bulk sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMswitch[3] out gate in bulk sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMswitch[2] out gate in bulk sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMswitch[1] out gate in bulk sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMswitch[0] out gate in bulk sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMbulk_tie bulk gate in bulk sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XMbulk_hold bulk hold vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
.ends


* expanding   symbol:  sum_driver.sym # of pins=6
.subckt sum_driver in gate track hold vdd vss
*.PININFO in:B gate:B track:B hold:B vdd:B vss:B
XCboot[36] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[35] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[34] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[33] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[32] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[31] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[30] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[29] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[28] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[27] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[26] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[25] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[24] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[23] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[22] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[21] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[20] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[19] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[18] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[17] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[16] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[15] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[14] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[13] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[12] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[11] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[10] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[9] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[8] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[7] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[6] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[5] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[4] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[3] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[2] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[1] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XCboot[0] top bottom sky130_fd_pr__cap_mim_m3_1 W=3.725 L=3.725 m=1
XMcharge top gate vdd top sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XMlink[1] gate link top top sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XMlink[0] gate link top top sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XMlink_reset link track vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMlink_down link track bottom vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XMinput[3] in gate bottom vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMinput[2] in gate bottom vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMinput[1] in gate bottom vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMinput[0] in gate bottom vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMbottom[1] bottom hold vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMbottom[0] bottom hold vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMcascode[1] gate vdd cascode vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMcascode[0] gate vdd cascode vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMpull_down[1] cascode hold vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMpull_down[0] cascode hold vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
.ends

