mobsca mode change: gain5 toggled in mid hold phase, against copies that keep their setting
.param vdd=1.8
.include benches/ripple_copy.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)
vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)

* gain5 of the toggled copy: up in the middle of the second hold phase, down in the middle of the
* fourth, with 1 ns edges through 200 ohm like the clock
vtoggle toggle_s 0 pwl(0 0 3.5u 0 3.501u {vdd} 7.5u {vdd} 7.501u 0)
rtoggle toggle_s toggle 200
vhigh high 0 {vdd}

* 100 mV on every copy, full scale for the gain of ten
xten vdd vdd 0 clk_s adc_s adcb_s 0 out_ten ripple_copy vin=0.1
xfive vdd vdd 0 clk_s adc_s adcb_s high out_five ripple_copy vin=0.1
xtoggled vdd vdd 0 clk_s adc_s adcb_s toggle out_toggled ripple_copy vin=0.1

.control
set num_threads=1
save v(out_ten) v(out_five) v(out_toggled)
tran 1n 10.1u 0 5n

* out at the end of the hold phases 1 to 4, 5 ns before the ADC switch opens
foreach cycle 1 2 3 4
  let at = 2e-6 * $cycle + 1.99e-6
  let ten_$cycle = -1
  let five_$cycle = -1
  let toggled_$cycle = -1
  meas tran ten_$cycle find v(out_ten) at=$&at
  meas tran five_$cycle find v(out_five) at=$&at
  meas tran toggled_$cycle find v(out_toggled) at=$&at
  if ten_$cycle < 0 or five_$cycle < 0 or toggled_$cycle < 0
    echo "ERROR: out was not read at the end of hold phase $cycle"
    quit 1
  end
end

* errors in % of each setting's own output swing above vref, 1 V and 0.5 V at 100 mV
let in_progress_up_pct = (toggled_1 - ten_1) / (ten_1 - 0.35) * 100
let first_up_pct = (toggled_2 - five_2) / (five_2 - 0.35) * 100
let in_progress_down_pct = (toggled_3 - five_3) / (five_3 - 0.35) * 100
let first_down_pct = (toggled_4 - ten_4) / (ten_4 - 0.35) * 100

* the larger of the two directions
let in_progress_pct = (abs(in_progress_up_pct) + abs(in_progress_down_pct) + abs(abs(in_progress_up_pct) - abs(in_progress_down_pct))) / 2
let first_sample_pct = (abs(first_up_pct) + abs(first_down_pct) + abs(abs(first_up_pct) - abs(first_down_pct))) / 2
print in_progress_up_pct in_progress_down_pct first_up_pct first_down_pct in_progress_pct first_sample_pct
.endc
.end
