mobsca clkgen testbench

.param vdd=1.8
.include cells/clkgen.spice

* supply and clock
* vhold stays at 0 V in the transient. The control block sets it to vdd for the second
* operating point, which holds clk high.
vdd vdd 0 {vdd}
vclk clk_pulse 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
vhold clk_drive clk_pulse dc 0
rclk clk_drive clk 200

* gain select, low for the gain of ten in the transient, so half B's gated phases run
vgain5 gain5_s 0 0
rgain5 gain5_s gain5 200

xdut vdd 0 clk gain5 p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b clkgen

* load: the switch network itself, with its signal nodes held near their working levels
.include cells/swnet.spice
xsw vdd 0 inp inn vref vref x xp bot_a bot_b botn_a botn_b y oa out p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b swnet
vinp inp 0 0.05
vinn inn 0 0
vref vref 0 0.35
vx xs 0 0.35
rx xs x 1k
rxp xs xp 1k
voa oas 0 0.85
roa oas oa 1k
rbota bot_a 0 1g
rbotb bot_b 0 1g
rbotna botn_a 0 1g
rbotnb botn_b 0 1g
ry y 0 1g
rout out 0 1g

* clock wires from the generator to the switches, as cells/mobsca.spice estimates them from the floor plan
cp1 p1 0 8f
cp1b p1b 0 8f
cp1e p1e 0 9f
cp1eb p1eb 0 9f
cp2 p2 0 8f
cp2b p2b 0 8f
cp1g p1g 0 8f
cp1gb p1gb 0 8f
cp2g p2g 0 8f
cp2gb p2gb 0 8f
cg5 g5 0 8f
cg5b g5b 0 8f

.control
set num_threads=1

* static levels, clk held low and then high through its 200 ohm
op
let supply = v(vdd)
let low = vector(12)
let low[0] = supply - v(p1)
let low[1] = supply - v(p1e)
let low[2] = v(p2)
let low[3] = v(p1b)
let low[4] = v(p1eb)
let low[5] = supply - v(p2b)
let low[6] = supply - v(p1g)
let low[7] = v(p1gb)
let low[8] = v(p2g)
let low[9] = supply - v(p2gb)
let low[10] = v(g5)
let low[11] = supply - v(g5b)
let low_error = vecmax(abs(low))
set low_error = "$&low_error"
alter vhold dc = $&supply
op
let supply = v(vdd)
let high = vector(12)
let high[0] = v(p1)
let high[1] = v(p1e)
let high[2] = supply - v(p2)
let high[3] = supply - v(p1b)
let high[4] = supply - v(p1eb)
let high[5] = v(p2b)
let high[6] = v(p1g)
let high[7] = supply - v(p1gb)
let high[8] = supply - v(p2g)
let high[9] = v(p2gb)
let high[10] = v(g5)
let high[11] = supply - v(g5b)
let high_error = vecmax(abs(high))
let static_error_mv = 1000 * (high_error + $low_error + abs(high_error - $low_error)) / 2
echo "static_error_mv = $&static_error_mv"

* gain of five: half B's phases held off in both clock states, g5 high
alter vgain5 dc = $&supply
op
let supply = v(vdd)
let five = vector(6)
let five[0] = v(p1g)
let five[1] = supply - v(p1gb)
let five[2] = v(p2g)
let five[3] = supply - v(p2gb)
let five[4] = supply - v(g5)
let five[5] = v(g5b)
let five_error = vecmax(abs(five))
set five_error = "$&five_error"
alter vhold dc = 0
op
let supply = v(vdd)
let five = vector(6)
let five[0] = v(p1g)
let five[1] = supply - v(p1gb)
let five[2] = v(p2g)
let five[3] = supply - v(p2gb)
let five[4] = supply - v(g5)
let five[5] = v(g5b)
let five_error = vecmax(abs(five))
let gated_off_error_mv = 1000 * (five_error + $five_error + abs(five_error - $five_error)) / 2
echo "gated_off_error_mv = $&gated_off_error_mv"
alter vgain5 dc = 0

* clocked run, the first cycle skipped
* The generator has no state beyond one cycle, so the second cycle stands for every later one.
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p1g) v(p1gb) v(p2g) v(p2gb) i(vdd)
tran 1n 4.6u 0 100p

let v10 = 0.1 * v(vdd)[0]
let v50 = 0.5 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]

* supply current over one whole cycle
let iavg = 1
meas tran iavg avg i(vdd) from=2u to=4u
if iavg < 0
  let iavg_ua = -1e6 * iavg
  echo "iavg_ua = $&iavg_ua"
else
  echo "ERROR: no supply current was measured"
end

let broken = 0
foreach start 2e-6

  * Every edge time is preset to -1 in each cycle, because a failed meas keeps its old value.
  foreach name clk_r50 p1e_f10 p1e_f50 p1e_f90 p1_f10 p1_f50 p1_f90 p1b_r10 p1b_r50 p1b_r90 p1eb_r10 p1eb_r50 p1eb_r90 p2_r10 p2_r50 p2_r90 p2b_f10 p2b_f50 p2b_f90
    let $name = -1
  end
  foreach name p2_f10 p2_f50 p2_f90 p2b_r10 p2b_r50 p2b_r90 p1_r10 p1_r50 p1_r90 p1e_r10 p1e_r50 p1e_r90 p1b_f10 p1b_f50 p1b_f90 p1eb_f10 p1eb_f50 p1eb_f90
    let $name = -1
  end
  foreach name p1g_f50 p1gb_r50 p2g_r50 p2gb_f50 p2g_f50 p2gb_r50 p1g_r50 p1gb_f50
    let $name = -1
  end

  * clk rises, phase 2 begins
  let from = $start + 1e-6
  let to = from + 400e-9
  meas tran clk_r50 when v(clk)=$&v50 rise=1 from=$&from to=$&to
  meas tran p1e_f90 when v(p1e)=$&v90 fall=1 from=$&from to=$&to
  meas tran p1e_f50 when v(p1e)=$&v50 fall=1 from=$&from to=$&to
  meas tran p1e_f10 when v(p1e)=$&v10 fall=1 from=$&from to=$&to
  meas tran p1eb_r10 when v(p1eb)=$&v10 rise=1 from=$&from to=$&to
  meas tran p1eb_r50 when v(p1eb)=$&v50 rise=1 from=$&from to=$&to
  meas tran p1eb_r90 when v(p1eb)=$&v90 rise=1 from=$&from to=$&to
  meas tran p1_f90 when v(p1)=$&v90 fall=1 from=$&from to=$&to
  meas tran p1_f50 when v(p1)=$&v50 fall=1 from=$&from to=$&to
  meas tran p1_f10 when v(p1)=$&v10 fall=1 from=$&from to=$&to
  meas tran p1b_r10 when v(p1b)=$&v10 rise=1 from=$&from to=$&to
  meas tran p1b_r50 when v(p1b)=$&v50 rise=1 from=$&from to=$&to
  meas tran p1b_r90 when v(p1b)=$&v90 rise=1 from=$&from to=$&to
  meas tran p2_r10 when v(p2)=$&v10 rise=1 from=$&from to=$&to
  meas tran p2_r50 when v(p2)=$&v50 rise=1 from=$&from to=$&to
  meas tran p2_r90 when v(p2)=$&v90 rise=1 from=$&from to=$&to
  meas tran p2b_f90 when v(p2b)=$&v90 fall=1 from=$&from to=$&to
  meas tran p2b_f50 when v(p2b)=$&v50 fall=1 from=$&from to=$&to
  meas tran p2b_f10 when v(p2b)=$&v10 fall=1 from=$&from to=$&to
  meas tran p1g_f50 when v(p1g)=$&v50 fall=1 from=$&from to=$&to
  meas tran p1gb_r50 when v(p1gb)=$&v50 rise=1 from=$&from to=$&to
  meas tran p2g_r50 when v(p2g)=$&v50 rise=1 from=$&from to=$&to
  meas tran p2gb_f50 when v(p2gb)=$&v50 fall=1 from=$&from to=$&to
  let first = 1
  foreach name clk_r50 p1e_f10 p1e_f50 p1e_f90 p1_f10 p1_f50 p1_f90 p1b_r10 p1b_r50 p1b_r90 p1eb_r10 p1eb_r50 p1eb_r90 p2_r10 p2_r50 p2_r90 p2b_f10 p2b_f50 p2b_f90 p1g_f50 p1gb_r50 p2g_r50 p2gb_f50
    let first = (first + $name - abs(first - $name)) / 2
  end
  if first < from
    let broken = 1
  end

  * clk falls, phase 1 begins
  let from = $start + 2e-6
  let to = from + 400e-9
  meas tran p2_f90 when v(p2)=$&v90 fall=1 from=$&from to=$&to
  meas tran p2_f50 when v(p2)=$&v50 fall=1 from=$&from to=$&to
  meas tran p2_f10 when v(p2)=$&v10 fall=1 from=$&from to=$&to
  meas tran p2b_r10 when v(p2b)=$&v10 rise=1 from=$&from to=$&to
  meas tran p2b_r50 when v(p2b)=$&v50 rise=1 from=$&from to=$&to
  meas tran p2b_r90 when v(p2b)=$&v90 rise=1 from=$&from to=$&to
  meas tran p1_r10 when v(p1)=$&v10 rise=1 from=$&from to=$&to
  meas tran p1_r50 when v(p1)=$&v50 rise=1 from=$&from to=$&to
  meas tran p1_r90 when v(p1)=$&v90 rise=1 from=$&from to=$&to
  meas tran p1e_r10 when v(p1e)=$&v10 rise=1 from=$&from to=$&to
  meas tran p1e_r50 when v(p1e)=$&v50 rise=1 from=$&from to=$&to
  meas tran p1e_r90 when v(p1e)=$&v90 rise=1 from=$&from to=$&to
  meas tran p1b_f90 when v(p1b)=$&v90 fall=1 from=$&from to=$&to
  meas tran p1b_f50 when v(p1b)=$&v50 fall=1 from=$&from to=$&to
  meas tran p1b_f10 when v(p1b)=$&v10 fall=1 from=$&from to=$&to
  meas tran p1eb_f90 when v(p1eb)=$&v90 fall=1 from=$&from to=$&to
  meas tran p1eb_f50 when v(p1eb)=$&v50 fall=1 from=$&from to=$&to
  meas tran p1eb_f10 when v(p1eb)=$&v10 fall=1 from=$&from to=$&to
  meas tran p2g_f50 when v(p2g)=$&v50 fall=1 from=$&from to=$&to
  meas tran p2gb_r50 when v(p2gb)=$&v50 rise=1 from=$&from to=$&to
  meas tran p1g_r50 when v(p1g)=$&v50 rise=1 from=$&from to=$&to
  meas tran p1gb_f50 when v(p1gb)=$&v50 fall=1 from=$&from to=$&to
  let first = 1
  foreach name p2_f10 p2_f50 p2_f90 p2b_r10 p2b_r50 p2b_r90 p1_r10 p1_r50 p1_r90 p1e_r10 p1e_r50 p1e_r90 p1b_f10 p1b_f50 p1b_f90 p1eb_f10 p1eb_f50 p1eb_f90 p2g_f50 p2gb_r50 p1g_r50 p1gb_f50
    let first = (first + $name - abs(first - $name)) / 2
  end
  if first < from
    let broken = 1
  end

  * phase figures of this cycle
  let gap_12_ns = 1e9 * (p2_r50 - p1_f50)
  let gap_21_ns = 1e9 * (p1_r50 - p2_f50)
  let gap_21e_ns = 1e9 * (p1e_r50 - p2_f50)
  let lead_ns = 1e9 * (p1_f50 - p1e_f50)

  * half B's gated lines: their own gaps, and the lead of p1e over p1g
  let gap_12g_ns = 1e9 * (p2g_r50 - p1g_f50)
  let gap_21g_ns = 1e9 * (p1g_r50 - p2g_f50)
  let lead_g_ns = 1e9 * (p1g_f50 - p1e_f50)

  * the sampling instant: both inputs are frozen when p1e falls
  let sampling_ns = 1e9 * (p1e_f50 - clk_r50)

  let skews = vector(10)
  let skews[0] = p1e_f50 - p1eb_r50
  let skews[1] = p1_f50 - p1b_r50
  let skews[2] = p2_r50 - p2b_f50
  let skews[3] = p2_f50 - p2b_r50
  let skews[4] = p1e_r50 - p1eb_f50
  let skews[5] = p1_r50 - p1b_f50
  let skews[6] = p1g_f50 - p1gb_r50
  let skews[7] = p2g_r50 - p2gb_f50
  let skews[8] = p2g_f50 - p2gb_r50
  let skews[9] = p1g_r50 - p1gb_f50
  let skew_ns = 1e9 * vecmax(abs(skews))

  let edges = vector(12)
  let edges[0] = p1e_f10 - p1e_f90
  let edges[1] = p1eb_r90 - p1eb_r10
  let edges[2] = p1_f10 - p1_f90
  let edges[3] = p1b_r90 - p1b_r10
  let edges[4] = p2_r90 - p2_r10
  let edges[5] = p2b_f10 - p2b_f90
  let edges[6] = p2_f10 - p2_f90
  let edges[7] = p2b_r90 - p2b_r10
  let edges[8] = p1_r90 - p1_r10
  let edges[9] = p1e_r90 - p1e_r10
  let edges[10] = p1b_f10 - p1b_f90
  let edges[11] = p1eb_f10 - p1eb_f90
  let edge_ns = 1e9 * vecmax(edges)

  * non-overlap at 10 % of vdd, with a complement active below 90 %
  let last = 0
  foreach name p1e_f10 p1_f10 p1b_r90 p1eb_r90
    let last = (last + $name + abs(last - $name)) / 2
  end
  let gap_into_2 = (p2_r10 + p2b_f90 - abs(p2_r10 - p2b_f90)) / 2 - last
  let last = 0
  foreach name p2_f10 p2b_r90
    let last = (last + $name + abs(last - $name)) / 2
  end
  let first = 1
  foreach name p1e_r10 p1_r10 p1b_f90 p1eb_f90
    let first = (first + $name - abs(first - $name)) / 2
  end
  let gap_into_1 = first - last
  let gap_10pct_ns = 1e9 * (gap_into_1 + gap_into_2 - abs(gap_into_1 - gap_into_2)) / 2

  if broken = 0
    echo "gap_12_ns = $&gap_12_ns"
    echo "gap_21_ns = $&gap_21_ns"
    echo "gap_21e_ns = $&gap_21e_ns"
    echo "lead_ns = $&lead_ns"
    echo "gap_12g_ns = $&gap_12g_ns"
    echo "gap_21g_ns = $&gap_21g_ns"
    echo "lead_g_ns = $&lead_g_ns"
    echo "sampling_ns = $&sampling_ns"
    echo "skew_ns = $&skew_ns"
    echo "edge_ns = $&edge_ns"
    echo "gap_10pct_ns = $&gap_10pct_ns"
  end
end

if broken = 1
  echo "ERROR: a phase edge is missing from a clock cycle, so no timing figure is given"
end
.endc

.end
