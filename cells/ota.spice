* mobsca OTA: PMOS-input two-stage Miller amplifier with nulling resistor

.subckt ota vdd vss vp vm out vbp

* tail, 18 bias units of w=32 l=2 at about 11 uA
* Built as two stacked halves, each 36 units wide, so the tail current hardly moves between
* 1.62 V and 1.98 V. The upper half sits in triode and takes about 40 mV.
xmt tail vbp mt vdd sky130_fd_pr__pfet_01v8 w=1152 l=2 nf=72 ad=167 as=172 pd=1173 ps=1205
xmu mt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1152 l=2 nf=72 ad=167 as=172 pd=1173 ps=1205

* input pair
* LVT because the gates sit at 0.35 V and the standard PMOS threshold is near 1 V.
* L=1: its gate is most of the parasitic on x, which sets the output noise. L=1.5 had more
* first-stage gain but 1.30 mV of noise at ff_cold and 125 C.
* The wells sit at vdd, not at the source. The body effect lifts the tail by 0.13 V, so the
* pair stays saturated above the mirror.
xm1 d1 vm tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=206 ps=226
xm2 d2 vp tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=206 ps=226

* mirror load
* LVT keeps d1 near 0.6 V, so the pair holds 0.4 V across it at ss_hot.
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103
xm4 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103

* second stage, 90 uA
* xm6 runs at about a sixth of the mirror's current density, so d2 sits near 0.45 V rather than
* 0.63 V at ff and 125 C. That gives xm2 the drain headroom it lacked there at 1.62 V, where the
* first-stage gain collapsed. The systematic offset rises to about 9 mV there, which autozero removes.
xm6 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=270 l=2 nf=30 ad=39.2 as=41.8 pd=279 ps=297

* 9 units, stacked like the tail
xm7 out vbp m7 vdd sky130_fd_pr__pfet_01v8 w=576 l=2 nf=36 ad=83.5 as=88.2 pd=586 ps=619
xm8 m7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=2 nf=36 ad=83.5 as=88.2 pd=586 ps=619

* Miller capacitor, 5 x 2.2 pF MIM, set by the noise budget
* Rz of about 1 kohm gives 64 degrees or more in both loops. A larger one widens the noise band.
xrz d2 cz vss sky130_fd_pr__res_high_po w=2.85 l=8
xcc1 cz out sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcc2 cz out sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcc3 cz out sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcc4 cz out sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcc5 cz out sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* estimated wire loads, out with the MIM bottom plates
cw1 d1 vss 15f
cw2 d2 vss 25f
cw3 tail vss 20f
cw4 out vss 200f
cw5 cz vss 30f
cw6 mt vss 10f
cw7 m7 vss 10f

.ends ota
