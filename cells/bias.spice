* mobsca bias, PMOS beta-multiplier reference with a start-up that turns itself off

.subckt bias vdd vss vbp

* diode of one unit, about 12 uA at tt, mirrored by the OTA (its units are w=32 l=2)
* The OTA's current sources hang about 35 pF of gate on vbp, which holds it through the output
* steps, so the reference needs no more than one unit.
xm1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* four times the diode, over the resistor
* Its n-well is tied to its own source, so the 0.1 V across the resistor adds no body effect.
xm2 vn vbp nr nr sky130_fd_pr__pfet_01v8 w=128 l=2 nf=8 ad=18.6 as=20.9 pd=130 ps=147

* reference resistor, about 8 kohm, sets the current
xr vdd nr vss sky130_fd_pr__res_high_po w=1.41 l=35

* NMOS mirror, long for matching
* At ss_cold the unit takes 1.3 V of 1.62 V, which leaves xm4 about 0.33 V of drain.
xm3 vn vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm4 vbp vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* start-up sense, weak pull-up
* The gates sit on vn rather than vss. The pull-up gives a few hundred nA while the reference is
* off and at most 45 nA once vn has risen, which is under 1 % of the reference.
xs1 s1 vn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2 s vn s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up release, 1/64 copy of xm3, over ten times the pull-up once running
xs3 s vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up injector, only has to pull vbp down while s is high
xs4 vbp s vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
