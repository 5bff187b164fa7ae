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
