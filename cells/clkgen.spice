* mobsca clock generator, non-overlapping two-phase with an early p1e

* Every PMOS is LVT, because the standard PMOS threshold (near -1.1 V at ss and -40 C)
* leaves too little drive at 1.62 V. Logic NMOS are minimum length.

.subckt clkgen vdd vss clk gain5 p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b

* clk inverter, minimum size
xclkb_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkb_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled NOR pair
* Each NOR takes the other side's driven output, so a phase starts only after its opposite
* has fallen at the switch gates. Series PMOS doubled.
xnor1_nclk n1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor1_nfb n1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor1_pclk nor1_mid clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor1_pfb n1 p2 nor1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor2_nclk n2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor2_nfb n2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor2_pclk nor2_mid clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor2_pfb n2 p1 nor2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 1 delay chain
* Two 3 um long stages set the non-overlap gap (on the drawn cell about 5.0 ns at tt, 3.1 ns at
* ff_cold and 8.5 ns at ss_hot). Two short stages then restore a sharp edge before the drivers split.
xdelay1a_n delay1a n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay1a_p delay1a n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay1b_n delay1b delay1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay1b_p delay1b delay1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay1c_n delay1c delay1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay1c_p delay1c delay1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphase1_n phase1 delay1c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphase1_p phase1 delay1c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 delay chain, as phase 1
xdelay2a_n delay2a n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay2a_p delay2a n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay2b_n delay2b delay2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay2b_p delay2b delay2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay2c_n delay2c delay2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay2c_p delay2c delay2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphase2_n phase2 delay2c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphase2_p phase2 delay2c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p1 hold-off
* p1 is phase1 OR a copy delayed by two 2 um long stages, so p1 rises with p1e but falls
* about 2.6 ns after it on the drawn cell (1.7 ns at ff_cold). The NOR's series PMOS is wide to
* keep that fall sharp.
xholdoff_a_n holdoff_a phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdoff_a_p holdoff_a phase1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdoff_b_n holdoff_b holdoff_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdoff_b_p holdoff_b holdoff_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1nor_na p1n phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1nor_nb p1n holdoff_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1nor_pb p1nor_mid holdoff_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp1nor_pa p1n phase1 p1nor_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* switch drivers
* Each true/complement pair has the same depth: the one-inverter side goes through an
* always-on transmission gate that stands in for the missing inverter. Driver widths follow
* the loads, and the gate widths hold each pair within 0.2 ns of skew at every corner (0.18 ns
* at ss_hot on the drawn cell).

* p1e, p1eb
xp1e_pre_n p1e_pre phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1e_pre_p p1e_pre phase1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1e_n p1e p1e_pre vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp1e_p p1e p1e_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1eb_gate_n p1eb_pre vdd phase1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1eb_gate_p p1eb_pre vss phase1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1eb_n p1eb p1eb_pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1eb_p p1eb p1eb_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p1, p1b
xp1_gate_n p1_pre vdd p1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_gate_p p1_pre vss p1n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_n p1 p1_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_p p1 p1_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1b_pre_n p1b_pre p1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1b_pre_p p1b_pre p1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b_n p1b p1b_pre vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp1b_p p1b p1b_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p2, p2b
xp2_pre_n p2_pre phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2_pre_p p2_pre phase2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_n p2 p2_pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_p p2 p2_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2b_gate_n p2b_pre vdd phase2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b_gate_p p2b_pre vss phase2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b_n p2b p2b_pre vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2b_p p2b p2b_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* gain select
* gain5 is static and is buffered here, with no latch, so every circuit starts in the setting
* that the pin asks for. g5b enables half B's phases and g5 holds half B at vss.
xsel_in_n sel_in gain5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsel_in_p sel_in gain5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg5_n g5 sel_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg5_p g5 sel_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg5b_n g5b g5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg5b_p g5b g5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half B's phases, gated by g5b
* Each NAND gives an active-low phase like p1n, and its drivers copy those of p1 and p1b, so
* the gated lines follow p1 and p2 one gate later and keep their gaps.
xp1gn_na p1gn p1b_pre p1gn_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1gn_nb p1gn_mid g5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1gn_pa p1gn p1b_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1gn_pb p1gn g5b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1g_gate_n p1g_pre vdd p1gn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1g_gate_p p1g_pre vss p1gn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1g_n p1g p1g_pre vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp1g_p p1g p1g_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1gb_pre_n p1gb_pre p1gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1gb_pre_p p1gb_pre p1gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1gb_n p1gb p1gb_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1gb_p p1gb p1gb_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp2gn_na p2gn phase2 p2gn_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2gn_nb p2gn_mid g5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2gn_pa p2gn phase2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2gn_pb p2gn g5b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2g_gate_n p2g_pre vdd p2gn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2g_gate_p p2g_pre vss p2gn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2g_n p2g p2g_pre vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp2g_p p2g p2g_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2gb_pre_n p2gb_pre p2gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2gb_pre_p p2gb_pre p2gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2gb_n p2gb p2gb_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2gb_p p2gb p2gb_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends clkgen
