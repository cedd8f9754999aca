Design failures
===============

Each entry is a failure met while the first circuit was brought up, with its cause and the fix.
All of them were seen in schematic simulation with ngspice.

Slow Schmitt trigger
--------------------

The first Schmitt trigger had 2 um input and 1 um feedback channels. Its switching lagged the
static threshold by 6 to 10 ns, so the ramp overshot by 0.2 to 0.4 V and the tuning line bent
(gain 8.1 MHz/V and linearity 3.2 % of span at the typical corner).

*Cause.* With a slow input ramp the regeneration starts from a loop gain just above one, and
long devices at microamp currents give time constants of several nanoseconds.

*Fix.* Every Schmitt device is now at the minimum length (0.45 um) with the same beta ratio. The
delay fell to 2 to 3 ns and linearity to 0.7 to 1.8 % over the corners. The price is about
45 uA of feedback current at 10 MHz.

OTA tail left floating
----------------------

In the first netlist the OTA tail gate went to a port of the bias block that nothing drove, so
Iv stayed at zero and the ring ran on I0 alone.

*Cause.* The reference diode was drawn on the IBIAS net while the tail listened to a separate
NB port.

*Fix.* The tail gate is wired to IBIAS in vco_core.

Timestep too small at the control pin
-------------------------------------

Several tuning and mismatch runs stopped with "timestep too small" and a trouble node of VCTL,
and some decks failed their power-down operating point.

*Cause.* Every stop came as the ramp reached the upper threshold, at the Schmitt trigger's
regenerative switching. With VCTL held only by 1 kOhm and its gate capacitance, or by 1 kOhm
and 2 pF, Newton iterations at that instant did not converge. Trapezoidal integration and a
tighter maximum step each cured some runs and broke others.

*Fix.* Every simulation runs with gear integration, reltol 1e-4, chgtol 1e-16 and rshunt 1e12
(1 TOhm from every node, under 4 pA at 3.6 V), set once in the sign-off configuration. The
benches give VCTL 20 pF, the order of the loop-filter node that drives it in the converter,
which cleared every run that had failed.

Miller compensation unstable near 1.2 V
---------------------------------------

With the Miller capacitor from the pass device's gate to the forced node, the loop bench gave
a phase margin of -59 deg at Vctl = 1.2 V, -35 deg at 1.21 V and 3 deg at 1.225 V at the
typical corner, and -75 deg at the slow corner.

*Cause.* Near 1.2 V the pass device carries almost no current. The OTA output current then
flows through the Miller capacitor into R, a positive path with a gain of about gm1 R = 3 that
the nulling resistor cannot cancel because 1/gm of the pass device goes to infinity.

*Fix.* The compensation capacitor (1.35 pF of cap_cmim) now goes from the gate to VDD, with a
5 kOhm rppd in series for a zero near crossover. The worst phase margin over the seven control
points is about 71 deg, at the fast corner.

Loop gain overstated by voltage injection
-----------------------------------------

After the OTA input pair was enlarged, the loop bench found no unity-gain crossing at 1.2 V,
with abs(T) = 2.1 at 1 GHz.

*Cause.* The loop was broken with a series voltage source between the forced node and the OTA
input. That is exact only while the input impedance is far above the forced node's, and the
150 fF of the larger pair is not, so at high frequency the ratio of the two capacitances was
read as loop gain. The same error had made the margin at 2.4 V look about 20 deg better than
it was.

*Fix.* The bench injects a series voltage and then a shunt current at the same point and
combines the two ratios (double injection). On a test loop with a loaded break point the
combination matched the directly computed loop gain, where voltage injection alone read
twice too high.

Low-end frequency over 0.8 MHz in mismatch at 3.0 V
---------------------------------------------------

One of the 30 fast-corner seeds at VDD = 3.0 V ran at 0.813 MHz at Vctl = 1.2 V.

*Cause.* At 1.2 V the OTA offset over R adds to I0, and the 8u/1u input pair gave about
0.1 uA per sigma, 11 % of the low-end current.

*Fix.* The input pair is 16u/2u and the load 8u/4u, four times the area, and I0 is 0.7 uA.

Fixed cascode bias over a 50 to 1 current range
-----------------------------------------------

The plan's fixed cascode gates could not hold the mirrors in saturation from 0.8 to 40 uA.

*Cause.* Keeping the bottom device saturated at 40 uA needs the cascode gate near 1.0 V, while
at 0.8 uA the cascode leaves saturation above about 0.87 V.

*Fix.* Every mirror, current source and the pass device are self-cascode pairs whose gates share
one line, so the cascode follows the current.

Too few periods at 1.2 V
------------------------

With I0 at 0.5 uA, the 1.2 V point at the typical corner and 3.6 V ran at about 0.3 MHz and
gave only three rising edges in 14 us, so the tuning figures were not measured.

*Cause.* The OTA's systematic offset turned out smaller than in the first estimate, so less
current than expected was added at 1.2 V.

*Fix.* I0 went back up (now 0.7 uA, see below), and the 1.2 V decks run 16 us.

Control vectors lost between runs
---------------------------------

The power and push decks first computed the 10 MHz and 5 MHz control voltages from vectors of
an earlier transient, and ngspice reported "no such variable".

*Cause.* A vector made with let belongs to the plot of the run before, and a new transient
makes a new current plot.

*Fix.* The frequencies are copied into control variables with set before the next run.

Gain window off center
----------------------

The first complete corner run gave 10.16 MHz/V at slow with 3.6 V and 18.85 MHz/V at fast with
3.0 V, so the low end had 1.6 % of margin. A separate check with 5 fF on every block-to-block
net gave 9.75 MHz/V there.

*Cause.* The hysteresis is not quite ratiometric. It is 0.54 VDD at slow and 0.49 VDD at fast,
which widens the spread, and extra capacitance on tc lowers every corner alike.

*Fix.* R is 134 um of rppd (about 35 kOhm) instead of 138 um, which raises the gain by about
3 % at every corner.

Gain below the window after current steering
--------------------------------------------

With the steering delay stage in place and nothing else changed, the tuning bench gave
9.24 MHz/V and 11.46 MHz at 2.4 V at slow with 3.6 V (schematic, tcap 19 x 19 um).

*Cause.* The charge that the old switches dumped onto tc at every switch-on had shortened both
ramps by about a sixth. Steering removed it, so every ramp took longer.

*Fix.* Ct is 17 x 17 um (0.44 pF). Steering also removed a share of the triangle that followed
the transistor corner, so the spread between the gain extremes fell from 1.86 to 1.69, and the
schematic gives 11.15 to 18.80 MHz/V over the corners and supply ends.

Supply current over the limit with steering
-------------------------------------------

The first steering delay stage, with the old full-current reference branches, drew 155 uA at
10 MHz, tt and 3.3 V, against 140 uA.

*Cause.* The sources run all the time, so the charge source draws Ic in both half periods and the
discharge sink draws Ic from its dump diode while tc charges. That adds about Ic, some 25 uA at
10 MHz.

*Fix.* The reference branches carry half the output current (summing diode and copy two
half-units against four in the discharge source, PMOS diode two against four in the charge
source, Iv copy one unit against two in the pass device, I0 halved). With the smaller Ct the
schematic reads 116.3 uA.

Hysteresis read low on a bench without Ct
-----------------------------------------

The first Schmitt-trigger bench drove IN through 10 kOhm alone, and the fast corner at 3.0 V read
a hysteresis of 0.476 VDD, under the 0.48 that the gain budget needs, against 0.489 VDD in the
whole VCO.

*Cause.* At each switching instant the output's edge couples through the input devices' gate
capacitance into IN, and with nothing but 10 kOhm there IN moved by 10 to 25 mV, so both
thresholds read closer together.

*Fix.* The bench puts a cap_cmim of Ct's size on IN, as tc has in the VCO.

Copy ratio 10 % high at the low end
-----------------------------------

With 8u/0.5u NMOS top devices the mirror's bench gave 1.10 (ICH) and 1.09 (IDIS) against twice
the current into SUM at 0.35 uA and tt, with no mismatch, and 11.9 % at slow.

*Cause.* At 0.35 uA the mirror runs in weak inversion, and the short top devices have little
output resistance there. The summing diode's drain sits near 0.6 V while VP and IDIS sit near
2.3 to 2.6 V, and that difference set the ratio.

*Fix.* The NMOS top devices are 8u/1.5u. The error at 0.35 uA fell to 3.6 %, and the tuning line
and the gain at slow and fast were unchanged within 0.3 %.

NWell tie out of reach in the mirror
------------------------------------

The first mirror layout tied its NWell only along the top rail, and the kit's deck flagged LU.a,
because the lowest PMOS diffusion lay 28 um from that tie against a 20 um reach.

*Cause.* The 20 um top devices make the PMOS array about 25 um tall.

*Fix.* Each side of the PMOS array carries an NWell tie up its full height, strapped to the
dummies' rail.

Midpoint tracks short of the longer NMOS tops
---------------------------------------------

After the NMOS top devices went from 0.5 um to 1.5 um, the mirror failed DRC (M2.c1, M2.d) and
LVS (four extra nets).

*Cause.* The source vias of the top devices moved out with the longer gate, past the ends of the
Metal2 midpoint tracks, so four units' midpoints were left unconnected.

*Fix.* The tracks' ends follow the top device's length in the script.

Counter that never clocked in d_cosim
-------------------------------------

The first d_cosim build of the counter took all 34 inputs in one vector. In ngspice the counter
never left its wait for the ready flag, and a pass-through test showed that bits 32 and 33 of the
vector (tclk and lclk) read back as copies of bit 31.

*Cause.* The shim that vlnggen compiles with the Verilog sets an input bit with a shift of a plain
int, so a bit above 31 of one vector lands on a lower bit.

*Fix.* The wrapper takes three input vectors of at most 14 bits (control, LO, HI). The build reads
the port order back from the generated inputs.h and stops if it differs from the wrapper's.

Tuning-curve sweep lost its loop variable
-----------------------------------------

The first run of the 0 V to VDD sweep wrote three points and stopped with "no such variable" at
the first point of the while loop.

*Cause.* A vector made by let belongs to the plot of the last analysis, and the next transient
starts a new plot that cannot see it.

*Fix.* The loop's vectors are made in the const plot, which every plot can read, and the loop
switches back to it before each step.

Model 7.5 % fast at 1.35 V
--------------------------

The first fit drove the delay stage from bench current sources, and the fitted model ran 7.5 %
faster than the whole VCO at 1.35 V, against a limit of 3 %.

*Cause.* The mirror's outputs swing each time a switch turns, and on a ramp the current runs
about 7 % below its DC value. Ideal sources hide that loss.

*Fix.* The delay step of the model bench keeps the mirror, fed by a bench current into SUM, and
sets each period against the DC current of two more copies held as in the V-to-I step. The
largest error fell to 0.9 % (slow).

Model ramp turned early
-----------------------

The first model's phase sometimes turned before it reached its end, and the frequency at a point
depended on the simulator's step.

*Cause.* An implicit step can land on the far side of the steep turn function before the phase
reaches it, and the solver accepts the turned branch.

*Fix.* The model bounds its time step as the phase nears the end it is heading for, which keeps
each turn within 1e-5 of a half period.

Slow settling at Vctl = Vref
----------------------------

On the extracted core the frequency at Vctl = 1.2 V kept moving long after power-down release.
In 48 us runs at 3.0 V, X crept from 1.2000 to 1.2012 V until 12 us after release at the slow
corner and 8 us at the typical one, and the periods ran 4.7 % (slow) and 5.9 % (typical) long
until then. The tuning and mismatch benches took f(1.2 V) from the last three periods of a 16 us
run, which mixed periods from both sides of the step.

*Cause.* At Vctl = Vref the pass device carries no current, so the loop has no gain and the OTA
output creeps on its own offset current until X has taken up the offset.

*Fix.* The bias block has a second I0 string that sinks I0 from X, and both strings are six
units in series (I0 = 10 uA / 48). The pass device carries Iv + I0, its half copy gives
(Iv + I0)/2 into SUM beside the I0 sourced there, and Ic = 3 I0 + Iv is the line it was. X now
comes within 0.1 mV of its final value 2.9 to 3.4 us after release, and the first period is
within 0.06 % of the settled one at every corner (0.18 % in one slow mismatch sample). The
frequency benches refuse periods that spread by more than 0.2 %, and the 1.2 V runs stop at
the fifth rising edge, so the first period is left out.

Schmitt trigger on a regulated rail kept out of the product
-----------------------------------------------------------

We built the Schmitt trigger on a rail VS regulated to twice the voltage at the VREF pin, as the
plan note "Plan: thresholds referred to VREF" describes, and it met its figures. It is not in
the product yet, because it makes the sign-off too expensive to run in CI.

The rail, as built:

* NMOS-input OTA (12/3 um pair, 4/3 um PMOS mirror, 15 uA tail from IBIAS), with PMOS
  followers (4/1 um, 1.25 uA) that lift both inputs by one Vsg, so the loop runs from release.
* Lead-lag of 315 kOhm rppd and 3 pF cap_cmim on the OTA output, a PMOS follower (4/0.45 um,
  5 uA) into the gate of a 40/0.45 um PMOS pass device.
* Divider of two rppd 0.5 x 1150 um (2 uA) with 0.2 pF across the upper one, a 2.5 uA sink
  and 320 pF of cap_cmim (about 460 x 460 um) on VS, and a soft start of 292 kOhm and 1 pF
  from VREF.
* The trigger kept its devices, with the feedback NMOS's drain moved to VDD, a
  non-inverting VS-to-VDD level shifter followed it, and Ct grew to 19.5 x 19.5 um.

With the trigger and Ct extracted and every other block on its schematic, `signoff sim` runs of
that design gave a gain of 11.43 (slow, 3.6 V) to 17.55 MHz/V (fast, -40 C, 3.0 V), a spread of
1.54, linearity at most 3.63 % (fast, 3.0 V), pushing of 1.99 to 2.09 %/V at 5 MHz, a rail error
of at most 0.74 % of the hysteresis, a rail phase margin of at least 61.4 deg and 124.9 uA at
10 MHz (tt). Every locked row held at the corners run, with 5 mismatch seeds a corner.

*Cause.* VS settles within 0.05 % of its final value only 3.5 us after release (a time constant
near 0.65 us at slow, set by the loop around 320 pF and its lead-lag network), so no period may be
measured before then, and every oscillator run grows by that much. Holding VCTL at 1.2 V while
VS settles and then stepping it to the run's point keeps the wait cheap (the periods settle
within 0.03 % 1 us after the step), but each simulated microsecond also costs about 30 % more
with the rail in (10.4 against 8.0 CPU-s for 6 us at Vctl = 1.2 V, tt, 1 ns steps, both runs
side by side). From the per-run times of the benches we estimate that the rail adds about 50
CPU-minutes to a whole sign-off. The clean-clone CI without the rail (``runs/full``) took
110.8 CPU-minutes, so with it CI would come near 160, over the 150 that it may spend. This is
an estimate from single-bench runs, not a measured CI run.

*Fix, not yet done.* The rail must settle within a few hundred ns and cost little per step
before it can enter the product: a loop without a slow lead-lag doublet, less decoupling
with a lower output impedance to keep the error within 1 %, and a look at which rail node sets
the simulator's step. Until then the plain threshold stays the product, and pushing (28 %/V)
and the gain at the ff, -40 C, 3.0 V crossing (19.43 MHz/V) are as recorded.


Schmitt rail started fast, still too dear to simulate
-----------------------------------------------------

This is the second recorded attempt to bring the rail of the previous entry into the product
at a cost CI can carry. It is kept on the branch ``rail2``, with its runs in
``runs/rail-fast-start`` there.

*What was changed.* The soft start went (the NMOS pair works from release with its reference
input on VREF, so the loop drives VS up at once). The lead-lag capacitor went too: its 3 pF
charged through the 315 kOhm resistor from VDD after release, and that 1 us time constant was
the slow tail of VS. The load resistor (now 173 kOhm) ends instead on a replica of the pass
device and the gate buffer (a 5/0.45 um and a 1/0.45 um PMOS diode on one reference unit),
which sits where the OTA output works, so the OTA's DC gain is its gain above the old zero and
no slow node is left. A 1/0.45 um PMOS diode from that replica node to the OTA output stops the
output from running far low at release: the gate buffer pulls the pass gate up with only its
5 uA source, and without the clamp VS overshot by 0.5 V and more at the fast corner with a
larger pass device. The pass device grew to 56/0.45 um and VS carries 250 pF, so VS rises in about 1 us at
ss, -40 C, 3.0 V, where the pass device is weakest.

*What it gave.* VS came within 2 mV of its final value 1.45 us after release at ss, -40 C at
3.0 and 3.6 V, tt, ff, 105 C at 3.0 and 3.6 V and ff, -40 C, 3.0 V (scratch decks of the whole
VCO at Vctl = 1.8 V, not kept), against 3.5 us before. The rail bench gave an error of at
most 0.69 % of the hysteresis (fast, 3.6 V) against 0.74 %, and the rail loop bench a phase
margin of at least 64.8 deg (slow, 3.6 V, 40 uA), both at every corner and supply end. At tt the
tuning bench gave 14.00 and 13.83 MHz/V at 3.0 and 3.6 V and 14.12 MHz/V at -40 C, linearity
3.08 %, and the push bench 2.22 %/V.

*Cause of the miss.* The wait was only part of the cost. Each simulated microsecond of the
whole VCO costs 54 % more with the rail: 2.5 us at Vctl = 2.4 V, tt, 3.6 V took 40.8 CPU-s
against 26.6 without the rail. With an ideal 2 VREF source in place of the rail the same run took
31.9 CPU-s with as many iterations as with the rail (85.9 thousand against 73.6 thousand), so
the trigger on VS and the level shifter add 17 % more iterations, and the rail's 24 transistors
make each iteration about 30 % dearer. Measured side by side at tt, the tuning bench took 784 against
279 CPU-s, and osc, push and wake 2.7, 2.4 and 1.4 times as long. Scaling each bench's cost per
run in the bench cost table by these factors (and the 1.2 V mismatch runs, which need no wait,
by the 1.54 of a simulated microsecond), a whole CI would take about 190 CPU-minutes, against
150. This is an estimate from single-bench runs, not a measured CI run.

*A leaner rail, tried.* Without the input followers, which the reference input no longer
needs now that it starts at VREF, and with PDB taken from the bias block instead of the rail's
own inverter, the rail has 18 transistors against 24 (branch ``rail2``, runs in
``runs/rail-lean`` there). The rail loop bench gave at least 77.1 deg at every corner and
supply end, and the rail bench at most 0.68 % of the hysteresis. The tuning bench at tt still
took 757 against 281 CPU-s for the plain threshold, side by side: a point from 1.35 V up took
8 to 10 s on main and 17 s (1.35 V) to 36 s (2.4 V) with the rail, because the ring runs at its
point through the 1.6 us that every run waits for VS, so the edges in that wait, more than the
rail's devices, set the cost.

*Fix, not yet done.* The wait itself has to go or become cheap: for example one tuning run that
starts once and steps VCTL through its points, each measured after the V-to-I loop settles
from a small step, and for the single-point benches a hold at a slow control voltage while VS
settles, with the settling after the step measured at each corner. Until a measured CI with the
rail stays under 150 CPU-minutes, the plain threshold stays the product.


Model flat below the kink
-------------------------

The model held f at its value for Vctl = Vref all the way down to 0 V, while the transistors
drop by about a third below Vref - I0 R, where the pass device turns off. With the slow set the
model gave 0.377 MHz at 0.6 V against 0.254 MHz on the transistors (``signoff sim
records/curve.toml curve --corner slow`` on commit 54c6c68, extracted core).

*Cause.* The model rounded Vctl - Vref at zero, so Ic stayed at 3 I0 where the transistors fall
to 2 I0.

*Fix.* The model's Ic is a floor plus the pass device's share, which cannot go below zero, with
the floor fitted from a V-to-I sweep that starts at 0 V. The fitted floor is 0.63 to 0.64 of the
offset rather than 2/3, because the offset is the line's value at Vref.

Model low at the bottom of its range
------------------------------------

With the kink in, the committed sets run 1.8 to 4.4 % slower than the transistors from 0 to
1.1 V (``runs/model-sweep``, the records/model_below.toml run, extracted core), and 3.1 % slow at
1.2 V at slow, 3.0 V. The model rows at 1.35, 1.8 and 2.4 V are met with 0.96 % at worst.

*Cause, not confirmed by a run.* ct_dv and td are fitted from ring runs at 5 to 36 uA and
extrapolated to the 0.4 to 0.7 uA of the low end, where the charge lost at each switch-on and
the trigger's own current weigh more.

*Fix, not yet done.* A ring point near the floor current, with a period law that allows for
it. Until then the datasheet gives the model's error below 1.35 V as measured.

V-to-I clamp that was too soft
------------------------------

The first clamp for a control voltage above the tuning range was a PMOS comparator on a tap of R
that injected into the OTA's diode. X still reached 2.72 V at fast, 1.27 times the current into
VREF at 2.4 V against at most 1.25, and the clamp's own loop had 5 deg of phase margin.

*Cause.* A 50 to 1 mirror followed the comparison, and its 75 nA diode node put a pole near the
clamp loop's crossover. The comparison also only bent the OTA's drive instead of taking it over.

*Fix.* The clamp acts through the OTA's own inputs: cascodes on both input branches take their
gate from VCL, and a small device steers the input branch's current to the diode once X nears
VCL, so the main loop holds X and the clamp costs no current in the tuning range.

Clamp level that followed the process
-------------------------------------

VCL from a PMOS pair run at a current ratio (twice VREF plus an overdrive term) spread 1.8 to 1
between slow and fast, so no ratio kept the clamp off at 2.4 V at slow and the current ratio under
1.25 at fast. An unequal cascode pair (one four times the other) also let VCL reach the OTA output
in normal operation, and the loop bench read a negative loop gain at slow, 2.4 V.

*Cause.* An overdrive term follows mobility and threshold, and VREF follows X through its 100 Ohm
while the loop is open.

*Fix.* VCL is twice VREF plus the body effect of an NMOS sourced on VREF, matched by a second
NMOS, which held 0.28 to 0.32 V over the corners and crossings. The cascodes are matched, and
the steering device is a separate quarter-width device.

Forced node low with one cascode
--------------------------------

With a cascode on the VCTL branch alone, X ran 4 to 5 mV below Vctl across the range at fast.

*Cause.* The two input devices saw different drain voltages.

*Fix.* A matched cascode on the sensing branch too. This also took the OTA's systematic offset
at 1.2 V from +0.96 to +0.07 mV, which lowered f(1.2 V) by about 4.5 % before R changed.

Phase margin lost to long cascodes
----------------------------------

With 16/2 um input cascodes the V-to-I loop's phase margin at fast fell from 70.6 to 61.8 deg.

*Cause.* The cascodes' capacitance added a pole at the OTA's internal nodes.

*Fix.* 8/1 um cascodes, 66.5 deg at fast and 63.5 deg at ff, -40 C, 3.0 V.

Clamp reference slow to wake
----------------------------

With the clamp reference at 0.3 uA, VCL took about 1 us to recover from the OTA's start, and the
curve record's 2.7 V point at fast failed its settled-period check (0.261 % against 0.2 %).

*Cause.* The reference node charged from its own small current after release.

*Fix.* The reference runs at about 1 uA (2.3 uA more supply current), and VCL settles 0.6 us
after release.

Single tuning run at trtol 1
----------------------------

A tuning run that stepped every point from 1.2 to 2.4 V inside one transient at trtol = 1 with a
20 ns ceiling read f(2.4 V) 0.19 % low and the gain 0.2 % low (tt, 3.0 V), over the 0.2 % by which
a deck may move a figure.

*Cause.* Error control at trtol = 1 with a coarse ceiling is sharp on the slow ramps of 1.2 V but
loose on the edges that set the step from 1.35 V up.

*Fix.* The 1.2 V point has its own release under error control, and the run from 1.35 V up keeps
the 0.5 ns ceiling at trtol = 7.

Tuning periods taken too soon after a step
------------------------------------------

Periods taken from the second rising edge after each step of Vctl moved f at 2.25 and 2.4 V by up
to 0.038 % at the fast, cold crossing, and the linearity by 0.42 %.

*Cause.* The V-to-I loop and the sources still settle in the first periods after a step.

*Fix.* A wait of 0.15 us after each step, as after a release. The largest move fell to 0.006 %,
and the linearity's to 0.062 %, at the same cost.

Pushing measured after a step
-----------------------------

With the nominal 5 MHz point measured after a step from 1.7 V, it read 0.009 % high at slow, and
the pushing figure moved by 0.32 %.

*Cause.* The figure is the difference of two frequencies 2.8 % apart, so it magnifies any
difference in how the two are taken.

*Fix.* The 5 MHz point is measured on each supply from its own release.

Timestep too small at a Schmitt trip
------------------------------------

About one run in 30 to 100 stops with "timestep too small ... trouble with node vctl" as the
Schmitt trigger switches: sample 70021 at tt with a 1 ns ceiling at 1.2 V, and samples 6 (before
the clamp) and 5 (after it) of the two-point gain record at ff, -40 C, 3.0 V, at 1.35 V with a
0.5 ns ceiling (``runs/gain-mismatch``).

*Cause.* A knife-edge of ngspice's Newton iteration at the regenerative switching instant, not the
control pin. The step was cut 15 times down to 1.25e-21 s with 1414 iterations at that point, and
raising itl4 changed nothing. ngspice names VCTL because it is the first free node it checks, and
VCTL moved by under 20 uV before the stop. Stopped at the last good point and resumed unchanged,
the run stopped again, while a 5 ppm change of the 20 pF on VCTL or 0.1 % on the OUT load, or
1 aF from every node to ground (cshunt), let the same run through. 1 aF on every node also
stopped another sample of the same 30 that had run through without it, so no option tried
removes the stop, it only moves it to other samples. A looser charge tolerance makes it more
frequent: at chgtol = 1e-15 in place of 1e-16, 4 of the 90 samples at 2.4 V stopped, against
none.

*Fix, partial.* At 1.2 V the decks run under error control (trtol = 1, 20 ns ceiling), and the
100 samples outside the specification's own at tt ran with no stop, against one stop with the
old deck (``runs/seeds``). The sign-off's own samples and corners run through. The rate at 1.35 V
and above is not changed, so a new sample or corner can still meet a stop, which then voids its
row rather than passing it.

Slow 1.2 V periods under a 20 ns ceiling
----------------------------------------

The first whole CI with the 1.2 V decks under error control (commit 66377a8) refused 3 of the 30
slow samples of mismatch_low, whose periods spread by 1.09 to 1.23 %.

*Cause.* At trtol = 1 a 20 ns ceiling let whole periods come out 1.2 % short at the slow corner
(2720.5 against 2754.5 ns in slow sample 10). The settled-period check caught these runs only
because short and right periods were mixed in them.

*Fix.* A 10 ns ceiling at trtol = 1, which kept six samples at every corner within 0.02 % of the
1 ns deck, and let all 30 slow samples pass.

Shorter wait at 2.4 V
---------------------

A 0.1 us wait after the first edge in mismatch_high, in place of 0.15 us, had moved nothing on
two samples a corner, but on the clamped V-to-I stage 26 of its 90 samples were refused by the
settled-period check, most of them at the fast corner.

*Cause.* Not traced. The earlier comparison ran two samples a corner on the circuit before the
clamp, which did not show it.

*Fix.* The wait stays at 0.15 us.

V-to-I bench wired to the old control level
-------------------------------------------

The vref bench was written while the control level still held the mirror, and after the levels
were split at SUM its instance line took SUM for ICH and PDB for IDIS. The clamped CI run of
e18aa65 then printed the summing node's current (17.08 uA at tt) as Ic, and PDB fed the delay
stage's dump diode. The judged figures, the VREF current ratio and the clamp loop's margin, came
out the same, because the pass device and its loop do not see SUM.

*Cause.* The deck named the control level's ports by position, and the split changed them.

*Fix.* The deck instantiates control and sources as chevco does, and Ic reads 34.56 uA at tt
again, as on the level before the split.
