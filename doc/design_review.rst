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
     - The tail is 6 uA into 1.35 pF to VDD (about 4.4 V/us). PD holds OUT low until the first
       ramp reaches the upper threshold. Miller compensation was tried and dropped, see the
       changed plan below. The first edge comes 0.43 us after release at slow.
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
     - The compensation capacitor now goes to VDD through a 5 kOhm zero resistor. The loop
       bench runs 1.2, 1.21, 1.225, 1.25, 1.35, 1.8 and 2.4 V and reports the worst margin of all
       of them (70.7 deg, fast). Every point has a unity-gain crossing, so no transient check of
       the forced node was needed.
     - loop row phase_margin

Review of the changed plan
--------------------------

The first circuit changed the plan in five places: self-cascode mirrors in place of fixed
cascode gates, compensation from the pass device's gate to VDD in place of the Miller capacitor,
new values for Ct, R, I0 and the Schmitt trigger, and the added loop points and mismatch row
above. The changed plan and the leaf netlists were given, with the specification, to one
reviewer who had no part in them. The reviewer ran ngspice on the leaf netlists with 5 fF on
every block-to-block net and 100 fF on OUT, and the first two cases below come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 26 24

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 12
     - serious
     - Gain of 9.75 MHz/V at slow with 3.6 V (nine points, 0.40 to 12.14 MHz). The hysteresis is
       0.539 VDD there and 0.489 VDD at fast with 3.0 V, not a constant share of VDD, so the
       window's center sat near 13.1 MHz/V.
     - R shortened from 138 um to 134 um of rppd, which raises the gain about 3 % everywhere.
     - tune row gain at every corner and both supplies
   * - 13
     - serious
     - f(1.2 V) of 0.846 MHz in one of 30 seeds at the fast corner with 3.0 V. The OTA's offset
       over R gave sigma(Ic) of about 0.1 uA, 11 % of the current at 1.2 V.
     - Input pair 16u/2u and load 8u/4u (four times the area), I0 lowered to 0.7 uA.
     - project row f_low_mismatch_fast_low_supply
   * - 14
     - minor
     - Supply pushing estimated at about 34 %/V at the 3.0 V end from the simulated thresholds.
     - None. It is a stretch row, and the replica-biased threshold is the planned cure.
     - supply_pushing (stretch)

The reviewer found no fault in the self-cascode stacks (ramp of 0.50 to 2.46 V at fast with
3.0 V and 2.4 V, linearity 2.4 % there), in start-up (first edge 0.28 to 0.44 us), in the supply
current (about 126 uA at 10 MHz) or in the CPU budget. The reviewer checked the compensation with
the loop broken at the OTA input by a large inductor and capacitor and found 63 deg at worst.
That break leaves the input capacitance off the forced node, and our own double-injection
bench later found the margin at 2.4 V nearer 42 deg with the larger input pair, which the
5 kOhm zero resistor mended (see the design failures). Not checked by the reviewer: the level
shifter at VDDL = 1.08 V, power-down entry and current, the sf and fs corners and the duty rows
under mismatch.
