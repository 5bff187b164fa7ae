mobsca core alone: hold-phase loop margin with the switches held by DC gate levels
.param vdd=1.8 vin=0.05
.include cells/core.spice
.include cells/bias.spice

vdd vdd 0 {vdd}
xbias vdd 0 vbp bias

vref vref_s 0 0.35
rref vref_s vref 100
vinp inp_s 0 {vin}
rinp inp_s inp 100
vinn inn_s 0 0
rinn inn_s inn 100

* phase 2 held: p2 and p1b high, p1, p1e and p2b low, p1eb high, each through 200 ohm
vhigh high_s 0 {vdd}
rp2 high_s p2 200
rp1b high_s p1b 200
rp1eb high_s p1eb 200
rp1 0 p1 200
rp1e 0 p1e 200
rp2b 0 p2b 200

* gain of ten: half B's gated phases follow p2 and the select lines sit at their gain-of-ten levels
rp2g high_s p2g 200
rp1gb high_s p1gb 200
rg5b high_s g5b 200
rp1g 0 p1g 200
rp2gb 0 p2gb 200
rg5 0 g5 200

* loop opened between the OTA output and the switch side
vi oa oo dc 0 ac 0
ii 0 oo dc 0 ac 0
xdut vdd vdd 0 inp inn vref vref vbp out oo oa p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b core

* Bench-only DC path for x, which floats in phase 2, open across the band
lbig oa xdc 1g
vdc xdc xdut.x {10 * vin}

* the same for xp, from vref
lbigp vref xdut.xp 1g

* ADC switch closed and its 1 pF
xadcn out vdd sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp out 0 sample vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
op
let v_x = v(xdut.x)
let v_xp = v(xdut.xp)
let v_oa = v(oa)
let oa_error_mv = (v(oa) - v(vref) - v(xdc) + v(xdut.x)) * 1000
print v_x v_xp v_oa oa_error_mv
if abs(oa_error_mv) > 10
  echo "Error: the hold-phase operating point is off, so no margin is given"
  quit 1
end

alter vi ac = 1
ac dec 20 10 1g
let tv = -v(oo) / v(oa)
alter vi ac = 0
alter ii ac = 1
ac dec 20 10 1g
let iload = -i(vi)
let ti = (1 - iload) / iload
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc when tdb=0
meas ac ph_c find tph when tdb=0
let pm_deg = 180 + ph_c
let fc_mhz = fc / 1e6
print fc_mhz pm_deg
.endc
.end
