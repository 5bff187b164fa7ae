Noise budget
============

The output noise is the sum of two independent parts. In the autozero phase the OTA is closed in
unity gain onto x, and the charge that is frozen on x when S_az opens carries the noise of every
device in that loop. It reaches the output divided by Cf. In the hold phase the ADC switch samples
the OTA's output noise directly. Both parts are estimates from .noise, because ngspice has no
periodic noise analysis, and both are integrated from 1/(pi T) = 159 kHz to 1 GHz. Below that
band the autozero cancels what the two phases share, which is where the flicker noise lives.

With C_x = Cin + Cf + Cp and beta = Cf / C_x, the terms that we expect are these:

.. list-table::
   :header-rows: 1

   * - Term
     - Expression
   * - switch and source kT/C, autozero phase
     - kT C_x / Cf^2
   * - first stage (input pair, mirror, tail), autozero phase
     - (1/beta)^2 2 gamma (1 + gm_load / gm1) kT / Cc
   * - second stage and Rz, autozero phase
     - about gamma (1 + gm7 / gm6) kT C_x / Cf^2 for the stage, kT C_x / Cf^2 times a
       bandwidth factor for Rz
   * - OTA, hold phase
     - (1/beta) 2 gamma (1 + gm_load / gm1) kT / Cc
   * - flicker after autozero
     - (1/beta)^2 K ln(pi f_c T), with S_f = K / f

The first stage follows Cc, as planned. The second stage and Rz do not. In unity gain the loop's
bandwidth reaches the second stage's own pole, so their noise lands on oa without the first
stage's gain in front of it, and the capacitance that sets it is C_x. That is why Cin and Cf went
from 20:2 to 30:3 units and then to 40:4. Cf grew against C_x, and every term that x samples fell
by the same ratio.

The balanced input adds a loop of its own (Converter ripple, in the design notes). In the
autozero phase S_p, its resistor xrp, the vref source and the inn source freeze about kT C_xp of
charge on xp, which reaches the output as sqrt(kT / C_xp) C_x / Cf. That is 302 uV at ff_cold and
125 C with the 40:4 array, and it was 352 uV with 30:3. The inn source's noise cancels only in the
hold phase, where it reaches x and xp together. The noise bench reads the autozero phase's charge
as (Q_x - (C_x / C_xp) Q_xp) / Cf, from the currents through S_az and S_p.

Contributions at ff_cold and 125 C
----------------------------------

The figures below come from a scratch copy of the ``noise`` bench that keeps every device's
integrated contribution (``noise ... 1`` with ``setplot noise2``), run on the schematic at ff_cold
and 125 C and read with the noise-contribution script of the design tools. The bench itself,
``signoff sim signoff/mobsca_schematic.toml noise --corner ff_cold``, gives the same totals:
989 uV in the autozero phase, 271 uV in the hold phase and 1025 uV in all. Each line is the root
of the group's share of its phase's power.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Autozero phase (uV)
     - Hold phase (uV)
   * - mirror
     - xm3, xm4
     - 645
     - 185
   * - second stage
     - xm6, xm7, xm8
     - 463
     - 142
   * - input pair
     - xm1, xm2
     - 377
     - 112
   * - nulling resistor
     - Rz
     - 252
     - 54
   * - S_p and its resistor
     - xpazn, xpaz2n, xpdmn, xrp and the rest of S_p's T
     - 218
     - 0
   * - x-side switches and the inp source
     - S_az's T, S1 to S5, 100 ohm on inp
     - 215
     - 42
   * - inn source and the S1 copy
     - 100 ohm on inn, xs1cn, xs1cp
     - 175
     - 28
   * - vref source
     - 100 ohm on vref
     - 97
     - 3
   * - tail
     - xmt, xmu
     - 94
     - 28
   * - bias, clock generator and the rest
     -
     - 22
     - 26
   * - phase total
     -
     - 989
     - 271

The three groups of the xp loop add up to 295 uV against the closed form's 302 uV. The mirror is
the largest group, because its density was lowered (w=180 l=2) to keep the input pair saturated at
ff_hot, which the balanced input needs for its common-mode rejection (Converter ripple, in the
design notes). At w=105 l=4 and 30:3 the mirror gave 516 uV, and the shorter mirror on the 30:3
array took the total to 1174 uV to 1201 uV, over the margin below. The 40:4 array pays for both
the mirror and the xp loop: the total is 1025 uV, against 1092 uV for the first copy of the x
network with 30:3.

The flicker terms (the .1overf parts) are each 0.1 % of the autozero phase's power or less in
this band, so they are left in "the rest". The limit is 1200 uV, and we keep 10 % margin, that is
at most 1080 uV, at every corner on the extracted layouts (row noise_margin). The extracted run
gave 1064 uV at the same corner (``noise`` in ``signoff/mobsca.toml``). The stretch goal
of 800 uV would need about 40 % less noise power, most of it from the mirror and the second stage.

The table above is the first drawing's OTA. The OTA hardened against supply steps has the same
first stage, second stage and Cc, and a shorter, narrower upper half of the output source (xm7,
384/1). The model bench splits the transistor estimate into the same phases by group, and at
ff_cold and 125 C on the extracted cells (``make datasheet``, build/datasheet/model_125) it gives:

.. list-table::
   :header-rows: 1

   * - Group
     - Autozero phase (uV)
     - Hold phase (uV)
   * - first stage (pair, mirror and tail)
     - 789
     - 212
   * - second stage (xm6, xm7, xm8)
     - 462
     - 124
   * - nulling resistor
     - 264
     - 51
   * - S_p and its resistor
     - 228
     - 0
   * - x-side switches and sources
     - 222
     - 41
   * - inn source
     - 179
     - 26
   * - vref source
     - 102
     - 3
   * - the rest
     - 28
     - 24
   * - phase total
     - 1024
     - 257

That is 1056 uV in all, and the schematic gives 1017 uV (``noise`` at ff_cold and 125 C in
``make datasheet``'s schematic run). Three attempts at the stretch goal on the first drawing's
output source are in the design failures ("OTA hardened"). The drawn one (attempt C) gave 992 uV
on the extracted cells. A smaller and shorter second stage with a shorter Rz reached 820 uV to
880 uV on the schematic, but it put the gain error at tt past 0.3 % or the hold phase's settling
past its row, and it gives up the second stage's gm, which the supply step needs, so the stretch
goal stays open.

The model
---------

The model in model/mobsca.py carries every term above, with the second stage and Rz in the
autozero phase, by small-signal networks of the two loops rather than by the closed forms. Its
bench feeds it the operating point of the very devices whose noise the transistor estimate
integrates, at the same corner and over the same band, so the two can be held to each other
(row model_noise, within 20 %). The datasheet (doc/datasheet.rst) gives the model's terms beside
the transistor groups at 125 C and each corner.
