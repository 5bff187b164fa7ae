mobsca mode-change window: gain5 changed in the autozero phase at offsets before the rise of clk
* written by benches/mode/window.py
.param vdd=1.8
.include benches/ripple_copy.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)
vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)
vhigh high 0 {vdd}

* copies that keep their setting, 100 mV on every copy
xten vdd vdd 0 clk_s adc_s adcb_s 0 out_ten ripple_copy vin=0.1
xfive vdd vdd 0 clk_s adc_s adcb_s high out_five ripple_copy vin=0.1

* gain5 changed d ns before the rise of clk at 5 us, up on one copy and down on another, with
* 1 ns edges through 200 ohm
vup0 up0_s 0 pwl(0 0 5000n 0 5001n {vdd})
rup0 up0_s up0 200
xup0 vdd vdd 0 clk_s adc_s adcb_s up0 out_up0 ripple_copy vin=0.1
vdown0 down0_s 0 pwl(0 {vdd} 5000n {vdd} 5001n 0)
rdown0 down0_s down0 200
xdown0 vdd vdd 0 clk_s adc_s adcb_s down0 out_down0 ripple_copy vin=0.1
vup20 up20_s 0 pwl(0 0 4980n 0 4981n {vdd})
rup20 up20_s up20 200
xup20 vdd vdd 0 clk_s adc_s adcb_s up20 out_up20 ripple_copy vin=0.1
vdown20 down20_s 0 pwl(0 {vdd} 4980n {vdd} 4981n 0)
rdown20 down20_s down20 200
xdown20 vdd vdd 0 clk_s adc_s adcb_s down20 out_down20 ripple_copy vin=0.1
vup40 up40_s 0 pwl(0 0 4960n 0 4961n {vdd})
rup40 up40_s up40 200
xup40 vdd vdd 0 clk_s adc_s adcb_s up40 out_up40 ripple_copy vin=0.1
vdown40 down40_s 0 pwl(0 {vdd} 4960n {vdd} 4961n 0)
rdown40 down40_s down40 200
xdown40 vdd vdd 0 clk_s adc_s adcb_s down40 out_down40 ripple_copy vin=0.1
vup60 up60_s 0 pwl(0 0 4940n 0 4941n {vdd})
rup60 up60_s up60 200
xup60 vdd vdd 0 clk_s adc_s adcb_s up60 out_up60 ripple_copy vin=0.1
vdown60 down60_s 0 pwl(0 {vdd} 4940n {vdd} 4941n 0)
rdown60 down60_s down60 200
xdown60 vdd vdd 0 clk_s adc_s adcb_s down60 out_down60 ripple_copy vin=0.1
vup80 up80_s 0 pwl(0 0 4920n 0 4921n {vdd})
rup80 up80_s up80 200
xup80 vdd vdd 0 clk_s adc_s adcb_s up80 out_up80 ripple_copy vin=0.1
vdown80 down80_s 0 pwl(0 {vdd} 4920n {vdd} 4921n 0)
rdown80 down80_s down80 200
xdown80 vdd vdd 0 clk_s adc_s adcb_s down80 out_down80 ripple_copy vin=0.1
vup120 up120_s 0 pwl(0 0 4880n 0 4881n {vdd})
rup120 up120_s up120 200
xup120 vdd vdd 0 clk_s adc_s adcb_s up120 out_up120 ripple_copy vin=0.1
vdown120 down120_s 0 pwl(0 {vdd} 4880n {vdd} 4881n 0)
rdown120 down120_s down120 200
xdown120 vdd vdd 0 clk_s adc_s adcb_s down120 out_down120 ripple_copy vin=0.1
vup200 up200_s 0 pwl(0 0 4800n 0 4801n {vdd})
rup200 up200_s up200 200
xup200 vdd vdd 0 clk_s adc_s adcb_s up200 out_up200 ripple_copy vin=0.1
vdown200 down200_s 0 pwl(0 {vdd} 4800n {vdd} 4801n 0)
rdown200 down200_s down200 200
xdown200 vdd vdd 0 clk_s adc_s adcb_s down200 out_down200 ripple_copy vin=0.1

.control
set num_threads=1
save v(out_ten) v(out_five) v(out_up0) v(out_down0) v(out_up20) v(out_down20) v(out_up40) v(out_down40) v(out_up60) v(out_down60) v(out_up80) v(out_down80) v(out_up120) v(out_down120) v(out_up200) v(out_down200)
tran 1n 6.1u 0 5n

* out at the end of the hold phase that follows the change, 5 ns before the ADC switch opens
let ten = -1
let five = -1
meas tran ten find v(out_ten) at=5.99u
meas tran five find v(out_five) at=5.99u
if ten < 0 or five < 0
  echo "ERROR: the reference copies were not read"
  quit 1
end

* Errors in % of the new setting's swing. The window is the smallest offset at which, and at
* every larger one, both directions are within 0.1 %.
let window_ns = -1
foreach offset 0 20 40 60 80 120 200
  let up = -1
  let down = -1
  meas tran up find v(out_up$offset) at=5.99u
  meas tran down find v(out_down$offset) at=5.99u
  if up < 0 or down < 0
    echo "ERROR: a changed copy was not read at $offset ns"
    quit 1
  end
  let up_pct = (up - five) / (five - 0.35) * 100
  let down_pct = (down - ten) / (ten - 0.35) * 100
  echo "up_pct_$offset = $&up_pct"
  echo "down_pct_$offset = $&down_pct"
  if abs(up_pct) > 0.1 or abs(down_pct) > 0.1
    let window_ns = -1
  else
    if window_ns < 0
      let window_ns = $offset
    end
  end
end
if window_ns < 0
  echo "ERROR: the sample is still spoiled with the change 200 ns before the rise of clk"
  quit 1
end
echo "window_ns = $&window_ns"
.endc
.end
