mobsca autozero-phase loop, written out for the plots: OTA in unity gain through S_az onto x
.param vdd=1.8
.include cells/mobsca.spice

vdd vdd 0 {vdd}
vref vref_s 0 0.35
rref vref_s vref 100
vinp inp_s 0 0.05
rinp inp_s inp 100
vinn inn_s 0 0
rinn inn_s inn 100

* clk held low through its 200 ohm, so the clock generator holds phase 1
vclk clk_s 0 0
rclk clk_s clk 200

* loop opened between the OTA output and the switch side
vi oa oo dc 0 ac 0
ii 0 oo dc 0 ac 0
xdut vdd 0 inp inn vref vref clk 0 out oo oa mobsca_open

* ADC switch open in phase 1, its 1 pF still hangs on out
xadcn out 0 sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp out vdd sample vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
op
let v_x = v(xdut.xcore.x)
let v_oa = v(oa)
print v_x v_oa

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

* loop gain against frequency
set filetype=ascii
write loop_autozero.raw tdb tph
.endc
.end
