* hand-made extracted core for the x_coupling tests: 10 Cin, 1 Cf, 10 Cin_n and 1 Cf_p units in halves of 5, known couplings
.subckt core vdd vdda vss inp inn vref vrefp vbp out oo oa p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b
X0 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X1 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X2 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X3 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X4 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X5 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X6 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X7 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X8 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X9 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X10 x y sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X11 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X12 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X13 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X14 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X15 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X16 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X17 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X18 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X19 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X20 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X21 xp vref sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
C0 x bot_a 60f
C1 bot_b x 39f
C2 x y 9.95f
C3 x oa 0.1f
C4 oo x 1e-17
C5 x
+ out 0.02f
C6 oa out 5f
C7 y vss 3.3f
C8 xp botn_a 50f
C9 xp vref 8.03f
C10 xp oa 0.04f
C11 oo xp 0.02f
C12 xp out 0.01f
C13 y xp 0.05f
C14 x xp 0.3f
C15 x botn_b 0.2f
C16 bot_a xp 0.25f
C17 xp
+ bot_b 50a
C18 botn_b xp 30f
C19 vdda x 19.08f
C20 x vdd 0.2f
C21 xp vdda 13.47f
.ends core
