mobsca common-mode step: both inputs step by 10 mV in mid hold phase
.param vdd=1.8
.include cells/mobsca.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

vdd vdd 0 {vdd}
vref vref_s 0 0.35
rref vref_s vref 100

* 50 mV between the inputs throughout, with both inputs 10 mV higher from 5.5 us
vinp inp_s 0 pwl(0 0.05 5.5u 0.05 5.501u 0.06 7u 0.06)
rinp inp_s inp 100
vinn inn_s 0 pwl(0 0 5.5u 0 5.501u 0.01 7u 0.01)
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
tran 1n 6.1u 0 5n

* out at the end of the hold phase before the step and of the one with the step in it
let before = -1
let after = -1
meas tran before find v(out) at=3.99u
meas tran after find v(out) at=5.99u
if before < 0 or after < 0
  echo "ERROR: out was not read"
  quit 1
end
let cm_step_mv = (after - before) * 1000
print before after cm_step_mv
.endc
.end
