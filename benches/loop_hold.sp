mobsca hold-phase loop: OTA with Cf feedback, S4, S5 and the ADC load
.param vdd=1.8 vin=0.05 gain_five=0
.include cells/mobsca.spice

vdd vdd 0 {vdd}
vref vref_s 0 0.35
rref vref_s vref 100
vinp inp_s 0 {vin}
rinp inp_s inp 100
vinn inn_s 0 0
rinn inn_s inn 100

* clk held high through its 200 ohm, so the clock generator holds phase 2
vclk clk_s 0 {vdd}
rclk clk_s clk 200

* gain select: low for the gain of ten, high for the gain of five
vgain5 gain5 0 {gain_five * vdd}

* loop opened between the OTA output and the switch side
vi oa oo dc 0 ac 0
ii 0 oo dc 0 ac 0
xdut vdd 0 inp inn vref vref clk gain5 out oo oa mobsca_open

* Bench-only DC path for x, which floats in phase 2. It sets oa to vref + G vin, with G the gain
* that gain5 selects, and is open across the band. It reaches x inside the core by its
* hierarchical name.
lbig oa xdc 1g
vdc xdc xdut.xcore.x {(10 - 5 * gain_five) * vin}

* the same for xp, from vref
lbigp vref xdut.xcore.xp 1g

* ADC switch closed, as while clk is high
xadcn out vdd sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp out 0 sample vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
op
let v_x = v(xdut.xcore.x)
let v_xp = v(xdut.xcore.xp)
let v_oa = v(oa)

* oa against vref + G vin, with G read from the gain5 pin rather than from the DC path's source
let gain = 10
if v(gain5) > v(vdd) / 2
  let gain = 5
end
let v_expected = v(vref) + gain * v(inp_s)
let oa_error_mv = (v(oa) - v_expected) * 1000
print v_x v_xp v_oa gain oa_error_mv
if abs(oa_error_mv) > 10
  echo "Error: the hold-phase operating point is off, so no margin is given"
  quit 1
end

* voltage injection
alter vi ac = 1
ac dec 20 10 1g
let tv = -v(oo) / v(oa)

* current injection
alter vi ac = 0
alter ii ac = 1
ac dec 20 10 1g
let iload = -i(vi)
let ti = (1 - iload) / iload
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac loop_gain_1k_db find tdb at=1k
meas ac fc when tdb=0
meas ac ph_c find tph when tdb=0
let pm_deg = 180 + ph_c
let fc_mhz = fc / 1e6
print fc_mhz pm_deg
.endc
.end
