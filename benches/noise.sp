mobsca output noise, estimated from .noise in each clock phase
.param vdd=1.8 vin=0.05 gain_five=0
.option sparse
.include cells/mobsca.spice

vdd vdd 0 {vdd}

* gain select, shared by both copies: low for the gain of ten, high for the gain of five
vgain5 gain5 0 {gain_five * vdd}

* Two copies of the amplifier, one held in each phase by its clock generator.
* Their bench sources are their own, so neither copy's noise reaches the other's output.

* autozero phase: the charges frozen on x and xp, read as the current from the OTA output into the
* switch side and the current from vref into S_p. The first also charges the parasitic of oa
* itself, a few per cent of C_x, so the figure errs on the high side.
vref1 vref1_s 0 0.35
rref1 vref1_s vref1 100
vinp1 inp1_s 0 dc {vin} ac 1
rinp1 inp1_s inp1 100
vinn1 inn1_s 0 0
rinn1 inn1_s inn1 100
vclk1 clk1_s 0 0
rclk1 clk1_s clk1 200
vq oo1 oa1 0
vqp vref1 vrefp1 0
xaz vdd 0 inp1 inn1 vref1 vrefp1 clk1 gain5 out1 oo1 oa1 mobsca_open
xadcn1 out1 0 sample1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp1 out1 vdd sample1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc1 sample1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Integrating probe: both currents into a copy of Cf, so v(q) is the output that the charges on x
* and xp give in the hold phase. A charge on xp moves x and xp together, so its weight is
* -C_x/C_xp, set below from the operating point. The copy is four kit units, so it follows the
* capacitor corner. The resistor only gives q a DC level.
fq 0 q vq 1
fqp q 0 vqp 1
xcq1 q 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcq2 q 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcq3 q 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcq4 q 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
rq q 0 1e12 noisy=0

* hold phase: the OTA output that S5 and the ADC sample
vref2 vref2_s 0 0.35
rref2 vref2_s vref2 100
vinp2 inp2_s 0 dc {vin} ac 1
rinp2 inp2_s inp2 100
vinn2 inn2_s 0 0
rinn2 inn2_s inn2 100
vclk2 clk2_s 0 {vdd}
rclk2 clk2_s clk2 200
voo2 oo2 oa2 0
xhold vdd 0 inp2 inn2 vref2 vref2 clk2 gain5 out2 oo2 oa2 mobsca_open
xadcn2 out2 vdd sample2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadcp2 out2 0 sample2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcc2 sample2 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Bench-only DC path for x of the hold copy, open across the band: oa2 sits at vref + G vin, with
* G the gain that gain5 selects.
lbig oa2 xdc2 1g
vdc2 xdc2 xhold.xcore.x {(10 - 5 * gain_five) * vin}

* the same for xp, from vref
lbigp2 vref2 xhold.xcore.xp 1g

.control
set num_threads=1
op
let v_x_autozero = v(xaz.xcore.x)
let v_oa_autozero = v(oa1)
let v_x_hold = v(xhold.xcore.x)
let v_xp_hold = v(xhold.xcore.xp)
let v_oa_hold = v(oa2)

* oa against vref + G vin, with G read from the gain5 pin rather than from the DC path's source
let gain = 10
if v(gain5) > v(vdd) / 2
  let gain = 5
end
let oa_error_mv = (v(oa2) - v(vref2) - gain * v(inp2_s)) * 1000
print v_x_autozero v_oa_autozero v_x_hold v_xp_hold v_oa_hold gain oa_error_mv
if abs(oa_error_mv) > 10
  echo "Error: the hold-phase operating point is off, so no noise is given"
  quit 1
end

* C_x and C_xp as x and xp move together in the autozero loop, driven from vref through S_p,
* and the probe's weight for xp
alter vinp1 ac = 0
alter vqp ac = 1
ac lin 1 10k 10k
let c_x_pf = 1e12 * abs(imag(i(vq) / v(xaz.xcore.x))) / (2 * pi * 10e3)
let c_xp_pf = 1e12 * abs(imag(i(vqp) / v(xaz.xcore.xp))) / (2 * pi * 10e3)
let xp_weight = c_x_pf / c_xp_pf
print c_x_pf c_xp_pf xp_weight
if xp_weight < 0.5 or xp_weight > 2
  echo "Error: C_x over C_xp is out of range, so no noise is given"
  quit 1
end
alter fqp gain = xp_weight
alter vqp ac = 0
alter vinp1 ac = 1

* band from 1/(pi T) at T = 2 us, where autozero stops cancelling, to 1 GHz
let f_min_khz = 1e3 / (pi * 2)
let f_max_mhz = 1000
print f_min_khz f_max_mhz

noise v(q) vinp1 dec 20 159.155k 1g
let noise_autozero_uv = onoise_total * 1e6
print noise_autozero_uv

noise v(oa2) vinp2 dec 20 159.155k 1g
let noise_hold_uv = onoise_total * 1e6
print noise_hold_uv

let noise_uv = sqrt(noise2.noise_autozero_uv ^ 2 + noise_hold_uv ^ 2)
print noise_uv
.endc
.end
