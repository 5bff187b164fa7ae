mobsca autozero switch on-resistance at the autozero operating point
.param vdd=1.8
.include cells/mobsca.spice

vdd vdd 0 {vdd}
vref vref_s 0 0.35
rref vref_s vref 100
vinp inp_s 0 0.05
rinp inp_s inp 100
vinn inn_s 0 0
rinn inn_s inn 100

* clk held low through its 200 ohm, so the clock generator holds phase 1
vclk clk_s 0 0
rclk clk_s clk 200
xdut vdd 0 inp inn vref vref clk 0 out oa oa mobsca_open

xadcn out 0 sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp out vdd sample vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
op

* probes by device name, so this bench runs on the schematic of core only
* The path from x to oa is S_az and the gate from m to oa in series.
let ron_az = 1 / @m.xdut.xcore.xsw.xazn.msky130_fd_pr__nfet_01v8[gds] + 1 / (@m.xdut.xcore.xsw.xaz2n.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xcore.xsw.xaz2p.msky130_fd_pr__pfet_01v8_lvt[gds])
let v_x = v(xdut.xcore.x)
print ron_az v_x
.endc
.end
