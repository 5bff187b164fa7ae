mobsca supply steps at the corner's worst offsets across p1e and the ADC's edge, against quiet copies
.param vdd=1.8
* Offsets of each step's edge in ns, against the rise of clk (p1e) and against the ADC switch's
* opening (adc). The sign-off rows set each corner's worst from `make supply-step-sweep`.
.param p1e_fall_ns=2.5 p1e_rise_ns=2.5 adc_fall_ns=-5 adc_rise_ns=-5
.param step=0.05 edge_ns=5 clock_rise_ns=1000 adc_open_ns=1995
.include benches/ripple_copy.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

* The clock and the ADC switch come from the quiet supply, as from other blocks of the chip.
vdd vdd 0 {vdd}
vlow vdd_low 0 {vdd - step}
vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)
vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)

* quiet copies at the two levels that a step ends at
xquiet_rise vdd vdd 0 clk_s adc_s adcb_s 0 out_quiet_rise ripple_copy
xquiet_fall vdd_low vdd 0 clk_s adc_s adcb_s 0 out_quiet_fall ripple_copy

* 50 mV steps with 5 ns edges, falling from vdd or rising to it
vp1e_fall s_p1e_fall 0 pwl(0 {vdd} {(clock_rise_ns + p1e_fall_ns) * 1n} {vdd}
+ {(clock_rise_ns + p1e_fall_ns + edge_ns) * 1n} {vdd - step})
vp1e_rise s_p1e_rise 0 pwl(0 {vdd - step} {(clock_rise_ns + p1e_rise_ns) * 1n} {vdd - step}
+ {(clock_rise_ns + p1e_rise_ns + edge_ns) * 1n} {vdd})
vadc_fall s_adc_fall 0 pwl(0 {vdd} {(adc_open_ns + adc_fall_ns) * 1n} {vdd}
+ {(adc_open_ns + adc_fall_ns + edge_ns) * 1n} {vdd - step})
vadc_rise s_adc_rise 0 pwl(0 {vdd - step} {(adc_open_ns + adc_rise_ns) * 1n} {vdd - step}
+ {(adc_open_ns + adc_rise_ns + edge_ns) * 1n} {vdd})
xp1e_fall s_p1e_fall vdd 0 clk_s adc_s adcb_s 0 out_p1e_fall ripple_copy
xp1e_rise s_p1e_rise vdd 0 clk_s adc_s adcb_s 0 out_p1e_rise ripple_copy
xadc_fall s_adc_fall vdd 0 clk_s adc_s adcb_s 0 out_adc_fall ripple_copy
xadc_rise s_adc_rise vdd 0 clk_s adc_s adcb_s 0 out_adc_rise ripple_copy

.control
save v(out_quiet_rise) v(out_quiet_fall) v(xquiet_rise.sample) v(xquiet_fall.sample)
save v(out_p1e_fall) v(out_p1e_rise) v(xadc_fall.sample) v(xadc_rise.sample)
tran 1n 2.1u 0 5n

* out at the end of the hold phase, 5 ns before the ADC switch opens, and the value that the ADC
* holds, 100 ns after its switch opened
meas tran quiet_out_fall find v(out_quiet_fall) at=1.99u
meas tran quiet_out_rise find v(out_quiet_rise) at=1.99u
meas tran quiet_held_fall find v(xquiet_fall.sample) at=2.095u
meas tran quiet_held_rise find v(xquiet_rise.sample) at=2.095u
meas tran out_fall find v(out_p1e_fall) at=1.99u
meas tran out_rise find v(out_p1e_rise) at=1.99u
meas tran held_fall find v(xadc_fall.sample) at=2.095u
meas tran held_rise find v(xadc_rise.sample) at=2.095u

let p1e_fall_mv = (out_fall - quiet_out_fall) * 1000
let p1e_rise_mv = (out_rise - quiet_out_rise) * 1000
let adc_fall_mv = (held_fall - quiet_held_fall) * 1000
let adc_rise_mv = (held_rise - quiet_held_rise) * 1000
print p1e_fall_mv p1e_rise_mv adc_fall_mv adc_rise_mv
let worst = abs(p1e_fall_mv)
let worst = (worst + abs(p1e_rise_mv) + abs(worst - abs(p1e_rise_mv))) / 2
let worst = (worst + abs(adc_fall_mv) + abs(worst - abs(adc_fall_mv))) / 2
let worst = (worst + abs(adc_rise_mv) + abs(worst - abs(adc_rise_mv))) / 2
echo "supply_step_mv = $&worst"
.endc
.end
