* mobsca capacitor array: 88 units of 200 fF cap_mim_m3_1, top plates on x and xp

.subckt caparray x xp bot_a bot_b botn_a botn_b y vref vss

* Cin, 40 units in two halves of 20, A on bot_a and B on bot_b
* 40 and 4 units rather than 30 and 3, because the autozero-phase noise of the second stage, Rz
* and the switches falls with Cf against C_x. w=l=9.85 gives 200 fF with the kit's 0.15 um edge
* growth. Top plate (first pin) on x.
xcin01 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin02 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin03 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin04 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin05 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin06 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin07 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin08 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin09 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin10 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin11 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin12 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin13 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin14 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin15 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin16 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin17 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin18 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin19 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin20 x bot_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* half B: held at vss in the gain of five, so it only adds to C_x
xcin21 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin22 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin23 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin24 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin25 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin26 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin27 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin28 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin29 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin30 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin31 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin32 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin33 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin34 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin35 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin36 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin37 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin38 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin39 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin40 x bot_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Cf, 4 units
xcf1 x y sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf2 x y sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf3 x y sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf4 x y sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Cin_n, 40 units, a copy of Cin on xp in the same two halves
xcinn01 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn02 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn03 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn04 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn05 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn06 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn07 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn08 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn09 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn10 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn11 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn12 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn13 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn14 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn15 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn16 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn17 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn18 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn19 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn20 xp botn_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* half B of Cin_n, held at vss with half B of Cin
xcinn21 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn22 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn23 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn24 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn25 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn26 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn27 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn28 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn29 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn30 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn31 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn32 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn33 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn34 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn35 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn36 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn37 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn38 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn39 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn40 xp botn_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Cf_p, 4 units, a copy of Cf on xp with its bottom plate on vref
xcfp1 xp vref sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfp2 xp vref sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfp3 xp vref sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfp4 xp vref sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.ends caparray
