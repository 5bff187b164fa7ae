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
from 20:2 to 30:3 units. Cf grew against C_x (4.4 pF to 6.2 pF), and every term that x samples
fell by the same ratio.

Contributions at ff_cold and 125 C
----------------------------------

The figures below come from a scratch copy of the ``noise`` bench that keeps every device's
integrated contribution (``noise ... 1`` with ``setplot noise2``), run on the schematic at ff_cold
and 125 C and read with the noise-contribution script of the design tools. The bench itself,
``signoff sim signoff/mobsca_schematic.toml noise --corner ff_cold``, gave the same totals:
997 uV in the autozero phase, 248 uV in the hold phase and 1027 uV in all. Each line is the root
of the group's share of its phase's power.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Autozero phase (uV)
     - Hold phase (uV)
   * - second stage
     - xm6, xm7, xm8
     - 601
     - 147
   * - mirror
     - xm3, xm4
     - 516
     - 131
   * - input pair
     - xm1, xm2
     - 389
     - 107
   * - nulling resistor
     - Rz
     - 325
     - 55
   * - switches
     - S_az, S1 and the rest of swnet
     - 202
     - 39
   * - tail
     - xmt, xmu
     - 181
     - 33
   * - source resistors
     - inp and vref, 100 ohm each
     - 176
     - 42
   * - bias and the rest
     -
     - 77
     - 62
   * - phase total
     -
     - 997
     - 248

The flicker terms (the .1overf parts) are each 0.1 % of the autozero phase's power or less in
this band, so they are left in "the rest". The limit is 1200 uV, and we keep 10 % margin on the
schematic (1080 uV), because the drawn core adds capacitance on x and oa. The extracted core gives
1054 uV at the same corner (``noise`` in ``signoff/mobsca.toml``), with C_x at 6.74 pF against
6.32 pF on the schematic. The stretch goal of 800 uV would need about 40 % less noise power, most
of it from the second stage and the mirror, for example a larger Cf against C_x at the cost of
area and settling. No attempt at it was made in this step, and it stays open.

The model
---------

The model in model/mobsca.py carries every term above, with the second stage and Rz in the
autozero phase, by small-signal networks of the two loops rather than by the closed forms. Its
bench feeds it the operating point of the very devices whose noise the transistor estimate
integrates, at the same corner and over the same band, so the two can be held to each other
(row model_noise, within 20 %). The datasheet (doc/datasheet.rst) gives the model's terms beside
the transistor groups at 125 C and each corner.
