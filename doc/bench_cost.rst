Bench cost
==========

Every oscillator deck starts from its operating point with PD high, releases PD at a set time
(50 ns in, 0.2 us for cosim), and runs only as long as its figure needs, with the largest time
step that moves no figure by more than 0.2 % against the deck it replaces on the same circuit.
The changes since commit 1be3247 bring ``.ci/run`` on a clean clone from 116 to 123 CPU-minutes
down to 95.7 (``runs/full``, commit e6892f2), with the V-to-I clamp, the two crossings' tuning
rows and the fit bench added. The two main ones cut the benches of a whole sign-off run of chevco
from about 91 to 66 CPU-minutes, an estimate from single-bench runs:

* At Vctl = 1.2 V error control sets the step, at trtol = 1 under a 10 ns ceiling, in place of a
  fixed 1 ns ceiling at the default trtol of 7.
* The tuning, power and pushing benches step Vctl inside a transient instead of starting a new
  transient from PD high for every point: two releases in place of nine for tune, one in place
  of three for power and three in place of four for push.

Every figure below comes from the extracted core: mirror, delay, tcap and schmitt from their
Magic extraction, bias, vtoi, chain and lshift from their schematics with estimated wire loads.
"Before" is the deck of commit 1be3247 and "after" the deck that replaces it, both run on the same
circuit. Each comparison was run with ``signoff sim -j 1``, the old and the new deck side by side
(two runs at a time on a shared eight-core machine with other work on it). CPU time is user plus
system time of the whole call, less the 3.5 s that a call spends outside the simulations
(measured on the sleep bench).

How a run ends
--------------

* After a release the run waits for the first rising edge of OUT, then 0.15 us, and takes its
  periods from the next rising edge on. After a step of Vctl, made at a rising edge, it waits
  0.15 us again. Three periods taken after that wait agree with those of a fresh release within
  0.006 % at every corner and crossing (table below).
* At 1.2 V the run stops at the fifth rising edge, so the three periods measured leave out the
  first, which still carries the start-up of the bias. That edge comes 11 to 17 us after release.
* The tuning bench makes two runs. The 1.2 V point has its own, because its step rule differs,
  and the second run is released at 1.35 V and steps through 1.5 to 2.4 V. Run at trtol = 1
  under a 20 ns ceiling, the second part read f(2.4 V) 0.19 % low and the gain 0.2 % low (tt,
  3.0 V).
* The power bench makes one run (1.8 V, 2.1 V, then the 10 MHz point). The pushing bench makes
  three: one at 1.5 V and then 1.7 V to find the 5 MHz point, and one at that point on each
  supply, each from its own release, so the two frequencies whose difference is the figure are
  taken alike. Measured after a step from 1.7 V instead, the nominal point read 0.009 % high at
  the slow corner, and the pushing figure, a difference of two frequencies 2.8 % apart, moved by
  0.32 %.
* Each run has a bound, and a resume is only issued before it. A point that reaches the bound
  writes no record, so the bench fails for want of that point instead of reading the periods of
  the point before it. The tuning bench also refuses two records that end on the same OUT edge.
* The measured periods must agree within 0.2 % (the settled-period check below).
* wake ends 7 us after release, cosim at 23 us, ramp at 1.2 us, and sleep runs 0.2 us in 10 ns
  steps, all unchanged.

Time steps and options
----------------------

* At 1.2 V (mismatch_low, and the first tuning run) ``option trtol=1`` is set in the deck's
  control block before the transient, with a 20 ns ceiling at first and 10 ns now (see "The 1.2 V
  ceiling after a whole run"). The option reaches the run: the
  records of the 12 mismatch_low runs of the comparison below fell from 205,632 to 62,397 time
  points.
* From 1.35 V up the step stays at 0.5 ns and trtol at 7. Here the edges set the step, and at
  2.4 V trtol = 1 made mismatch_high about 50 % dearer (two samples at each corner, 13.8
  against 9.2 CPU-s a run). A 1 ns ceiling saved only 10 % there, and one slow sample stopped
  with "timestep too small". mismatch_high is unchanged: a 0.1 us wait after the first edge in
  place of 0.15 us saved 4 % (f moved by 0.011 %, duty by 0.005 %), and a 0.05 us wait left the
  fast samples unsettled (periods spread by 3.5 and 4.2 %, refused by the settled-period check).
* ramp keeps 0.1 ns, schmitt 5 ns, and cosim 0.5 ns with ``xtrtol=7``.
* The options in [spice] are unchanged.

Moves of each change against the old deck, largest over the runs named:

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Bench
     - Runs
     - Largest move
   * - mismatch_low
     - tt, slow, fast, each at its own supply and at 3.0 V, samples 1 and 2
     - f 0.025 % (slow sample 2), duty 0.005 %
   * - tune
     - tt, slow, fast at 3.0 and 3.6 V
     - f(1.2 V) 0.023 %, f(2.4 V) 0.013 %, gain 0.015 %, linearity 0.023 %, duty 0.002 %
   * - tune
     - fast, 3.0 V, -40 C and slow, 3.6 V, 105 C
     - f(1.2 V) 0.018 %, f(2.4 V) 0.005 %, gain 0.006 %, linearity 0.062 %, duty 0.003 %
   * - power
     - tt
     - supply current 0.001 % (116.303 against 116.304 uA), f 0.002 %
   * - push
     - tt, slow, fast
     - pushing 0.088 % (fast, 27.448 against 27.472 %/V), none at tt and slow

A first version of the tuning deck took the periods from the second rising edge after each step
instead of after a 0.15 us wait. It moved the points at 2.25 and 2.4 V by up to 0.038 % at the
fast crossing (fast, 3.0 V, -40 C), where the periods are shortest, and the linearity by 0.42 %.
With the wait the same points moved by at most 0.006 % and the linearity by 0.06 %, at the same
cost.

Simulator stops at the Schmitt trip
-----------------------------------

With the 1 ns ceiling at trtol = 7, mismatch sample 70021 at tt stopped 16.30 us into its run
with "timestep too small ... trouble with node vctl". The stop came at the upper threshold (tc at
2.507 V, the Schmitt output just starting to fall), after steps at the 1 ns ceiling. ngspice
rejected 15 attempts there, cutting the step to 1.25e-21 s, with 1414 Newton iterations at that
last time point, and the run with itl4 = 50 stopped at the same instant.

The node named is not where the trouble is. ngspice names the first unknown that fails its
convergence test, and VCTL is the first unknown after the four nodes that sources drive (VDD,
VDDL, HALF and the source side of the 1 kOhm), so any failure that moves VCTL by more than its
0.12 mV tolerance during the iterations is reported at VCTL. VCTL itself moved by less than
20 uV over the last 30 points before the stop.

The run was then stopped at its last accepted point with ``stop after``, which keeps the time
steps of the run, and resumed:

* resumed unchanged, or after re-entering the VCTL capacitor's or the OUT load's own value, it
  stopped at the same instant;
* after changing the 20 pF VCTL capacitor by 5 ppm (20.0001 pF), or the 100 fF OUT load by
  0.1 %, it ran through the trip, and so it did with 2, 19.9 and 200 pF entered 11 points
  earlier.

The stop is therefore a knife-edge of the Newton iteration at the regenerative instant, not a
property of the 20 pF, of the VCTL pin or of the circuit, and no change of a deck value was
found that removes it. The
sample is an ordinary one: every run that got past the trip (without the capacitor, with 2 pF,
with 100 Ohm in place of 1 kOhm, with the fixture's lines in another order, with KLU in place of
Sparse, and with the new step rule) gave f = 0.34317 MHz and a duty of 50.47 % (0.343126 MHz with
the new step rule). A slow sample at 2.4 V with a 1 ns ceiling stopped in the same way 0.78 us
into its run.

What can be measured is the rate. The same 100 samples outside the specification's own (draw 7,
samples 70001 to 70100) at tt gave:

.. list-table::
   :header-rows: 1

   * - Deck
     - Stops
     - f at 1.2 V (MHz)
     - Duty (%)
   * - 1 ns ceiling, trtol = 7 (commit 1be3247)
     - 1 (sample 70021)
     - 0.3153 to 0.4838
     - 48.16 to 54.60
   * - 20 ns ceiling, trtol = 1
     - 0
     - 0.3153 to 0.4836
     - 48.16 to 54.60

No run with the new 1.2 V rule stopped in the comparisons above either, nor did 30 samples of
the same draw at the fast process with 3.0 V and -40 C, where a two-point gain deck had stopped
in the same way (``signoff sim signoff/chevco.toml mismatch_low --corner fast --at vdd=3.0 --at
temp=-40 --samples 30 --seed 7``: f 0.4075 to 0.5719 MHz, duty 49.34 to 55.27 %). Zero stops in 100 runs
only bounds the rate below 3 % (95 % confidence), so the record does not show that the stop is
gone, only that the new rule ran through the sample at which the old one stopped and met no other.
The record is ``runs/seeds`` (``make seeds``).

Cost per bench
--------------

CPU seconds per run, each the mean over the runs named in the moves table above. The mismatch
benches ran two samples at each corner; mismatch_low also ran each corner at 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 10 58

   * - Bench
     - Runs in a sign-off
     - s before
     - s after
     - Note
   * - osc
     - 6
     - 8.9
     - 8.9
     - unchanged deck, timed at tt, slow and fast
   * - tune
     - 8
     - 94.7
     - 65.0
     - six corner and supply runs and the two crossings
   * - mismatch_low
     - 120
     - 21.5
     - 11.2
     - 12 runs; the seed record gave 20.1 and 11.0 over 100 samples
   * - mismatch_high
     - 90
     - 9.2
     - 9.2
     - unchanged deck
   * - wake
     - 3
     - 80.5
     - 80.5
     - unchanged deck, timed at tt
   * - power
     - 1
     - 28.4
     - 21.3
     - tt
   * - loop
     - 3
     - 4
     - 4
     - unchanged, not timed again (earlier round)
   * - push
     - 3
     - 38.2
     - 34.0
     - tt, slow and fast
   * - sleep
     - 3
     - 0.2
     - 0.2
     - unchanged, not timed again (earlier round)
   * - cosim
     - 3
     - 280
     - 280
     - unchanged deck, timed at tt

Whole run
---------

The estimate multiplies the runs of each bench in one ``signoff run signoff/chevco.toml`` (rows
at every corner and supply end, the two crossings, 30 samples a corner, and the even_ring
fault's three osc runs) by the cost per run above. The model bench, the flow, logic and reset
benches and the drawn cells' own configurations were not changed and not timed here.

.. list-table::
   :header-rows: 1

   * - Benches
     - CPU-min before
     - CPU-min after
   * - osc, tune, mismatch_low, mismatch_high, wake, power, loop, push, sleep, cosim
     - 90.9
     - 66.0

These runs were made under a heavier load than the earlier round's: the old mismatch_low deck took
21.5 CPU-s a run here against 15.9 there. Scaled by that ratio, the saving is about 18 CPU-minutes
of a whole CI run, which brings ``.ci/run`` from the 116 to 123 CPU-minutes measured on a clean
clone to about 98 to 105. This was an estimate from single-bench runs; the measured CI runs are
given under "The 1.2 V ceiling after a whole run" below.

What was tried and left out:

* cosim with a 1 ns ceiling took 14 % fewer time points at tt (110,686 against 128,916), about
  1.7 CPU-minutes of a CI run, but at the slow corner the boundary edge, which falls 2.5 ns
  before the window opens and which the counter saw inside it through the level shifter's
  delay, was then no longer counted, so COUNT moved from 138 to 137 (count error 1 to 0).
* KLU in place of Sparse saved 2.5 % on mismatch_low (eight runs at tt and fast).
* The mismatch_high changes above (a shorter wait, a 1 ns ceiling, trtol = 1).

The 1.2 V ceiling after a whole run
-----------------------------------

The first clean-clone CI with these decks and the clamped V-to-I stage (commit 66377a8) refused 3 of
the 30 slow samples of mismatch_low: their measured periods spread by 1.09 to 1.23 %, over the
0.2 % of the settled-period check. Slow sample 10, run again from its own deck:

.. list-table::
   :header-rows: 1

   * - Ceiling, trtol
     - Periods after the first edge (ns)
     - CPU-s
   * - 1 ns, 7 (old deck)
     - 2754.9, 2754.5, 2754.5, 2754.5
     - 22.9
   * - 20 ns, 1
     - 2720.5, 2722.7, 2754.2, 2754.3
     - 11.5
   * - 10 ns, 1
     - 2754.6, 2754.3, 2754.3, 2754.3
     - 12.7
   * - 5 ns, 1
     - 2755.0, 2754.7, 2754.7, 2754.7
     - 14.9
   * - 10 ns, 3
     - 2753.7, 2753.6, 2753.6, 2753.5
     - 10.9

A 20 ns ceiling thus let whole periods come out 1.2 % short, which the check only catches when
the short and the right periods are mixed. At 10 ns and trtol = 1 six samples (slow 1, 5, 20, tt 7,
fast 3 and fast at 3.0 V 4) gave f within 0.02 % of the 1 ns deck, while trtol = 3 let single
periods jump by 0.6 % at slow samples 5 and 20. The 1.2 V decks (mismatch_low and the first
tuning run) now use 10 ns at trtol = 1, and the 30 slow samples then all passed, at 13.9 CPU-s a
run with eight runs at a time. ``runs/seeds`` was recorded again with this deck.

Three more savings came after that CI run:

* The README's first command ran the tuning bench at tt for every row that carries it, four runs
  with the two crossings, and now runs it once at tt's own 3.3 V and 27 C.
* The planted window fault (one tester cycle too many) was caught by the logic bench, whose
  d_cosim run took 150 s again for the fault. The Icarus reset bench now counts a 5 MHz clock in a
  16-cycle window against 80 (project row window_count, at most 1), which reads 0 on the counter
  and 5 with the fault, in well under a second.
* cosim runs under a 1 ns ceiling. At every corner it gave the same count and edges as the
  0.5 ns deck (150, 133 and 170 at tt, slow and fast), for about 9 % less CPU time.

Three more were tried and left out:

* mismatch_high with a 0.1 us wait after the first edge in place of 0.15 us, which the earlier
  comparison had passed on two samples a corner: on the clamped V-to-I stage 26 of the 90
  samples were refused by the settled-period check, most at the fast corner.
* mismatch_high at chgtol = 1e-15 saved 2 to 20 % a run and moved the duty by at most 0.016 %,
  but 4 of its 90 samples stopped with "timestep too small" at a Schmitt trip, against none at
  1e-16.
* The model bench's whole VCO released once at 1.35 V and stepped to 1.8 and 2.4 V gave the same
  frequencies within 0.02 % (with a 0.5 us wait after each step; 0.15 us left fast at 3.0 V 0.4 %
  off), but no less CPU time, because the edges and not the wake set its cost.

The clean-clone ``.ci/run`` of commit e6892f2 (``runs/full``) then printed 95.7 CPU-minutes and
970 s on 8 cores, with every configuration at SIGNOFF PASS, and the one of e18aa65, whose decks differed
only in the vref bench's instance line, 96.9 and 980 s. The one of commit a310257, with
cosim still at 0.5 ns and the README's first command still running four tuning runs, printed
104.3 CPU-minutes. Summed over the runs of each bench (from the start and end of each run's log,
eight runs at a time), the chevco benches of that run took about 97 run-minutes: mismatch_low 29,
mismatch_high 19, cosim 17, tune 11, wake 5, model 5, logic 3, fit 2.5, push 2.4, flow 2.2 and
the rest under 1 each. The same decks ran about 10 % faster in the first CI run of 66377a8 than
in that of a310257, so a CI figure here carries about that spread.

Earlier round
-------------

The previous round (commits 8e2d93a to 54c6c68) made every oscillator run stop once it holds the
periods its figure measures, shortened wake to 7 us, cosim to 23 us (with ``xtrtol=7``), ramp
to 1.2 us and sleep to 0.2 us, and took the benches of a whole run from about 102 to 67
CPU-minutes at its own load. In that round a 2 ns ceiling at 1.2 V stopped one tuning run with
"timestep too small", 3 ns stopped one mismatch sample and 5 ns let single periods jump by
0.4 %, and from 1.35 V up 1 ns moved single frequencies by up to 0.026 % and the linearity by
0.33 % (tt, 3.0 V). The options in [spice] were held: chgtol = 1e-15 moved f by 0.24 % on the
osc deck and reltol = 2e-4 by 0.11 %.


Change A
--------

At Vctl = Vref the pass device carried no current, so the V-to-I loop had no gain, X crept on
the OTA's offset current and f(1.2 V) stepped by about 5 % 8 to 12 us after release (see
"Slow settling at Vctl = Vref" in the design failures). Change A sinks a second I0 from X, so
the pass device carries Iv + I0 at every control voltage, and makes both I0 strings six units
in series (I0 = 10 uA / 48), so Ic = 3 I0 + Iv stays on the old line.

Settling of X and f(1.2 V) after release, 48 us runs at 3.0 V without mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - X within 0.1 mV, before
     - X within 0.1 mV, after
     - First period against the settled one, before
     - after
     - Settled f(1.2 V), before
     - after
   * - tt
     - 8.7 us
     - 3.0 us
     - 5.9 % slow, 0.1 % reached at 10.1 us
     - 0.009 %
     - 0.4520 MHz
     - 0.4450 MHz
   * - slow
     - 15.2 us
     - 3.4 us
     - 4.8 % slow, 0.1 % reached at 13.9 us
     - 0.009 %
     - 0.3976 MHz
     - 0.3923 MHz
   * - fast
     - still creeping at 47 us (1 mV at 2.7 us)
     - 2.9 us
     - 3.5 % slow, 0.1 % reached at 8.4 us
     - 0.061 %
     - 0.5206 MHz
     - 0.5107 MHz

Tuning figures (tune bench; before from 16 us records, which at 1.2 V mixed unsettled periods):

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - f(1.2 V) MHz
     - f(2.4 V) MHz
     - Gain MHz/V
     - Linearity %
   * - tt, 3.0 V
     - 0.4493 / 0.4450
     - 19.248 / 19.247
     - 15.586 / 15.588
     - 2.411 / 2.420
   * - tt, 3.6 V
     - 0.3685 / 0.3678
     - 16.641 / 16.640
     - 13.514 / 13.515
     - 1.869 / 1.864
   * - slow, 3.0 V
     - 0.3839 / 0.3922
     - 15.811 / 15.810
     - 12.792 / 12.788
     - 2.130 / 2.091
   * - slow, 3.6 V
     - 0.3158 / 0.3237
     - 13.707 / 13.706
     - 11.120 / 11.116
     - 1.722 / 1.676
   * - fast, 3.0 V
     - 0.5205 / 0.5107
     - 23.243 / 23.240
     - 18.821 / 18.823
     - 2.750 / 2.773
   * - fast, 3.6 V
     - 0.4333 / 0.4241
     - 20.109 / 20.106
     - 16.335 / 16.337
     - 2.171 / 2.193

Each cell reads before / after. On the new circuit the old and the new tune deck agree within
0.05 % on every figure at 3.0 V.

f(1.2 V) in 30 fixed-seed mismatch runs (mismatch_low), lowest to highest of each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (runs/full, commit 96b70c0)
     - After (whole run of commit 54c6c68)
   * - tt
     - 0.350 to 0.495 MHz
     - 0.338 to 0.483 MHz
   * - slow
     - 0.339 to 0.485 MHz
     - 0.327 to 0.470 MHz
   * - fast
     - 0.374 to 0.520 MHz
     - 0.358 to 0.510 MHz
   * - fast, 3.0 V
     - 0.449 to 0.625 MHz
     - 0.431 to 0.615 MHz

The duty at 1.2 V in the same runs is 47.1 to 53.4 % (46.4 to 53.8 % before), and at 2.4 V
49.6 to 51.2 % (49.5 to 51.3 % before). The before values came from 16 us records that mixed
unsettled periods.

V-to-I phase margin (loop bench, worst of seven control voltages, and at 1.2 V), with the loop
broken between X and SENSE and the new sink on the X side:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst, before
     - Worst, after
     - At 1.2 V, before
     - At 1.2 V, after
   * - tt
     - 74.2 deg
     - 73.5 deg
     - 95.4 deg (unity at 0.13 MHz)
     - 88.9 deg (unity at 0.68 MHz)
   * - slow
     - 77.0 deg
     - 75.9 deg
     - 94.4 deg (0.15 MHz)
     - 88.7 deg (0.91 MHz)
   * - fast
     - 71.2 deg
     - 70.6 deg
     - 97.9 deg (0.11 MHz)
     - 89.6 deg (0.50 MHz)

The loop now reaches unity gain at every control voltage, and the loop row requires it at 1.2,
1.35, 1.8 and 2.4 V.

Below Vctl = Vref - I0 R (about 1.193 V) the pass device is off and the sink holds X, so Ic falls
to 2 I0 and the VREF pin sources I0 into R. The curve bench (``signoff sim records/curve.toml
curve --corner slow`` on commit 54c6c68, extracted core) gives 0.254 MHz at 0 and 0.6 V, 0.392 MHz
at 1.2 V, no fold up to VDD, and 0.21 uA out of VREF below Vref.

Settled-period check
--------------------

Every frequency, duty and swing figure is taken from the last whole periods of OUT, and
``measure/waveform.py`` refuses a record whose measured periods spread by more than 0.2 % of
their mean. Each bench prints the last period, the mean and the spread beside its figures.
In the whole run of commit 54c6c68 no record spread by more than 0.05 % (0.013 % in the 120
mismatch_low runs), and the old 1.2 V records cut before the loop settled spread by 1.7 to
5.4 %, so the limit catches the 5 % step with room on both sides. The limit is also the 0.2 %
by which a deck may move a figure.

With the Schmitt rail
---------------------

The rail of the design failure "Schmitt rail started fast, still too dear to simulate" (branch
``rail2``, runs in ``runs/rail-fast-start`` there) needs every oscillator run to measure nothing
before 1.6 us, 1.55 us after release, and makes each simulated microsecond 54 % dearer (2.5 us
at Vctl = 2.4 V, tt, 3.6 V: 40.8 against 26.6 CPU-s, 17 % more iterations and each about 30 %
dearer). Side by side at tt the tuning bench took 784 against 279 CPU-s; osc, push and wake
took 2.7, 2.4 and 1.4 times as long, and the rail bench 115 CPU-s for its two supply ends after
its run was cut from 6.8 to 3.8 us. Scaled over the table above, the oscillator benches would
grow from about 67 to about 130 CPU-minutes and CI to about 190, so the rail stays out of the
product until cheaper benches close that gap. These are estimates from single-bench runs, not
a measured CI run. A leaner rail of 18 transistors in place of 24 took the tuning bench only to
757 CPU-s (281 for the plain threshold, side by side), because the ring's edges through the
1.6 us wait set most of the cost.
