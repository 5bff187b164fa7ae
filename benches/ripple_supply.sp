mobsca supply ripple: 50 mV pp on vdd at three frequencies, each copy against a quiet one
.param vdd=1.8
.include benches/ripple_copy.spice

* KLU runs the whole-circuit transient about a third faster than the default solver
.option klu

* The clock and the ADC switch come from the quiet supply, as from other blocks of the chip.
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)
vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)

* Each frequency lies fs/8 above a multiple of fs, so eight hold phases see the ripple at eight
* phases 45 degrees apart.
vdd1 vdd_0p5625 0 sin({vdd} 25m 0.5625meg)
vdd2 vdd_1p5625 0 sin({vdd} 25m 1.5625meg)
vdd3 vdd_3p0625 0 sin({vdd} 25m 3.0625meg)

x0 vdd vdd 0 clk_s adc_s adcb_s 0 out0 ripple_copy
x1 vdd_0p5625 vdd 0 clk_s adc_s adcb_s 0 out_0p5625 ripple_copy
x2 vdd_1p5625 vdd 0 clk_s adc_s adcb_s 0 out_1p5625 ripple_copy
x3 vdd_3p0625 vdd 0 clk_s adc_s adcb_s 0 out_3p0625 ripple_copy

.control
set num_threads=1
save v(out0) v(out_0p5625) v(out_1p5625) v(out_3p0625)
tran 1n 16.1u 0 5n
let worst = 0

* out at the end of each of eight hold phases, 5 ns before the ADC switch opens, each copy
* named by its ripple frequency in MHz
foreach tag 0p5625 1p5625 3p0625
  let copy_worst = 0
  foreach at 1.99e-6 3.99e-6 5.99e-6 7.99e-6 9.99e-6 11.99e-6 13.99e-6 15.99e-6
    let quiet = -1
    let rippled = -1
    meas tran quiet find v(out0) at=$at
    meas tran rippled find v(out_$tag) at=$at
    if quiet < 0 or rippled < 0
      echo "ERROR: out was not read at $at s"
      quit 1
    end
    let error = abs(rippled - quiet) * 1000
    let copy_worst = (copy_worst + error + abs(copy_worst - error)) / 2
  end
  echo "ripple_supply_mv_$tag = $&copy_worst"
  let worst = (worst + copy_worst + abs(worst - copy_worst)) / 2
end
echo "ripple_supply_mv = $&worst"
.endc
.end
