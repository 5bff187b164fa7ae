mobsca output shift between the ends of the supply range at a fixed 50 mV input
.param vdd=1.8
.include cells/mobsca.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

* one amplifier at 1.62 V and one at 1.98 V, each with its own clock and ADC load
vlow vlow 0 1.62
vhigh vhigh 0 1.98

vref vref_s 0 0.35
rref1 vref_s vref1 100
rref2 vref_s vref2 100
vinp inp_s 0 0.05
rinp1 inp_s inp1 100
rinp2 inp_s inp2 100
vinn inn_s 0 0
rinn1 inn_s inn1 100
rinn2 inn_s inn2 100

vclk1 clk1_s 0 pulse(0 1.62 1u 1n 1n 999n 2u)
rclk1 clk1_s clk1 200
vclk2 clk2_s 0 pulse(0 1.98 1u 1n 1n 999n 2u)
rclk2 clk2_s clk2 200

xlow vlow 0 inp1 inn1 vref1 clk1 0 out1 mobsca
xhigh vhigh 0 inp2 inn2 vref2 clk2 0 out2 mobsca

vadc1 adc1_s 0 pulse(0 1.62 1u 1n 1n 994n 2u)
vadcb1 adcb1_s 0 pulse(1.62 0 1u 1n 1n 994n 2u)
radc1 adc1_s adc1 200
radcb1 adcb1_s adcb1 200
xadcn1 out1 adc1 sample1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp1 out1 adcb1 sample1 vlow sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc1 sample1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

vadc2 adc2_s 0 pulse(0 1.98 1u 1n 1n 994n 2u)
vadcb2 adcb2_s 0 pulse(1.98 0 1u 1n 1n 994n 2u)
radc2 adc2_s adc2 200
radcb2 adcb2_s adcb2 200
xadcn2 out2 adc2 sample2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp2 out2 adcb2 sample2 vhigh sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc2 sample2 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* out is read at the end of the hold phase, 5 ns before the ADC switch opens, as in the gain
* bench. The charge that the ADC switch leaves on its own 1 pF depends on its gate swing, so the
* value the ADC holds is printed apart (adc_shift_mv).

.control
set num_threads=1
save v(out1) v(out2) v(sample1) v(sample2)
tran 1n 8.4u 0 5n
meas tran out_low find v(out1) at=7.99u
meas tran out_high find v(out2) at=7.99u
meas tran adc_low find v(sample1) at=8.3u
meas tran adc_high find v(sample2) at=8.3u
let shift_mv = (out_high - out_low) * 1000
let adc_shift_mv = (adc_high - adc_low) * 1000
print shift_mv adc_shift_mv
.endc
.end
