* hand-made extracted core for the x_coupling tests: 10 Cin units, 1 Cf unit, known couplings
.subckt core vdd vss inp inn vref vbp out oo oa p1 p1b p1e p1eb p2 p2b
X0 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X1 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X2 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X3 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X4 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X5 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X6 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X7 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X8 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X9 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X10 x y sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
C0 x bot 60f
C1 bot x 39f
C2 x y 9.95f
C3 x oa 0.1f
C4 oo x 1e-17
C5 x
+ out 0.02f
C6 oa out 5f
C7 y vss 3.3f
.ends core
