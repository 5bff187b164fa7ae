* one amplifier with the gain bench's sources, clock resistor and ADC load, for the ripple and mode benches
* vdd feeds the amplifier and vddq the ADC switch's well. cm is added to both inputs, and gain5
* selects the gain.
.include ../cells/mobsca.spice

.subckt ripple_copy vdd vddq cm clk_s adc_s adcb_s gain5 out vin=0.05
vref vref_s 0 0.35
rref vref_s vref 100
vinp inp_s cm {vin}
rinp inp_s inp 100
rinn cm inn 100
rclk clk_s clk 200
xdut vdd 0 inp inn vref clk gain5 out mobsca

* ADC sampling switch and its 1 pF
radc adc_s adc 200
radcb adcb_s adcb 200
xadcn out adc sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp out adcb sample vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends ripple_copy
