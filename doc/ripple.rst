Converter ripple
================

mobsca sits next to the chip's switching converters, so the ground of its sense resistor and its
supply carry their ripple at 0.3 MHz to 4 MHz. This note covers how the amplifier rejects it: the
balanced input, which freezes both inputs at one edge, and the supply's ripple, path by path.
Figures name their run. Schematic runs use ``--schematic``, and extracted figures come from the
sign-off run of ``signoff/mobsca.toml``, whose results are in the datasheet.

Balanced input
--------------

The first design froze inp on x when S_az opened at the end of the autozero phase, but read inn
through the whole hold phase, up to the ADC's sample about 1 us later. A ripple shared by both
inputs, such as ground bounce between the sense resistor's ground and vss, reached the output
with the full gain of ten unless it had the same value at both instants: 10 mV pp at 0.75 MHz
moved out by 71 mV.

The OTA's non-inverting input now has its own node, xp, with a copy of the x network:

.. code-block:: text

    inn ── S1 copy (always on) ── botn ── Cin_n (40 units) ──┐
    vref ──────────────────────────────── Cf_p (4 units) ────┤
    vrefp ── xrp ── S_p (a copy of the S_az T) ──────────────xp ── vp (+) of the OTA

In the autozero phase S_p holds xp at vref while Cin_n tracks inn, and S_p opens on p1e together
with S_az. So inp (through Cin on x) and inn (through Cin_n on xp) are frozen at one edge. In the
hold phase xp follows inn through Cin_n, and x follows inn through Cin, so a change of inn after
the edge reaches both inputs of the OTA alike. The core brings S_p's reference side out as vrefp,
which the top level joins to vref, so that the noise bench can read the charge that S_p freezes.

Charge equations
~~~~~~~~~~~~~~~~

We write C_x = Cin + Cf + Cp_x and C_xp = Cin_n + Cf_p + Cp_xp, where Cp_x and Cp_xp hold every
parasitic of the node (the pair's gate, switch junctions, wiring), and G = Cin/Cf. Index 1 marks
values at the fall of p1e, index 2 values at the ADC's sample in the hold phase, and V_os is the
OTA's offset.

At the end of the autozero phase the OTA holds x at xp + V_os and S_p holds xp at vref:

.. code-block:: text

    Q_x  = Cin (x1 - inp1) + Cf (x1 - vref) + Cp_x x1 + q_az
    Q_xp = Cin_n (xp1 - inn1) + Cf_p (xp1 - vref) + Cp_xp xp1 + q_p

where q_az and q_p are the channel charges that S_az and S_p leave on their nodes when they open.
In the hold phase bot and botn both sit at inn2, y sits at oa, and the OTA holds x2 = xp2 + V_os.
Both charges are kept, so

.. code-block:: text

    xp2 - xp1 = (Cin_n (inn2 - inn1) + q_p) / C_xp
    oa = vref + G (inp1 - inn1) - G eps (inn2 - inn1) + (w q_p - q_az) / Cf

    eps = 1 - (C_x Cin_n) / (C_xp Cin),   w = C_x / C_xp

V_os appears in x1 and in x2 and cancels, as it does without the copy. A DC level on inn cancels
exactly. A change of inn between the edge and the sample is scaled by eps, which is zero for
identical networks, and the two switches' channel charges cancel when w is one. Two effects are
left out of these equations. The OTA's finite gain adds its usual 1/(A beta). Its common-mode
rejection adds (C_x/Cf) kappa (xp2 - xp1), where kappa is the differential input error that the
OTA makes per volt of common-mode input. That term sets the ripple's floor (below).

The capacitances in eps are the ones that x and xp show when they move together. The input
pair's gates then carry only part of their Cgs, because the tail follows them, so eps can't be
computed from C_x as measured with xp held. The noise bench measures both nodes in the autozero
loop, driven through S_p, where x follows xp (``c_x_pf``, ``c_xp_pf``).

Check against a run
~~~~~~~~~~~~~~~~~~~

The ``cm_step`` bench steps both inputs by 10 mV in mid hold phase, so it reads
-G eps (10 mV) directly. We ran it on the schematic at tt with Cf_p at four units and at three
(the planted fault ``cf_p_three_units``), and took C_x and C_xp from the noise bench on the same
netlists:

.. list-table::
   :header-rows: 1

   * - Cf_p
     - C_x (pF)
     - C_xp (pF)
     - Predicted (mV)
     - Measured (mV)
   * - 4 units
     - 9.185
     - 9.165
     - +0.22
     - +0.015
   * - 3 units
     - 9.185
     - 8.965
     - +2.46
     - +2.27
   * - difference
     -
     -
     - +2.24
     - +2.26

The difference, which is what the equations predict most directly, agrees within 1 %. Both
predicted values sit 0.2 mV above the measured ones, because the bench reads C_x through the
current into oa, which also charges part of oa's own capacitance (about 20 fF, 0.2 % of C_x).
(``signoff sim`` of ``cm_step`` and ``noise`` at tt, 27 C, with the cells as committed and with
a copy of them with Cf_p at three units.)

Balancing the drawn nodes
~~~~~~~~~~~~~~~~~~~~~~~~~

In the drawn core x joins its two quadrants of the array round the array's edge, so its route is
longer than xp's and carried about 30 fF more. On the extracted core that put eps at -0.28 %, and
``cm_step`` read +0.28 mV at tt against +0.015 mV on the schematic. A metal-4 plate on xp over a
vss plate, 33 um by 8 um where xp leaves the array and nothing that moves is near
(``XP_TRIM_LENGTH`` in layout/core.py), adds 28 fF to xp. ``cm_step`` on the extracted core then
reads +0.001 mV at tt (mean of 20 mismatch samples, against +0.28 mV), +0.09 mV at ss_hot and
+0.63 mV at ff_hot, where the schematic alone gives +0.67 mV from the OTA's common-mode rejection
(below). The ground ripple at ff_hot fell from 0.92 mV to 0.63 mV on the extracted core.

Matching at the ripple's frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Equal capacitors are not enough at MHz. In the autozero phase x is held by the OTA loop through
the S_az T, and xp by S_p and the vref source. A ripple that reaches x and xp through Cin and
Cin_n is held down by different impedances, so the two nodes differ at the edge. S_p is therefore
a copy of the whole T with its dummy, and a poly resistor (xrp) in its path matches xp's hold
impedance to x's, which is S_az plus the loop's closed-loop output resistance. We chose its
length from the 3.0625 MHz ground ripple on the schematic (``ripple_ground``, 40:4 array, at tt):

.. list-table::
   :header-rows: 1

   * - xrp length (um)
     - none
     - 0.5
     - 0.8
     - 1.2
     - 1.6
     - 2.0
     - 2.85
     - 6
     - 10
   * - error at tt (mV)
     - 0.44
     - 0.17
     - 0.15
     - 0.11
     - 0.10
     - 0.12
     - 0.22
     - 0.68
     - 1.27

xrp is w=2.85 l=1.6. At ss_hot the same sweep gave 0.73 mV without the resistor and 0.18 mV with
it.

The OTA's common-mode rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The balanced input turns a ground ripple into a common-mode swing of the OTA's inputs in the hold
phase, about the size of the ripple. The first copy of the network on the schematic met 1 mV at
four corners but gave 5.7 mV at ff_hot (0.5625 MHz), and 6.8 mV of supply ripple there. An .ac
run of the OTA alone (both inputs driven, output held by a 1 GH DC path) gave its rejection of a
common-mode input at 1 MHz. All but the last row ran with the first design's 23-unit tail and
four-unit bias.

.. list-table::
   :header-rows: 1

   * - Mirror
     - tt
     - ss_hot
     - ff_hot
   * - w=105 l=4 (first design)
     - 55 dB
     - 44 dB
     - 26 dB
   * - w=150 l=2
     - 66 dB
     - 56 dB
     - 42 dB
   * - w=180 l=2 (now, with the 25-unit tail)
     - 68 dB
     - 58 dB
     - 44 dB
   * - w=210 l=2
     - 72 dB
     - 63 dB
     - 49 dB

At ff_hot xm1, the pair's device on the mirror's diode side, had only 55 mV over its vdsat,
because d1 sits at the mirror's Vgs (0.63 V) while the tail sits at 0.91 V. A common-mode step
moves the tail and changes both devices' Vds alike, but xm1 near triode has 3.6 times xm2's output
conductance, so the two currents no longer cancel in the mirror. A mirror of lower density
lowers d1, and xm1 now has 177 mV over its vdsat there, with 1.3 times xm2's output conductance. The rejection is flat from 1 kHz to 10 MHz, which shows that this is the cause
rather than the tail's capacitance. Raising the common-mode level of the inputs to 0.5 V gave only
40 dB at ff_hot, and a 26 % smaller tail gave 32 dB. The w=180 mirror costs first-stage noise,
which the 40:4 array pays for (Noise budget, in the design notes).

Supply ripple, path by path
---------------------------

Supply ripple can enter through the OTA's own rejection, through vbp, through the switch gates,
whose levels follow vdd, and through the switch network's PMOS wells and the gate of S1's
always-on copy. ``benches/paths/supply_paths.sp`` (``make ripple-paths``) runs the whole
circuit on the schematic with the blocks on four supply groups and ripples one group at a time,
50 mV pp at 0.5625 MHz against a quiet copy, over eight hold phases. One copy has the OTA alone on
the rippled supply with an ideal vbp that follows it, and one has the bias alone rippled, so that
vbp's own ripple reaches a quiet OTA. The first design is the first copy of the x network with
the w=105 l=4 mirror, four bias units and a 23-unit tail. Largest error in mV:

.. list-table::
   :header-rows: 1

   * - Path
     - first design, ff_hot
     - now, tt
     - now, ss_hot
     - now, ff_cold
     - now, ss_cold
     - now, ff_hot
   * - every group
     - 6.80
     - 0.11
     - 0.21
     - 0.08
     - 0.11
     - 0.85
   * - OTA and bias
     - 6.73
     - 0.09
     - 0.19
     - 0.07
     - 0.09
     - 0.83
   * - OTA alone, ideal vbp
     - 7.27
     - 0.06
     - 0.15
     - 0.05
     - 0.04
     - 0.82
   * - bias alone (vbp into a quiet OTA)
     - 55
     - 3.2
     - 3.7
     - 2.6
     - 3.8
     - 4.2
   * - clock generator
     - 0.07
     - 0.02
     - 0.02
     - 0.02
     - 0.04
     - 0.03
   * - switch wells and the S1 copy's gate
     - 0.005
     - 0.004
     - 0.007
     - 0.003
     - 0.007
     - 0.005

The OTA's own path was the cause at ff_hot, and the same xm1 headroom that limited the
common-mode rejection limited its supply rejection. The mirror cut it from 7.3 mV to 0.8 mV. vbp
follows vdd closely: its ripple alone would move the output by 3 mV to 4 mV, but with the OTA on
the same supply the two cancel, and the OTA with the real bias is within 0.02 mV of the OTA with
an ideal vbp. The switch gates add little, because S_p copies S_az, so the part of the ripple that
enters through their channel charge is common to x and xp. The first design's 0.07 mV from the
clock generator fell to 0.03 mV with the balanced input's matched switches. (``signoff sim
signoff/paths/paths.toml supply_paths``, schematic, with the cells as committed and with a copy
of the first design's cells.)

Sampling instant
----------------

The differential ripple of the sense voltage itself, the converter inductor's current ripple
across the sense resistor, is sampled like the signal: the output is the drop at the fall of p1e.
The clock bench prints that instant as a delay from the rise of clk (``sampling_ns``, row
``sampling_instant``, 2 ns to 15 ns), given at every corner in the datasheet. A converter clocked
from the same source as clk can place its switching edges so that this instant falls in the
middle of its on-time or off-time, where a triangular ripple equals its mean. A converter clocked
at a multiple of 500 kHz then puts the same value of its ripple into every reading, and that value
is zero at the middle of a ramp. A ripple frequency that is a multiple of 250 kHz is seen at one
phase in every cycle, so the ripple benches use frequencies 62.5 kHz above a multiple of 500 kHz,
and eight hold phases see the ripple at eight phases 45 degrees apart.
