mobsca supply-ripple paths: 50 mV pp on one supply group at a time, against a quiet copy
.param vdd=1.8 ripple_mhz=0.5625
.include cells/mobsca.spice

* The blocks with four supply groups: the OTA (analog), its bias (reference), the clock generator
* (the switch gate levels) and the switch network (the PMOS wells and the gate of S1's always-on
* copy). An ideal copy of the reference supply's ripple can be added to vbp (vbp_shift), so the
* OTA alone sees a rippled supply with a vbp that follows it.
.subckt split_copy analog reference clocks wells vbp_shift inp_s inn_s clk_s adc_s adcb_s out
vref vref_s 0 0.35
rref vref_s vref 100
rinp inp_s inp 100
rinn inn_s inn 100
rclk clk_s clk 200
xbias reference 0 vbp bias
evbp vbp_ota vbp vbp_shift 0 1
xota analog 0 xp x oa vbp_ota ota
xsw wells 0 inp inn vref vref x xp bot_a bot_b botn_a botn_b y oa out p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b swnet
xcap x xp bot_a bot_b botn_a botn_b y vref 0 caparray
xclk clocks 0 clk 0 p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b clkgen
cw_vbp vbp 0 20f
cw_p1 p1 0 15f
cw_p1b p1b 0 15f
cw_p1e p1e 0 15f
cw_p1eb p1eb 0 15f
cw_p2 p2 0 15f
cw_p2b p2b 0 15f
cw_p1g p1g 0 15f
cw_p1gb p1gb 0 15f
cw_p2g p2g 0 15f
cw_p2gb p2gb 0 15f
cw_g5 g5 0 15f
cw_g5b g5b 0 15f
radc adc_s adc 200
radcb adcb_s adcb 200
xadcn out adc sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp out adcb sample clocks sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends split_copy

vdd vdd 0 {vdd}
vripple rippled 0 sin({vdd} 25m {ripple_mhz * 1meg})
vshift shift 0 sin(0 25m {ripple_mhz * 1meg})
vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)
vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)
vinp inp_s 0 0.05
vinn inn_s 0 0

* copies: quiet, everything rippled, the OTA and its bias, the OTA alone with an ideal vbp, the
* bias alone (vbp into a quiet OTA), the clock generator, the switch wells
xquiet vdd vdd vdd vdd 0 inp_s inn_s clk_s adc_s adcb_s out_quiet split_copy
xall rippled rippled rippled rippled 0 inp_s inn_s clk_s adc_s adcb_s out_all split_copy
xanalog rippled rippled vdd vdd 0 inp_s inn_s clk_s adc_s adcb_s out_analog split_copy
xota rippled vdd vdd vdd shift inp_s inn_s clk_s adc_s adcb_s out_ota split_copy
xvbp vdd rippled vdd vdd 0 inp_s inn_s clk_s adc_s adcb_s out_vbp split_copy
xclocks vdd vdd rippled vdd 0 inp_s inn_s clk_s adc_s adcb_s out_clocks split_copy
xwells vdd vdd vdd rippled 0 inp_s inn_s clk_s adc_s adcb_s out_wells split_copy

.control
set num_threads=1
save v(out_quiet) v(out_all) v(out_analog) v(out_ota) v(out_vbp) v(out_clocks) v(out_wells)
tran 1n 16.1u 0 5n

* largest error over eight hold phases, read 5 ns before the ADC switch opens
foreach group all analog ota vbp clocks wells
  let worst = 0
  foreach at 1.99e-6 3.99e-6 5.99e-6 7.99e-6 9.99e-6 11.99e-6 13.99e-6 15.99e-6
    let quiet = -1
    let rippled = -1
    meas tran quiet find v(out_quiet) at=$at
    meas tran rippled find v(out_$group) at=$at
    if quiet < 0 or rippled < 0
      echo "ERROR: out was not read at $at s"
      quit 1
    end
    let error = abs(rippled - quiet) * 1000
    let worst = (worst + error + abs(worst - error)) / 2
  end
  echo "path_mv_$group = $&worst"
end
.endc
.end
