mobsca datasheet
================

mobsca is a gain-of-ten switched-capacitor sense amplifier for the load-current monitor of a
power-management chip, in SKY130 transistors. It lifts the 0 mV to 100 mV drop of a
ground-referenced sense resistor to 0.35 V to 1.35 V at 500 kS/s, and removes the OTA's offset by
autozero in every cycle. With the gain5 pin high it has a gain of five instead, for 0 mV to
200 mV on the same span (Gain of five, below). It runs from 1.62 V to 1.98 V between -40 C and
125 C. It draws 0.87 mW at tt (extracted, ``signoff run signoff/mobsca.toml``) and more when hot
with fast devices; the specification bounds supply power at the typical corner only.

Every figure below names its source. "Schematic" and "extracted" figures are transistor
simulations in ngspice, the first with the schematics of the three drawn cells (core, bias and
clock generator) and the second with their extracted layouts (capacitance only).
"Model" figures come from the Python model in model/, fed with block parameters that its bench
simulates at the same corner. Noise is an estimate from .noise in each clock phase, because ngspice
has no periodic noise analysis.

Operation
---------

In the autozero phase (clk low) the OTA is closed in unity gain onto x through S_az, so its offset
sits on x, while the bottom plate of Cin samples inp and the bottom plate of Cf (y) sits at vref.
S_az opens first, on p1e, which freezes the charge on x, and S1 and S3 open at least 1 ns later.
In the hold phase (clk high) the bottom plate of Cin moves to inn, y joins the OTA output oa, and
oa settles to vref + (Cin/Cf)(inp - inn). S5 joins oa to out in the hold phase only, so the ADC's
capacitor never meets x.

The OTA's other input, xp, carries a copy of the x network: Cin_n follows inn through an always-on
copy of S1, Cf_p sits on vref, and S_p, a copy of the S_az T, holds xp at vref in the autozero
phase and opens with S_az. Both inputs are therefore frozen at the fall of p1e, and a change of
inn after that edge reaches x and xp alike, so a ripple shared by both inputs, such as ground
bounce at the sense resistor, does not reach the output (Converter ripple, below).

::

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

.. image:: core_layout.png
   :alt: the drawn core: capacitor array, switch network and OTA

The core (OTA, switch network and capacitor array) is one drawn cell, and the bias and the clock
generator are two more, all written by the gdstk scripts in layout/ (``make layout``). Each has
its own configuration that checks its DRC, LVS and extraction with one row on the cell alone:
signoff/core.toml (the hold loop's margin), signoff/bias.toml (the drawn bias's current against
its schematic's) and signoff/clkgen.toml (the non-overlap gaps and p1e's lead). Every figure
marked "extracted" below comes from the extracted netlists of all three cells. The pictures are
written by layout/plot.py.

.. image:: bias_layout.png
   :alt: the drawn bias: the 1:4 PMOS pair in three wells, the NMOS mirror, the start-up and the resistor

.. image:: clkgen_layout.png
   :alt: the drawn clock generator: an NMOS row and a PMOS row, with the drivers along the top edge

The bias's 1:4 PMOS pair is common-centroid in three n-well islands, because xm2's well sits on
its own source (nr) and a shared well at vdd would move the current by tens of per cent. The
clock generator's drivers sit along its top edge, which faces the switch network, in the order of
the core's clock pins.

.. image:: floorplan.png
   :alt: floor plan: clkgen under the switch network, bias above the OTA's end of the core

The wires between the three cells are not drawn. cells/mobsca.spice gives each an estimated load of
0.1 fF/um from its length in the floor plan above (layout/floorplan.py), which places clkgen under
the switch network and bias above the OTA's end of the core, where vbp enters:

.. include:: floorplan_table.rst

.. image:: output_cycle.png
   :alt: clk, p1, p2, oa and out over one clock cycle at ss_hot

One clock cycle at 100 mV input and ss_hot, extracted layout (``make plots``). out holds the
previous sample while clk is low. When S5 closes, the ADC's 1 pF shares its charge with oa, which
comes from vref, and the OTA then settles both to 1.35 V within the hold phase.

Pins and interface
------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - inp
     - input
     - sense resistor, high end, 0 mV to 100 mV, or 0 mV to 200 mV with gain5 high
   * - inn
     - input
     - Kelvin line to the grounded end of the sense resistor
   * - vref
     - input
     - 0.35 V, from a buffer
   * - clk
     - input
     - 500 kHz, 50 % duty, high is the hold phase
   * - gain5
     - input
     - gain select, static: low for the gain of ten, high for the gain of five (Gain of five,
       below)
   * - out
     - output
     - vref + 10 (inp - inn), or vref + 5 (inp - inn) with gain5 high, valid while clk is high

The ADC's sampling switch must open before clk falls. S5 opens a few nanoseconds after the fall
and leaves its charge on whatever is still connected, so out is not valid while clk is low. An
ADC switch that opens at the fall of clk instead of 5 ns before it holds within 0.5 mV of the same
value (row adc_edge), and one that opens 20 ns after the fall holds 10 mV to 18 mV too high at
full scale (bench adc_late).

Both inputs are sampled at the fall of p1e, a fixed delay after the rise of clk. The differential
ripple of the sense voltage itself, the converter inductor's current ripple across the sense
resistor, is sampled like the signal, so a converter clocked from the same source as clk should
place that instant at the middle of its on-time or off-time, where a triangular ripple equals its
mean. A converter clocked at a multiple of 500 kHz then puts the same value of its ripple into
every reading, and that value is zero at the middle of a ramp. The delay is given by the clock
bench (``sampling_ns``, row sampling_instant, 2 ns to 15 ns), with clk driven through 200 ohm
and 1 ns edges:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - rise of clk to the fall of p1e (ns)
     - 5.29
     - 8.24
     - 3.44
     - 6.28
     - 6.38

These come from the extracted clock generator in the extracted run. Its drawn wiring makes every
delay about 15 % to 20 % longer than on the schematic (2.95 ns to 7.00 ns there).

Operating conditions
--------------------

These are the conditions of every bench and of the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - supply
     - 1.62 V to 1.98 V
   * - temperature
     - -40 C to 125 C
   * - clock
     - 500 kHz, 50 % duty, 1 ns edges, through 200 ohm
   * - inp and inn sources
     - 0 mV to 100 mV and 0 V, each through 100 ohm
   * - vref source
     - 0.35 V through 100 ohm
   * - out load
     - a transmission-gate sampling switch and 1 pF (cap_mim_m3_1), closed on the rise of clk
       and open 5 ns before its fall

The five sign-off corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, -40 C),
ss_cold (1.62 V, -40 C) and ff_hot (1.62 V, 125 C), with the resistors and capacitors moved with
the transistors (high with ss, low with ff).

Results
-------

The table gives each row at every corner where it is judged. Schematic figures come from
``signoff run signoff/mobsca.toml -D core_layout= -D bias_layout= -D clkgen_layout=`` and
extracted figures from ``signoff run signoff/mobsca.toml``, the run that CI makes on every
landing. The model column gives the model's own figure for the row where it has one, from the
``model`` bench of the extracted run at the corner's temperature, or at 125 C for the noise row
(``make datasheet``). A row at more than one condition (supply shift at -40 C and 125 C, start-up
at three ramps) gives its worst. The offset is the mean and three sigma of 20 mismatch samples, which the model does not
cover. The gain error at tt is the typical row (limit 0.5 %). The tables are written by
doc/datasheet_tables.py from those runs.

.. include:: results_table.rst

The stretch goals are 0.3 % of gain error at tt, missed at -0.32 % (extracted) since the output
source was trimmed for supply steps, and 800 uV of noise, also missed (see Open items). The
extracted column comes from ``.ci/run`` on a clean clone of be5d377. The schematic column and the
model at 125 C come from ``make datasheet`` at 1953e85, whose OTA has its seventh Cc unit at
21.5 um instead of the built 15 um (about 0.5 pF more).

Converter ripple
----------------

A ripple that inp and inn share (ground bounce between the sense resistor's ground and vss) and
a ripple on vdd both reach the output only through the mismatch of the x and xp networks and the
OTA's common-mode and supply rejection. The ripple benches run four copies of the whole amplifier
side by side with the gain bench's sources, clock and ADC load, one quiet and three rippled, at
0.5625, 1.5625 and 3.0625 MHz. Each frequency lies 62.5 kHz above a multiple of the 500 kHz
sample rate, so eight hold phases see the ripple at eight phases 45 degrees apart, and the table
gives the largest difference of out from the quiet copy over those eight phases, 50 mV in, on the
extracted layouts (``ripple_ground``, ``ripple_supply``; rows ripple_ground and ripple_supply, at
most 1 mV). In the supply benches the clock and the ADC switch come from the quiet supply.

.. include:: ripple_table.rst

Both inputs stepping together by 10 mV in mid hold phase move the output by the mismatch of the
two networks (row cm_step, within 0.5 mV as the mean and three sigma of 20 mismatch samples at
tt). Without the balanced input, 10 mV pp of ground ripple at 0.75 MHz moved the output by 71 mV,
and 50 mV pp of supply ripple at 2.3 MHz by 8.1 mV. The design note on converter ripple gives the
charge equations of the balanced input and the supply's ripple path by path.

Supply steps
~~~~~~~~~~~~

A step of the supply is worse than sine ripple of the same size when its edge meets one of the
two sampling edges: the fall of p1e, which freezes x and xp, or the opening of the ADC's switch,
which freezes out. The plot gives the output error of a 50 mV step of vdd with a 5 ns edge against
the offset of the edge's start, on the extracted cells with the gain bench's sources and ADC load
(``make supply-step-sweep``). Away from both edges the error is a few tenths of a millivolt. Each
corner's sign-off row (supply_step_tt to supply_step_ff_hot, at most 1 mV) runs that corner's
four worst offsets, and each is still missed by about a factor of two (see Open items). A converter
that is synchronised to clk should keep its edges out of the 15 ns before and after the rise of
clk and of the 10 ns before the ADC's switch opens; the design note on supply steps gives the
sweep at every corner, the paths and what was changed.

.. include:: supply_step_table.rst

.. image:: supply_step.png

Noise
-----

The output noise is the sum of two independent parts. In the autozero phase the charges frozen on x
and xp when S_az and S_p open carry the noise of every device in the unity-gain loop and in xp's
hold path, and reach the output as (Q_x - (C_x/C_xp) Q_xp)/Cf. In the hold phase the ADC samples the OTA's output noise directly. Both parts are
integrated from 1/(pi T) = 159 kHz to 1 GHz, because below that band the autozero cancels what the
two phases share, which is where the flicker noise lives.

.. image:: noise_density.png
   :alt: output noise density of each phase at ff_cold and 125 C, transistors and model

Output noise density at ff_cold and 125 C, the noise row's worst corner (``make plots``). The solid
lines are the transistor estimate on the extracted layout, the dashed lines the model at the same
corner. The autozero phase's density is that of the charges on x and xp over Cf. It stays flat to
about 30 MHz, where the unity-gain loop peaks, so it is the loop's bandwidth rather than kT/C that
sets this part.

The budget below puts each term of the model beside the same group of devices in the transistor
estimate, at 125 C on the extracted layouts. The first stage is the input pair, the mirror and the
tail, the second stage is its NMOS and its current source, and the switches and sources are the
switches on the x side and the 100 ohm inp source. S_p with its resistor, the vref source and the
inn source with the copy of S1 are the xp loop's groups. The transistor groups carry their flicker
parts, which the model gives apart.

.. include:: noise_table.rst

The model's terms come from small-signal networks of the two loops, in which each device is a
noise source of 4kT gamma gm (plus K/f) and each switch one of 4kT/R, integrated over the same band
as the transistor estimate. The textbook closed forms are printed beside them by the ``model``
bench (``closed_form_*`` figures). The input-sampled kT/C term, (Cin/Cf)^2 kT/Cin (Simulation and
Analysis of Noise in Switched Capacitor Amplifier Circuits, section V), and the autozero switch's
kT C_x/Cf^2 both overstate the switches and sources, because the loop, not the switch, sets their
bandwidth. The first-stage closed form, (1/beta)^2 2 gamma (1 + gm_load/gm_in) kT/Cc, is about a
third low, because the loop peaks near its crossover. The second stage's term, about
gamma (1 + gm_source/gm_second) kT C_x/Cf^2, has no first-stage gain in front of it, because in
unity gain the loop's bandwidth reaches the second stage's own pole. That term and Rz are why the
array is 40:4 units rather than 20:2 (Noise budget, in the design notes). The xp loop freezes
about kT C_xp of charge on xp, which reaches the output as sqrt(kT/C_xp) C_x/Cf, 302 uV at ff_cold
and 125 C.

Gain error and linearity
------------------------

The gain error is set by the OTA's finite gain. The OTA's input moves by the integral of dv/A0(v)
between the autozero level and the output, and Cf carries that to the output with the gain 1/beta,
so the gain error at an output is -(1/beta) times the mean of 1/A0 over the swing. A0 falls at the
top of the output range at 1.62 V, most at ff_hot, which bends the transfer there. The hold
phase's settling adds most at ss_hot, where the hold loop's time constant is longest (126 ns,
against 72 ns at ff_cold, from the model bench's closed-loop runs). The extracted end of
the hold phase lies -0.045 % from the same phase held 1 us longer at ss_hot (row settling). The
model's gain error is within 0.035 % of the extracted figure at tt, ss_hot, ff_cold and ss_cold,
and reads 0.07 % more negative at ff_hot, the corner where A0 changes most across the output
range.

.. image:: ramp.png
   :alt: gain error and deviation from the best-fit line against input, from the model

Gain error and deviation from the best-fit line over a slow 0 mV to 100 mV ramp of 4096 samples,
without noise, from the model at each corner (``make records``). The transistor figures are the
five-level rows of the results table (inl, extracted).

Gain of five
------------

With gain5 high the amplifier has a gain of five, for 0 mV to 200 mV on the same 1 V span. Cin
and Cin_n are each two common-centroid halves of 20 units, A and B, with their own bottom plates.
clkgen buffers gain5 and gates half B's phases with NAND gates, so with gain5 high p1g and p2g stay
low and half B's switches S1 and S2, and the copy of S1 on botn_b, stay open. The pull-downs S6
then hold bot_b and botn_b at vss in both phases, so half B keeps a constant charge and adds only
its capacitance to x and xp. C_x, C_xp, the feedback factor and both loops are the same in both
settings, and the gain is Cin_A/Cf = 20/4. The select has no stored state, and the amplifier is in
the setting that the pin asks for one clock cycle after it asks.

.. include:: gain_five_table.rst

The table gives each gain-of-five row of the extracted run beside the gain of ten's own row at the
same corner. In the three clock rows the gain-of-ten column gives the ungated lines p1 and p2, and
the last column the gated lines p1g and p2g, which switch only with gain5 low and are measured
there. The gain of five uses the gain bench's sources and ADC load with gain5 high (bench
gain_five at 0, 50, 150 and 200 mV, then a step from 200 mV to 100 mV read one cycle later), and
its noise bench has the DC path scaled to the gain, with oa checked against vref + 5 vin. The
output noise is nearly the same in both settings, because the same charges on x and xp and the
same hold loop make it, so the input-referred noise at 125 C is 106 uV in the gain of ten and
205 uV in the gain of five (ff_cold, the worst corner of both). The gated clock lines hold the
non-overlap gaps (2.94 ns to 8.93 ns) and p1e's lead (1.82 ns at least) at every corner, like the
ungated ones.

**Changing the gain.** gain5 may change at any time but in the last 150 ns before a rise of clk.
A change in the hold phase (clk high) leaves the sample in progress in the old setting. The mode
bench toggles gain5 in mid hold phase both ways and reads out at the end of that phase within
0.036 % of a copy that keeps its setting (row mode_in_progress, at most 0.05 %, at ff_cold). The
sample whose autozero phase starts after the change is in the new setting within 0.036 % of its
settled value (row mode_first_sample, at most 0.1 %, at ff_cold). A change late in the autozero
phase spoils that cycle's sample, because half B's bottom plates and x must settle in the
autozero loop before p1e falls. ``make mode-window`` changes gain5 at 0 ns to 200 ns before the
rise of clk, up on one copy and down on another, on the extracted layouts, and gives the window as the
least offset at which, and at every larger offset, both directions read within 0.1 % of the
settled sample:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - window before the rise of clk (ns)
     - 80
     - 120
     - 60
     - 80
     - 60

A change at the rise of clk itself gives a sample 19 % to 72 % of the span off, and a change 80 ns
before it at ss_hot 0.27 % off. The offsets step by 20 ns up to 80 ns and then by 40 ns and 80 ns,
so each window is the first step that reads clean, not an interpolated edge. The rule's 150 ns
lies above the worst corner's 120 ns (ss_hot), between two offsets, 120 ns and 200 ns, that read
clean at every corner. The corners run three at a time, because each deck of 16 copies takes about
6.5 GB. The windows are the same as with bias and clkgen as schematics.

The sample in progress moves about ten times more on the extracted core than on the schematic
(at most 0.003 % on the schematic, 0.025 % to 0.036 % extracted). Part of it is the gain lines' coupling to the
two inputs, which the drawn core does not balance. g5 couples 0.056 fF to x and 0.044 fF to xp,
and g5b 0.045 fF to xp and none that the extraction lists to x (extracted netlist of the same run). A step of
g5 and g5b in the hold phase therefore puts about 0.1 fC more on x than on xp, 0.13 mV at the
output through Cf's 800 fF, against the 0.30 mV measured at tt.

Long records
------------

Records too long for ngspice come from the model. Each SNR point is a sine of 98 mV peak to peak
around 50 mV, sampled 4096 times at 500 kS/s with a whole prime number of cycles in the record, so
the FFT needs no window (rectangular, one bin for the tone). SNR counts every bin from 1 to 2048
but the tone and its harmonics 2 to 9 (folded), and SNDR counts the harmonics as well. Each sample
goes through the model's finite-gain bending at its level, its settling from the charge that the
ADC's capacitor brings from the previous sample, and Gaussian noise of the model's rms at that
corner (seeded, so a run repeats exactly).

.. image:: snr.png
   :alt: SNR and SNDR against input frequency at every corner, from the model

.. include:: records_table.rst

SNR does not depend on the input frequency. Each sample starts again from the autozero, and what
the ADC's capacitor brings from the previous sample is left at the end of the hold phase as a
linear share of the step (at most 6e-4, at ss_hot), which scales the tone a little but adds no
noise or distortion. The noise is white from cycle to cycle, so SNR is set by the model's rms
noise at each corner, and SNDR by the finite-gain bending at the top of the range as well.

Loops
-----

.. image:: loops.png
   :alt: loop gain and phase of the hold and autozero loops at ss_hot and ff_cold

Loop gain of both phases at ss_hot and ff_cold on the extracted layout (``make plots``), opened
between the OTA output and the switch side. The hold loop's gain falls by about 3 dB towards 10 Hz,
where the bench's own DC path for x (1 GH in series with a source, 63 Gohm at 10 Hz) is only a few
times Cf's impedance and carries current beside it. The hold loop crosses over near beta gm1/(2 pi
Cc), 1 MHz to 2 MHz, with about 91 deg of margin. The autozero loop crosses over at 15 MHz to 28
MHz and has its least margin at ff_cold, where the mirror's and the second stage's own poles come
closest to its crossover. The model's margins, from the same networks that give its noise, are in
the results table.

The model
---------

model/mobsca.py holds the equations, and model/bench.py is the ``model`` bench. At each corner the
bench runs three decks on the netlists that signoff gives (``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, the extracted core, bias and clock generator):

#. the noise bench's own deck, which gives the transistor estimate, with the operating point of
   every device in the core printed after its ``op`` and each device's integrated contribution
   kept. The devices are found by their connections (model/netlist.py), so the same code reads
   the schematic and the extracted netlist;
#. one finger of each group (pair, mirror, second stage, and the stacked tail and current source)
   at its own bias, whose drain-current noise at 1 kHz and 100 MHz gives gamma and the flicker
   coefficient;
#. the hold-phase copy at five output levels for A0 against the output, and its closed-loop
   response for the time constant, in two decks that run beside the first two, since they need
   nothing from them.

From these the bench builds the model's parameters (written to params.json in its run folder),
checks that Cin/Cf gives the gain of ten, and prints the model's noise beside the transistor
estimate. Benches share no results, so the model's figures never reuse another bench's run.

The model leaves out the noise of the bias line and the clock generator, which is under 2 % of the
output noise power at every corner, and the charge injection of the switches, which the offset and
supply rows cover on the transistors.

Open items
----------

Everything that is not met is on the pending list, which CI prints. It reads:

.. literalinclude:: ../signoff/pending
   :language: text

How the figures were made
-------------------------

.. list-table::
   :header-rows: 1

   * - Figures
     - Command
   * - extracted column, and the model at each corner's temperature
     - ``make signoff`` (``signoff run signoff/mobsca.toml``)
   * - schematic column, model at 125 C, generated tables
     - ``make datasheet``, after ``make signoff``
   * - one clock cycle, loops, noise densities
     - ``make plots``
   * - SNR records and the ramp
     - ``make records``
   * - supply-ripple paths, schematic (design notes)
     - ``make ripple-paths``
   * - the window of a change of gain5, extracted
     - ``make mode-window``
   * - supply steps at every offset, and their paths, extracted
     - ``make supply-step-sweep``, ``make supply-step-paths``
   * - each cell's DRC, LVS, extraction, area and own row
     - ``signoff run signoff/core.toml``, ``signoff/bias.toml`` and ``signoff/clkgen.toml``
   * - layout pictures, floor plan and wire lengths
     - layout/plot.py, ``make floorplan``
