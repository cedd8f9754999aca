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
     - The TCLK domain owns DONE. The window opens only after the ready flag returns, and DONE
       rises with PASS low 16 cycles after a missing ready or done flag. In the logic bench a
       dead part gave DONE at the 18th TCLK edge, a VCO stopped in mid-window 16 edges after
       the window closed, and a 0.3 MHz part counted 5 edges with its window opened at the
       13th edge, after the VCO domain had left reset (run full).
     - logic_bench (cases dead_part, stopped_mid_window, slow_part_0p3_mhz), reset_test
   * - 5
     - minor
     - Mismatch run at the typical corner only.
     - Mismatch rows run at all three corners, in separate 1.2 V and 2.4 V decks.
     - f_low_mismatch, duty_low_mismatch, duty_high_mismatch
   * - 6
     - minor
     - A model with gain and offset alone overshoots the transistors at 2.4 V.
     - The model carries td, fitted from the delay step of the model bench. The largest error
       against the transistors is 0.90 % at slow (run full).
     - model_agreement
   * - 7
     - minor
     - Sizing cases named wrongly. The largest Ic is at ss, -40 C, 3.0 V with bcs passives and
       the largest Vdsat at fast and 105 C.
     - Both are crossing runs (ss_cold_low_bcs, ff_hot_low_bcs and ff_hot_high_wcs), run once
       outside CI on the extracted core with every row met (gain 17.95, 18.82 and
       11.63 MHz/V, lost ramp share at most 3.1 %).
     - crossing runs recorded in runs/crossings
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

Review of the first circuit
---------------------------

The landed schematics, benches and recorded runs were read as at a design review, and the cases
below were simulated on the schematic netlists. Each is mended, and each heading below gives the
case, its severity, the fix and what covers it now.

Charge sharing in the delay stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Moderate.* At tt and Vctl = 1.8 V the node between the charge switch and its source sat at VDD
while the switch was off and fell to about 1.7 V when it turned on. The straight part of the
charge ramp, extrapolated back to switch-on, lay 0.36 V above tc (19 % of the triangle), and the
discharge side lost 11 %. About 30 % of the triangle was set by the junction capacitance of the
top devices, which follows the transistor corner and grows when drawn. The new ramp bench
measured 19.3 % and 11.4 % on the first circuit at tt and Vctl = 2.4 V.

*Fix.* The sources now run all the time and the delay stage steers their current, either onto tc
or into a dump diode (see the changed plan below). The source drains then move only by the
difference between the dump node and tc at switch-on, and the stacks and their gate lines are no
longer disturbed. The schematic loses 2.7 % (charge) and 2.1 % (discharge) at tt.

*Covered by* the ramp bench and the delay's own row ramp_lost (at most 10 % each side), judged on
the delay's extracted netlist in its own configuration.

Schematics that could not be read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Moderate.* Every pin of every leaf ended in a label on a short stub, and no wire joined two
devices, so no stack or signal path showed in xschem.

*Fix.* The delay, mirror, schmitt and tcap leaves are redrawn with wires in the stacks and along
the signal path, and labels only for ports, rails and long nets. The bias, vtoi, chain and lshift
leaves keep the old form until the datasheet is made.

*Covered by* reading the schematics in xschem.

Loop bench copying vco_core
~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Minor.* The loop bench repeated the bias, vtoi and mirror instances and five wire loads of
vco_core, so a change there had to be copied by hand.

*Fix.* The three blocks and their wire loads are one SPICE level (control) whose forced node X and
OTA input SENSE are separate ports. vco_core ties them to one net, and the loop bench breaks the
loop between them.

*Covered by* the loop row phase_margin.

Unequal lengths in the I0 mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Minor.* The 10 uA reference diode was 10u/4u and the I0 output 1.4u/8u, so the ratio followed the
length dependence of the threshold and of DIBL over the corners.

*Fix.* One unit geometry (2u/4u). The reference is eight units in parallel and the output four in
series, so I0 is 10 uA / 32.

*Covered by* the f_low and f_low_mismatch rows.

Broken text in vtoi.sch
~~~~~~~~~~~~~~~~~~~~~~~

*Minor.* Two text records ran together, so the compensation comments were not shown.

*Fix.* The records are mended.

*Covered by* reading the schematic in xschem.

Python on a fresh machine
~~~~~~~~~~~~~~~~~~~~~~~~~

*Serious.* With Debian's own python3 first on the PATH, `.ci/run` stopped at pip with
"error: externally-managed-environment", so pytest and matplotlib were never installed.

*Fix.* `make venv` makes a virtual environment under build/ (installing python3-venv where it is
missing) and installs requirements.txt into it. The Makefile puts it first on the PATH, so the
post scripts of every bench and the unit tests use its interpreter.

*Covered by* `.ci/run` with /usr/bin first on the PATH.

Review of the changed plan for the drawn core
---------------------------------------------

Drawing the core changed the plan in four places: current steering in the delay stage, reference
branches at half the output current to pay for it, the charge and discharge source units moved
into the mirror cell so that each mirror's units share one common-centroid array, and I0 from
equal units. The changed plan was given, with the specification and nothing else, to one reviewer
who had no part in it. The reviewer simulated a self-cascode reference with two source units, the
steering switches and the dump diodes in ngspice at tt, ss -40 C and ff 105 C at both supply
ends, with ideal reference currents and an ideal 0.6 pF in place of Ct, and checked the rest by
hand. The reviewer's old cell reproduced the first circuit's fault (0.27 V and 0.23 V jumps at
20 uA against 0.36 V and 0.21 V in the recorded run).

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 26 24

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 15
     - serious
     - Removing the charge dump lengthens both ramps, because the old dump shortened them. The
       reviewer's bench gave 64.8 ns to 81.0 ns for a charge and discharge pair at ss, -40 C,
       3.6 V and 30 uA, and a gain of 8.3 to 8.4 MHz/V there. Our whole VCO on the schematic
       gave 9.24 MHz/V and 11.46 MHz at 2.4 V at slow with 3.6 V before the retune.
     - Ct is 17 x 17 um (0.44 pF) instead of 19 x 19 um. Steering also narrowed the spread, so the
       schematic now gives 11.15 MHz/V at slow with 3.6 V and 18.80 MHz/V at fast with 3.0 V
       (ratio 1.69 against the window's 2.0).
     - tune rows at every corner and both supply ends, on the extracted netlists
   * - 16
     - moderate
     - The supply budget breaks even only at the old Ic. With 18 to 25 % more Ic for 10 MHz the
       total came to 140.6 to 145.9 uA by hand. Our schematic read 155 uA with steering alone
       and full-current reference branches.
     - Half-current reference branches and the smaller Ct. The schematic reads 116.3 uA at
       10 MHz, tt.
     - supply_current row
   * - 17
     - moderate
     - Common centroid is impossible with one unit each of summing diode and copy, because a
       single unit's centroid is its own position. The I0 ratio of 28.57 is no integer product.
     - Every unit is split into two half-width units (summing diode, copy and discharge source
       2 : 2 : 4, PMOS diode and charge source 2 : 4). I0 is 10 uA / 32 (eight units in
       parallel, four in series), chosen lower than half the old value because the smaller Ct
       raises f(1.2 V).
     - mirror row ratio_error, f_low_mismatch rows
   * - 18
     - minor
     - A fixed dump diode cannot sit near a threshold over the whole current range (a 2u/2u NMOS
       gives Vgs of 0.69 to 1.48 V from 0.7 to 40 uA), and the switch's own Vgs sets the source
       drains. A 4u/2u PMOS dump diode sits at 1.44 V at 40 uA and costs a 48 mV jump (2.7 %).
     - The dump diodes are sized for the largest Ic instead (NMOS 10u/2u, PMOS 30u/2u), which
       keeps them inside the range the switches pin.
     - delay row ramp_lost

The reviewer found no fault in the skew between FB and the locally inverted FBB (the jump stayed
within -5 to +7 mV at 0.7, 5 and 40 uA at every corner simulated), in the headroom of the
stacks at ss, -40 C, 3.0 V and 40 uA (charge time within 5 % of ideal), and, by hand, in the
low-end mismatch (f(1.2 V) about 0.71 MHz at worst after the Ct cut, duty 48.6 to 54.6 %) and in
start-up after power-down release. Our 30 fast seeds at 3.0 V then gave 0.632 MHz and 49.9 to
54.6 % on the schematic. Not checked by the reviewer: the OTA's phase margin, the Schmitt
trigger, the whole VCO, mismatch by simulation, extraction, CI time and the power-down current.
In power-down the mirror's switches pull the NMOS gate line to VSS and the PMOS gate line to VDD,
so the always-on sources are off, which the sleep stretch row measures.

Review of the plan for thresholds referred to VREF
--------------------------------------------------

The plan note "Plan: thresholds referred to VREF" (Change A, part of I0 through the pass device,
and Change B, the Schmitt trigger on a rail regulated to 2 Vref) was given with the
specification alone to one reviewer who had no part in it. The reviewer simulated the landed
six-transistor trigger on an ideal VS with triangles at the 1.2 V and 2.4 V ramp rates at tt,
ss and ff from -40 to 105 C, and an example regulator (five-transistor OTA with a 2 uA tail,
10/0.45 um pass PMOS, 1.2 MOhm divider, the trigger with 2 um inputs and 1 um feedback as load)
at tt and at the ss and ff crossings, and worked the rest by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 26 24

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 30
     - serious
     - The trigger's current is no short pulse. It flows through a feedback device for most of
       each ramp: 26 to 40 pC a rising ramp at Vctl = 1.2 V with today's lengths (36 to 76 uA
       peak), 6.8 to 12 pC with 2 um inputs and 1 um feedback. Holding 12 mV without help
       would take 0.57 to 1.0 nF. The example regulator inside the planned 10 uA swung VS by
       16.5 to 23.6 mV with 50 pF, 182 to 281 mV with 10 pF and 0.55 to 0.77 V with 2 pF.
     - The rail's current budget is no longer 10 uA: it may spend what the trigger saves by
       running at 2.4 V, inside 130 uA at 10 MHz. The trigger's feedback NMOS may take its
       drain from VDD (its source follows OUT, so the upper threshold stays referred to VS),
       which moves the rising ramp's current off VS. The regulator's bandwidth and decoupling
       are sized against the rail bench at both ramp rates. A current-starved trigger was not
       taken, because its thresholds would follow the devices' own thresholds and not VREF.
     - rail bench row on VS error at every corner and supply end
   * - 31
     - serious
     - Ct was sized from a hysteresis that the planned lengths do not keep. Lengthening inputs
       4.4 times and feedback 2.2 times gives dV = 1.58 to 1.68 V on VS = 2.4 V (lower
       threshold 0.36 to 0.39 V), so K centres near 10.6 MHz/V with Ct = 0.61 pF.
     - Inputs and feedback are scaled by one factor, so the threshold ratios hold, and Ct is
       sized from the simulated dV of the chosen trigger at every corner.
     - Schmitt cell's own row on its hysteresis, gain rows 11 to 18.2 MHz/V
   * - 32
     - moderate
     - The discharge source loses headroom at the bottom of the triangle. The lower threshold
       falls from 0.744 V (VDD = 3.0 V today) to 0.55 to 0.62 V on VS, and the ramp overshoots
       it by Ic/Ct times the loop delay (57 V/us at 2.4 V). With a 6 to 10 ns slower trigger
       tc would reach VSS.
     - The loop delay is budgeted so that the bottom of tc stays above the discharge source's
       saturation voltage at ss, -40 C with bcs passives. The delay stage's ramp row holds the
       lost share of the triangle at 10 %.
     - delay cell's ramp_lost row, linearity rows
   * - 33
     - moderate
     - Start-up. tc reaches the lower threshold 10 to 20 ns after release, while the example rail
       took 73 to 114 ns to 99 % and then overshot to 2.66 to 2.96 V, because the pass device
       only sources and nothing but the divider pulls VS down. It was still 2.57 to 2.81 V at
       1 us.
     - VS gets a pull-down path (a shunt or a sink) and the pass gate is slew-limited at
       release. The wake bench records VS beside the first edge and the settling.
     - wake rows first_edge and settling at every corner
   * - 34
     - moderate
     - The added rows left out the rail loop's stability, which the specification asks of every
       feedback amplifier. The pass device's gm spans more than 6 to 1 over the load.
     - A rail loop bench, broken at the divider, at the smallest and the largest load, with a
       row of at least 55 degrees at every corner.
     - rail loop row
   * - 35
     - minor
     - Iv flows into the VREF pin through the bench's 100 Ohm (3.4 mV at Vctl = 2.4 V), so VS
       moves by 6.9 mV, over half the 12 mV budget, and the OTA's offset is doubled by the
       divider.
     - The rail's error is taken against twice the voltage at the VREF pin, which is what the
       rail is given. The pin drop is linear in Iv and lands in the gain (about 0.3 % of
       f(2.4 V)).
     - rail bench row, gain rows
   * - 36
     - minor
     - The delay budget was held against linearity at fast and 3.6 V only, while the slower
       trigger and level shifter are slowest at ss, -40 C (each extra ns a period costs about
       0.6 % of span at 2.4 V).
     - The linearity rows run at every corner and supply end, and at the ff, -40 C, 3.0 V
       crossing.
     - linearity rows

The reviewer found no fault in the pass device's dropout (a 10/0.45 um PMOS held 2.40 V at ss,
-40 C, VDD = 3.0 V under the trigger), in the plan's hysteresis figures (1.226 V at tt on
VS = 2.4 V), in Change A's current line (Ic = 3 I0 + Iv, kink near 1.193 V outside the tuning
range), its low end under OTA offset (about 0.62 MHz at worst by hand) and its loop stability
(MP's gm times R near 0.2 at I0), in OUT and the level shifter in power-down, in the supply
current (the example rail and trigger drew 5 to 18 uA on average against about 20 uA for the
trigger on VDD at 3.3 V), and in the level shifter's duty distortion.

Change A of this plan is built, and the loop bench now holds the V-to-I phase margin at 1.2 V as
well. Change B was built with the fixes above and met its rows, but it is not in the product yet
(design failures, "Schmitt trigger on a regulated rail kept out of the product"), so the rail
rows named in the last column do not run yet.

Review of the drawn core
------------------------

The landed project with the drawn core was tried on clean clones as its users would try it: a
newcomer running the README's first command, a system designer using the model, a test engineer
setting count limits, and one reviewer reading netlists, layout scripts and benches and
confirming each case by the shortest simulation on the extracted core. The numbers below are
those of the review's own table, "Design review of the architecture", section "Review of the
drawn core". The last two columns say what the design does now.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 26 24

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 16
     - serious
     - The README's first command, ``make``, stopped on a fresh clone after 22 s because the
       tuning target did not depend on the compiled model.
     - The tuning target depends on the model, and ``.ci/run`` runs ``make`` on the clean
       checkout before the test command.
     - ``.ci/run``
   * - 17
     - serious
     - The model took VDD only for the OUT level: the fast set was 13.6 to 16.8 % below the
       transistors at 3.0 V, and the typical set 7 to 9 % off at both supply ends.
     - Gain, offset, Ct dV and the loop delay are straight lines in VDD, one parameter set a
       process corner, held to the transistors at both supply ends.
     - model_agreement at 3.0 and 3.6 V
   * - 18
     - moderate
     - The highest gain, 19.43 MHz/V at ff, -40 C, 3.0 V (bcs), sat at a crossing that no row
       held.
     - Project rows hold gain, f(2.4 V) and linearity at that crossing.
     - gain_fast_cold, f_high_fast_cold, linearity_fast_cold
   * - 19
     - serious
     - PD acts at once, so a PD edge 1 ns after a rising OUT edge left a 4.78 ns runt against a
       52.5 ns pulse (tt, 1.8 V).
     - Not mended yet. The chain still cuts the pulse, as ``runs/pd-entry`` records. Whole-pulse
       entry is planned before the chain is drawn.
     - ``runs/pd-entry`` (record only)
   * - 20
     - moderate
     - The bias cell grounds IBIAS in power-down, so the 10 uA reference keeps flowing, while the
       2.9 nA power-down figure counts VDD only.
     - Not mended yet. The sleep bench still prints the VDD current alone, and the datasheet
       does not yet say that the reference must be turned off with PD.
     - none yet
   * - 21
     - moderate
     - Count limits from the three locked corners fail good parts (the ff, -40 C, 3.0 V part
       counts 382.6 against HI = 375, a fast seed meets HI at 1.2 V) and accept incomplete,
       duplicated or non-finite input.
     - Not mended yet. The count-limit tool is unchanged, and its limits hold only for the
       corners it reads.
     - none yet
   * - 22
     - minor
     - A script typed out the mirror's schematic, against the hand-drawn leaf cells of the rest.
     - Not mended yet. ``xschem/mirror_sch.py`` is still in the tree.
     - none yet
   * - 23
     - minor
     - The datasheet lacks LCLK in its pin table, mixes the counter's pins with the macro's, and
       has no absolute maximum ratings, sequencing, VCTL input data, VREF impedance, outline,
       symbol or jitter, and its plots carry unlabelled limit lines.
     - Partly mended: every figure now names its run, and every plot is made again from its run
       by ``make plots``. The rest is open.
     - reading
   * - 24
     - moderate
     - At Vctl = 1.2 V the V-to-I loop carried almost no current and X crept for 10 to 13 us,
       so f(1.2 V) stepped by about 5 % inside the 16 us records.
     - The pass device carries Iv + I0 (the bias change in the design failure "Slow settling
       at Vctl = Vref"), and every frequency comes from periods that must agree within 0.2 %.
     - tune and mismatch benches, settled-period check

Review of the plan beyond the specification
-------------------------------------------

One reviewer read the plan's section "Beyond the specification" with the specification and the
landed design, by hand arithmetic and a few short runs of single kit devices and the landed
Schmitt cell. The plan first offered the new threshold as a second mode selected by a pin, fed
from an NMOS follower. The numbers are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 26 24

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 25
     - serious
     - An sg13_hv NMOS follower (40/1 um, 20 uA) with its gate at VDD gives VS = 1.82 to 1.98 V
       at 3.0 V and 2.33 to 2.49 V at 3.6 V, so VS would follow VDD one for one.
     - The plan regulates VS on the loaded node with a PMOS pass device or a flipped-voltage
       follower. The rail is not in the product yet.
     - pushing and tuning rows at 3.0 V, once the rail is in
   * - 26
     - serious
     - The trigger draws 45 to 70 uA just below its upper threshold on a 2.4 V rail, so no
       decoupling holds VS over a ramp, and 1 to 2 ns more loop delay takes linearity at fast,
       3.6 V from 2.17 % towards 4 %.
     - The plan keeps a regulated loaded rail with an error of at most 1 % of dV and budgets the
       loop delay against linearity. The rail is not in the product yet.
     - linearity rows, rail bench
   * - 27
     - moderate
     - With the supply term gone, R times Ct alone spreads 1.46 to 1.49 and the hysteresis
       adds 1.03 to 1.075, so a gain spread of 1.55 cannot be met.
     - The plan's target is 11 to 18.2 MHz/V (a spread of 1.65).
     - project gain rows, once the rail is in
   * - 28
     - moderate
     - A mode pin changed under PD moves the lower threshold and cuts the last pulse, and with
       the rail collapsed in PD the level shifter's node can float and OUT rise at 105 C.
     - No mode pin: the new threshold replaces the old, and OUT is held low on the VDD side in
       power-down.
     - sleep and last-pulse rows, once the rail is in
   * - 29
     - moderate
     - A gain screen with limits from every corner passes a part outside the window at another
       supply or temperature and cannot catch a part 10 % off, since R Ct alone spreads 20 %
       untrimmed.
     - Not mended yet. The plan maps the window to the tester's supply and temperature with the
       records' factors as guard band and makes no claim on process spread.
     - none yet

Review of the settled benches
-----------------------------

The landed project after the bias change and the settled benches was run on clean clones: the
whole CI once, cases held back from the sign-off on the extracted core, a newcomer's and a test
engineer's try, and one reviewer reading netlists, benches and the rail's record and confirming
each case by the shortest simulation. The numbers below are those of the review's own table,
"Design review of the architecture", section "Review of the settled benches". Figures in the
last two columns come from the extracted core (mirror, delay, tcap and schmitt extracted, the
other cells from their schematics) and name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 26 24

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 37
     - moderate
     - The lowest gain, 10.97 MHz/V, sat at ss, 105 C, 3.6 V (wcs), below the lowest recorded
       11.12, at a crossing that no row held.
     - Project rows hold gain, f(2.4 V) and linearity there, the mirror of the fast cold rows.
       With the centred gain of finding 38 the crossing gives 10.64 MHz/V, f(2.4 V) 13.13 MHz and linearity 2.05 % (``runs/full``).
     - gain_slow_hot, f_high_slow_hot, linearity_slow_hot
   * - 38
     - serious
     - Mismatch moves the gain: at ff, -40 C, 3.0 V the worst of 14 seeds read about 19.98 MHz/V
       on the nine-point line, and three sigma 20.3, so parts would leave the window.
     - R grew from 134 to 139 um of rppd, which scales K by 0.964 and puts the two crossings'
       nominal gains at 18.85 and 10.64 MHz/V (``runs/full``), each the same factor
       inside its end of the window. ``runs/gain-mismatch`` holds the two-point slope over 30
       seeds at each crossing: sigma 1.03 % at the fast crossing (29 of 30 samples, one stopped in the simulator) and 0.91 % at the slow one, so the nominal margins (6.1 and 6.0 % of the gain) are 5.9 and 6.6 of their sigma. Before, with R at 134 um, the fast crossing sat 2.9 % inside the window against a sigma of 1.61 %.
     - gain rows at both crossings, ``runs/gain-mismatch``
   * - 39
     - moderate
     - With Vctl = VDD = 3.6 V at fast the VREF pin sank 64.8 uA, IDD reached 349 uA, and f
       jumped 4.4 to 4.6 MHz in one 0.15 V step as the pass device left saturation.
     - The V-to-I stage clamps X near 2.6 V: cascodes on both OTA input branches take their
       gate from VCL, twice VREF plus the body effect of an NMOS on VREF, and a small device
       steers the input branch's current once X nears VCL. The current into VREF at Vctl = VDD
       is 1.17 to 1.19 times its value at 2.4 V at every corner (was 1.32 to 1.71), at most
       45.6 uA anywhere (ff, -40 C, 3.0 V), and f rises without a step from 2.4 V to VDD.
     - vref_overload and vref_clamp_phase_margin at every corner, ``runs/curve``
   * - 40
     - moderate
     - measure/model.py repeated vco_core's wiring and wire loads, the Schmitt bench copied the
       chain's first inverter, and the mirror bench held its outputs on lines fitted by hand at
       tt, so a new block would reach none of them.
     - The levels are split at SUM (``control``, ``sources``, ``vco_core``, ``outputs``), the
       model's steps instantiate them, and the mirror and Schmitt benches load their cell with
       the project's own delay stage, chain and Ct. The flattened whole VCO is the same device
       for device, and the fit the same to five digits.
     - model rows, copy_ratio, hysteresis
   * - 41
     - moderate
     - Seed 70021 at tt stopped with "timestep too small ... node vctl" at a Schmitt trip with the
       1 ns step, and so did a fast, -40 C, 3.0 V seed of a two-point gain deck (seed 6 of our
       own record, at 1.35 V, before the changes).
     - The stop is a knife-edge of Newton's iteration at the trip, not the VCTL pin: ngspice
       names VCTL as the first free node, VCTL moved by under 20 uV, and a 5 ppm change of the
       pin's capacitor lets the same run through. It is not removed in mechanism. At 1.2 V the
       decks now run under error control, and 100 seeds outside the specification's own at tt
       gave no stop (1 of 100 with the old deck, ``runs/seeds``). The two-point gain record stopped once in 30 samples at the fast crossing before and after the changes, at 1.35 V with the 0.5 ns ceiling, so that rate is not changed.
     - ``runs/seeds``, ``runs/gain-mismatch``
   * - 42
     - moderate
     - The first edge after release is 2.98 us (fast, 3.0 V), 4.06 us (tt) and later than 4 us
       (slow, 3.6 V) at Vctl = 1.2 V, while the locked row holds only 1.8 V.
     - Recorded at 1.2, 1.35, 1.8 and 2.4 V at every corner and supply end in
       ``runs/first-edge``, and given in the datasheet: 3.14 to 4.98 us at 1.2 V, 0.59 to 0.96 us at 1.35 V and at most 0.61 us from 1.8 V up.
     - ``runs/first-edge``, datasheet
   * - 43
     - minor
     - Docs disagreed with their runs (the cosim count at slow, the count-limit table, the README's
       typical set), several figures named no run, and the curve plots predated the bias change.
     - The README and the datasheet take their figures from ``runs/full`` and name every other
       run, and ``make plots`` draws each plot again from its run.
     - reading
   * - 44
     - minor
     - The model stayed at 0.377 MHz at Vctl = 0.6 V (slow) where the transistors give 0.254,
       and its parameter sets had to be typed from a table in %/V while the model takes 1/V.
     - The model follows the kink with a fitted floor, each corner's set is a committed
       ``.model`` card (``model/corners``) written by ``make model-corners``, and the tables print
       the supply terms in 1/V. Below the kink the model still runs 1.8 to 4.4 % low
       (design failures, "Model low at the bottom of its range").
     - model tests, ``runs/model-sweep``
   * - 45
     - moderate
     - CI took 116 CPU-minutes, too little room for the rail and the macro's extraction.
     - Error control at 1.2 V, two releases instead of nine in the tuning bench, one fit per
       corner in place of one per run of the model bench. A clean-clone ``.ci/run`` of commit e6892f2 printed
       95.7 CPU-minutes (``runs/full``), against 116 to 123 before.
     - ``.ci/run`` CPU-minutes, doc/bench_cost.rst
   * - 46
     - serious
     - Only the P-side stack of the trigger on VS moves its hysteresis 1.4 %/V and loads VS with
       the falling ramp alone, so the first rail carried load it did not need.
     - Not built yet. The lighter rail is the next step of the plan and will be reviewed before
       design work.
     - none yet
