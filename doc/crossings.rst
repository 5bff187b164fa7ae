Crossings outside the sign-off corners
======================================

The sign-off corners move the passives with the transistors (slow with resistors and capacitors
high, fast with them low). On a real wafer they move apart, and the fast transistors can also meet
the low supply when cold. We run the shortest benches of the amplifier once at those crossings,
outside CI, with ``make crossings``. It runs ``signoff sim`` on
``signoff/crossings/crossings.toml`` for each bench and corner below, on the extracted core, bias
and clock generator, and leaves the figures in build/crossings.log. The noise bench is
run at 125 C at every crossing (``--at temp=125``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain error (%)
     - INL (% of span)
     - Memory, 50 mV (%)
     - Autozero margin (deg)
     - Hold margin (deg)
     - Noise at 125 C (uV)
   * - ss, 1.62 V, 125 C, passives low
     - -0.336
     - 0.005
     - 0.014
     - 64.6
     - 91.7
     - 998
   * - ff, 1.98 V, -40 C, passives high
     - -0.319
     - 0.008
     - -0.033
     - 70.5
     - 92.5
     - 903
   * - ff, 1.62 V, -40 C, passives low
     - -0.323
     - 0.006
     - 0.013
     - 63.8
     - 91.1
     - 1036

Every figure meets the row that holds it at the sign-off corners, and no block stopped working, so
no crossing was added as a row. The autozero margin follows the capacitor corner more than the
transistors: with the passives low it is 63.8 to 64.6 deg for slow and fast transistors alike,
near ff_cold's 64.2 deg, and with them high it is 70.5 deg. Every crossing keeps the 3 deg over
the limit that the row pm_autozero_margin holds at the sign-off corners. The noise at 125 C stays
under the 1080 uV of the row noise_margin. These figures come from ``make crossings`` on the
design with the balanced input (the 40:4 arrays on x and xp, the w=180 l=2 mirror and the 25-unit
tail), run again once bias and clkgen were drawn, so all three cells are extracted. Against the
run with bias and clkgen as schematics, the gain error moved by 0.009 % at most and the margins
and the noise by no more than 1 uV or 0.1 deg.
