# mobsca

mobsca is a gain-of-ten switched-capacitor sense amplifier for the load-current monitor of a
power-management chip, in SKY130 transistors. It lifts the 0 to 100 mV drop of a ground-referenced
sense resistor to 0.35 V to 1.35 V (a 1 V span above a 0.35 V reference) at 500 kS/s, with the OTA
offset removed by autozero. With the gain5 pin high it has a gain of five instead, for 0 to 200 mV
on the same span. It runs from 1.62 V to 1.98 V between -40 C and 125 C.

In the autozero phase (clk low) the OTA is closed in unity gain onto x, the bottom plate of Cin
samples inp and the bottom plate of Cf (y) sits at vref. In the hold phase (clk high) the bottom
plate of Cin moves to inn, y joins the OTA output oa, and oa settles to
vref + (Cin/Cf)(inp - inn). S5 joins oa to out in the hold phase only.

The OTA's other input, xp, carries a copy of the x network, so both inputs are frozen at one
edge, the fall of p1e. Cin_n follows inn through an always-on copy of S1, Cf_p sits on vref, and
S_p, a copy of the S_az T behind a small poly resistor, holds xp at vref in the autozero phase.
A ripple that inp and inn share, such as ground bounce at the sense resistor, then reaches x and
xp alike and cancels at the output.

Cin and Cin_n are each built as two halves of 20 units, A and B, with their own bottom plates and
switches. In the gain of ten half B switches with half A. With gain5 high, clkgen gates half B's
phases off (p1g and p2g stay low) and a pull-down holds bot_b and botn_b at vss in both phases, so
half B keeps a constant charge. C_x, C_xp and the loops stay as they are, and the gain is 20/4.
gain5 is buffered and gated in combinational logic with no latch, so the amplifier is always in
the setting that the pin asks for.

```
         S1 (p1, p1g)
 inp ──────o/o──┐             Cin, halves A and B (20 + 20 units)
                ├── bot_a, bot_b ─┤├──┐
 inn ──────o/o──┘                     │
         S2 (p2, p2g)                 x ──────────── vm (-) ┐
                              Cf      │                     OTA ── oa ──┬── o/o (S5, p2) ── out
                 y ───────────┤├──────┘              ┌─ vp (+) ┘         │
 vref ── o/o (S3, p1) ── y ── o/o (S4, p2) ──────────┼──────────────────┤
                         x ── o/o (S_az, p1e) ───────┼──────────────────┘
                                                     xp
 inn ── S1 copy ── botn_a, botn_b ── Cin_n (20 + 20) ┤
 vref ──────────────────── Cf_p (4 units) ───────────┤
 vref ── xrp ── o/o (S_p, p1e) ──────────────────────┘
 bot_b, botn_b ── o/o (S6, g5) ── vss
 clk, gain5 ── clkgen ── p1, p1e, p2, p1g, p2g, g5 and complements     bias ── vbp ── OTA
```

## Results

The core (OTA, switch network and capacitor array), the bias and the clock generator are drawn
as three cells, and every row is judged on their extracted layouts. The extracted figures come
from `signoff run signoff/mobsca.toml`, the run that CI makes on every landing. The schematic
figures come from the same rows with the three cells' schematics, `signoff run
signoff/mobsca.toml -D core_layout= -D bias_layout= -D clkgen_layout=`. That run ends in SIGNOFF
FAIL, because x_coupling reads the extracted core and can't be measured on a schematic. Each cell
gives the worst value over the five corners (tt,
ss_hot, ff_cold, ss_cold and ff_hot) and where it occurs. Noise is an estimate from .noise in each
clock phase, because ngspice has no periodic noise analysis.

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| gain error, typical | within 0.5 % | -0.29 % | -0.32 % |
| gain error, every corner | within 1 % | -0.46 % (ff_hot) | -0.51 % (ff_hot) |
| output noise at 125 C | at most 1200 uV | 1017 uV (ff_cold) | 1067 uV (ff_cold) |
| input-referred offset, mean and 3 sigma of 20 samples | within 2 mV | -0.06 mV (tt) | 0.05 mV (ss_cold) |
| phase margin, hold loop | at least 60 deg | 91.5 deg (ss_cold) | 91.1 deg (ss_cold) |
| phase margin, autozero loop | at least 60 deg | 67.9 deg (ff_cold) | 65.1 deg (ff_cold) |
| output shift, 1.62 V to 1.98 V, at -40 C and 125 C | within 2 mV | -0.28 mV (ff_cold, -40 C) | -0.33 mV (tt, -40 C) |
| supply power | at most 1 mW | 0.87 mW (tt) | 0.87 mW (tt) |
| bias start-up, ramps of 100 ns, 10 us and 1 ms | 0.95 to 1.05 | 0.99998 to 1.00006 | 0.99998 to 1.00014 |
| model noise against transistors | within 20 % | -2.9 % (ff_hot) | -7.9 % (ff_hot) |

The model row compares the model's output noise with the transistor estimate at each corner's own
temperature (doc/datasheet.rst gives every corner and each term). The stretch goals are 0.3 % of
gain error (missed: -0.32 % at tt extracted, after the output source was trimmed for supply
steps) and 800 uV of noise (missed). The schematic column comes from the hardened OTA with its
seventh Cc unit still at 21.5 um (`make datasheet` at 1953e85), 0.5 pF more than the built 15 um
unit, which the extracted column has. Each drawn
cell has its own configuration, which checks its DRC (KLayout and Magic), LVS and extraction and
holds one row on the cell alone, extracted:

| Configuration | Row | Limit | Worst |
|---|---|---|---|
| signoff/core.toml | hold-phase margin, switches held by DC gate levels | at least 60 deg | 90.9 deg (ss_cold) |
| signoff/bias.toml | reference current against the schematic's | within 5 % | -0.093 % (ss_cold) |
| signoff/clkgen.toml | non-overlap gaps, plain and gated | 2 ns to 10 ns | 2.94 ns (ff_cold) to 8.93 ns (ss_hot) |
| signoff/clkgen.toml | lead of p1e over p1 and p1g | at least 1 ns | 1.68 ns (ff_cold) |

`signoff/mobsca_schematic.toml` holds the noise row on the schematic too (1025 uV), the
resistance of the autozero path from x to oa (350 ohm at ss_hot, at most 400 ohm) and the bias's
start-up current once the reference runs (0.35 % of the reference at ff_cold, at most 1 %), which
it reads by instance name. The project's own rows hold the plan's budgets, the review cases and
the converter ripple:

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| ground ripple, 10 mV pp on both inputs, 0.56 to 3.06 MHz | at most 1 mV | 0.68 mV (ff_hot) | 0.59 mV (ff_hot) |
| supply ripple, 50 mV pp on vdd, 0.56 to 3.06 MHz | at most 1 mV | 0.87 mV (ff_hot) | 0.81 mV (ff_hot) |
| common-mode step of 10 mV, mean and 3 sigma of 20 samples | within 0.5 mV | 0.079 mV (tt) | -0.081 mV (tt) |
| sampling instant, rise of clk to the fall of p1e | 2 ns to 15 ns | 2.9 ns to 7.0 ns | 3.4 ns to 8.2 ns |
| output noise at 125 C, 10 % margin | at most 1080 uV | 1017 uV (ff_cold) | 1067 uV (ff_cold) |
| phase margin, autozero loop, 3 deg margin | at least 63 deg | 67.9 deg (ff_cold) | 65.1 deg (ff_cold) |
| supply power, 10 % margin | at most 0.9 mW | 0.87 mW (tt) | 0.87 mW (tt) |
| memory, cycles 1 and 6 at 100 mV | within 0.05 % | -0.004 % (ss_hot) | -0.023 % (ff_cold) |
| memory, cycles 1 and 4 after the step to 50 mV | within 0.05 % | 0.009 % (ff_cold) | -0.036 % (ff_cold) |
| integral nonlinearity, five levels | within 0.05 % of span | 0.010 % (ff_hot) | 0.010 % (ff_hot) |
| end of hold phase against 1 us later | within 0.05 % | -0.031 % (ss_hot) | -0.036 % (ss_hot) |
| coupling from x to oa, oo, out and y beyond Cf | within 0.2 fF | needs the extraction | 0.108 fF |
| coupling from xp to oa, oo, out and y | within 0.2 fF | needs the extraction | 0.008 fF |
| coupling from xp to bot | within 2 fF | needs the extraction | 0.026 fF |
| OTA gain, outputs 0.3 V to 1.4 V at 1.62 V | at least 74 dB | 54.6 dB (ff_hot, missed) | OTA schematic only |
| OTA gain, typical | at least 80 dB | 65.9 dB (missed) | OTA schematic only |
| gain error, typical, the plan's aim | within 0.2 % | -0.29 % (missed) | -0.32 % (missed) |
| supply step of 50 mV with a 5 ns edge, each corner's worst offsets across p1e and the ADC's edge | at most 1 mV | | 2.19 mV (tt) to 2.75 mV (ff_hot), missed |
| coupling from vdd and vdda to x against xp | within 1 fF | needs the extraction | 0.09 fF |
| non-overlap gaps | 2 ns to 10 ns | 2.57 ns to 7.41 ns | 3.06 ns to 8.91 ns |
| lead of p1e over p1 | at least 1 ns | 1.41 ns (ff_cold) | 1.68 ns (ff_cold) |
| ADC value, switch opening at the fall of clk | within 0.5 mV | 0.022 mV (ff_cold) | -0.024 mV (tt) |

Without the balanced input, 10 mV pp on both inputs at 0.75 MHz moved out by 71 mV and 50 mV pp
on vdd at 2.3 MHz by 8.1 mV. The ripple table at every corner and frequency is in the datasheet,
and doc/ripple.rst gives the balanced input's charge equations, a check of them against a run,
and the supply's ripple path by path. Both inputs are sampled at the fall of p1e, 3.4 ns to
8.2 ns after the rise of clk, so a converter clocked from the same source should place that
instant at the middle of its on-time or off-time, where its triangular ripple equals its mean.
A step of the supply is worse than ripple when its edge meets one of the sampling edges: 50 mV
with a 5 ns edge moved the sample by 11.6 mV at tt in the first drawing and by about 2.2 mV to
2.8 mV in the hardened OTA, against the 1 mV rows, so a synchronised converter should also keep
its edges out of the 15 ns around the rise of clk and the 10 ns before the ADC's switch opens
(doc/supply_step.rst).

The gain of five has its own project rows, run with gain5 high on the gain bench's sources, clock
and ADC load and judged at every corner on the extracted layouts like the gain of ten. Each cell
gives the worst corner, and the datasheet gives every corner.

| Row | Limit | Gain of ten, extracted | Gain of five, extracted |
|---|---|---|---|
| gain error, typical | within 0.5 % | -0.30 % | -0.29 % |
| gain error, every corner | within 1 % | -0.41 % (ff_hot) | -0.40 % (ff_hot) |
| integral nonlinearity, five levels | within 0.05 % of span | 0.009 % (ff_cold) | 0.009 % (ff_cold) |
| output noise at 125 C | at most 1200 uV | 1064 uV (ff_cold) | 1025 uV (ff_cold) |
| input-referred noise at 125 C | none | 106 uV (ff_cold) | 205 uV (ff_cold) |
| ground ripple, 10 mV pp on both inputs | at most 1 mV | 0.63 mV (ff_hot) | 0.25 mV (ff_hot) |
| phase margin, autozero loop | at least 63 deg | 64.2 deg (ff_cold) | 65.2 deg (ff_cold) |
| phase margin, hold loop | at least 60 deg | 90.9 deg (ss_cold) | 92.5 deg (ff_cold) |
| model noise against transistors | within 20 % | -7.5 % (ff_hot) | -6.7 % (ff_hot) |
| non-overlap gaps, half B's gated lines | 2 ns to 10 ns | | 2.94 ns to 8.93 ns |
| lead of p1e over p1g | at least 1 ns | | 1.82 ns (ff_cold) |
| mode change in mid hold phase, sample in progress | within 0.05 % | | 0.036 % (ff_cold) |
| mode change, first sample in the new setting | within 0.1 % | | 0.036 % (ff_cold) |

The gain-of-five ripple copy reads 100 mV with 10 mV pp at 0.5625 MHz and 3.0625 MHz together.
The output noise is nearly the same in both settings, because the same charges on x and xp and
the same hold loop make it, so the gain of five doubles the input-referred noise. The gated clock
lines run in the gain of ten, where half B switches.

gain5 may change at any time but in the last 150 ns before a rise of clk. A change in the hold
phase leaves the sample in progress in the old setting (row mode_in_progress), and the sample
whose autozero phase starts after the change is in the new setting (row mode_first_sample). A
change late in the autozero phase spoils that one sample, because half B's bottom plates and x
must settle in the autozero loop before p1e falls. `make mode-window` changes gain5 at 0 ns to
200 ns before the rise of clk on the extracted layouts, and the window in which the sample is more
than 0.1 % off is 80 ns at tt, 120 ns at ss_hot, 60 ns at ff_cold, 80 ns at ss_cold and 60 ns at
ff_hot.

Every open item and its reason is listed in signoff/pending, which CI prints. There is no
synthesised logic, because the clock generator is built from transistors, so the project has no
RTL flow.

The datasheet, doc/datasheet.rst, gives every row at each corner with its schematic, extracted
and model figures, the noise budget term by term, and the plots.

## Model

model/mobsca.py is a Python model of the errors and noise. Its noise terms come from small-signal
networks of the two loops (kT/C of the switches and sources, the first stage, the second stage and
Rz in each phase, the charge that S_p, xrp, the vref source and the inn source freeze on xp, and
flicker after autozero), and its gain error from the OTA's gain against
output level and the hold phase's settling. The `model` bench (model/bench.py) simulates the
blocks at each corner through signoff's netlists: the noise bench's deck with every device's
operating point, one finger of each device group for gamma and flicker, and the hold loop for
the gain and time constant. It then prints the model's noise beside the transistor estimate
(row model_noise, and model_noise_five with gain5 high, since the model takes the gain setting
as a parameter). `make records` runs the model's long records, SNR and SNDR against input
frequency over 4096 samples and a slow ramp, into doc/records_table.rst, doc/snr.png and
doc/ramp.png. tests/test_model.py checks the model with known answers.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp | input | sense resistor, high end, 0 to 100 mV, or 0 to 200 mV with gain5 high |
| inn | input | Kelvin line to the grounded end of the sense resistor |
| vref | input | 0.35 V reference |
| clk | input | 500 kHz, 50 % duty, high is the hold phase |
| gain5 | input | gain select, static: low for the gain of ten, high for the gain of five |
| out | output | vref + 10 (inp - inn), or vref + 5 (inp - inn) with gain5 high, valid while clk is high |

out is driven only while clk is high. The ADC's sampling switch must open before clk falls,
because S5 opens a few nanoseconds after the fall and leaves its charge on whatever is still
connected. An ADC switch that opens 20 ns after the fall holds 10 mV to 18 mV too high at full scale
(`adc_late` bench). out is not valid while clk is low.

## Blocks

| Block | File | Content |
|---|---|---|
| ota | cells/ota.spice | LVT PMOS pair with a low-density LVT NMOS mirror, NMOS common-source second stage, stacked PMOS current sources (the output source's half on out short and narrow, for supply steps), 11.9 pF Miller capacitor with a poly nulling resistor |
| swnet | cells/swnet.spice | transmission gates S1 to S4 (S1 and S2 one per half of Cin, half B's on the gated phases), S5 as a T with its middle held at vref in the autozero phase, the NMOS autozero switch S_az with a three-quarter-size dummy on x, itself a T whose middle is held at vref in the hold phase, the pull-downs S6 of half B, and on xp a copy of S1 for each half (half B's on in the gain of ten only) and S_p, a copy of the S_az T behind the poly resistor xrp |
| caparray | cells/caparray.spice | cap_mim_m3_1 units of 200 fF: Cin = 20 + 20 (halves A and B) and Cf = 4 on x, Cin_n = 20 + 20 and Cf_p = 4 on xp |
| core | cells/core.spice | ota, swnet and caparray, drawn as one cell, with the OTA output (oo), the switch side (oa), S_p's reference side (vrefp) and the OTA's supply (vdda) as separate ports |
| bias | cells/bias.spice | beta-multiplier reference of one diode unit with a poly resistor, and a start-up that turns itself off |
| clkgen | cells/clkgen.spice | cross-coupled NOR non-overlap generator with delay chains and drivers, the gain5 buffer, and half B's phases gated by NAND gates |
| mobsca | cells/mobsca.spice | the top level joining core, bias and clkgen with estimated loads on the wires between them, and vdda to vdd: mobsca_open with oo, oa and vrefp apart for the loop and noise benches, and mobsca with them joined |

Devices were sized from gm/ID and inverter delay tables that tables/ builds with ngspice sweeps of
the kit's devices at the four first corners (`make tables`). tables/summary.csv is a small extract
of them, written by tables/summary.py.

## Layout

`make layout` draws the three leaf cells into build/gds (core.gds, bias.gds and clkgen.gds) with
the gdstk scripts in layout/. Magic's own generators draw the kit devices (transistors, MIM units
and the poly resistors), and layout/kit.py places them and draws contact stacks, wires and labels.
Each block of the core has its own script (caparray.py, swnet.py, ota.py), and core.py places the
three and wires them. The array is a cross-coupled quad inside a ring of dummy units tied to vss:
the x network fills two opposite quadrants and the xp network the other two, with a dummy row and
column between them, so every group's centroid is at the centre while no xp plate faces a bot or
y plate. Within each quadrant three columns belong to half A and three to half B, ten units each,
and both quadrants of a network use the same columns, so each half's centroid is at the centre
too. The input pair and the mirror are drawn ABBA with dummy fingers. x and xp each run alone on
metal 4, over a vss shield, from the array through the switch network to the OTA's inputs.
The OTA's supply rail is the core's pin vdda, apart from the switch network's vdd. The output
source's out track covers its upper half alone and leaves the row straight to Cc, clear of every
vdd wire, and a short vdd strap beside xp's gate bar balances x's and xp's coupling to the
supplies, so that a supply step reaches the sample as little as it can (doc/supply_step.rst).

![drawn core](doc/core_layout.png)

bias.py draws the reference. The 1:4 PMOS pair is common-centroid in three n-well islands, xm2's
two halves on nr either side of xm1 on vdd, because xm2's well sits on its own source. The NMOS
mirror is one four-finger device wired ABBA, the start-up devices sit beside it, and the poly
resistor is drawn straight between two dummies tied to vss. clkgen.py draws the clock generator
as an NMOS row and a PMOS row with a channel of metal 2 tracks between them, local wiring on li and
metal 1, and the switch drivers along the top edge in the order of the core's clock pins, with
each true and complement pair drawn alike.

![drawn bias](doc/bias_layout.png)

![drawn clock generator](doc/clkgen_layout.png)

The three cells are placed side by side in the floor plan below (layout/floorplan.py): clkgen
under the switch network, whose clock lines it drives, and bias above the OTA's end of the core,
where vbp enters, so that vbp stays short and away from the clock lines. The wires between the
cells are not drawn, so cells/mobsca.spice carries an estimated load of 0.1 fF/um on each, from
its length in the floor plan (doc/floorplan_table.rst, 54 um for vbp and 79 um to 90 um for the
clock and select lines). tests/test_floorplan.py checks that cells/mobsca.spice and the clkgen
bench carry the table's loads.

![floor plan](doc/floorplan.png)

| Cell | Width | Height | Area |
|---|---|---|---|
| core | 641.1 um | 152.8 um | 97926 um^2 |
| bias | 39.0 um | 41.5 um | 1619 um^2 |
| clkgen | 76.7 um | 12.2 um | 932 um^2 |

The pictures are written by layout/plot.py (run it with $PYTHON_EXE, which has KLayout's Python
module, as `layout/plot.py build/gds/bias.gds doc/bias_layout.png --size 420 446`) and the floor
plan by `make floorplan`.

## Getting started

The project needs ngspice, Magic, netgen, KLayout, the sky130A PDK under PDK_ROOT, Python 3 with
the packages in requirements.txt (gdstk, matplotlib, numpy, pytest, installed by `make setup`) and
`signoff`, the sign-off command installed on the design machines. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

    make demo    # the three cells drawn, and the whole amplifier's transient at tt with its printed figures
    make test    # the Python tests, signoff run on every configuration, then the open items

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner, and `make crossings` runs the
shortest benches at the crossings outside the sign-off corners (doc/crossings.rst).
`make ripple-paths` runs the supply-ripple path bench on the schematic (doc/ripple.rst),
`make mode-window` the sweep of a gain5 change across the autozero phase (datasheet, Gain of five),
and `make supply-step-sweep` and `make supply-step-paths` the supply step's sweep of offsets and
its paths on the extracted cells (doc/supply_step.rst). `make plots`
(after `make layout`), `make records` and `make datasheet` (after `make signoff`) write the
datasheet's plots and generated tables. The benches are in benches/, each a plain ngspice deck
that prints "name = number" lines, except three scripts: x_coupling, which reads the extracted
core, model, the model's bench, and bias_ref, which runs the drawn bias beside its schematic.
Seven planted faults check that the checks catch a slip, each a patch in tests/cases/:

| Fault | Slip | Must fail |
|---|---|---|
| cf_unit_open | one Cf unit drawn without its stub to x | lvs (signoff/core.toml) |
| cf_five_units | a Cin unit drawn and netlisted as a fifth Cf unit | gain_error_typ |
| cf_p_three_units | one Cf_p unit drawn and netlisted as a dummy | cm_step |
| model_autozero_at_output | the model reads the autozero phase's noise at the OTA output | model_noise |
| model_second_stage_dropped | the model without the second stage's and Rz's noise in the autozero phase | model_noise, a listed miss: with the 40:4 array it reads only 15.9 % to 19.8 % low |
| gain_select_inverted | the gain5 buffer's second stage driven from gain5 itself, drawn and netlisted, so that gain5 low gives the gain of five | gain_error_typ |
| p1e_open | p1e's driver output drawn without its via to the pin | lvs (signoff/clkgen.toml) |

The design notes are in doc/: datasheet.rst is the datasheet, ripple.rst the converter-ripple
note (the balanced input's charge equations and the supply's ripple path by path), supply_step.rst
the supply steps at the two sampling edges,
design_review.rst the faults found in the plan, in the first cut and in the drawn core with the
runs that cover them, noise_budget.rst the noise budget, crossings.rst the crossing runs, and
failures.rst the design failures met on the way.
