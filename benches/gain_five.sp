mobsca gain of five: gain error after a step from 200 mV to 100 mV, and linearity over five levels
.param vdd=1.8
.include cells/mobsca.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

vdd vdd 0 {vdd}
vref vref_s 0 0.35
rref vref_s vref 100

* 0, 50, 150, 200 and 100 mV, each changed in mid hold phase and sampled by the next two autozero
* phases; the last change is the step from 200 mV to 100 mV
vinp inp_s 0 pwl(0 0 3.5u 0 3.501u 0.05 7.5u 0.05 7.501u 0.15 11.5u 0.15 11.501u 0.2 15.5u 0.2 15.501u 0.1 21u 0.1)
rinp inp_s inp 100
vinn inn_s 0 0
rinn inn_s inn 100

vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rclk clk_s clk 200

* gain select held high
vgain5 gain5 0 {vdd}

xdut vdd 0 inp inn vref clk gain5 out mobsca

vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)
vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)
radc adc_s adc 200
radcb adcb_s adcb 200
xadcn out adc sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp out adcb sample vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
save v(out)
tran 1n 20.4u 0 5n

* out at the end of the second hold phase of each level, 5 ns before the ADC switch opens, and
* of the first hold phase after the step to 100 mV
meas tran out0 find v(out) at=3.99u
meas tran out50 find v(out) at=7.99u
meas tran out150 find v(out) at=11.99u
meas tran out200 find v(out) at=15.99u
meas tran step100 find v(out) at=17.99u
meas tran out100 find v(out) at=19.99u

let gain_error_pct = ((out200 - step100) / 0.1 / 5 - 1) * 100
let memory_pct = (step100 - out100) / 0.5 * 100

* least-squares line through the five levels
let level = vector(5)
let reading = vector(5)
let level[1] = 0.05
let level[2] = 0.1
let level[3] = 0.15
let level[4] = 0.2
let reading[0] = out0
let reading[1] = out50
let reading[2] = out100
let reading[3] = out150
let reading[4] = out200
let mean_level = mean(level)
let mean_reading = mean(reading)
let slope = mean((level - mean_level) * (reading - mean_reading)) / mean((level - mean_level) ^ 2)
let intercept = mean_reading - slope * mean_level
let deviation = reading - (intercept + slope * level)

let fit_gain_error_pct = (slope / 5 - 1) * 100
let inl_pct = vecmax(abs(deviation)) / 1.0 * 100
let intercept_mv = (intercept - 0.35) * 1000
print gain_error_pct memory_pct fit_gain_error_pct inl_pct intercept_mv
.endc
.end
