mobsca linearity: five input levels, two cycles each, against the best-fit line
.param vdd=1.8
.include cells/mobsca.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

vdd vdd 0 {vdd}
vref vref_s 0 0.35
rref vref_s vref 100

* 0, 25, 50, 75 and 100 mV, each changed in mid hold phase and sampled by the next two autozero phases
vinp inp_s 0 pwl(0 0 3.5u 0 3.501u 0.025 7.5u 0.025 7.501u 0.05 11.5u 0.05 11.501u 0.075 15.5u 0.075 15.501u 0.1 21u 0.1)
rinp inp_s inp 100
vinn inn_s 0 0
rinn inn_s inn 100

vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rclk clk_s clk 200

xdut vdd 0 inp inn vref clk 0 out mobsca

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

* out at the end of the second hold phase of each level, 5 ns before the ADC switch opens
meas tran out0 find v(out) at=3.99u
meas tran out1 find v(out) at=7.99u
meas tran out2 find v(out) at=11.99u
meas tran out3 find v(out) at=15.99u
meas tran out4 find v(out) at=19.99u

* least-squares line through the five points
let level = vector(5) * 0.025
let reading = vector(5)
let reading[0] = out0
let reading[1] = out1
let reading[2] = out2
let reading[3] = out3
let reading[4] = out4
let mean_level = mean(level)
let mean_reading = mean(reading)
let slope = mean((level - mean_level) * (reading - mean_reading)) / mean((level - mean_level) ^ 2)
let intercept = mean_reading - slope * mean_level
let deviation = reading - (intercept + slope * level)

let fit_gain_error_pct = (slope / 10 - 1) * 100
let inl_pct = vecmax(abs(deviation)) / 1.0 * 100
let intercept_mv = (intercept - 0.35) * 1000
print fit_gain_error_pct inl_pct intercept_mv
.endc
.end
