Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix. Figures
come from scratch ngspice runs of the schematic at the named corner.

Input pair in triode (standard PMOS)
------------------------------------

The first OTA used ``pfet_01v8`` for the input pair. In this PDK its threshold is close to -1.0 V
at tt, so with the gates at vref = 0.35 V the tail node sat at 1.44 V and the tail source had
0.36 V left at 1.8 V supply, and none at ss_cold and 1.62 V. The pair was changed to
``pfet_01v8_lvt`` (threshold about -0.45 V), which puts the tail near 0.95 V.

Input pair squeezed by the mirror
---------------------------------

With a long standard NMOS mirror at low gm/ID, d1 sat at 0.87 V, 55 mV under the tail, so the pair
ran in triode and the loop gain fell below 1. The mirror became ``nfet_01v8_lvt``, wide enough to
keep d1 near 0.6 V.

Open-loop gain of 52 dB
-----------------------

The first working OTA (pair L = 0.5 um) had 52 dB, because the short LVT pair has a large output
conductance. L = 1.5 um for the pair, 4 um for the mirror and 2 um for the second stage brought it
to 72 dB at tt, but ss_hot stayed near 66 dB and fell to 48 dB at 1.4 V output. Two changes fixed
it. The pair's wells moved from the sources to vdd, so the body effect lifts the tail by 0.13 V
and the pair has 0.4 V across it instead of 0.27 V. The bias unit went from w = 16 to w = 32 at
l = 2, so every current source has a lower vdsat and the second stage keeps its gain up to 1.35 V
at 1.62 V supply. ss_hot now has 74 dB at mid range and 70 dB at 1.3 V.

Systematic offset of 10 mV at ss_hot
------------------------------------

The second-stage NMOS first ran at 2.25 uA per square against 8 uA per square in the mirror. The
OTA then needed 10 mV of input to balance at ss_hot, and the hold-phase operating-point check of the
noise bench (10 mV) stopped the run. Matching the densities (mirror w = 80 l = 4, second stage
w = 90 l = 2) brought the offset under 1 mV at every corner.

Noise of the nulling resistor and the second stage
--------------------------------------------------

The first Rz (1.4 kohm) gave 84 degrees in the autozero loop but 334 uV of output noise of its own,
because above the loop bandwidth its thermal noise reaches oa directly. Smaller values trade phase
margin for noise: 0.7 kohm gave 64 degrees at ss_hot. About 1 kohm (w = 2.85, l = 8) keeps 65
degrees at ss_hot. The second stage, the mirror and Rz together carry more of the autozero-phase
noise than the input pair, which the plan's first-stage budget does not show.

ADC switch charge read as gain error
------------------------------------

Reading the gain from the ADC's own 1 pF after its switch had opened gave +0.45 % at tt, while out
itself, read 5 ns before that switch opens, gave -0.18 %. The difference is the signal-dependent
charge of the ADC's transmission gate, which belongs to the ADC. The gain bench now reads out
while the ADC switch still loads it, and prints the ADC's figure apart (``adc_gain_error_pct``).

Transient accuracy
------------------

With ngspice's default reltol of 1e-3 and a 10 ns step limit, out showed errors of 5 to 8 mV during
the hold phase that disappeared at a 0.1 ns step. Every bench now runs with reltol = 1e-4 (set once
in the sign-off configuration) and the transients with a 5 ns step limit.

Bias unit out of step with the OTA
----------------------------------

The OTA's current sources had moved to units of w = 32, l = 2, while the bias cell still had a
w = 16 diode, so every OTA current was twice its plan. The bias diode and its four-unit partner
were doubled. The wider devices moved the reference further into weak inversion and its current
fell to 8.5 uA at tt, so the reference resistor was shortened from l = 46 to l = 36 (about
8.6 kohm). bias_op now gives 11.4 uA at tt, 11.7 uA at ss_hot and 7.6 uA at ss_cold.

Noise of 1.30 mV at ff_cold and 125 C
-------------------------------------

With the real bias and clock generator the first whole `signoff run` gave 1296 uV at ff_cold and
125 C, against 1200 uV. The second stage (xm6, xm7) and the mirror carried two thirds of the
autozero-phase noise. Four changes were simulated at that corner:

.. list-table::
   :header-rows: 1

   * - Change
     - Noise (uV)
     - Side effect
   * - Cc from 8 pF to 10 pF
     - 1229
     - gain error at ss_hot from -0.29 % to -0.47 %
   * - 2 pF of MIM from oa to ground
     - 1241
     - autozero phase margin 66.6 deg at ss_hot
   * - 4 pF of MIM from oa to ground
     - 1203
     - autozero phase margin 61.8 deg at ss_hot
   * - tail from 16 to 20 units and Cc 10 pF
     - 1242
     - power 0.76 mW
   * - input pair L from 1.5 um to 1 um
     - 1161
     - gain error at ss_hot -0.39 %

The shorter pair was kept. Its gate is most of the parasitic on x, and a smaller C_x lowers
every noise term that x samples.

Output shift with supply
------------------------

The supply bench first read the value that the ADC holds. That value carries the charge of the
ADC's own switch, whose gate swing follows the supply, so the bench now reads out 5 ns before the
ADC switch opens, as the gain bench does, and prints the ADC's figure apart (``adc_shift_mv``).

out itself still moves 5.06 mV between 1.62 V and 1.98 V at ff_cold and 125 C, and 2.29 mV at tt
and 125 C. At ff and 125 C the input pair is left about 0.1 V above saturation, because the margin
is 0.35 V plus the pair's threshold less the mirror's gate voltage, and the pair's threshold falls
to 0.37 V there. The OTA then has only 62 dB at 1.62 V, and its well at vdd makes the margin, and
the gain, follow the supply. Three attempts were recorded at ff_cold and 125 C (shift, then noise):

.. list-table::
   :header-rows: 1

   * - Change
     - Shift (mV)
     - Noise (uV)
   * - mirror and second stage twice as wide (w = 160 and 180), so d1 sits lower
     - 2.14
     - 1459
   * - second-stage NMOS at l = 4 (w = 180), for more second-stage gain
     - 2.97
     - 1593
   * - wider mirror and the shorter pair together
     - 2.37
     - 1311

Every change that lowers the mirror's gate voltage raises its transconductance and so its noise,
which already sets the noise row.

The headroom that mattered was on the other side of the pair. d2 sits at the gate voltage of the
second-stage NMOS (0.63 V at ff and 125 C), which left xm2 about 0.25 V. The second stage was
changed as follows, and every corner of the row now passes, the worst being 1.71 mV at ff_cold
and -40 C:

* xm6 three times as wide (w = 270) at half the current, so it runs at about a sixth of the
  mirror's density and d2 falls to about 0.45 V. The systematic offset that this leaves (up to
  9 mV at ff and 125 C) is stored by autozero.
* The second-stage source cut to 9 units and the tail raised to 18 units, both built as two
  stacked devices, so that their currents move less between 1.62 V and 1.98 V.
* Cc raised to 11 pF (five MIM units of 33 um), which brings the autozero phase margin back to
  64.8 deg at ff_cold after the second-stage transconductance was halved.

About 1.4 mV to 1.8 mV of shift remains at every corner, also at -40 C, where the OTA's gain
accounts for less than 0.1 mV of it. Its source has not been found yet. It grows with Cc and
shrinks when the current sources are stacked.

Clock generator tested on lumped loads
--------------------------------------

The clock generator's own bench first loaded its outputs with fixed capacitors. It now drives the
switch network itself, with estimated wires. At ss_hot the gaps are 7.2 ns and 7.4 ns and p1e
leads p1 by 3.4 ns.

Autozero switch leaking into x at ff, 125 C and 1.62 V
-------------------------------------------------------

With the fifth corner (ff_hot) the gain error after the step to 50 mV was -0.97 % and
``memory_50`` 0.053 %. S_az was a transmission gate, and its LVT PMOS half is off by only
0.27 V when oa sits at 1.35 V in the hold phase, so it leaked into x for the whole phase. x sits
at 0.35 V, where a PMOS half does not conduct anyway, so S_az became an NMOS switch alone. The
same corner then gave -0.16 % (``gain`` at ff_hot, schematic). The ``linearity`` bench and its
row ``inl`` now cover this case.

Noise margin before drawing
---------------------------

The first cut had 1152 uV at ff_cold and 125 C, 4 % under the limit before any wire was drawn.
The per-device contributions put three quarters of the autozero-phase power in the second stage,
the mirror and Rz, whose noise on x goes as kT C_x / Cf squared. So Cf was grown against C_x:
Cin and Cf became 30 and 3 units. The attempts, each at ff_cold and 125 C on the schematic
(``noise``, ``loop_autozero``):

.. list-table::
   :header-rows: 1

   * - Change
     - Noise (uV)
     - Autozero margin, ff_cold (deg)
     - Side effect
   * - array 30:3, S_az NMOS only
     - 946
     - 59.3
     - the autozero loop falls under 60 deg
   * - and Rz from l = 8 to 10, 12, 14
     - 982, 1034, 1096
     - 63.8, 62.9, 57.0
     - Rz's zero raises the crossover and the noise band
   * - and Cc 12.8 pF (seven 30 um units), Rz l = 10
     - 952
     - 70.2
     - gain error at ss_hot -0.46 %, about 0.2 % of it unsettled
   * - and a second stage of 12 units, Rz l = 10
     - 1056
     - 65.0
     - ``memory_50`` 0.066 % at ff_hot
   * - kept on the schematic: Cc 11.9 pF, Rz l = 8, tail 22 and second stage 12 units,
       mirror w = 100
     - 1016
     - 64.1
     - power 0.81 mW at tt

The OTA was balanced again on the extracted core (below). The final design has 1027 uV on the
schematic, 5 % under 1080 uV and 14 % under the limit, and 1054 uV on the extracted core.

Hold phase short of settled at ss_hot
-------------------------------------

With the 30:3 array and an 18-unit tail, the end of the hold phase at ss_hot lay 0.16 % from
the value the same phase reaches 1 us later (``settling``), with a time constant near 150 ns.
A 22-unit tail brought it to -0.04 %.

OTA offset over 10 mV at ff, 125 C and 1.62 V
----------------------------------------------

The 22-unit tail raised the mirror's current density and so d1, which left the input pair about
0.24 V across it at ff_hot. The pair's imbalance then gave the OTA more than 10 mV of offset, and
the hold-phase benches stopped on their operating-point check. The mirror was widened in step
with the tail (w = 80 to 100), which puts d1 back where it was.

Bias line kicked by every output step
-------------------------------------

At ff_hot the output drifted by 0.33 % of gain through a hold phase held 3 us long, and
``memory_50`` was 0.11 %. vbp rose about 1.6 mV at each output step, through the second-stage
source's gate-drain capacitance, and took microseconds to recover through the single-unit bias
diode against about 60 pF of current-source gates. The OTA's offset follows its bias current at
that corner, so x moved 0.14 mV through the phase. An ideal 50 pF from vbp to vdd in a trial
halved the kick but slowed the recovery (0.19 % left). The bias diode became three units wide, at
three times the current, so vbp recovers within 0.5 us, and ``memory_50`` fell to 0.017 % or less
at every corner on the schematic. On the extracted core, with the wider second-stage source
below, ``settling`` at ff_hot was 0.077 % again. With vbp held by an ideal 1 uF in a trial it was
-0.008 %, so the bias line was still the cause. Four units gave 0.036 % and five 0.015 %. We kept
four, with the resistor trimmed (l = 7.9) so that the unit current at ss_cold stays where it was,
because the slow corners' settling follows it closely. Supply power at tt is 0.94 mW with the
final OTA.

The same long hold also showed about 0.1 nA of junction leakage out of x at ff and 125 C
(0.17 mV/us on out at 50 mV of input, with x steady). The ``settling`` bench therefore holds
the phase 1 us longer, over ten time constants, rather than 3 us.

Source of the output shift with supply
--------------------------------------

About 1 mV of supply shift remained at every corner after the earlier changes. In a trial, both
copies of the ``supply`` bench had S_az and its dummy driven by the same 1.62 V gate waveforms,
and the shift fell from 1.0 to 1.26 mV to between 0.02 and 0.2 mV. So the charge of S_az, which
follows its gate swing and so the supply, was not taken back by the half-size dummy. S_az leaves
about three quarters of its channel charge on x, because oa is the low-impedance side. A dummy of
three quarters of S_az's width left 0.12 mV or less at every corner in that trial, where a
full-size dummy gave -1.1 mV. With the final design the shift is 0.33 mV or less, schematic and
extracted.

Metal 3 too near the array's bottom plates
------------------------------------------

The first drawn core ran the vss shield under x (metal 3) into the array's edge column. Metal 3
must keep 1.2 um from a MIM bottom plate and 1.34 um from its top plate, whatever its net, and
both DRC decks found it. The shield now stops 1.3 um short of the array and is tied to vss by its
own riser in the gap.

Cuts 5 nm too long
------------------

A via stack whose rectangle had its centre between grid points gave cuts of 0.155 um, which DRC
refused. kit.cut_array now snaps the start of each array, which keeps every enclosure, because an
off-grid centre always leaves at least 5 nm of slack.

Coupling from x to oa inside S_az
---------------------------------

The extracted core has 0.50 fF from x to oa, against 0.2 fF allowed for all coupling from x to
the nets that move in the hold phase. Nearly all of it lies inside S_az, between its x and oa
stripes across the gate. Full-length metal-1 stripes gave 1.0 fF in a one-device extraction, and
short metal pieces at opposite ends of the fingers brought it to 0.43 fF there and 0.50 fF in the
core. What is left is the local interconnect over the contacts, whose length beside oa is the
device width for any finger count, and the width is set by the autozero loop's resistance.
S_az then became a T: S_az itself from x to a middle node m, a gate five times as wide from m to
oa on p1, and a small gate that holds m at vref through the hold phase. The wide gate opens after
S_az, so S_az's channel charge still splits as before and the dummy needs no change. In the hold
phase x now faces only m, which does not move, and the coupling to the moving nets fell to
0.08 fF. S_az also has almost no voltage across it in that phase. The path from x to oa is
348 ohm at ss_hot (``ron_az``), and the autozero loop lost 0.7 deg at ff_cold, which the second
stage's 15th unit gave back (next entry).

Memory through S5 on the extracted core
---------------------------------------

The first run on the extracted core gave 0.22 % of ``memory_50`` and 0.12 % of ``memory_100`` at
ff_cold, against 0.02 % on the schematic. The first hold phase after any input change ended 1.1 mV
away from the later ones, although vbp and x were the same at the end of each phase. Two trials
on the extracted deck each removed it: the ADC switch never closing (0.013 %), and the core's
wiring capacitors stripped (0.0035 %). S5 opens a few nanoseconds after clk falls and leaves its
own charge on out, which then sits 0.1 V above or 0.19 V below the ADC's held sample, depending on
the level. The ADC switch closes on the rise of clk, about 1.5 ns before S_az opens, and out snaps
back. Through 4.8 fF from out to oa (S5's own stripes and the wiring) that step reached x while
S_az still joined oa to x. A 500 fF hold capacitor on out, tried in the deck, only brought
``memory_50`` to 0.026 % and left ``memory_100`` at 0.10 %, because the ADC's first closing after
power-up does the same. S5 became a T: two gates in series, with their middle held at vref
through phase 1. The coupling from out to oa fell to 0.16 fF, and with the final design ``memory_100`` and
``memory_50`` are 0.012 % and 0.043 % or less at every corner. Each half of S5 is 1.5 times
the old S5, so the pair stays at 425 ohm or less at ss, 125 C and 1.62 V.

Settling against margin on the extracted core
---------------------------------------------

On the extracted core, Magic counts about 4.5 % more Miller capacitance than the MIM model (the
plates' fringe), and C_x grows from 6.25 pF to 6.66 pF. The hold phase at the slow corners and the
autozero loop at ff_cold then pulled against each other: every change that settles the slow
corners faster raises the crossover at ff_cold. The variants below were drawn, extracted and run
(``loop_autozero`` at ff_cold, ``settling`` at the three tightest corners), each with the bias of
four units:

.. list-table::
   :header-rows: 1

   * - Tail, second stage (units), Rz length, Cc
     - Margin, ff_cold (deg)
     - Settling, ss_hot / ss_cold / ff_hot (%)
   * - 22, 14, l = 7, 11.9 pF
     - 64.3
     - -0.056 / -0.052 / 0.036
   * - 22, 16, l = 7, 11.9 pF
     - 65.3
     - -0.052 / -0.053 / 0.046
   * - 24, 16, l = 7, 11.9 pF
     - 62.6
     - -0.019 / -0.027 / 0.047
   * - 24, 14, l = 7, 11.9 pF
     - 62.1
     - -0.025 / -0.025 / 0.037
   * - 24, 14, l = 6, 11.9 pF
     - 60.6
     - -0.020 / -0.017 / 0.038
   * - 22, 14, l = 7, 10.9 pF
     - 60.6
     - -0.017 / -0.022 / 0.034
   * - 22, 14, l = 7, 11.4 pF
     - 62.4
     - -0.033 / -0.030 / 0.035
   * - 23, 16, l = 7, 11.9 pF
     - 63.9
     - -0.034 / -0.037 / 0.048
   * - 23, 14, l = 7, 11.9 pF
     - 63.2
     - -0.039 / -0.033 / 0.038
   * - 23, 14, l = 7, 11.9 pF, S_az as a T
     - 62.5
     - -0.037 / -0.034 / 0.038
   * - kept: 23, 15, l = 7, 11.9 pF, S_az as a T
     - 63.1
     - -0.035 / -0.038 / 0.043

The 24-unit tails would also have taken supply power at tt to about 0.95 mW or more. The kept
design leaves 3.1 deg over the limit at ff_cold and 14 % margin on the settling row, at
0.94 mW of supply power at tt.

Model noise 9 % to 13 % under the transistors
---------------------------------------------

The first model of the two loops put every node's capacitance to ground and modelled each
transistor by gm, gds and gmbs alone. On the extracted core it read 9 % to 13 % under the
transistor estimate at the five corners (``model`` bench, scratch configuration), with the first
stage, the second stage and Rz each 10 % to 15 % low. A current injected at d2 or at the OTA
output in a scratch copy of the noise bench gave the same ratio, so the sources were right and the
loop was not. The model's autozero loop had 68 deg of margin at ff_cold against the 63 deg of the
loop bench, with the magnitude matching to 0.5 dB and the phase lagging more and more above
10 MHz. The missing lag is the transcapacitance of the long devices: in saturation the drain takes
a share of the channel charge as the gate moves (BSIM's cdg, -1.4 pF in the second stage and
-1 pF in the mirror output), so each transconductance falls off above gm/cdg. With cdg in the
transistor model, and with the extracted wiring between Cc's plates added to Cc rather than to
ground, the model is within 4 % of the transistors at every corner and its phase margins within
2.5 deg of the loop benches (0.6 deg at ff_cold, where the autozero loop's margin is least).

Planted model fault too small to catch
--------------------------------------

The model fault first dropped the autozero-phase second stage alone. With the model within 4 %,
that leaves it 15 % to 21 % under the transistors, so model_noise would have caught it at ff_hot
only, by 0.7 %. The fault now drops the second stage together with its nulling resistor Rz, as a
one-stage analysis of the autozero loop would, which reads 22 % to 27 % low at every corner.

Common-mode rejection of the OTA at ff_hot
------------------------------------------

The first copy of the x network on xp, with the OTA as it was (mirror w=105 l=4), met 1 mV of
ground and supply ripple at tt, ss_hot, ff_cold and ss_cold on the schematic, but gave 5.7 mV of
ground ripple and 6.8 mV of supply ripple at ff_hot. A pair of copies side by side showed x and
xp moving together by up to 9 mV in the hold phase, as they should, with x - xp following that
movement by 4.5 %. An .ac run of the OTA alone gave 26 dB of common-mode rejection at ff_hot,
flat from 1 kHz to 10 MHz, against 55 dB at tt. The cause is xm1's drain headroom: d1 sits at the
mirror's Vgs (0.63 V there), the tail at 0.91 V, and xm1 had 55 mV over its vdsat, so its output
conductance was 3.6 times xm2's. Raising the inputs' common-mode level to 0.5 V gave 40 dB, a
26 % smaller tail 32 dB, and a shorter mirror of the same ratio (w=52 l=1) 33 dB. A mirror of
lower density was the fix: w=150 l=2 gave 42 dB and w=210 l=2 49 dB at ff_hot. Either cost 80 uV
to 110 uV of noise at ff_cold and 125 C on the 30:3 array (1174 uV and 1201 uV), because the
mirror's gm rose. The kept mirror is w=180 l=2 with the 40:4 array (next entry): 44 dB at ff_hot,
0.67 mV of ground ripple and 0.85 mV of supply ripple there on the schematic.

Noise of the shorter mirror, paid by a 40:4 array
-------------------------------------------------

With the shorter mirror and the xp loop on the 30:3 array, the noise at ff_cold and 125 C was
1174 uV (w=150 l=2) and 1201 uV (w=210 l=2) on the schematic, over the 1080 uV that we keep as
margin. Cc at 14.6 pF brought it to 1109 uV to 1154 uV for mirrors from w=157 l=3 to w=210 l=2,
but the gain error at ss_hot grew from about -0.35 % to -0.48 % and -0.53 %, because the hold phase
settled more slowly. The 40:4 array (both networks) lowered every term that x and xp
sample, by Cf against C_x: 1006 uV to 1031 uV for mirrors from w=150 to w=210 l=2, with Cc at
11.9 pF. The larger array costs area (88 active units) and autozero margin (67 deg at ff_cold on
the schematic with w=180), and slowed the hold phase at ss_hot to -0.045 % of the settling row's
0.05 %. A 25-unit tail (from 23) brought that back to -0.026 % at 66 deg and 1025 uV.

The first quad-less array plan
------------------------------

The first drawing of the 88 units alternated Cin and Cin_n in a checkerboard, with Cf and Cf_p
round the centre. On the extracted core that gave 16.8 fF from xp to bot, which works like a
negative piece of Cin (0.2 % of gain), 0.98 fF from xp to y (0.12 % of gain) and 0.23 fF from x to
y beyond Cf's share, over the 0.2 fF of the x_coupling row. The array is now a cross-coupled quad:
the x network in two opposite quadrants, the xp network in the other two, a dummy row and column
between them, and Cf and Cf_p placed so that each faces its own network's units. Every group's
centroid is still at the centre, and the figures are 0.008 fF, 0.017 fF and 0.017 fF.

Bias reference of one unit
--------------------------

The bias reference went from four diode units to one, to save 66 uA of the power. Scaling the
reference resistor by four (l=7.9 to 31.6) gave 13.4 uA a unit at tt instead of 11.7 uA, because
the resistor's heads do not scale, and the OTA's currents rose with it, so the power fell by only
13 uW. At l=35 the unit is 11.8 uA and the power is 0.82 mW with the 23-unit tail. The four units
had been chosen so that vbp recovers within the hold phase from the output steps' kicks. With one
unit, a trial with six 30 um MIM units (10.9 pF) from vbp to vdd gave the same gain error, memory
and settling as the unit alone within 0.01 %, and the same supply ripple within 0.02 mV, because
the OTA's current sources already hang about 35 pF of gate on vbp (.ac at tt). No decoupling
capacitor was kept.

Planted model fault no longer caught
------------------------------------

With the 40:4 array the second stage and Rz carry a smaller share of the autozero-phase noise, so
the model without them reads only 15.8 % to 19.8 % low on the extracted core and 12 % to 17 % on
the schematic, inside model_noise's 20 % (it read 17 % to 25 % low on the 30:3 array with the
balanced input). With Cin in halves it reads 15.9 % to 19.8 % low on the extracted core (fault
run of ``signoff run signoff/mobsca.toml``). The fault stays as a listed miss. A second
model fault, which reads the autozero phase's noise at the OTA output as if it were the hold
phase and so misses the C_x/Cf that the frozen charge carries, reads 67 % to 74 % low on the
extracted core and is caught.

x and xp unbalanced in the drawing
----------------------------------

The first drawing of the quad array left x with about 30 fF more than xp, because x joins its two
quadrants round the array's edge. On the extracted core the common-mode step read +0.28 mV at tt
(mean of 20 samples, against +0.015 mV on the schematic), and the ground ripple at ff_hot 0.92 mV
of its 1 mV. A metal-4 plate of 33 um by 8 um on xp over vss brought the step to +0.001 mV and the
ripple at ff_hot to 0.63 mV.

Pull-down of half B
-------------------

The first pull-down from bot_b and botn_b to vss was as wide as S1's half (4 um), so that a change
of gain5 would settle in a few nanoseconds. In the gain of five it took the autozero loop's margin
at ff_cold from 66.0 deg to 62.3 deg on the schematic, under the 63 deg row. In the gain of ten
each half of Cin reaches AC ground through its S1 and the inp source's 100 ohm, which both halves
share, so each half sees about 0.3 kohm in series, and that resistance puts a zero into the loop.
A 4 um pull-down took that resistance away from half B. A sweep of the pull-down's width in the
gain of five at ff_cold (``loop_autozero``, schematic) gave:

.. list-table::
   :header-rows: 1

   * - Width
     - Margin
   * - 0.6 um
     - 71.2 deg
   * - 1 um
     - 67.1 deg
   * - 1.5 um
     - 65.1 deg
   * - 2.5 um
     - 63.4 deg
   * - 4 um
     - 62.3 deg

The pull-downs are 1 um wide (about 0.4 kohm at tt). Half B then settles with a time constant of
about 2 ns after a change of gain5, well inside the window that the autozero loop's own recovery
sets (Datasheet, "Gain of five").


Bias drawn: rings and vias on the rails
---------------------------------------

The first drawing of the bias laid xs3's guard ring over the taller ring of the NMOS mirror, as
the OTA's rows do, which put their tap contacts too close (licon.2) and left 0.05 um notches in
metal 1 (m1.2). The mirror got a ring of its own, with the strips of xs3 and xs4 joined by one
metal 1 bar. That ring first stood 0.4 um from xs3's, so their p implants came closer than
0.38 um (psdm.1), and the gap became 0.7 um. LVS then found vbp and the start-up node s shorted
to vss: the vias up to metal 3 on xs4's drain, on the mirror's xm4 drain and on xs3's drain sat
over the vss rail, and their metal 2 landings touched it. They now start 0.3 um above the rail.

Clock generator drawn: implants and contact rows
------------------------------------------------

Each device from the kit's generator brings its own n or p implant, and in the clock generator's
tight rows neighbouring implants ended less than 0.38 um apart (nsdm.1, psdm.1 in KLayout). One
implant rectangle now covers the whole NMOS row and one the whole PMOS row. The tap strips' contact
rows started off the 5 nm grid, so snapping each edge on its own made some cuts 0.175 um long and
some gaps too narrow (licon.2, mcon.2 in both DRC decks). Each row's start is snapped first. LVS
also refused the schematic's estimated wire loads, which are ideal capacitors with nothing drawn
for them. They were removed once the cell was drawn, as the extracted netlist carries the wiring.

OTA hardened
------------

The OTA was to be improved on four targets together: supply steps within 1 mV at both sampling
edges, 800 uV of noise at 125 C, 74 dB of gain at every corner (80 dB at tt) over outputs of
0.3 V to 1.4 V at 1.62 V, and 0.2 % of gain error at tt. Only the supply step moved far, and each
target is still missed. Three attempts are recorded for each, with what limits it.

Supply step (extracted cells, 50 mV with a 5 ns edge):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst error
   * - first drawing
     - as built for the bias and clkgen drawing
     - 11.6 mV at tt (+2.5 ns), 13.4 mV at ss_cold; 3.0 mV at the ADC's edge
   * - 1
     - oo's out track and risers routed clear of vdd (vdda to oo 149 fF down to a few fF)
     - 7.4 mV at tt (``paths``, +2.5 ns)
   * - 2, built
     - as 1, and xm7 trimmed to 384/1 in 24 fingers beside xm8's two pieces
     - 2.2 mV at tt, 2.7 mV at ff_hot across p1e; about 1 mV at the ADC's edge
   * - 3
     - as 2, and the tail's lower half xmt trimmed to 640/1 the same way
     - 3.1 mV at tt across p1e (``sweep_1``), so the tail was left as it was

With the trimmed xm7, the hold phase at ss_hot settled only to -0.052 % against the 0.05 % row
(sign-off run of the main configuration), and the seventh Cc unit was cut from 21.5 um to 15 um
(about 11.4 pF in all). That gives -0.036 % there, 65.1 deg in the autozero loop at ff_cold and
1067 uV of noise at ff_cold and 125 C, inside the 1080 uV margin row.

The error is the disturbance of oo while the edge lasts, which the OTA's output impedance (about
1/gm of the second stage) turns into a voltage and S_az hands to x. Attempt 2 removed the wiring
and most of the output source's junction in vdda's well. Of the 2.1 mV left at tt and +2.5 ns,
the OTA's devices with their wiring quiet give 1.4 mV and the bias 0.3 mV (``paths``,
doc/supply_step.rst). A further factor of two needs more gm in the second stage,
which the power row (0.86 mW against 0.9 mW at tt) doesn't allow, or a second stage whose load
does not sit in the supply's well.

Noise, gain and gain error, from scratch runs of the main configuration's benches with the first
drawing's output source (xm7 and xm8 both 960/2), the whole circuit at every corner and the noise
at 125 C. Attempts A and B are schematic, and attempt C was drawn (``signoff/core.toml`` at
SIGNOFF PASS) and run on the extracted cells. Figures are the worst corner unless named:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change against the first drawing
     - OTA gain, ff_hot and tt
     - Noise, ff_cold
     - Gain error, tt
     - Autozero margin
   * - first drawing
     -
     - 57.4 dB, 67.8 dB
     - 1025 uV (1064 extracted)
     - -0.263 % (-0.299 extracted)
     - 66.0 deg (64.2 extracted)
   * - A, gain first
     - pair 360/1.2, mirror 360/4, second stage 290/1.25, output source 1536/3 in both halves,
       Cc of seven 30 um units
     - 60.6 dB, 70.9 dB
     - 1004 uV
     - -0.225 %
     - 66.0 deg
   * - B, noise first
     - pair 300/1, mirror 315/3.5, second stage 290/1.25, Rz l = 6, Cc of seven 30 um units
     - 58.5 dB, 68.9 dB
     - 920 uV
     - -0.256 %
     - 66.3 deg
   * - C, balanced, extracted
     - pair 340/1.1, mirror 315/3.5, second stage 290/1.25, Rz l = 6.5, Cc of seven 30 um units
     - 59.2 dB, 69.5 dB
     - 992 uV
     - -0.292 %
     - 65.1 deg

Attempt A could not be drawn: the size table of layout/ota.py draws the output source in one
row of 16 um fingers, and at l = 3 it either split into two rows, whose out track only the top row
reached (LVS failed), or widened the core from 648 um to 951 um. At 1.4 V out and 1.62 V the
output source has 0.22 V, of which xm8 takes about 57 mV at ff_hot, so xm7 sits 21 mV over its
vdsat with gm/gds of about 12, and the second stage falls from about 40 dB at 0.9 V to 23 dB
there. 74 dB at ff_hot needs about six times that output resistance, and every longer device that
adds gain (mirror, pair, second stage) lowers a pole of the autozero loop at ff_cold. The mirror
gives about 41 % of the autozero phase's noise power, and its gm is pinned by the pair's headroom
at ff_hot, about 0.19 V; Cc is held by the hold phase's settling at ss_hot, and the switches,
sources and S_p make a floor of about 365 uV. The gain error is 1/(A beta) with beta about 0.083,
and 0.2 % extracted needs about 4 dB more mid-range gain than attempt A has.

The built design keeps the first drawing's first stage, second stage, Rz and Cc with the supply
step's attempt 2. Attempt C holds every row on the extracted cells with the first drawing's output
source, but its smaller second stage pulls against the supply step, which needs the second
stage's gm, and the two were not run together in the time this step had.
