Supply steps at the sampling edges
==================================

A converter that is not synchronised to clk will sooner or later put an edge of its supply ripple
on one of the amplifier's two sampling edges: the fall of p1e, where S_az and S_p freeze x and xp,
and the opening of the ADC's switch at the end of the hold phase, where the ADC's capacitor
freezes out. Sine ripple of 50 mV pp stays under 0.5 mV at every corner (``ripple_supply``), but a
50 mV step with a 5 ns edge that overlaps either instant moves the sample by millivolts. This note
gives the sweep of the step's offset, the split of its paths and what was changed against it.
Every figure comes from the extracted cells (core, bias and clkgen) with the gain bench's sources,
clock resistor and ADC load, each stepped copy against a quiet copy at the level that the step
ends at.

The sweep
---------

``make supply-step-sweep`` writes the decks with ``benches/step/sweep.py`` and runs them at the
five corners. Each copy sees one step of vdd, falling from vdd to vdd - 50 mV or rising back,
with its edge starting at an offset from one of the two instants:

- across p1e, from 30 ns before the rise of clk to 20 ns after it, 2.5 ns apart (p1e falls
  3.4 ns to 8.2 ns after the rise of clk, so every corner's own p1e lies inside, with 10 ns of
  steps after it). out is read at the end of that hold phase, 5 ns before the ADC's switch opens.
- across the ADC's edge, from 300 ns before its switch opens to 10 ns after, 2.5 ns apart near
  the edge. The value that the ADC's capacitor holds is read 100 ns after the switch opened.

``benches/step/report.py`` reads the runs and writes the table below and ``doc/supply_step.png``.
The table and the plot are the sweep of the first drawing's OTA at every corner, before it was
hardened. The error peaks where the edge overlaps each corner's own fall of p1e (0 ns to +5 ns)
and just before the ADC's switch opens (-5 ns to -2.5 ns), and away from both it is a few tenths
of a millivolt.

.. include:: supply_step_table.rst

.. image:: supply_step.png

The sweep of the hardened OTA (with the seventh Cc unit still at 21.5 um) was complete at tt, and
14 of its 25 decks at the other corners finished; the other 11 were killed for memory while other
runs shared the machine, so that sweep must be run again with ``make supply-step-sweep``. Its
error is no longer one peak: at tt it reaches +2.16 mV at -7.5 ns and -2.22 mV at -10 ns (rising)
across p1e, about +2 mV again at +2.5 ns, and -1.07 mV at -2.5 ns at the ADC's edge. The sign-off
rows run the worst offsets that those decks found, and on the built design (Cc's seventh unit at
15 um) they read as below (``.ci/run`` on clean clones of 9211639 and be5d377, alike, whose
OTA is the one built):

.. list-table::
   :header-rows: 1

   * - Corner
     - Offsets: p1e fall, p1e rise, ADC fall, ADC rise
     - Worst error
   * - tt
     - -7.5, -10, -2.5, -2.5 ns
     - 2.19 mV
   * - ss_hot
     - +5, -7.5, -5, -5 ns
     - 2.24 mV
   * - ff_cold
     - +2.5, +2.5, -2.5, -2.5 ns
     - 2.24 mV
   * - ss_cold
     - +5, +5, -5, -5 ns
     - 2.51 mV
   * - ff_hot
     - 0, 0, -2.5, -2.5 ns
     - 2.75 mV

Paths
-----

``make supply-step-paths`` runs ``benches/step/paths.py`` at each corner's worst offset across
p1e. Each copy takes the same falling step on one group of supplies, and is read against the same
copy stepped 800 ns earlier, so that both end at the same levels. The OTA's supply is the core's
pin vdda, which the top level joins to vdd, and the bench moves vdda's extracted wiring
capacitors to oo, to the tail and to x and xp onto quiet supplies of their own in a copy of the
extracted core. Figures at tt and +2.5 ns, in mV:

.. list-table::
   :header-rows: 1

   * - Copy
     - First drawing
     - Wiring cut
     - Output source trimmed
   * - every supply stepped
     - 11.61
     - 7.43
     - 2.06
   * - OTA's supply with its wiring
     - 9.97
     - 5.82
     - 1.24
   * - OTA's devices alone (wiring and bias quiet)
     - 6.90
     - 5.27
     - 1.42
   * - switch network
     - 0.10
     - 0.10
     - 0.11
   * - bias
     - 1.08
     - 1.04
     - 0.33
   * - clock generator
     - 0.11
     - 0.14
     - 0.17
   * - every supply but vdda's wiring to oo
     - 8.51
     - 6.59
     - 1.92
   * - every supply but vdda's wiring to the tail
     - 11.92
     - 7.76
     - 2.43
   * - every supply but vdda's wiring to x and xp
     - 11.32
     - 7.40
     - 2.02

The switches and the clock generator carry almost nothing. The step reaches the output through
oo. Note that the bench moves only vdda's own capacitors: oo also had 115 fF to vbp and 110 fF to
m7 in the first drawing, which follow the supply too, so the row "OTA's devices alone" still
carries that wiring. A scratch copy of the extracted core with 5 pF more from vbp to vdda read the
same 11.6 mV, so holding vbp harder to the supply does not help, and removing one 0.96 pF unit of
Cc changed nothing either. Its edge drives current into oo through every capacitance from the OTA's supply, and at these
frequencies the OTA's output impedance is about 1/gm of the second stage, so oo moves by a fraction
of a millivolt for as long as the edge lasts. In the autozero phase S_az passes that to x, and
p1e freezes it there, where the output sees it about twelve times larger (C_x/Cf). In the hold
phase the same disturbance reaches out directly, which is the ADC edge's window. Both windows are
therefore about as wide as the edge plus the OTA's recovery, 10 ns to 15 ns, and the error follows
the edge's slope.

The first drawing had 149 fF from vdda to oo. The output source row's out track ran the whole
row across its vdd stripes, its out risers crossed the vdd rail (33 fF of it) and its vdd risers
crossed the out track. The out track now covers xm7 alone and leaves the row past its ring
straight to Cc, and no vdd riser crosses xm7, which brings vdda to oo to 6.8 fF. The rest came from the output source itself. xm7, the half of the
stack on out, had the same 960/2 as xm8, so out carried the drain junction and overlap of 60
fingers in vdda's well. xm7 is now 384/1 in 24 fingers beside xm8's two pieces, and the stack
keeps its ratio to the bias unit.

The balance of x and xp against the supplies also changed with the drawing. The pair's vdd strap
ran in metal 2 beside x's gate bar, which coupled x to vdd 5.6 fF more than xp, enough to turn any
change of vdd between p1e and the sample into about 0.3 mV (the flat +0.26 mV of the late offsets
at tt in the first drawing). The strap now starts in metal 1 and rises only near the tail row, and
a short vdd strap beside xp's gate bar makes up the rest: 16.68 fF against 16.59 fF in the
extracted core (row ``supply_coupling``).

With oo cleaned, a second path shows: the tail, with about 500 fF of wiring to vdda, vbp and mt
and xmt's own drain, kicks x and xp alike through the pair's gates. x recovers quickly through
S_az and the OTA, but xp only through S_p and xrp (about 1.5 kohm, some 8 ns with C_xp), so the
common kick becomes a difference for steps that end 5 ns to 15 ns before p1e, and near p1e it
partly cancels the oo path. That is why the hardened OTA's error has two peaks, and why trimming
xmt as well (attempt 3 in the design failures) made the peak at +2.5 ns larger (3.1 mV at tt). In a
scratch copy of attempt 3's extracted netlist, xrp at l = 5 instead of 1.6 brought the worst case
at tt to 1.55 mV. xrp sets the balanced input's common-mode path, which the ripple rows depend on,
so that change needs a review of its own and was not built.

What is left
------------

The trimmed output source leaves about 2 mV at the worst offsets, twice the limit, and the ADC
edge's window about 1 mV. The 2.5 ns grid can miss the top of a peak: a finer scratch sweep of the
hardened OTA at tt found 2.45 mV at +3.75 ns and -1.96 mV at -1.25 ns. The attempts and what limits them are in the design failures
(doc/failures.rst, "OTA hardened"). The trim cost the OTA's gain at the top of the range: xm7 at
l = 1 has less output resistance than at l = 2.
