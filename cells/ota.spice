* mobsca OTA: PMOS-input two-stage Miller amplifier with nulling resistor

.subckt ota vdd vss vp vm out vbp

* tail, 25 bias units of w=32 l=2 at about 12 uA
* Built as two stacked halves, each 50 units wide, so the tail current hardly moves between
* 1.62 V and 1.98 V. The upper half sits in triode and takes about 40 mV.
* 25 units for the 40:4 array's hold phase at ss_hot, each unit costing about 0.7 deg in the
* autozero loop at ff_cold.
xmt tail vbp mt vdd sky130_fd_pr__pfet_01v8 w=1600 l=2 nf=100 ad=232 as=237 pd=1629 ps=1665
xmu mt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=2 nf=100 ad=232 as=237 pd=1629 ps=1665

* input pair
* LVT because the gates sit at 0.35 V and the standard PMOS threshold is near 1 V.
* L=1: its gate is most of the parasitic on x, which sets the output noise. L=1.5 had more
* first-stage gain but 1.30 mV of noise at ff_cold and 125 C.
* The wells sit at vdd, not at the source. The body effect lifts the tail by 0.13 V, so the
* pair stays saturated above the mirror.
xm1 d1 vm tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=206 ps=226
xm2 d2 vp tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=206 ps=226

* mirror load
* Low density, so d1 sits near 0.5 V and xm1 stays saturated at ff, 125 C and 1.62 V. At w=105
* l=4 xm1 had 55 mV over its vdsat there, and the OTA turned 5 % of an input common-mode step
* into a differential error. Eight fingers, so the layout can draw it as ABBA.
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=2 nf=8 ad=26.1 as=32.6 pd=185 ps=231
xm4 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=2 nf=8 ad=26.1 as=32.6 pd=185 ps=231

* second stage, 15 units, about 160 uA
* xm6 runs at about a sixth of the mirror's current density, so d2 sits near 0.45 V rather than
* 0.63 V at ff and 125 C. That gives xm2 the drain headroom it lacked there at 1.62 V, where the
* first-stage gain collapsed. The systematic offset rises to about 9 mV there, which autozero removes.
xm6 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=450 l=2 nf=45 ad=63.8 as=66.7 pd=453 ps=474

* 15 units, stacked like the tail
* xm7, the half on out, is half as long and 0.4 times as wide as xm8, so that out carries less
* junction and gate overlap from the supply, whose steps it would pass to x in the autozero
* phase. The stack keeps its ratio to the bias unit, and the shorter channel adds about 5 uA.
xm7 out vbp m7 vdd sky130_fd_pr__pfet_01v8 w=384 l=1 nf=24 ad=55.7 as=60.3 pd=391 ps=424
xm8 m7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=2 nf=60 ad=139 as=148 pd=977 ps=1042

* Miller capacitor, about 11.4 pF of MIM, set by the noise budget
* Six units of 30 um (the largest unit that the kit's generator draws) and one of 15 um. With the
* trimmed xm7 the seventh unit at 21.5 um left the hold phase settled to only -0.052 % at ss_hot.
* 10.9 pF left too little margin in the autozero loop at ff_cold, and 12.8 pF cost 0.2 % of
* settling at ss_hot. Rz (l=7), the tail and the second stage were swept on the extracted core
* for 63 deg in that loop with the hold phase settled to 0.045 % at every corner.
xrz d2 cz vss sky130_fd_pr__res_high_po w=2.85 l=7
xcc1 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc7 cz out sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends ota
