mobsca clock cycle: three cycles at 100 mV, waveforms written for the datasheet
.param vdd=1.8
.include cells/mobsca.spice

* supply and references
vdd vdd 0 {vdd}
vref vref_s 0 0.35
rref vref_s vref 100

* sense input
vinp inp_s 0 0.1
rinp inp_s inp 100
vinn inn_s 0 0
rinn inn_s inn 100

* clock, high is the hold phase
vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rclk clk_s clk 200

xdut vdd 0 inp inn vref vref clk 0 out oa oa mobsca_open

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
save v(clk) v(xdut.p1) v(xdut.p2) v(oa) v(out) v(sample) v(vref)
tran 1n 6.2u 0 5n

* third hold phase, 5 ns before the ADC switch opens, and the ADC's value after it has opened
meas tran out_hold_v find v(out) at=5.99u
meas tran sample_v find v(sample) at=6.15u
meas tran vref_v find v(vref) at=5.99u
let cycle_gain = (out_hold_v - vref_v) / 0.1
print out_hold_v sample_v cycle_gain

set filetype=ascii
write cycle.raw v(clk) v(xdut.p1) v(xdut.p2) v(oa) v(out) v(sample)
.endc
.end
