mobsca supply steps, full sweep part 5: 50 mV steps of vdd at offsets across p1e and the ADC's edge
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
vadc_rise_m100 s_adc_rise_m100 0 pwl(0 {vdd - 0.05} 1895n {vdd - 0.05} 1900n {vdd})
xadc_rise_m100 s_adc_rise_m100 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_m100 ripple_copy
vadc_rise_m50 s_adc_rise_m50 0 pwl(0 {vdd - 0.05} 1945n {vdd - 0.05} 1950n {vdd})
xadc_rise_m50 s_adc_rise_m50 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_m50 ripple_copy
vadc_rise_m30 s_adc_rise_m30 0 pwl(0 {vdd - 0.05} 1965n {vdd - 0.05} 1970n {vdd})
xadc_rise_m30 s_adc_rise_m30 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_m30 ripple_copy
vadc_rise_m20 s_adc_rise_m20 0 pwl(0 {vdd - 0.05} 1975n {vdd - 0.05} 1980n {vdd})
xadc_rise_m20 s_adc_rise_m20 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_m20 ripple_copy
vadc_rise_m15 s_adc_rise_m15 0 pwl(0 {vdd - 0.05} 1980n {vdd - 0.05} 1985n {vdd})
xadc_rise_m15 s_adc_rise_m15 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_m15 ripple_copy
vadc_rise_m10 s_adc_rise_m10 0 pwl(0 {vdd - 0.05} 1985n {vdd - 0.05} 1990n {vdd})
xadc_rise_m10 s_adc_rise_m10 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_m10 ripple_copy
vadc_rise_m7p5 s_adc_rise_m7p5 0 pwl(0 {vdd - 0.05} 1987.5n {vdd - 0.05} 1992.5n {vdd})
xadc_rise_m7p5 s_adc_rise_m7p5 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_m7p5 ripple_copy
vadc_rise_m5 s_adc_rise_m5 0 pwl(0 {vdd - 0.05} 1990n {vdd - 0.05} 1995n {vdd})
xadc_rise_m5 s_adc_rise_m5 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_m5 ripple_copy
vadc_rise_m2p5 s_adc_rise_m2p5 0 pwl(0 {vdd - 0.05} 1992.5n {vdd - 0.05} 1997.5n {vdd})
xadc_rise_m2p5 s_adc_rise_m2p5 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_m2p5 ripple_copy
vadc_rise_0 s_adc_rise_0 0 pwl(0 {vdd - 0.05} 1995n {vdd - 0.05} 2000n {vdd})
xadc_rise_0 s_adc_rise_0 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_0 ripple_copy
vadc_rise_2p5 s_adc_rise_2p5 0 pwl(0 {vdd - 0.05} 1997.5n {vdd - 0.05} 2002.5n {vdd})
xadc_rise_2p5 s_adc_rise_2p5 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_2p5 ripple_copy
vadc_rise_5 s_adc_rise_5 0 pwl(0 {vdd - 0.05} 2000n {vdd - 0.05} 2005n {vdd})
xadc_rise_5 s_adc_rise_5 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_5 ripple_copy
vadc_rise_7p5 s_adc_rise_7p5 0 pwl(0 {vdd - 0.05} 2002.5n {vdd - 0.05} 2007.5n {vdd})
xadc_rise_7p5 s_adc_rise_7p5 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_7p5 ripple_copy
vadc_rise_10 s_adc_rise_10 0 pwl(0 {vdd - 0.05} 2005n {vdd - 0.05} 2010n {vdd})
xadc_rise_10 s_adc_rise_10 vdd 0 clk_s adc_s adcb_s 0 out_adc_rise_10 ripple_copy

.control
set num_threads=1
save v(out_quiet_rise) v(out_quiet_fall) v(xquiet_rise.sample) v(xquiet_fall.sample) v(xadc_rise_m100.sample) v(xadc_rise_m50.sample) v(xadc_rise_m30.sample) v(xadc_rise_m20.sample) v(xadc_rise_m15.sample) v(xadc_rise_m10.sample) v(xadc_rise_m7p5.sample) v(xadc_rise_m5.sample) v(xadc_rise_m2p5.sample) v(xadc_rise_0.sample) v(xadc_rise_2p5.sample) v(xadc_rise_5.sample) v(xadc_rise_7p5.sample) v(xadc_rise_10.sample)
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
let read_adc_rise_m100 = -1
meas tran read_adc_rise_m100 find v(xadc_rise_m100.sample) at=2.095u
if read_adc_rise_m100 < 0
  echo "ERROR: the copy adc_rise_m100 was not read"
  quit 1
end
let step_adc_rise_m100_mv = (read_adc_rise_m100 - held_rise) * 1000
echo "step_adc_rise_m100_mv = $&step_adc_rise_m100_mv"
let error = abs(step_adc_rise_m100_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_m50 = -1
meas tran read_adc_rise_m50 find v(xadc_rise_m50.sample) at=2.095u
if read_adc_rise_m50 < 0
  echo "ERROR: the copy adc_rise_m50 was not read"
  quit 1
end
let step_adc_rise_m50_mv = (read_adc_rise_m50 - held_rise) * 1000
echo "step_adc_rise_m50_mv = $&step_adc_rise_m50_mv"
let error = abs(step_adc_rise_m50_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_m30 = -1
meas tran read_adc_rise_m30 find v(xadc_rise_m30.sample) at=2.095u
if read_adc_rise_m30 < 0
  echo "ERROR: the copy adc_rise_m30 was not read"
  quit 1
end
let step_adc_rise_m30_mv = (read_adc_rise_m30 - held_rise) * 1000
echo "step_adc_rise_m30_mv = $&step_adc_rise_m30_mv"
let error = abs(step_adc_rise_m30_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_m20 = -1
meas tran read_adc_rise_m20 find v(xadc_rise_m20.sample) at=2.095u
if read_adc_rise_m20 < 0
  echo "ERROR: the copy adc_rise_m20 was not read"
  quit 1
end
let step_adc_rise_m20_mv = (read_adc_rise_m20 - held_rise) * 1000
echo "step_adc_rise_m20_mv = $&step_adc_rise_m20_mv"
let error = abs(step_adc_rise_m20_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_m15 = -1
meas tran read_adc_rise_m15 find v(xadc_rise_m15.sample) at=2.095u
if read_adc_rise_m15 < 0
  echo "ERROR: the copy adc_rise_m15 was not read"
  quit 1
end
let step_adc_rise_m15_mv = (read_adc_rise_m15 - held_rise) * 1000
echo "step_adc_rise_m15_mv = $&step_adc_rise_m15_mv"
let error = abs(step_adc_rise_m15_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_m10 = -1
meas tran read_adc_rise_m10 find v(xadc_rise_m10.sample) at=2.095u
if read_adc_rise_m10 < 0
  echo "ERROR: the copy adc_rise_m10 was not read"
  quit 1
end
let step_adc_rise_m10_mv = (read_adc_rise_m10 - held_rise) * 1000
echo "step_adc_rise_m10_mv = $&step_adc_rise_m10_mv"
let error = abs(step_adc_rise_m10_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_m7p5 = -1
meas tran read_adc_rise_m7p5 find v(xadc_rise_m7p5.sample) at=2.095u
if read_adc_rise_m7p5 < 0
  echo "ERROR: the copy adc_rise_m7p5 was not read"
  quit 1
end
let step_adc_rise_m7p5_mv = (read_adc_rise_m7p5 - held_rise) * 1000
echo "step_adc_rise_m7p5_mv = $&step_adc_rise_m7p5_mv"
let error = abs(step_adc_rise_m7p5_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_m5 = -1
meas tran read_adc_rise_m5 find v(xadc_rise_m5.sample) at=2.095u
if read_adc_rise_m5 < 0
  echo "ERROR: the copy adc_rise_m5 was not read"
  quit 1
end
let step_adc_rise_m5_mv = (read_adc_rise_m5 - held_rise) * 1000
echo "step_adc_rise_m5_mv = $&step_adc_rise_m5_mv"
let error = abs(step_adc_rise_m5_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_m2p5 = -1
meas tran read_adc_rise_m2p5 find v(xadc_rise_m2p5.sample) at=2.095u
if read_adc_rise_m2p5 < 0
  echo "ERROR: the copy adc_rise_m2p5 was not read"
  quit 1
end
let step_adc_rise_m2p5_mv = (read_adc_rise_m2p5 - held_rise) * 1000
echo "step_adc_rise_m2p5_mv = $&step_adc_rise_m2p5_mv"
let error = abs(step_adc_rise_m2p5_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_0 = -1
meas tran read_adc_rise_0 find v(xadc_rise_0.sample) at=2.095u
if read_adc_rise_0 < 0
  echo "ERROR: the copy adc_rise_0 was not read"
  quit 1
end
let step_adc_rise_0_mv = (read_adc_rise_0 - held_rise) * 1000
echo "step_adc_rise_0_mv = $&step_adc_rise_0_mv"
let error = abs(step_adc_rise_0_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_2p5 = -1
meas tran read_adc_rise_2p5 find v(xadc_rise_2p5.sample) at=2.095u
if read_adc_rise_2p5 < 0
  echo "ERROR: the copy adc_rise_2p5 was not read"
  quit 1
end
let step_adc_rise_2p5_mv = (read_adc_rise_2p5 - held_rise) * 1000
echo "step_adc_rise_2p5_mv = $&step_adc_rise_2p5_mv"
let error = abs(step_adc_rise_2p5_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_5 = -1
meas tran read_adc_rise_5 find v(xadc_rise_5.sample) at=2.095u
if read_adc_rise_5 < 0
  echo "ERROR: the copy adc_rise_5 was not read"
  quit 1
end
let step_adc_rise_5_mv = (read_adc_rise_5 - held_rise) * 1000
echo "step_adc_rise_5_mv = $&step_adc_rise_5_mv"
let error = abs(step_adc_rise_5_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_7p5 = -1
meas tran read_adc_rise_7p5 find v(xadc_rise_7p5.sample) at=2.095u
if read_adc_rise_7p5 < 0
  echo "ERROR: the copy adc_rise_7p5 was not read"
  quit 1
end
let step_adc_rise_7p5_mv = (read_adc_rise_7p5 - held_rise) * 1000
echo "step_adc_rise_7p5_mv = $&step_adc_rise_7p5_mv"
let error = abs(step_adc_rise_7p5_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
let read_adc_rise_10 = -1
meas tran read_adc_rise_10 find v(xadc_rise_10.sample) at=2.095u
if read_adc_rise_10 < 0
  echo "ERROR: the copy adc_rise_10 was not read"
  quit 1
end
let step_adc_rise_10_mv = (read_adc_rise_10 - held_rise) * 1000
echo "step_adc_rise_10_mv = $&step_adc_rise_10_mv"
let error = abs(step_adc_rise_10_mv)
let worst_adc = (worst_adc + error + abs(worst_adc - error)) / 2
echo "supply_step_p1e_mv = $&worst_p1e"
echo "supply_step_adc_mv = $&worst_adc"
let worst = (worst_p1e + worst_adc + abs(worst_p1e - worst_adc)) / 2
echo "supply_step_mv = $&worst"
.endc
.end
