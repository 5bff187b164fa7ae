Design review
=============

The plan was reviewed against the specification before any circuit was built. Concrete cases
were worked through it at the worst corner, and each case below failed on the plan as first
written, so the plan was changed before design work started. Cases 8 and 9 came from a second
reading of the revised plan. Cases 10 to 16 were measured on the first cut, all five blocks in
transistors, and were fixed in the next design step. Cases 17 to 25 come from the review of the
drawn core and of the plan for converter ripple: 17 to 20 were measured or read on the drawn core,
and 21 to 25 come from hand analysis of the plan on the model's small-signal network, with 24 also
run. Cases 26 to 28 and 31 come from the review of the plan for the gain of five, a hand analysis
of the plan against the design as built, and were fixed in the plan before the gain of five was
built. Cases 29 and 30 come from the review of the plan to draw the bias and the clock
generator, and were fixed in the plan before either was drawn. Cases 32 to 36 come from the
review of the plan to harden the OTA, a hand analysis given the requirements, the plan and the
design as built with its extracted netlist; their figures were measured again on the extracted
cells when the sweep and the path split were built. The last column names the bench, row or run
that covers the case.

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
     - ``x_coupling`` reads the capacitors from x to oa, oo, y and out in the extracted core
       (row ``x_coupling``, at most 0.2 fF beyond Cf's own share). S_az is a T, so x faces a
       node held at vref in the hold phase rather than oa (0.08 fF in all).
   * - 8
     - The core was to be drawn and extracted block by block and joined by ideal nodes, so the
       wires between ota, swnet and caparray, where x runs beside oa, y and bot, would be in no
       netlist. 2 fF from x to oa there gives 0.5 % of gain error, and a swap of bot and y between
       blocks passes DRC and LVS.
     - high
     - The core (ota, swnet and caparray) is to be drawn, checked and extracted as one cell, and its
       extracted netlist simulated in the main configuration.
     - ``layout/core.py`` draws the core as one cell. ``signoff/core.toml`` checks its DRC, LVS
       and extraction, and ``signoff/mobsca.toml`` judges every row on the extracted core. The
       planted fault ``cf_unit_open`` (one Cf unit left off x) must fail LVS.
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
   * - 10
     - At ff, 125 C and 1.62 V the autozero switch's LVT PMOS half, off by only 0.27 V with oa at
       1.35 V, leaked into x through the hold phase. Gain error -0.97 % after the step to
       50 mV, 0.15 % of nonlinearity.
     - high
     - S_az is an NMOS switch alone, since x sits at 0.35 V where a PMOS half does not conduct.
     - The locked corner ff_hot in every row. ``linearity`` (five levels, best-fit line) with the
       row ``inl``, at most 0.05 % of the span.
   * - 11
     - The offset bench read the ADC's held sample, whose own switch charge cancels most of the
       amplifier's offset, and reported 0.038 mV.
     - medium
     - ``offset`` reads out 5 ns before the ADC switch opens, as ``gain`` does, and prints the
       ADC's figure apart (``adc_offset_mv``).
     - The row ``offset``, 20 samples at tt and ss_cold.
   * - 12
     - Noise on the schematic was 1152 uV at ff_cold and 125 C, 4 % under the limit before
       drawing. Three quarters of the autozero-phase power came from the second stage, the
       mirror and Rz, which the budget had left out.
     - high
     - Cin and Cf became 30 and 3 units, Cc 11.9 pF, the OTA was rebalanced for both loops, and
       the budget was rebuilt from the per-device contributions (doc/noise_budget.rst).
     - The rows ``noise`` (extracted core) and ``noise_schematic`` (schematic, with 10 % margin
       taken as 1080 uV in the design notes).
   * - 13
     - The autozero loop had 64.8 deg at ff_cold on the schematic, and the drawn core's
       capacitance on oa and x would take part of the margin.
     - medium
     - Margin kept for the layout, and the loops judged on the extracted core.
     - ``loop_autozero`` and ``loop_hold`` on the extracted core at every corner, opened between
       oo and oa.
   * - 14
     - 1.4 mV to 1.8 mV of supply shift at every corner had no known source.
     - medium
     - A trial with the same gate waveforms for S_az in both supply copies removed it, so the
       source is S_az's charge, which follows its gate swing. The dummy is now three quarters of
       S_az.
     - The row ``supply_shift`` on the extracted core, at both temperature ends.
   * - 15
     - The loop benches opened the loop inside the core and read S_az by device name, which an
       extracted, flat core does not allow.
     - medium
     - core brings out oo and oa, joined at the top level, as the loop's break point. The
       device-name probe moved to the bench ``ron_az`` in the schematic configuration.
     - ``loop_hold``, ``loop_autozero`` and ``noise`` on the extracted core. The row ``ron_az`` in
       ``signoff/mobsca_schematic.toml``.
   * - 16
     - At ss_hot the hold phase settled with a time constant near 100 ns, and larger capacitors
       for case 12 would slow it further.
     - medium
     - A 22-unit tail, and the bias made stiff enough that vbp settles within the phase.
     - ``settling`` holds a hold phase 1 us longer and prints the difference of the two gain
       errors. The row ``settling``, within 0.05 %.
   * - 17
     - 10 mV pp on inp and inn together at 0.75 MHz moved out by 71 mV at tt, ss_hot and ff_hot,
       because inp was frozen when S_az opened and inn was read about 1 us later.
     - high
     - The balanced input: xp carries a copy of the x network (Cin_n behind an always-on copy of
       S1, Cf_p and S_p), so both inputs are frozen at the fall of p1e (Converter ripple, in
       the design notes).
     - ``ripple_ground`` at every corner (row ``ripple_ground``, 1 mV), and ``cm_step`` with 20
       mismatch samples at tt (row ``cm_step``, 0.5 mV).
   * - 18
     - 50 mV pp on vdd at 2.3 MHz moved out by 8.1 mV at tt. The DC supply row did not see it.
     - high
     - Each path was isolated by a run (Converter ripple, in the design notes). The OTA's own
       path dominated at ff_hot, where xm1 had 55 mV over its vdsat, and was cut by the mirror
       at w=180 l=2.
     - ``ripple_supply`` at every corner (row ``ripple_supply``, 1 mV), and the path runs
       (``make ripple-paths``) in the design notes.
   * - 19
     - The margins on the extracted core were thin: 63.1 deg in the autozero loop at ff_cold,
       0.94 mW of power, 1054 uV of noise before the balanced input added its own.
     - medium
     - The bias reference went from four diode units to one, because vbp holds through the output
       steps on about 35 pF of the OTA's own gate. The 40:4 array pays for the xp loop's noise, and the
       shorter mirror lifts its pole, which gave back autozero margin.
     - Rows ``pm_autozero_margin`` (63 deg, every corner), ``power_margin`` (0.9 mW, tt) and
       ``noise_margin`` (1080 uV, every corner), and the crossing runs (doc/crossings.rst).
   * - 20
     - cells/mobsca.spice joined core, bias and clkgen with no load on vbp or the six clock lines,
       none of which is drawn.
     - medium
     - Each top-level wire has an estimated load from its length in the floor plan (vbp 200 um,
       clock lines 150 um each, at 0.1 fF/um), and vrefp is listed as a new core port.
     - Every whole-circuit row.
   * - 21
     - inp reached Cin through S1 while inn reached Cin_n directly, and x was held in the autozero
       phase by the OTA loop through the S_az T while xp was held by a plain switch. With perfect
       capacitors, 10 mV pp at 3.1 MHz on both inputs still moved out by 0.77 mV at tt.
     - high
     - An always-on copy of S1 in front of Cin_n, and S_p as a copy of the whole S_az T with its
       dummy and a poly resistor (xrp, l=1.6) chosen by a sweep to match x's hold impedance.
     - ``ripple_ground`` at every corner, up to 3.0625 MHz. The resistor's sweep is in
       the design note on converter ripple.
   * - 22
     - Scaling the whole xp network for less noise would scale the pair's gate with it, although
       x and xp moving together see only Cgs (1 - a) each. At twice the network, the 10 mV step
       would move out by about 2.6 mV.
     - high
     - The xp network is an exact copy of the x network (40 and 4 units, the same switches), so
       no part of it needs scaling. The noise is paid for by the 40:4 array on both sides instead.
     - ``cm_step`` with 20 mismatch samples at tt. The planted fault ``cf_p_three_units`` (Cf_p
       one unit short) must fail it.
   * - 23
     - The autozero-phase noise probe read the current through S_az only, so it could not see the
       charge that S_p freezes on xp, about 355 uV at ff_cold and 125 C.
     - medium
     - S_p's reference side is the core port vrefp, joined to vref at the top level. The probe
       integrates the currents through S_az and S_p with weights 1 and -C_x/C_xp, the weight
       measured by the bench with x and xp moving together. The model carries the xp network.
     - ``noise`` (rows ``noise`` and ``noise_margin``) at every corner, and ``model_noise``.
   * - 24
     - 1.5 MHz is 3 fs, so every hold phase saw the ripple at one phase, and the reading depended
       on where the bench's timing put it.
     - medium
     - Ripple at 0.5625, 1.5625 and 3.0625 MHz, fs/8 above a multiple of fs, read over eight hold
       phases 45 degrees apart.
     - ``ripple_ground`` and ``ripple_supply``.
   * - 25
     - With xp floating in the hold phase, the operating point of the hold-phase .noise and .ac
       benches left xp to leakage and gmin, and the noise bench's 10 mV check stopped the run.
     - medium
     - A bench-only 1 GH path from vref to xp, open across the band, as x has its own.
     - ``noise``, ``loop_hold`` and ``core_hold`` at every corner, which print v(xp) beside v(x).
   * - 26
     - The plan latched gain5 in a flip-flop at the fall of clk. Benches that hold clk still (noise
       and both loops) never clock it, and the gain bench reads its first sample before the first
       fall, so the setting came from whichever DC solution of the latch the operating point found.
       With the latch high, out at 100 mV read 0.85 V instead of 1.35 V.
     - high
     - No state: clkgen buffers gain5 and gates half B's phases with it in NAND gates, so every
       bench and the chip at power-up are in the setting that the pin asks for. With half B held at
       vss, a change in the hold phase leaves the sample in progress as it was, so a latch buys
       nothing.
     - ``mode`` (rows ``mode_in_progress`` and ``mode_first_sample``, both ways) and every row of
       the gain of five at every corner. The planted fault ``gain_select_inverted`` must fail
       ``gain_error_typ``.
   * - 27
     - With bot_b and botn_b held at vref in the gain of five, 4.8 pF from x and 4.8 pF from xp hang
       on vref's 100 ohm, which also holds xp through S_p in the autozero phase. x's swing at the
       autozero crossover reaches xp, the OTA's other input, and costs about 4 deg of margin at
       ff_cold.
     - high
     - bot_b and botn_b are held at vss in both phases, which shares no impedance with S_p. The
       pull-downs are narrow (about 0.4 kohm), because a 4 um pull-down also took 4 deg (Design
       failures, "Pull-down of half B").
     - ``loop_autozero`` and ``loop_hold`` with gain5 high at every corner (rows
       ``pm_autozero_five``, at least 63 deg, and ``pm_hold_five``).
   * - 28
     - Static series switches in half B's path, the plan's second way of gating, add resistance to
       the bottom-plate paths whose noise the autozero loop integrates, about 30,600 uV^2 at ff_cold
       and 125 C for half-width switches, which takes the gain of ten from 1064 uV to about 1078 uV
       against the 1080 uV row.
     - medium
     - Gated phases from clkgen: half B has its own S1 and S2 on p1g and p2g, and half A keeps
       ungated S1 and S2 of the same width, so no series switch is added.
     - ``noise`` and ``noise_margin`` in the gain of ten at every corner; ``clkgen`` (rows
       ``clock_gap_12_gated``, ``clock_gap_21_gated`` and ``clock_lead_gated``) for the gated lines.
   * - 31
     - With gain5 high, the noise bench's DC path still forced oa to vref + 10 vin and its check
       read x only, so the hold-phase noise would have been taken at 0.85 V instead of 0.6 V
       without any error.
     - low
     - The DC path's source scales with the gain under test (parameter ``gain_five``), and the
       check compares oa with vref + G vin, with G read from the gain5 pin rather than from the
       path's own source. ``loop_hold`` does the same.
     - ``noise`` in the gain of five (row ``noise_five``), which prints oa's operating point and
       the gain it checked against.
   * - 29
     - Once the bias is drawn and the main configuration takes its layout, the bench bias_op can't
       run, because it reads the currents of the reference devices, the start-up devices and the
       resistor by instance name, and the flat extracted netlist renames them. The whole sign-off
       run would fail.
     - medium
     - bias_op runs in the schematic configuration (signoff/mobsca_schematic.toml), with its row
       ``bias_startup_release``. On the drawn bias the current is read from the supply, as the
       start-up bench does.
     - ``bias_op`` on the schematic; ``startup`` on the extracted bias in the main
       configuration; ``bias_ref`` in signoff/bias.toml.
   * - 30
     - xm2, the reference's four-unit PMOS, has its n-well on its own source (nr). Interdigitated
       with xm1 in one well at vdd, it would see about 24 mV of body effect against the 96 mV across
       the resistor and move the reference current by tens of per cent.
     - low
     - The 1:4 pair is drawn common-centroid in three well islands, xm2's two halves on nr either
       side of xm1 on vdd.
     - ``bias_ref`` (row ``bias_current``, the drawn bias's current against its schematic's at
       every corner, within 5 %). A scratch copy of the extracted bias with xm2's bodies moved to
       vdd read -25.1 % in the same deck at tt.
   * - 32
     - The plan offered half the supply as the OTA's input level. At ss_cold and 1.62 V the PMOS
       pair's gate-source voltage is about 0.70 V to 0.75 V, so the tail would sit at 1.53 V to
       1.56 V and its stack, which needs about 0.15 V, would go into triode. S_az and S_p, NMOS
       beside x and xp, would have 0.81 V of gate drive against a threshold of about 0.75 V with
       body effect, four times or more of their 350 ohm at ss_hot, which puts their pole under the
       autozero crossover. A level that follows the supply also moves the autozero point by
       180 mV over the supply range.
     - high
     - A raised level is bounded at ss_cold and 1.62 V by the tail's 0.15 V and by S_az and S_p at
       or under 0.4 kohm (about 0.35 V to 0.65 V for the PMOS pair), comes from vref's own
       generator and is shared out among the levers that lift d1. The OTA hardened keeps the
       input level at vref, so nothing was spent of this window.
     - ``ron_az`` at ss_hot and ss_cold (signoff/mobsca_schematic.toml); ``supply`` (row
       ``supply_shift``) at every corner.
   * - 33
     - The supply step's path was split on the schematic, but the figure to fix is extracted
       (11.6 mV at tt against 5.1 mV on the schematic). The extracted core has 149 fF from vdd to
       oo, 169 fF to the tail, and 19.3 fF to x against 13.6 fF to xp. The core's single vdd pin
       kept the split from being run on the extracted netlist.
     - medium
     - The OTA's supply has a core pin of its own, vdda, joined to vdd at the top level, and
       ``benches/step/paths.py`` splits the step on the extracted cells by supply group and by
       group of vdda's wiring capacitors (doc/supply_step.rst).
     - ``supply_step_tt`` to ``supply_step_ff_hot``; ``x_coupling`` (row ``supply_coupling``, the
       supply's capacitance to x against xp's, within 1 fF).
   * - 34
     - The ADC's switch opening at the end of the hold phase is a second sampling edge, which the
       plan left out. On the extracted cells a step that overlaps it moves the held value by
       3.0 mV at tt (-5 ns), and by 0.3 mV or less when it starts 10 ns to 300 ns before.
     - medium
     - The supply-step sweep also steps vdd from 300 ns before to 10 ns after the ADC's switch
       opens and reads the value that the ADC's capacitor holds.
     - ``supply_step_tt`` to ``supply_step_ff_hot``, which run each corner's worst offset at
       this edge in both directions.
   * - 35
     - The plan named a filtered local supply and a cascode as ways to harden the OTA. The error
       follows the edge's slope, so 1 mV needs a filter of about 65 ns, 0.65 nF of MOS capacitor
       at 0.41 mA and 40 mV of drop, and those 40 mV come out of the 0.22 V that the output stage
       has at 1.4 V and 1.62 V. A cascoded output source needs at least 0.27 V there.
     - medium
     - No filter and no cascode. The coupling is cut where it enters, and the gain is sought
       from longer devices (doc/failures.rst, "OTA hardened").
     - ``ota_gain`` (rows ``ota_a0`` and ``ota_a0_typ``); ``ripple`` (row ``ripple_ground`` at
       ff_hot).
   * - 36
     - The step figures per corner came from one offset at the rise of clk, while p1e falls
       3.4 ns to 8.2 ns after it. At ss_hot the ramp ended before p1e, so its 4.1 mV measured the
       recovery: the sweep finds 11.1 mV there at +5 ns.
     - low
     - The sweep places its offsets 2.5 ns apart from 30 ns before the rise of clk to 20 ns after
       it, across every corner's own p1e, and each corner's row runs its own worst offsets.
     - ``make supply-step-sweep``; ``supply_step_tt`` to ``supply_step_ff_hot``.
