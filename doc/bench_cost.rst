Bench cost
==========

Every transient deck runs only as long as its figure needs, with the largest time step that
moves no figure by more than 0.2 % against the deck it replaces on the same circuit. With the
bias change that lets the 1.2 V figures settle (Change A below), the benches of a whole sign-off
run of chevco fall from about 102 to 67 CPU-minutes, and ``.ci/run`` from 177 to about 142, under
the 150 CPU-minutes set for it.

Every figure below comes from the extracted core: mirror, delay, tcap and schmitt from their
Magic extraction, bias, vtoi, chain and lshift from their schematics with estimated wire loads.
"Before" is commit 8e2d93a (the circuit and decks before this work), "after" is
commit 54c6c68, with Change A. Both were run with ``signoff sim -j 1``, three calls at a time on a
shared eight-core machine, and CPU time is user plus system of the whole process tree, less the
2.6 s that each call spends on netlisting and extraction. The same run timed under another load
moved by 10 to 20 %.

How a run ends
--------------

Every oscillator deck still starts from its operating point with PD high and releases PD at a
set time, 50 ns in (0.2 us before), so no figure rests on the operating point. It then stops as
soon as it holds the periods that its figure measures, through ngspice's ``stop when`` and
``resume`` on OUT crossing VDD/2:

* From 1.35 V up, the run waits 0.15 us after the first rising edge and stops at the fourth
  rising edge after that. Cut from the old 1.5 to 3 us records, three periods taken after a
  0.15 us wait differ from the last three by at most 0.007 % in frequency and 0.004 % in duty,
  at every corner from 1.35 to 2.4 V. After 0.1 us they still differ by up to 0.06 %.
* At 1.2 V the run stops at the fifth rising edge, so the three periods measured leave out the
  first, which still carries the start-up of the bias. That edge comes 11 to 17 us after
  release.
* Each run has a bound (the old length or more), and a resume is only issued before it, so a
  ring that runs too slowly ends at the bound and fails for want of edges.
* The measured periods must agree within 0.2 % (the settled-period check below), so a run that
  ends too early is refused rather than reported.

Runs with a fixed length:

* wake ends 7 us after release (12 us before). The periods from 5 us on are checked against the
  last five. The settling error is the jitter of the simulation itself: cut anywhere from 6.5
  to 13 us, the old slow record read 0.006 to 0.018 %, against a limit of 2 %.
* cosim ends at 23 us (24 us before), because DONE rises at 22.7 us at every corner. Its XSPICE
  bridges made ngspice cut trtol from 7 to 1 for the whole run, which nearly doubled the number
  of time points. ``set xtrtol=7`` keeps the analog part at the trtol of every other bench.
* ramp ends at 1.2 us (1.5 us before). The last four ramps each way have settled 1.1 us into
  the run at the slow corner.
* sleep runs 0.2 us in 10 ns steps (2 us in 1 ns steps before), because nothing moves with PD
  high.

Time steps and options
----------------------

* From 1.35 V up the step stays at 0.5 ns. 1 ns moved single frequencies by up to 0.026 % and
  the linearity by 0.33 % (tt, 3.0 V), and saved only 8 % of the time points, because the edges
  set the step there.
* At 1.2 V the step stays at 1 ns. 2 ns stopped one tuning run at the fast corner and 3.6 V with
  "timestep too small", 3 ns stopped one mismatch sample the same way and moved another by
  0.09 %, and 5 ns let single periods jump by 0.4 %.
* ramp keeps 0.1 ns, because 0.2 ns moved the lost share by up to 0.5 %.
* schmitt keeps 5 ns. 20 ns moved the hysteresis by up to 0.15 % and 50 ns by 0.46 %, and the
  run takes about a second either way.
* mirror (operating points) and tcap (one AC point) have no transient.
* The options in [spice] stay as they are. On the osc deck at tt, chgtol=1e-15 saved 15 % and
  moved the frequency by 0.24 %, reltol=2e-4 saved 7 % and moved it by 0.11 %, and trtol=10
  saved 2 %.

Cost per bench
--------------

CPU seconds per run, from the ``signoff sim`` runs named above. A mismatch bench was run with two
samples a corner. Mismatch samples are drawn anew when devices are added to the netlist, so a
sample's figure before and after Change A is not the same draw.

.. list-table::
   :header-rows: 1
   :widths: 12 8 36 36 8 8

   * - Bench
     - Runs
     - Figures before
     - Figures after
     - s before
     - s after
   * - osc
     - 6
     - swing 101.98 / 102.17 / 101.71 % (tt / slow / fast)
     - swing 101.98 / 102.18 / 101.71 %
     - 24
     - 7
   * - tune
     - 6
     - see Change A below
     - see Change A below
     - 177
     - 72
   * - mismatch_low
     - 120
     - see Change A below
     - see Change A below
     - 17.5
     - 15.9
   * - mismatch_high
     - 90
     - duty 49.5 to 50.5 % (two samples a corner)
     - duty 50.7 to 51.2 % (two samples a corner)
     - 13.7
     - 7.3
   * - wake
     - 3
     - first edge 0.485 / 0.570 us, settling 0.0025 / 0.014 % (tt / slow)
     - first edge 0.499 / 0.586 us, settling 0.0014 / 0.014 %
     - 98
     - 56
   * - power
     - 1
     - 116.20 uA at 10.008 MHz
     - 116.30 uA at 10.008 MHz
     - 54
     - 22
   * - loop
     - 3
     - see Change A below
     - see Change A below
     - 4
     - 4
   * - push
     - 3
     - 28.089 / 27.452 %/V (tt / fast)
     - 28.145 / 26.990 / 27.448 %/V (tt / slow / fast)
     - 76
     - 26
   * - sleep
     - 3
     - 2.914 nA (fast, 105 C)
     - 2.914 nA
     - 2.1
     - 0.2
   * - cosim
     - 3
     - count error 0 / 0 / 0 (tt / slow / fast)
     - count error 0 / 1 / 0
     - 320
     - 231
   * - ramp (delay)
     - 3
     - lost 2.523 / 2.525 / 2.263 % (tt / slow / fast)
     - lost 2.527 / 2.525 / 2.263 %
     - 22
     - 16

Notes on the moves:

* The first edge after release moved from 0.485 to 0.499 us (tt) and 0.570 to 0.586 us (slow)
  with Change A, whose smaller I0 starts the bias more slowly. The old wake deck on the new
  circuit gives the same edges.
* The pushing figure is the difference of two frequencies 2.8 % apart, so it carries about
  0.2 % of jitter. Cutting the old records at 1.5, 2, 2.5 and 3 us moved it by up to 0.16 %, and
  on the new circuit the old deck gave 28.109 (tt) and 27.022 %/V (slow), 0.13 % from the new.
* On the new circuit the old mismatch_high deck gave the same duty within 0.002 %, and the old
  power deck 116.30 uA.
* At the slow corner a rising OUT edge fell 2.5 ns before the counter's window opened, and the
  level shifter's delay put it inside the window as the counter saw it, so COUNT read 138
  against 137 edges. This is the boundary case for which the row allows one count. Change A
  moved the ring's phase, and the old deck on the new circuit is off by one count too (137
  against 138).
* ramp was timed apart, the old and the new deck two at a time on the same extraction.

Whole run
---------

The estimate multiplies the runs of each bench in one ``signoff run signoff/chevco.toml`` (rows at
every corner and supply end, 30 samples a corner, and the even_ring fault's three osc runs) by
the mean cost per run above. The model bench (six runs and the short_vtoi_resistor fault's
three, about 2.25 CPU-minutes each) and the flow, logic and reset benches were not changed and
not timed here.

.. list-table::
   :header-rows: 1

   * - Benches
     - CPU-min before
     - CPU-min after
   * - osc, tune, mismatch_low, mismatch_high, wake, power, loop, push, sleep, cosim
     - 101.6
     - 66.9
   * - with the model bench
     - 122
     - 87

A whole ``signoff run -j 3 signoff/chevco.toml`` of commit 54c6c68, faults included, took
108 CPU-minutes (40 minutes on three cores) and ended SIGNOFF PASS with every row met. Taking
the 41 CPU-minutes that it spent outside the benches above as unchanged, the same run before
would have taken about 143, and the whole of ``.ci/run`` falls from 177 to about 142
CPU-minutes. The clean-clone ``.ci/run`` recorded in ``runs/full``, with the supply-aware model
bench, printed 110.8 CPU-minutes and 1129 s on 8 cores.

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
