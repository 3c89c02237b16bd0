* summing nets of a small hand block, substrate untied (VSUBS)
.subckt blk xp xn b1p c1p sump b1n c1n sumn dacp0 dacn0 vcm phi1 vss
X0 xp b1p__t0 sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X1 xp b1p__t1 sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X2 xp b1p__t2 sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X3 xp b1p__t3 sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X4 xp b1p__t4 sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X5 xp b1p__t5 sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X6 xp b1p__t6 sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X7 xp b1p__t7 sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X8 xp c1p sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X9 dacp0 sump sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X10 xn b1n sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X11 xn c1n sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X12 dacn0 sumn sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
X13 vss__t1 vss__t2 sky130_fd_pr__cap_mim_m3_1 l=3.725 w=3.725
C0 b1p__t0 vss__n4 20f
C1 b1p__n1 VSUBS 7.2f
C2 b1p c1p__t1 3f
C3 b1p__t2 xp 1f
C4 b1p vcm 0.5f
C5 b1p phi1 0.25f
C6 b1p__t0 b1p__n1 9f
C7 c1p vss 10f
C8 c1p VSUBS 4f
C9 sump vss 6f
C10 sump VSUBS 2f
C11 sump dacp0 0.5f $ **FLOATING
C12 sump sumn 1f
C13 b1n vss 5f
C14 b1n VSUBS 1f
C15 c1n vss 5f
C16 c1n VSUBS 1f
C17 sumn vss 5f
C18 sumn VSUBS 1f
C19 b1n xn
+ 2f
.ends
