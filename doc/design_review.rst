Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only
the requirements and the plan. They worked concrete cases through it by hand, and each finding
below is a case that broke the plan. The severity is theirs. The last two columns say what the
design does now and which bench or row settles it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 26 24

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 1
     - serious
     - Gain spread at the crossings. With k = 0.5 the hysteresis was estimated to move by a third
       of a volt per volt of VDD and of Vtn + abs(Vtp), so the slow corner at 3.6 V came out at
       9.5 to 9.8 MHz/V and the fast corner at 3.0 V at 19.4 to 21 MHz/V.
     - Tuning rows are judged at 3.0 and 3.6 V at every corner. The simulated hysteresis of the
       minimum-length Schmitt trigger is ratiometric (about 0.51 VDD) and almost free of
       threshold and temperature, so the spread comes from R Ct (about 1.49) and the supply (1.2).
       The first cut gives 10.2 to 19.3 MHz/V.
     - tune rows f_low, f_high, gain, linearity at vdd 3.0 and 3.6 on every corner
   * - 2
     - serious
     - Hysteresis sized from an assumed 0.6 V of Vtn + abs(Vtp) gave too low a gain at slow.
     - Ct and the Schmitt ratio were set from simulated thresholds and the simulated line, not
       from the hand formula.
     - tune rows at every corner
   * - 3
     - serious
     - Power-down release at slow. A weak-inversion pair slewing a large dominant-pole capacitor
       leaves the first edge at 0.9 to 2 us.
     - The tail is 6 uA into 1.35 pF (about 4.4 V/us). PD holds OUT low until the first ramp
       reaches the upper threshold. Miller compensation was tried and dropped, see the changed
       plan below.
     - wake rows first_edge and settling at every corner, loop row phase_margin
   * - 4
     - serious
     - The counter hangs on a dead part, and at 0.3 MHz it can lose an edge.
     - Not built yet. The counter is on the pending list with the rule that the TCLK domain owns
       DONE and gives up 16 cycles after a missing ready or done flag.
     - logic and reset rows (pending)
   * - 5
     - minor
     - Mismatch run at the typical corner only.
     - Mismatch rows run at all three corners, in separate 1.2 V and 2.4 V decks.
     - f_low_mismatch, duty_low_mismatch, duty_high_mismatch
   * - 6
     - minor
     - A model with gain and offset alone overshoots the transistors at 2.4 V.
     - Not built yet. The model must carry td from the delay-stage bench.
     - model_agreement (pending)
   * - 7
     - minor
     - Sizing cases named wrongly. The largest Ic is at ss, -40 C, 3.0 V with bcs passives and
       the largest Vdsat at fast and 105 C.
     - Both are crossing runs, which are not run yet.
     - crossing runs (pending)
   * - 8
     - minor
     - A run too short for a slow seed, decks that start from an operating point, and an
       undercounted CPU budget.
     - Every oscillator deck starts with PD high and releases it at a set time. The 1.2 V
       decks run 14 us. CI prints its wall time.
     - tune and mismatch_low decks, .ci/run
   * - 9
     - minor
     - The push bench left the supply range at slow and fast.
     - The step is one-sided, up from 3.0 and 3.3 V and down from 3.6 V.
     - supply_pushing (stretch)

Cases from the second review
----------------------------

Two more cases were found by reading the plan and the specification. Nothing was simulated for
them at the time.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 26 24

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 10
     - minor
     - The hysteresis is lowest at 3.0 V, so a fast-corner seed that passes f(1.2 V) at 3.6 V can
       run about 15 % faster at 3.0 V, and no row ran mismatch there.
     - The 30 fast-corner seeds also run at 3.0 V, held to the same limits.
     - project rows f_low_mismatch_fast_low_supply and duty_low_mismatch_fast_low_supply
   * - 11
     - serious
     - The loop bench started at 1.35 V, while the Miller-compensated loop is weakest near 1.2 V.
       Simulation confirmed it, with -59 deg at 1.2 V and typical.
     - The compensation capacitor now goes to VDD. The loop bench runs 1.2, 1.21, 1.225, 1.25,
       1.35, 1.8 and 2.4 V and reports the worst margin of all of them.
     - loop row phase_margin
