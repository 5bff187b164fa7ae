mobsca input-referred offset after autozero, one mismatch sample a run
.param vdd=1.8
.include cells/mobsca.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

vdd vdd 0 {vdd}
vref vref_s 0 0.35
rref vref_s vref 100

* 20 mV for four cycles, then 80 mV for four; the offset is the intercept of the line through both
vinp inp_s 0 pwl(0 0.02 7.5u 0.02 7.501u 0.08 20u 0.08)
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
save v(out) v(sample)
tran 1n 16.4u 0 5n

* out at the end of the hold phase, 5 ns before the ADC switch opens, as the gain bench reads it
meas tran out_20mv find v(out) at=7.99u
meas tran out_80mv find v(out) at=15.99u
let gain = (out_80mv - out_20mv) / 0.06
let offset_mv = ((out_20mv - 0.35) / gain - 0.02) * 1000

* The ADC's held value carries its own switch charge, which cancels part of the amplifier's
* offset, so it is printed apart.
meas tran adc_20mv find v(sample) at=8.3u
meas tran adc_80mv find v(sample) at=16.3u
let adc_gain = (adc_80mv - adc_20mv) / 0.06
let adc_offset_mv = ((adc_20mv - 0.35) / adc_gain - 0.02) * 1000
print gain offset_mv adc_offset_mv
.endc
.end
