Design review
=============

The plan was reviewed against the specification before any circuit was built. Concrete cases
were worked through it at the worst corner, and each case below failed on the plan as first
written, so the plan was changed before design work started. Cases 8 and 9 came from a second
reading of the revised plan. The last column names the bench, row or run that covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ADC switch closed on the rise of clk while S_az still joined the output to x. The 1 pF
       still held the last sample, so x moved by 7 to 45 mV before it was frozen, and the error came
       back at the output 13 times larger. The first cycle after a step from 0 V looked clean.
     - high
     - S5 joins oa to out in phase 2 only, and S4 takes y from oa. The ADC capacitor meets the OTA
       only after S_az has opened.
     - ``gain`` prints ``memory_100_pct`` and ``memory_50_pct`` (cycles 1 and 6 after each change)
       at every corner, held to 0.05 % by the rows ``memory_100`` and ``memory_50``.
   * - 2
     - The input pair needed for the planned gm puts 0.7 to 1.3 pF of gate on x, not 0.3 pF, so
       beta fell to 0.06 and the noise and gain budgets no longer held. The kT/C line left Cp out.
     - high
     - Cin and Cf became 20 and 2 units of 200 fF, with a 0.8 pF budget for Cp. The switch term is
       kT C_x / Cf squared.
     - ``loop_autozero`` prints ``c_x_pf`` at every corner. ``noise`` prints both phase terms.
   * - 3
     - S_az was sized at the cold corner, but its resistance is 1.7 times higher hot, and the
       autozero loop then had 52 to 58 degrees.
     - high
     - S_az at most 0.4 kohm at ss_hot, Rz chosen by sweep for 60 degrees or more in both loops.
     - ``loop_autozero`` at all four corners, printing ``ron_az`` beside ``pm_deg``. The row
       ``ron_az`` holds it to 400 ohm.
   * - 4
     - In phase 2, x has no DC path, so a .noise or .ac operating point floats the OTA to a rail.
     - high
     - The clock generator holds the switches through the 200 ohm clock source, and a bench-only
       1 GH path from oa to x sets the operating point without loading the band.
     - ``noise`` and ``loop_hold`` print the operating levels and stop when oa is more than 10 mV
       from vref + 10 Vin.
   * - 5
     - Integrating each phase from 1 kHz counted flicker noise twice, with no autozero.
     - medium
     - Both phases are integrated from 1/(pi T), about 160 kHz, to 1 GHz.
     - ``noise`` prints its band (``f_min_khz``, ``f_max_mhz``).
   * - 6
     - With the output at 0.35 V in phase 1, a second stage that copies the load density has
       little drain headroom, and the gain error passes 1 % if the gain near 0.35 V falls below
       61 dB.
     - medium
     - Second-stage NMOS in moderate inversion, gain to be held over 0.3 to 1.4 V at 1.62 V.
     - ``ota_gain`` sweeps the open-loop gain over the output range at 1.62 V (rows ``ota_a0``
       and ``ota_a0_typ``, both open). ``gain`` prints the error 500 ns into the hold phase and
       at the end of it.
   * - 7
     - Any capacitance from x to oa, y or out adds to Cf. 0.1 fF costs 0.025 % of gain.
     - medium
     - At most 0.2 fF of such coupling. x is routed alone and shielded.
     - Not built yet: waits for the drawn core, listed in ``signoff/pending``.
   * - 8
     - The core was to be drawn and extracted block by block and joined by ideal nodes, so the
       wires between ota, swnet and caparray, where x runs beside oa, y and bot, would be in no
       netlist. 2 fF from x to oa there gives 0.5 % of gain error, and a swap of bot and y between
       blocks passes DRC and LVS.
     - high
     - The core (ota, swnet and caparray) is to be drawn, checked and extracted as one cell, and its
       extracted netlist simulated in the main configuration.
     - Not built yet: the rule stands in the pending row for the drawn core.
   * - 9
     - The plan said both that out holds the result through phase 1 and that the ADC switch opens
       before clk falls. out floats while S5 is open, and an ADC switch that opens after S5 takes
       S5's turn-off charge.
     - medium
     - The interface rule is: the ADC switch opens before clk falls, and out is not valid while clk
       is low. The README states it at the out port.
     - ``adc_late`` opens the ADC switch 5 ns before, at and 20 ns after the fall of clk. The
       row ``adc_edge`` holds the shift at the fall to 0.5 mV (0.01 mV at tt), and the late
       opening shows 16.1 mV at tt.
