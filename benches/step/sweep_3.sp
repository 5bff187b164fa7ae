mobsca supply steps, full sweep part 3: 50 mV steps of vdd at offsets across p1e and the ADC's edge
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
vp1e_rise_m7p5 s_p1e_rise_m7p5 0 pwl(0 {vdd - 0.05} 992.5n {vdd - 0.05} 997.5n {vdd})
xp1e_rise_m7p5 s_p1e_rise_m7p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_m7p5 ripple_copy
vp1e_rise_m5 s_p1e_rise_m5 0 pwl(0 {vdd - 0.05} 995n {vdd - 0.05} 1000n {vdd})
xp1e_rise_m5 s_p1e_rise_m5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_m5 ripple_copy
vp1e_rise_m2p5 s_p1e_rise_m2p5 0 pwl(0 {vdd - 0.05} 997.5n {vdd - 0.05} 1002.5n {vdd})
xp1e_rise_m2p5 s_p1e_rise_m2p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_m2p5 ripple_copy
vp1e_rise_0 s_p1e_rise_0 0 pwl(0 {vdd - 0.05} 1000n {vdd - 0.05} 1005n {vdd})
xp1e_rise_0 s_p1e_rise_0 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_0 ripple_copy
vp1e_rise_2p5 s_p1e_rise_2p5 0 pwl(0 {vdd - 0.05} 1002.5n {vdd - 0.05} 1007.5n {vdd})
xp1e_rise_2p5 s_p1e_rise_2p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_2p5 ripple_copy
vp1e_rise_5 s_p1e_rise_5 0 pwl(0 {vdd - 0.05} 1005n {vdd - 0.05} 1010n {vdd})
xp1e_rise_5 s_p1e_rise_5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_5 ripple_copy
vp1e_rise_7p5 s_p1e_rise_7p5 0 pwl(0 {vdd - 0.05} 1007.5n {vdd - 0.05} 1012.5n {vdd})
xp1e_rise_7p5 s_p1e_rise_7p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_7p5 ripple_copy
vp1e_rise_10 s_p1e_rise_10 0 pwl(0 {vdd - 0.05} 1010n {vdd - 0.05} 1015n {vdd})
xp1e_rise_10 s_p1e_rise_10 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_10 ripple_copy
vp1e_rise_12p5 s_p1e_rise_12p5 0 pwl(0 {vdd - 0.05} 1012.5n {vdd - 0.05} 1017.5n {vdd})
xp1e_rise_12p5 s_p1e_rise_12p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_12p5 ripple_copy
vp1e_rise_15 s_p1e_rise_15 0 pwl(0 {vdd - 0.05} 1015n {vdd - 0.05} 1020n {vdd})
xp1e_rise_15 s_p1e_rise_15 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_15 ripple_copy
vp1e_rise_17p5 s_p1e_rise_17p5 0 pwl(0 {vdd - 0.05} 1017.5n {vdd - 0.05} 1022.5n {vdd})
xp1e_rise_17p5 s_p1e_rise_17p5 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_17p5 ripple_copy
vp1e_rise_20 s_p1e_rise_20 0 pwl(0 {vdd - 0.05} 1020n {vdd - 0.05} 1025n {vdd})
xp1e_rise_20 s_p1e_rise_20 vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise_20 ripple_copy
vadc_fall_m300 s_adc_fall_m300 0 pwl(0 {vdd} 1695n {vdd} 1700n {vdd - 0.05})
xadc_fall_m300 s_adc_fall_m300 vdd 0 clk_s adc_s adcb_s 0 out_adc_fall_m300 ripple_copy
vadc_fall_m200 s_adc_fall_m200 0 pwl(0 {vdd} 1795n {vdd} 1800n {vdd - 0.05})
xadc_fall_m200 s_adc_fall_m200 vdd 0 clk_s adc_s adcb_s 0 out_adc_fall_m200 ripple_copy
vadc_fall_m100 s_adc_fall_m100 0 pwl(0 {vdd} 1895n {vdd} 1900n {vdd - 0.05})
xadc_fall_m100 s_adc_fall_m100 vdd 0 clk_s adc_s adcb_s 0 out_adc_fall_m100 ripple_copy

.control
set num_threads=1
save v(out_quiet_rise) v(out_quiet_fall) v(xquiet_rise.sample) v(xquiet_fall.sample) v(out_p1e_rise_m7p5) v(out_p1e_rise_m5) v(out_p1e_rise_m2p5) v(out_p1e_rise_0) v(out_p1e_rise_2p5) v(out_p1e_rise_5) v(out_p1e_rise_7p5) v(out_p1e_rise_10) v(out_p1e_rise_12p5) v(out_p1e_rise_15) v(out_p1e_rise_17p5) v(out_p1e_rise_20) v(xadc_fall_m300.sample) v(xadc_fall_m200.sample) v(xadc_fall_m100.sample)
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
let read_p1e_rise_m7p5 = -1
meas tran read_p1e_rise_m7p5 find v(out_p1e_rise_m7p5) at=1.99u
if read_p1e_rise_m7p5 < 0
  echo "ERROR: the copy p1e_rise_m7p5 was not read"
  quit 1
end
let step_p1e_rise_m7p5_mv = (read_p1e_rise_m7p5 - out_rise) * 1000
echo "step_p1e_rise_m7p5_mv = $&step_p1e_rise_m7p5_mv"
let error = abs(step_p1e_rise_m7p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_rise_m5 = -1
meas tran read_p1e_rise_m5 find v(out_p1e_rise_m5) at=1.99u
if read_p1e_rise_m5 < 0
  echo "ERROR: the copy p1e_rise_m5 was not read"
  quit 1
end
let step_p1e_rise_m5_mv = (read_p1e_rise_m5 - out_rise) * 1000
echo "step_p1e_rise_m5_mv = $&step_p1e_rise_m5_mv"
let error = abs(step_p1e_rise_m5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_rise_m2p5 = -1
meas tran read_p1e_rise_m2p5 find v(out_p1e_rise_m2p5) at=1.99u
if read_p1e_rise_m2p5 < 0
  echo "ERROR: the copy p1e_rise_m2p5 was not read"
  quit 1
end
let step_p1e_rise_m2p5_mv = (read_p1e_rise_m2p5 - out_rise) * 1000
echo "step_p1e_rise_m2p5_mv = $&step_p1e_rise_m2p5_mv"
let error = abs(step_p1e_rise_m2p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_rise_0 = -1
meas tran read_p1e_rise_0 find v(out_p1e_rise_0) at=1.99u
if read_p1e_rise_0 < 0
  echo "ERROR: the copy p1e_rise_0 was not read"
  quit 1
end
let step_p1e_rise_0_mv = (read_p1e_rise_0 - out_rise) * 1000
echo "step_p1e_rise_0_mv = $&step_p1e_rise_0_mv"
let error = abs(step_p1e_rise_0_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_rise_2p5 = -1
meas tran read_p1e_rise_2p5 find v(out_p1e_rise_2p5) at=1.99u
if read_p1e_rise_2p5 < 0
  echo "ERROR: the copy p1e_rise_2p5 was not read"
  quit 1
end
let step_p1e_rise_2p5_mv = (read_p1e_rise_2p5 - out_rise) * 1000
echo "step_p1e_rise_2p5_mv = $&step_p1e_rise_2p5_mv"
let error = abs(step_p1e_rise_2p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_rise_5 = -1
meas tran read_p1e_rise_5 find v(out_p1e_rise_5) at=1.99u
if read_p1e_rise_5 < 0
  echo "ERROR: the copy p1e_rise_5 was not read"
  quit 1
end
let step_p1e_rise_5_mv = (read_p1e_rise_5 - out_rise) * 1000
echo "step_p1e_rise_5_mv = $&step_p1e_rise_5_mv"
let error = abs(step_p1e_rise_5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_rise_7p5 = -1
meas tran read_p1e_rise_7p5 find v(out_p1e_rise_7p5) at=1.99u
if read_p1e_rise_7p5 < 0
  echo "ERROR: the copy p1e_rise_7p5 was not read"
  quit 1
end
let step_p1e_rise_7p5_mv = (read_p1e_rise_7p5 - out_rise) * 1000
echo "step_p1e_rise_7p5_mv = $&step_p1e_rise_7p5_mv"
let error = abs(step_p1e_rise_7p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_rise_10 = -1
meas tran read_p1e_rise_10 find v(out_p1e_rise_10) at=1.99u
if read_p1e_rise_10 < 0
  echo "ERROR: the copy p1e_rise_10 was not read"
  quit 1
end
let step_p1e_rise_10_mv = (read_p1e_rise_10 - out_rise) * 1000
echo "step_p1e_rise_10_mv = $&step_p1e_rise_10_mv"
let error = abs(step_p1e_rise_10_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_rise_12p5 = -1
meas tran read_p1e_rise_12p5 find v(out_p1e_rise_12p5) at=1.99u
if read_p1e_rise_12p5 < 0
  echo "ERROR: the copy p1e_rise_12p5 was not read"
  quit 1
end
let step_p1e_rise_12p5_mv = (read_p1e_rise_12p5 - out_rise) * 1000
echo "step_p1e_rise_12p5_mv = $&step_p1e_rise_12p5_mv"
let error = abs(step_p1e_rise_12p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_rise_15 = -1
meas tran read_p1e_rise_15 find v(out_p1e_rise_15) at=1.99u
if read_p1e_rise_15 < 0
  echo "ERROR: the copy p1e_rise_15 was not read"
  quit 1
end
let step_p1e_rise_15_mv = (read_p1e_rise_15 - out_rise) * 1000
echo "step_p1e_rise_15_mv = $&step_p1e_rise_15_mv"
let error = abs(step_p1e_rise_15_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_rise_17p5 = -1
meas tran read_p1e_rise_17p5 find v(out_p1e_rise_17p5) at=1.99u
if read_p1e_rise_17p5 < 0
  echo "ERROR: the copy p1e_rise_17p5 was not read"
  quit 1
end
let step_p1e_rise_17p5_mv = (read_p1e_rise_17p5 - out_rise) * 1000
echo "step_p1e_rise_17p5_mv = $&step_p1e_rise_17p5_mv"
let error = abs(step_p1e_rise_17p5_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_p1e_rise_20 = -1
meas tran read_p1e_rise_20 find v(out_p1e_rise_20) at=1.99u
if read_p1e_rise_20 < 0
  echo "ERROR: the copy p1e_rise_20 was not read"
  quit 1
end
let step_p1e_rise_20_mv = (read_p1e_rise_20 - out_rise) * 1000
echo "step_p1e_rise_20_mv = $&step_p1e_rise_20_mv"
let error = abs(step_p1e_rise_20_mv)
let worst_p1e = (worst_p1e + error + abs(worst_p1e - error)) / 2
let read_adc_fall_m300 = -1
meas tran read_adc_fall_m300 find v(xadc_fall_m300.sample) at=2.095u
if read_adc_fall_m300 < 0
  echo "ERROR: the copy adc_fall_m300 was not read"
  quit 1
end
let step_adc_fall_m300_mv = (read_adc_fall_m300 - held_fall) * 1000
echo "step_adc_fall_m300_mv = $&step_adc_fall_m300_mv"
let error = abs(step_adc_fall_m300_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_fall_m200 = -1
meas tran read_adc_fall_m200 find v(xadc_fall_m200.sample) at=2.095u
if read_adc_fall_m200 < 0
  echo "ERROR: the copy adc_fall_m200 was not read"
  quit 1
end
let step_adc_fall_m200_mv = (read_adc_fall_m200 - held_fall) * 1000
echo "step_adc_fall_m200_mv = $&step_adc_fall_m200_mv"
let error = abs(step_adc_fall_m200_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_fall_m100 = -1
meas tran read_adc_fall_m100 find v(xadc_fall_m100.sample) at=2.095u
if read_adc_fall_m100 < 0
  echo "ERROR: the copy adc_fall_m100 was not read"
  quit 1
end
let step_adc_fall_m100_mv = (read_adc_fall_m100 - held_fall) * 1000
echo "step_adc_fall_m100_mv = $&step_adc_fall_m100_mv"
let error = abs(step_adc_fall_m100_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
echo "supply_step_p1e_mv = $&worst_p1e"
echo "supply_step_adc_mv = $&worst_adc"
let worst = (worst_p1e + worst_adc + abs(worst_p1e - worst_adc)) / 2
echo "supply_step_mv = $&worst"
.endc
.end
