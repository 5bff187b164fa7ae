Crossings outside the sign-off corners
======================================

The sign-off corners move the passives with the transistors (slow with resistors and capacitors
high, fast with them low). On a real wafer they move apart, and the fast transistors can also meet
the low supply when cold. We run the shortest benches of the amplifier once at those crossings,
outside CI, with ``make crossings``. It runs ``signoff sim`` on
``signoff/crossings/crossings.toml`` for each bench and corner below, on the extracted core with
bias and clkgen as schematics, and leaves the figures in build/crossings.log. The noise bench is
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
     - -0.251
     - 0.010
     - -0.015
     - 62.5
     - 90.9
     - 979
   * - ff, 1.98 V, -40 C, passives high
     - -0.233
     - 0.006
     - 0.027
     - 70.5
     - 92.1
     - 909
   * - ff, 1.62 V, -40 C, passives low
     - -0.222
     - 0.007
     - 0.011
     - 63.1
     - 90.6
     - 1018

Every figure meets the row that holds it at the sign-off corners, and no block stopped working, so
no crossing was added as a row. The autozero margin follows the capacitor corner more than the
transistors: with the passives low it is 62.5 to 63.1 deg for slow and fast transistors alike,
as at ff_cold, and with them high it is 70.5 deg. The 62.5 deg of slow transistors with the
passives low is half a degree short of the 3 deg over the limit that we keep at the sign-off
corners, though it meets the row.
