* mobsca switch network: transmission gates S1 to S5 and the autozero switch

.subckt swnet vdd vss inp inn vref vrefp x xp bot_a bot_b botn_a botn_b y oa out p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b

* S1 inp to each half's bottom plate, phase 1
* Inputs sit at 0 to 0.1 V, so the NMOS half carries the current. 4 um a half gives about
* 100 ohm to each 4 pF half. Half B's gates are gated off by the gain of five.
xs1an inp p1 bot_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1ap inp p1b bot_a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1bn inp p1g bot_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1bp inp p1gb bot_b vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* S2 inn to each half's bottom plate, phase 2
xs2an inn p2 bot_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2ap inn p2b bot_a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2bn inn p2g bot_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2bp inn p2gb bot_b vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half B to vss in the gain of five, in both phases
* vss rather than vref, because vref's source also holds xp through S_p in phase 1 and would carry
* x's swing into the OTA's other input. Narrow on purpose: about 0.4 kohm, like S1 and the input
* source that half B sees in the gain of ten, keeps the zero that this resistance gives the
* autozero loop. A 4 um pull-down took that loop's margin at ff_cold from 66 to 62 deg.
xs6n bot_b g5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S3 vref to y, phase 1
xs3n vref p1 y vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3p vref p1b y vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S4 y to oa, phase 2
* oa reaches 1.35 V, where only the LVT PMOS half conducts well.
xs4n y p2 oa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4p y p2b oa vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* S5 oa to out, phase 2, at most 0.5 kohm up to 1.4 V
* A T: two gates in series, with their middle held at vref through phase 1. The ADC's switch
* closes on the rise of clk, about 1.5 ns before S_az opens, and out then steps by up to 0.2 V
* (S5's own charge from the last fall of clk). A single gate coupled that step into oa and so
* into x, about 0.2 % of memory on the extracted core.
xs5an oa p2 mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xs5ap oa p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3
xs5bn mid p2 out vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xs5bp mid p2b out vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3

* S5's middle to vref, phase 1, only has to hold a few femtofarads
xs5sn mid p1 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5sp mid p1b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S_az x to m, early phase 1
* NMOS only, sized for 0.3 kohm at ss_hot with x at 0.35 V. A PMOS half would leak into x through
* the hold phase at ff, 125 C and 1.62 V, where it is off by only 0.27 V with oa at 1.35 V.
* x sits on the shared inner drain.
xazn x p1e m vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* m to oa, phase 1, five times S_az, so the pair stays under 0.4 kohm at ss_hot
* With S_az alone, its own contacts put 0.5 fF between x and oa, which swings in the hold phase.
* m is held at vref through the hold phase instead, so x sees no moving node across S_az and S_az
* has almost no voltage across it. This gate opens on p1, after S_az, so oa still takes S_az's
* channel charge on its side as before.
xaz2n m p1 oa vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=32.9 ps=43.9
xaz2p m p1b oa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* m to vref, phase 2
xazsn m p2 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazsp m p2b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy on x, driven in antiphase to take back the channel charge
* Three quarters of S_az, because S_az leaves about three quarters of its channel charge on x
* (oa is the low-impedance side). A half-size dummy left 1.0 mV to 1.3 mV of output shift over
* the supply range and a full-size one -1.1 mV; this one leaves 0.33 mV or less.
xdmn x p1eb x vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.3 as=1.3 pd=9.58 ps=9.58

* S1 copy, inn to each half of Cin_n
* Cin_n follows inn in both phases through the same RC as Cin has from inp through S1, so a
* ripple on both inputs reaches x and xp alike. Half A's copy is always on, and half B's is on in
* the gain of ten only, with its own pull-down to vss as on x.
xs1can inn vdd botn_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs1cap inn vss botn_a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1cbn inn g5b botn_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1cbp inn g5 botn_b vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6cn botn_b g5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S_p, a copy of the whole S_az T with its dummy, xp to vrefp
* It opens on p1e with S_az, so inp and inn are frozen at one edge.
xpazn xp p1e mp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xpaz2n mp p1 rp vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=32.9 ps=43.9
xpaz2p mp p1b rp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpazsn mp p2 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpazsp mp p2b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdmn xp p1eb xp vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.3 as=1.3 pd=9.58 ps=9.58

* xp's hold resistance in phase 1, matched to x's: S_az's T plus the OTA's closed-loop output
* resistance at the ripple frequencies
xrp rp vrefp vss sky130_fd_pr__res_high_po w=2.85 l=1.6

.ends swnet
