* mobsca OTA: PMOS-input two-stage Miller amplifier with nulling resistor

.subckt ota vdd vss vp vm out vbp

* tail, 16 bias units of w=32 l=2 at 10 uA
* The unit runs at a low density (vdsat near 0.13 V), so the second stage still holds 1.35 V at 1.62 V supply.
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=2 nf=32 ad=74.2 as=78.9 pd=521 ps=554

* input pair
* LVT because the gates sit at 0.35 V and the standard PMOS threshold is near 1 V.
* L=1: its gate is most of the parasitic on x, which sets the output noise. L=1.5 had more
* first-stage gain but 1.30 mV of noise at ff_cold and 125 C.
* The wells sit at vdd, not at the source. The body effect lifts the tail by 0.13 V, so the
* pair stays saturated above the mirror at ss_hot.
xm1 d1 vm tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=206 ps=226
xm2 d2 vp tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=206 ps=226

* mirror load
* LVT keeps d1 near 0.6 V, so the pair holds 0.4 V across it at ss_hot.
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103
xm4 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103

* second stage, 180 uA
* Same current density as the mirror, so the systematic offset stays under 1 mV.
* Moderate inversion (vdsat 0.12 V) keeps the gain with out at 0.35 V.
xm6 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=2 nf=10 ad=13 as=15.7 pd=92.9 ps=111
* 18 units
xm7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=2 nf=36 ad=83.5 as=88.2 pd=586 ps=619

* Miller capacitor, 4 x 2 pF MIM, set by the noise budget
* Rz of about 1 kohm gives 65 degrees or more in both loops. A larger one widens the noise band.
xrz d2 cz vss sky130_fd_pr__res_high_po w=2.85 l=8
xcc1 cz out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcc2 cz out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcc3 cz out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcc4 cz out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* estimated wire loads, out with the MIM bottom plates
cw1 d1 vss 15f
cw2 d2 vss 25f
cw3 tail vss 20f
cw4 out vss 150f
cw5 cz vss 30f

.ends ota
