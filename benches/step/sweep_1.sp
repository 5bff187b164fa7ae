mobsca supply steps, full sweep part 1: 50 mV steps of vdd at offsets across p1e and the ADC's edge
* written by benches/step/sweep.py
.param vdd=1.8
.include benches/ripple_copy.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

* The clock and the ADC switch come from the quiet supply, as from other blocks of the chip.
vdd vdd 0 {vdd}
vlow vdd_low 0 {vdd - 0.05}
vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)
vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)

* quiet copies at the two levels that a step ends at
xquiet_rise vdd vdd 0 clk_s adc_s adcb_s 0 out_quiet_rise ripple_copy
xquiet_fall vdd_low vdd 0 clk_s adc_s adcb_s 0 out_quiet_fall ripple_copy

* one 50 mV step with a 5 ns edge on each copy's supply
vp1e_fall_m30 s_p1e_fall_m30 0 pwl(0 {vdd} 970n {vdd} 975n {vdd - 0.05})
xp1e_fall_m30 s_p1e_fall_m30 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m30 ripple_copy
vp1e_fall_m27p5 s_p1e_fall_m27p5 0 pwl(0 {vdd} 972.5n {vdd} 977.5n {vdd - 0.05})
xp1e_fall_m27p5 s_p1e_fall_m27p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m27p5 ripple_copy
vp1e_fall_m25 s_p1e_fall_m25 0 pwl(0 {vdd} 975n {vdd} 980n {vdd - 0.05})
xp1e_fall_m25 s_p1e_fall_m25 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m25 ripple_copy
vp1e_fall_m22p5 s_p1e_fall_m22p5 0 pwl(0 {vdd} 977.5n {vdd} 982.5n {vdd - 0.05})
xp1e_fall_m22p5 s_p1e_fall_m22p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m22p5 ripple_copy
vp1e_fall_m20 s_p1e_fall_m20 0 pwl(0 {vdd} 980n {vdd} 985n {vdd - 0.05})
xp1e_fall_m20 s_p1e_fall_m20 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m20 ripple_copy
vp1e_fall_m17p5 s_p1e_fall_m17p5 0 pwl(0 {vdd} 982.5n {vdd} 987.5n {vdd - 0.05})
xp1e_fall_m17p5 s_p1e_fall_m17p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m17p5 ripple_copy
vp1e_fall_m15 s_p1e_fall_m15 0 pwl(0 {vdd} 985n {vdd} 990n {vdd - 0.05})
xp1e_fall_m15 s_p1e_fall_m15 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m15 ripple_copy
vp1e_fall_m12p5 s_p1e_fall_m12p5 0 pwl(0 {vdd} 987.5n {vdd} 992.5n {vdd - 0.05})
xp1e_fall_m12p5 s_p1e_fall_m12p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m12p5 ripple_copy
vp1e_fall_m10 s_p1e_fall_m10 0 pwl(0 {vdd} 990n {vdd} 995n {vdd - 0.05})
xp1e_fall_m10 s_p1e_fall_m10 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m10 ripple_copy
vp1e_fall_m7p5 s_p1e_fall_m7p5 0 pwl(0 {vdd} 992.5n {vdd} 997.5n {vdd - 0.05})
xp1e_fall_m7p5 s_p1e_fall_m7p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m7p5 ripple_copy
vp1e_fall_m5 s_p1e_fall_m5 0 pwl(0 {vdd} 995n {vdd} 1000n {vdd - 0.05})
xp1e_fall_m5 s_p1e_fall_m5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m5 ripple_copy
vp1e_fall_m2p5 s_p1e_fall_m2p5 0 pwl(0 {vdd} 997.5n {vdd} 1002.5n {vdd - 0.05})
xp1e_fall_m2p5 s_p1e_fall_m2p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_m2p5 ripple_copy
vp1e_fall_0 s_p1e_fall_0 0 pwl(0 {vdd} 1000n {vdd} 1005n {vdd - 0.05})
xp1e_fall_0 s_p1e_fall_0 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_0 ripple_copy
vp1e_fall_2p5 s_p1e_fall_2p5 0 pwl(0 {vdd} 1002.5n {vdd} 1007.5n {vdd - 0.05})
xp1e_fall_2p5 s_p1e_fall_2p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_2p5 ripple_copy
vp1e_fall_5 s_p1e_fall_5 0 pwl(0 {vdd} 1005n {vdd} 1010n {vdd - 0.05})
xp1e_fall_5 s_p1e_fall_5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall_5 ripple_copy

.control
set num_threads=1
save v(out_quiet_rise) v(out_quiet_fall) v(xquiet_rise.sample) v(xquiet_fall.sample) v(out_p1e_fall_m30) v(out_p1e_fall_m27p5) v(out_p1e_fall_m25) v(out_p1e_fall_m22p5) v(out_p1e_fall_m20) v(out_p1e_fall_m17p5) v(out_p1e_fall_m15) v(out_p1e_fall_m12p5) v(out_p1e_fall_m10) v(out_p1e_fall_m7p5) v(out_p1e_fall_m5) v(out_p1e_fall_m2p5) v(out_p1e_fall_0) v(out_p1e_fall_2p5) v(out_p1e_fall_5)
tran 1n 2.1u 0 5n

* the quiet copies: out at the end of the hold phase and the value that the ADC holds
let out_fall = -1
let held_fall = -1
meas tran out_fall find v(out_quiet_fall) at=1.99u
meas tran held_fall find v(xquiet_fall.sample) at=2.095u
if out_fall < 0 or held_fall < 0
  echo "ERROR: the quiet copy for the fall was not read"
  quit 1
end
let out_rise = -1
let held_rise = -1
meas tran out_rise find v(out_quiet_rise) at=1.99u
meas tran held_rise find v(xquiet_rise.sample) at=2.095u
if out_rise < 0 or held_rise < 0
  echo "ERROR: the quiet copy for the rise was not read"
  quit 1
end

* each copy's error in mV, and the largest of each window
let worst_p1e = 0
let worst_adc = 0
let read_p1e_fall_m30 = -1
meas tran read_p1e_fall_m30 find v(out_p1e_fall_m30) at=1.99u
if read_p1e_fall_m30 < 0
  echo "ERROR: the copy p1e_fall_m30 was not read"
  quit 1
end
let step_p1e_fall_m30_mv = (read_p1e_fall_m30 - out_fall) * 1000
echo "step_p1e_fall_m30_mv = $&step_p1e_fall_m30_mv"
let error = abs(step_p1e_fall_m30_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_m27p5 = -1
meas tran read_p1e_fall_m27p5 find v(out_p1e_fall_m27p5) at=1.99u
if read_p1e_fall_m27p5 < 0
  echo "ERROR: the copy p1e_fall_m27p5 was not read"
  quit 1
end
let step_p1e_fall_m27p5_mv = (read_p1e_fall_m27p5 - out_fall) * 1000
echo "step_p1e_fall_m27p5_mv = $&step_p1e_fall_m27p5_mv"
let error = abs(step_p1e_fall_m27p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_m25 = -1
meas tran read_p1e_fall_m25 find v(out_p1e_fall_m25) at=1.99u
if read_p1e_fall_m25 < 0
  echo "ERROR: the copy p1e_fall_m25 was not read"
  quit 1
end
let step_p1e_fall_m25_mv = (read_p1e_fall_m25 - out_fall) * 1000
echo "step_p1e_fall_m25_mv = $&step_p1e_fall_m25_mv"
let error = abs(step_p1e_fall_m25_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_m22p5 = -1
meas tran read_p1e_fall_m22p5 find v(out_p1e_fall_m22p5) at=1.99u
if read_p1e_fall_m22p5 < 0
  echo "ERROR: the copy p1e_fall_m22p5 was not read"
  quit 1
end
let step_p1e_fall_m22p5_mv = (read_p1e_fall_m22p5 - out_fall) * 1000
echo "step_p1e_fall_m22p5_mv = $&step_p1e_fall_m22p5_mv"
let error = abs(step_p1e_fall_m22p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_m20 = -1
meas tran read_p1e_fall_m20 find v(out_p1e_fall_m20) at=1.99u
if read_p1e_fall_m20 < 0
  echo "ERROR: the copy p1e_fall_m20 was not read"
  quit 1
end
let step_p1e_fall_m20_mv = (read_p1e_fall_m20 - out_fall) * 1000
echo "step_p1e_fall_m20_mv = $&step_p1e_fall_m20_mv"
let error = abs(step_p1e_fall_m20_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_m17p5 = -1
meas tran read_p1e_fall_m17p5 find v(out_p1e_fall_m17p5) at=1.99u
if read_p1e_fall_m17p5 < 0
  echo "ERROR: the copy p1e_fall_m17p5 was not read"
  quit 1
end
let step_p1e_fall_m17p5_mv = (read_p1e_fall_m17p5 - out_fall) * 1000
echo "step_p1e_fall_m17p5_mv = $&step_p1e_fall_m17p5_mv"
let error = abs(step_p1e_fall_m17p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_m15 = -1
meas tran read_p1e_fall_m15 find v(out_p1e_fall_m15) at=1.99u
if read_p1e_fall_m15 < 0
  echo "ERROR: the copy p1e_fall_m15 was not read"
  quit 1
end
let step_p1e_fall_m15_mv = (read_p1e_fall_m15 - out_fall) * 1000
echo "step_p1e_fall_m15_mv = $&step_p1e_fall_m15_mv"
let error = abs(step_p1e_fall_m15_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_m12p5 = -1
meas tran read_p1e_fall_m12p5 find v(out_p1e_fall_m12p5) at=1.99u
if read_p1e_fall_m12p5 < 0
  echo "ERROR: the copy p1e_fall_m12p5 was not read"
  quit 1
end
let step_p1e_fall_m12p5_mv = (read_p1e_fall_m12p5 - out_fall) * 1000
echo "step_p1e_fall_m12p5_mv = $&step_p1e_fall_m12p5_mv"
let error = abs(step_p1e_fall_m12p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_m10 = -1
meas tran read_p1e_fall_m10 find v(out_p1e_fall_m10) at=1.99u
if read_p1e_fall_m10 < 0
  echo "ERROR: the copy p1e_fall_m10 was not read"
  quit 1
end
let step_p1e_fall_m10_mv = (read_p1e_fall_m10 - out_fall) * 1000
echo "step_p1e_fall_m10_mv = $&step_p1e_fall_m10_mv"
let error = abs(step_p1e_fall_m10_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_m7p5 = -1
meas tran read_p1e_fall_m7p5 find v(out_p1e_fall_m7p5) at=1.99u
if read_p1e_fall_m7p5 < 0
  echo "ERROR: the copy p1e_fall_m7p5 was not read"
  quit 1
end
let step_p1e_fall_m7p5_mv = (read_p1e_fall_m7p5 - out_fall) * 1000
echo "step_p1e_fall_m7p5_mv = $&step_p1e_fall_m7p5_mv"
let error = abs(step_p1e_fall_m7p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_m5 = -1
meas tran read_p1e_fall_m5 find v(out_p1e_fall_m5) at=1.99u
if read_p1e_fall_m5 < 0
  echo "ERROR: the copy p1e_fall_m5 was not read"
  quit 1
end
let step_p1e_fall_m5_mv = (read_p1e_fall_m5 - out_fall) * 1000
echo "step_p1e_fall_m5_mv = $&step_p1e_fall_m5_mv"
let error = abs(step_p1e_fall_m5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_m2p5 = -1
meas tran read_p1e_fall_m2p5 find v(out_p1e_fall_m2p5) at=1.99u
if read_p1e_fall_m2p5 < 0
  echo "ERROR: the copy p1e_fall_m2p5 was not read"
  quit 1
end
let step_p1e_fall_m2p5_mv = (read_p1e_fall_m2p5 - out_fall) * 1000
echo "step_p1e_fall_m2p5_mv = $&step_p1e_fall_m2p5_mv"
let error = abs(step_p1e_fall_m2p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_0 = -1
meas tran read_p1e_fall_0 find v(out_p1e_fall_0) at=1.99u
if read_p1e_fall_0 < 0
  echo "ERROR: the copy p1e_fall_0 was not read"
  quit 1
end
let step_p1e_fall_0_mv = (read_p1e_fall_0 - out_fall) * 1000
echo "step_p1e_fall_0_mv = $&step_p1e_fall_0_mv"
let error = abs(step_p1e_fall_0_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_2p5 = -1
meas tran read_p1e_fall_2p5 find v(out_p1e_fall_2p5) at=1.99u
if read_p1e_fall_2p5 < 0
  echo "ERROR: the copy p1e_fall_2p5 was not read"
  quit 1
end
let step_p1e_fall_2p5_mv = (read_p1e_fall_2p5 - out_fall) * 1000
echo "step_p1e_fall_2p5_mv = $&step_p1e_fall_2p5_mv"
let error = abs(step_p1e_fall_2p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_fall_5 = -1
meas tran read_p1e_fall_5 find v(out_p1e_fall_5) at=1.99u
if read_p1e_fall_5 < 0
  echo "ERROR: the copy p1e_fall_5 was not read"
  quit 1
end
let step_p1e_fall_5_mv = (read_p1e_fall_5 - out_fall) * 1000
echo "step_p1e_fall_5_mv = $&step_p1e_fall_5_mv"
let error = abs(step_p1e_fall_5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
echo "supply_step_p1e_mv = $&worst_p1e"
echo "supply_step_adc_mv = $&worst_adc"
let worst = (worst_p1e + worst_adc + abs(worst_p1e - worst_adc)) / 2
echo "supply_step_mv = $&worst"
.endc
.end
