mobsca settling: the end of a normal hold phase against the same hold phase held 1 us longer
.param vdd=1.8
.include cells/mobsca.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

vdd vdd 0 {vdd}
vref vref_s 0 0.35
rref vref_s vref 100

* 100 mV, then 50 mV from mid hold phase
vinp inp_s 0 pwl(0 0.1 8.5u 0.1 8.501u 0.05 14u 0.05)
rinp inp_s inp 100
vinn inn_s 0 0
rinn inn_s inn 100

* Normal cycles, except that the hold phases from 7 us and from 11 us last 2 us. The ADC switch
* opens 5 ns before each fall of clk, as in the gain bench. The extra 1 us is over ten settling
* time constants. A longer hold would also count the junction leakage of x at 125 C (about
* 0.1 mV/us on out at ff), which is not settling.
.csparam vhigh={vdd}
vclk clk_s 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 9u {vdd} 9.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0 15u 0)
rclk clk_s clk 200
vadc adc_s 0 pwl(0 0 1u 0 1.001u {vdd} 1.995u {vdd} 1.996u 0 3u 0 3.001u {vdd} 3.995u {vdd} 3.996u 0 5u 0 5.001u {vdd} 5.995u {vdd} 5.996u 0 7u 0 7.001u {vdd} 8.995u {vdd} 8.996u 0 10u 0 10.001u {vdd} 10.995u {vdd} 10.996u 0 12u 0 12.001u {vdd} 13.995u {vdd} 13.996u 0 15u 0)
vadcb adcb_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 1.995u 0 1.996u {vdd} 3u {vdd} 3.001u 0 3.995u 0 3.996u {vdd} 5u {vdd} 5.001u 0 5.995u 0 5.996u {vdd} 7u {vdd} 7.001u 0 8.995u 0 8.996u {vdd} 10u {vdd} 10.001u 0 10.995u 0 10.996u {vdd} 12u {vdd} 12.001u 0 13.995u 0 13.996u {vdd} 15u {vdd})

xdut vdd 0 inp inn vref clk 0 out mobsca

radc adc_s adc 200
radcb adcb_s adcb 200
xadcn out adc sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp out adcb sample vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
save v(out)
tran 1n 14.2u 0 5n

* the end of a normal hold phase, and 3 us later in the same phase
meas tran end_100 find v(out) at=7.99u
meas tran long_100 find v(out) at=8.99u
meas tran end_50 find v(out) at=12.99u
meas tran long_50 find v(out) at=13.99u

let end_gain_error_pct = ((end_100 - end_50) / 0.05 / 10 - 1) * 100
let long_gain_error_pct = ((long_100 - long_50) / 0.05 / 10 - 1) * 100
let settling_pct = end_gain_error_pct - long_gain_error_pct
print end_gain_error_pct long_gain_error_pct settling_pct
.endc
.end
