mobsca out as the ADC reads it, with its switch opening before, at and after the fall of clk
.param vdd=1.8
.include cells/mobsca.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

* supply and references
vdd vdd 0 {vdd}
vref vref_s 0 0.35
rref vref_s vref 100

* sense input, stepped in mid hold phase so the next autozero phase samples it
vinp inp_s 0 0.1
rinp inp_s inp 100
vinn inn_s 0 0
rinn inn_s inn 100

* clock, high is the hold phase
vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rclk clk_s clk 200

xdut vdd 0 inp inn vref clk 0 out mobsca


* ADC switch and its 1 pF. The control block moves the switch's opening: 5 ns before clk falls
* (the bench table's timing), at the fall of clk (the latest that the out port allows), and 20 ns
* after it, when S5 has already opened.
vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)
vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)
radc adc_s adc 200
radcb adcb_s adcb 200
xadcn out adc sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp out adcb sample vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.csparam vhigh={vdd}

.control
set num_threads=1
save v(sample) v(out)

* the bench table's timing
tran 1n 6.4u 0 5n
meas tran out_held find v(out) at=5.99u
meas tran adc_early find v(sample) at=6.3u

* opening at the fall of clk
alter @vadc[pulse] = [ 0 $&vhigh 1u 1n 1n 999n 2u ]
alter @vadcb[pulse] = [ $&vhigh 0 1u 1n 1n 999n 2u ]
tran 1n 6.4u 0 5n
meas tran adc_edge find v(sample) at=6.3u

* opening 20 ns after the fall of clk
alter @vadc[pulse] = [ 0 $&vhigh 1u 1n 1n 1019n 2u ]
alter @vadcb[pulse] = [ $&vhigh 0 1u 1n 1n 1019n 2u ]
tran 1n 6.4u 0 5n
meas tran adc_late find v(sample) at=6.3u

* shifts of the value that the ADC holds, against the bench table's timing
let edge_shift_mv = (tran2.adc_edge - tran1.adc_early) * 1000
let late_shift_mv = (tran3.adc_late - tran1.adc_early) * 1000
print edge_shift_mv late_shift_mv
.endc
.end
