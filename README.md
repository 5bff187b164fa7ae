# mobsca

mobsca is a gain-of-ten switched-capacitor sense amplifier for the load-current monitor of a
power-management chip, in SKY130 transistors. It lifts the 0 to 100 mV drop of a ground-referenced
sense resistor to 0.35 V to 1.35 V (a 1 V span above a 0.35 V reference) at 500 kS/s, with the OTA
offset removed by autozero. It runs from 1.62 V to 1.98 V between -40 C and 125 C.

In the autozero phase (clk low) the OTA is closed in unity gain onto x, the bottom plate of Cin
samples inp and the bottom plate of Cf (y) sits at vref. In the hold phase (clk high) the bottom
plate of Cin moves to inn, y joins the OTA output oa, and oa settles to
vref + (Cin/Cf)(inp - inn). S5 joins oa to out in the hold phase only.

```
         S1 (p1)
 inp ──────o/o──┐             Cin (20 units)
                ├── bot ──────┤├──────┐
 inn ──────o/o──┘                     │
         S2 (p2)                      x ──────────── vm (-) ┐
                              Cf      │                     OTA ── oa ──┬── o/o (S5, p2) ── out
                 y ───────────┤├──────┘   vref ──── vp (+) ┘            │
 vref ── o/o (S3, p1) ── y ── o/o (S4, p2) ─────────────────────────────┤
                         x ── o/o (S_az, p1e) ──────────────────────────┘
 clk ── clkgen ── p1, p1e, p2 and complements     bias ── vbp ── OTA
```

## Results

Every figure below is from the schematic (no block is drawn yet) and was made by
`signoff run signoff/mobsca.toml`, the run that CI makes on every landing. The worst value over the
corners that the row names is given. Noise is an estimate from .noise in each clock phase, because
ngspice has no periodic noise analysis.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| gain error, typical | within 0.5 % | -0.17 % | tt |
| gain error, every corner | within 1 % | -0.27 % | ss_hot |
| output noise at 125 C | at most 1200 uV | 1152 uV | ff_cold |
| input-referred offset, 3 sigma of 20 samples | within 2 mV | 0.038 mV | tt |
| phase margin, hold loop | at least 60 deg | 89.9 deg | ss_cold |
| phase margin, autozero loop | at least 60 deg | 64.8 deg | ff_cold |
| output shift, 1.62 V to 1.98 V, at -40 C and 125 C | within 2 mV | 1.71 mV | ff_cold, -40 C |
| supply power | at most 1 mW | 0.58 mW | tt |
| bias start-up ratio, ramps 100 ns to 1 ms | 0.95 to 1.05 | 0.99999 | ss_hot |
| model noise against transistors | within 20 % | not built | |

The stretch goals are 0.3 % of gain error (met, -0.17 % at tt) and 800 uV of noise (missed). The
project's own rows hold the plan's budgets and the review cases:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| memory, cycles 1 and 6 at 100 mV | within 0.05 % | -0.023 % | ss_hot |
| memory, cycles 1 and 4 at 50 mV | within 0.05 % | 0.031 % | ss_hot |
| S_az on-resistance | at most 400 ohm | 294 ohm | ss_hot |
| OTA gain, outputs 0.3 V to 1.4 V at 1.62 V | at least 74 dB | 65.8 dB (missed) | ss_hot, 1.4 V |
| OTA gain, typical | at least 80 dB | 70.7 dB (missed) | tt, 1.4 V |
| non-overlap gaps | 2 ns to 10 ns | 2.59 ns to 7.38 ns | ff_cold, ss_hot |
| lead of p1e over p1 | at least 1 ns | 1.34 ns | ff_cold |
| ADC value, switch opening at the fall of clk | within 0.5 mV | 0.026 mV | ss_hot |

Every open item and its reason is listed in signoff/pending, which CI prints.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp | input | sense resistor, high end, 0 to 100 mV |
| inn | input | Kelvin line to the grounded end of the sense resistor |
| vref | input | 0.35 V reference |
| clk | input | 500 kHz, 50 % duty, high is the hold phase |
| out | output | vref + 10 (inp - inn), valid while clk is high |

out is driven only while clk is high. The ADC's sampling switch must open before clk falls,
because S5 opens a few nanoseconds after the fall and leaves its charge on whatever is still
connected. An ADC switch that opens 20 ns after the fall holds 10 mV to 18 mV too high at full scale
(`adc_late` bench). out is not valid while clk is low.

## Blocks

| Block | File | Content |
|---|---|---|
| ota | cells/ota.spice | LVT PMOS pair with an LVT NMOS mirror, NMOS common-source second stage, stacked PMOS current sources, 11 pF Miller capacitor with a poly nulling resistor |
| bias | cells/bias.spice | beta-multiplier reference with a poly resistor and a start-up that turns itself off |
| swnet | cells/swnet.spice | transmission gates S1 to S5 and S_az, with a half-size dummy on x |
| caparray | cells/caparray.spice | cap_mim_m3_1 units of 200 fF, Cin = 20 and Cf = 2 |
| clkgen | cells/clkgen.spice | cross-coupled NOR non-overlap generator with delay chains and drivers |
| mobsca | cells/mobsca.spice | the top level joining the five blocks |

Devices were sized from gm/ID and inverter delay tables that tables/ builds with ngspice sweeps of
the kit's devices at the four corners (`make tables`). tables/summary.csv is a small extract of
them, written by tables/summary.py.

## Getting started

The project needs ngspice, the sky130A PDK under PDK_ROOT, Python 3 and `signoff`, the sign-off
command installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

    make demo    # the whole amplifier's transient at tt, with its printed figures
    make test    # the Python tests, signoff run on every configuration, then the open items

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner. The benches are in benches/,
each a plain ngspice deck that prints "name = number" lines. doc/design_review.rst holds the
faults found in the plan and the runs that cover them, and doc/failures.rst the design failures
met on the way.
