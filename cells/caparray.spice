* mobsca capacitor array: 33 units of 200 fF cap_mim_m3_1, top plates on x

.subckt caparray x bot y vss

* Cin, 30 units
* 30 and 3 units rather than 20 and 2, because the autozero-phase noise falls with Cf against C_x.
* w=l=9.85 gives 200 fF with the kit's 0.15 um edge growth. Top plate (first pin) on x.
xcin01 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin02 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin03 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin04 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin05 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin06 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin07 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin08 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin09 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin10 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin11 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin12 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin13 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin14 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin15 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin16 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin17 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin18 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin19 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin20 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin21 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin22 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin23 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin24 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin25 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin26 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin27 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin28 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin29 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin30 x bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Cf, 3 units
xcf1 x y sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf2 x y sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf3 x y sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.ends caparray
