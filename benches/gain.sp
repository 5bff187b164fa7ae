mobsca gain bench: 100 mV for six cycles, then a step down to 50 mV for four
.param vdd=1.8
.include cells/mobsca.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

* supply and references
vdd vdd 0 {vdd}
vref vref_s 0 0.35
rref vref_s vref 100

* sense input, stepped in mid hold phase so the next autozero phase samples it
vinp inp_s 0 pwl(0 0.1 11.5u 0.1 11.501u 0.05 30u 0.05)
rinp inp_s inp 100
vinn inn_s 0 0
rinn inn_s inn 100

* clock, high is the hold phase
vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rclk clk_s clk 200

xdut vdd 0 inp inn vref clk 0 out mobsca

* The gain is read on out while the ADC switch still loads it. The charge that this switch
* leaves on its own 1 pF when it opens is the ADC's error, printed apart as adc_gain_error_pct.

* ADC sampling switch and its 1 pF, closed on the rise of clk and open 5 ns before clk falls
vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)
vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)
radc adc_s adc 200
radcb adcb_s adcb 200
xadcn out adc sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp out adcb sample vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
save v(sample) v(out) v(vdd) i(vdd)
tran 1n 20.4u 0 5n

* out at the end of each hold phase, 5 ns before the ADC switch opens
meas tran out0 find v(out) at=1.99u
meas tran out5 find v(out) at=11.99u
meas tran out6 find v(out) at=13.99u
meas tran out9 find v(out) at=19.99u

* out 500 ns into the first hold phase after the step
meas tran early6 find v(out) at=13.5u

* what the ADC holds after its own switch has opened
meas tran adc5 find v(sample) at=12.3u
meas tran adc6 find v(sample) at=14.3u

meas tran ivdd avg i(vdd) from=4u to=20u
meas tran vsupply avg v(vdd) from=4u to=20u

let gain_error_pct = ((out5 - out6) / 0.05 / 10 - 1) * 100
let settled_gain_error_pct = ((out5 - out9) / 0.05 / 10 - 1) * 100
let early_gain_error_pct = ((out5 - early6) / 0.05 / 10 - 1) * 100
let memory_100_pct = (out0 - out5) / 1.0 * 100
let memory_50_pct = (out6 - out9) / 0.5 * 100
let adc_gain_error_pct = ((adc5 - adc6) / 0.05 / 10 - 1) * 100
let power_mw = -ivdd * vsupply * 1000
print gain_error_pct settled_gain_error_pct early_gain_error_pct memory_100_pct memory_50_pct adc_gain_error_pct power_mw
.endc
.end
