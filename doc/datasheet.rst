chevco datasheet
================

chevco is a current-starved ring VCO hard macro in IHP SG13G2, built on sg13_hv devices for a
3.0 to 3.6 V supply and -40 to 105 C. It clocks the pulse-frequency-modulation loop of an
on-die switched-capacitor converter from below 0.8 MHz at Vctl = 1.2 V to above 12 MHz at
2.4 V along a straight line. An OTA forces Vctl - Vref across a 36 kOhm rppd resistor, and the
current that results, added to a small base current, ramps a 0.44 pF cap_cmim between the
thresholds of a six-transistor Schmitt trigger. A frequency counter on the 1.2 V core supply
lets a production tester check the part in a few hundred microseconds, and a Verilog-A model
fitted at each corner serves system simulation.

Every figure below names the run that made it and its source. "Extracted core" means that the
mirror, the delay stage, Ct and the Schmitt trigger were simulated from their extracted layout
(Magic, capacitance only) and the bias, V-to-I, chain and level shifter from their schematics
with estimated wire loads. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs
passives) and fast (ff, 3.6 V, 105 C, bcs passives), and the tuning rows are also run at 3.0
and 3.6 V at every corner.

Pins
----

=====================  =========  ==============  ===================================================
pin                    direction  domain          function
=====================  =========  ==============  ===================================================
VDD, VSS               supply     3.0 to 3.6 V    analog supply and ground
VDDL                   supply     1.08 to 1.32 V  level shifter output stage and counter
VCTL                   input      0 V to VDD      control voltage, tuning line from 1.2 to 2.4 V
VREF                   input      1.2 V           reference, sinks Iv = (Vctl - Vref) / R
IBIAS                  input      10 uA           bias reference current into the pin
PD                     input      VDD logic       power-down, active high
OUT                    output     VDD logic       clock, drives 100 fF
TEST                   input      VDDL logic      enables the counter, low resets it
TCLK                   input      VDDL logic      tester clock, 1 MHz
WIN[2:0]               input      VDDL logic      window code
LO[13:0], HI[13:0]     input      VDDL logic      count limits
PASS, DONE, COUNT      output     VDDL logic      result, COUNT is 14 bits
=====================  =========  ==============  ===================================================

OUT reaches the counter through a level shifter, an sg13_hv inverter on VDDL followed by a
thin-oxide NAND gated by TEST. The counter's clock (LCLK) follows OUT while TEST is high and is
held high while TEST is low.

Operating conditions
--------------------

- VDD 3.0 to 3.6 V, VDDL 1.08 to 1.32 V, junction temperature -40 to 105 C.
- VREF at 1.2 V from a source that can sink the V-to-I current. It is 31.7 to 37.9 uA at
  Vctl = 2.4 V (vref bench of ``runs/full``, ``vref.csv``). Above the tuning range the V-to-I stage clamps its forced node near 2.6 V, so
  with Vctl at VDD the pin sinks 1.17 to 1.19 times its current at 2.4 V (row vref_overload),
  and at most 45.6 uA anywhere from Vctl = 0 V to VDD (ff, -40 C, 3.0 V, schematic V-to-I with
  the extracted core, ``signoff sim signoff/chevco.toml vref`` on commit a39f178). Below
  Vref the pin sinks the clamp reference's 0.8 to 1.2 uA (``runs/curve``).
- IBIAS 10 uA into the pin. The benches feed it from a current source with 10 MOhm in parallel.
- VCTL is characterised driven through 1 kOhm with 20 pF on the node, the benches' stand-in for
  a loop-filter output.
- OUT loaded with 100 fF. Logic pins are driven with edges of 1 ns or more.

Electrical characteristics
--------------------------

All figures in this table come from ``runs/full``, the whole sign-off run that CI made of the
project as it stands (SIGNOFF PASS, every row met), on the extracted core unless the source says
otherwise. Signoff writes "schematic" in its netlist column because four blocks are not drawn.
"Worst" is the figure nearest its limit over every corner, supply end and seed.

==========================================  ====================  ===================  ===========================  ==========================
figure                                      limit                 worst                where                        source
==========================================  ====================  ===================  ===========================  ==========================
OUT swing at Vctl = 1.8 V                   at least 90 % of VDD  101.7 %              fast                         extracted core
frequency at Vctl = 1.2 V                   at most 0.8 MHz       0.481 MHz            fast, 3.0 V                  extracted core
frequency at Vctl = 2.4 V                   at least 12 MHz       13.13 MHz            ss, 105 C, 3.6 V             extracted core
gain (least-squares slope)                  10 to 20 MHz/V        10.64 to 18.85       ss 105 C, ff -40 C           extracted core
linearity, share of the span                at most 4 %           2.76 %               fast, 3.0 V                  extracted core
duty at 1.2 V                               40 to 60 %            51.0 to 51.8 %       slow 3.0 V, fast 3.6 V       extracted core
duty at 2.4 V                               40 to 60 %            50.6 to 50.8 %       slow 3.0 V, fast 3.6 V       extracted core
f at 1.2 V, 30 seeds a corner               at most 0.8 MHz       0.462 MHz            fast, seed 15                extracted core
f at 1.2 V, 30 seeds, fast at 3.0 V         at most 0.8 MHz       0.557 MHz            fast 3.0 V, seed 15          extracted core
duty at 1.2 V, 30 seeds a corner            40 to 60 %            48.8 to 53.3 %       slow seed 1, fast seed 18    extracted core
duty at 1.2 V, 30 seeds, fast at 3.0 V      40 to 60 %            49.9 to 53.0 %       fast 3.0 V                   extracted core
duty at 2.4 V, 30 seeds a corner            40 to 60 %            50.0 to 51.2 %       slow seed 1, fast seed 8     extracted core
first edge after PD release, 1.8 V          at most 1 us          0.590 us             slow                         extracted core
frequency error 5 us after release          at most 2 %           0.007 %              slow                         extracted core
supply current at 10 MHz, 3.3 V, 27 C       at most 140 uA        119.3 uA             tt                           extracted core
V-to-I loop phase margin, 1.2 to 2.4 V      at least 55 deg       66.5 deg             fast                         extracted core
VREF current at Vctl = VDD over 2.4 V       at most 1.25          1.188                slow                         extracted core
clamp loop phase margin                     at least 55 deg       68.1 deg             fast                         extracted core
model against transistors, 3.0 and 3.6 V    at most 3 %           0.96 %               slow, 3.0 V                  model against extracted core
model gain, 1.35 to 2.4 V                   10 to 20 MHz/V        12.18 to 15.61       slow, fast                   model
committed model set against the fit         at most 1 %           1.2e-8 %             tt                           model
counter against OUT edges, 16 cycles        at most 1 count       0 counts             every corner                 extracted core and RTL
logic bench failures                        0                     0                                                 model and RTL
outputs unknown after reset                 0                     0                                                 RTL (Icarus)
window count against 80, Icarus             at most 1 count       0                                                 RTL (Icarus)
counter routing and DRC violations          0                     0                                                 routed counter
counter slack, slow library                 at least 0 ns         0.373 ns (hold)      1.08 V, 125 C                routed counter
counter slack, fast library                 at least 0 ns         0.129 ns (hold)      1.32 V, -40 C                routed counter
supply pushing at 5 MHz (stretch)           at most 30 %/V        28.1 %/V             tt                           extracted core
power-down current at 105 C (stretch)       at most 100 nA        3.1 nA               fast                         extracted core
==========================================  ====================  ===================  ===========================  ==========================

The gain at each corner and supply end, from the same run:

======  ======  ============  ==============  ==============  ==========
corner  VDD     K (MHz/V)     f(1.2 V) (MHz)  f(2.4 V) (MHz)  linearity
======  ======  ============  ==============  ==============  ==========
tt      3.0 V   15.13         0.424           18.67           2.40 %
tt      3.6 V   13.10         0.350           16.12           1.85 %
slow    3.0 V   12.40         0.377           15.33           2.07 %
slow    3.6 V   10.77         0.311           13.28           1.67 %
fast    3.0 V   18.28         0.481           22.55           2.76 %
fast    3.6 V   15.85         0.399           19.49           2.19 %
ff -40  3.0 V   18.85         --              23.19           2.16 %
ss 105  3.6 V   10.64         --              13.13           2.05 %
======  ======  ============  ==============  ==============  ==========

Tuning
------

The tuning lines are straight from 1.2 to 2.4 V at every corner and supply end (largest
deviation from the least-squares line at most 2.76 % of the span). The gain is lowest at slow
with 3.6 V and highest at fast with 3.0 V, because the Schmitt hysteresis follows VDD, and its
extremes over the whole operating range sit at two crossings, the slow process made hot at
3.6 V (10.64 MHz/V) and the fast process made cold at 3.0 V (18.85 MHz/V), each held by rows of
its own. The last two rows of the gain table are those crossings, whose f(1.2 V) is not judged.

R is sized so that the two crossings sit equally far inside the window, each by a factor of 1.06
(10.64 against 10 and 20 against 18.85 MHz/V), a margin of 6.0 and 6.1 % of the nominal gain.
Mismatch moves the gain too: over 30 fixed seeds the two-point slope from 1.35 to 2.4 V spread
with a sigma of 1.03 % at the fast crossing (29 samples, one stopped in the simulator) and
0.91 % at the slow one (``runs/gain-mismatch``, extracted core), so each nominal margin is 5.9 (fast)
and 6.6 (slow) of its sigma, and the worst sample, scaled to the nine-point line, read 19.24 and
10.41 MHz/V. R, Ct and the hysteresis are not trimmed, so the gain of a part follows its process
corner.

.. image:: tuning.png

.. image:: duty.png

The pass device carries Iv plus one base current I0, so the V-to-I loop keeps its gain at
Vctl = Vref, and X settles within 0.1 mV 2.9 to 3.4 us after release (48 us runs at 3.0 V
without mismatch, design failures, "Slow settling at Vctl = Vref"). Below Vref - I0 R (about
1.19 V) the pass device turns off, the sink holds the forced node there, and the VCO runs on
2 I0 alone, about two thirds of f(1.2 V) (0.254 to 0.268 MHz, ``runs/curve``), so it never
stops. Above the judged line the V-to-I stage clamps X near 2.6 V, so f levels off at 18.1 to
22.4 MHz at VDD with no step larger than the line's own (the largest above 2.4 V is 1.64 to
1.83 MHz for 0.15 V, against 2.01 to 2.58 MHz inside the line) and never folds back
(``runs/curve``, extracted core, each corner at its own supply).

.. image:: curve.png

Supply current rises with frequency at about 7.8 uA per MHz at tt, from 48 uA on the base
currents alone, and reaches 203 uA at Vctl = VDD (run ``runs/curve``, extracted core).

.. image:: supply_current.png

Power-down
----------

PD high turns the bias and the sources off, pulls tc to VSS and holds OUT low through the gated
chain inverter. A high pulse of OUT in progress when PD rises is cut short: raised 15 ns into a
high pulse at Vctl = 1.8 V, PD brought OUT low within 3.3 ns at every corner, so the last pulse
lasted about 18 ns against 45 to 59 ns for a whole one, and OUT stayed low (run
``runs/pd-entry``, extracted core). After release OUT stays low until the first ramp reaches the
upper threshold, so its first rising edge marks a real oscillation. At Vctl = 1.8 V the first
full-swing edge comes within 0.590 us (slow) of release, and 5 us after release the frequency is
within 0.007 % of its final value. The VDD current in power-down is at most 3.1 nA at 105 C
(fast). These figures are from ``runs/full``, extracted core.

.. image:: startup.png

The first edge depends on the control voltage, because near Vref the V-to-I loop and the bias
wake on the base currents alone. The first full-swing OUT edge after release, at each corner and
supply end (``runs/first-edge``, extracted core; only 1.8 V carries a limit, 1 us):

======  ======  ==========  ===========  ==========  ==========
corner  VDD     1.2 V (us)  1.35 V (us)  1.8 V (us)  2.4 V (us)
======  ======  ==========  ===========  ==========  ==========
tt      3.0 V   4.08        0.761        0.497       0.477
tt      3.6 V   4.34        0.799        0.509       0.484
slow    3.0 V   4.62        0.907        0.590       0.555
slow    3.6 V   4.98        0.963        0.609       0.566
fast    3.0 V   3.14        0.588        0.396       0.388
fast    3.6 V   3.39        0.622        0.405       0.396
======  ======  ==========  ===========  ==========  ==========

A converter that starts its clock near the bottom of the line should allow 5 us for the first
edge, or release the part at a higher control voltage and then step it down.

Verilog-A model
---------------

``model/chevco.va`` models the macro behind the same pins. Above the kink the charge current is a
straight line in Vctl, each ramp of Ct between the Schmitt thresholds takes Ct dV / Ic, and the
loop adds td to each half period. Below Vref - I0 R the pass device turns off and Ic keeps a
floor of two base currents, which the model takes as a share of the offset. The hysteresis
follows VDD and the loop delay shrinks with it, so each parameter is a straight line in VDD
about 3.3 V, held at its value at 3.0 or 3.6 V outside that range::

    s  = min(max(VDD, 3.0), 3.6) - 3.3
    G  = gain (1 + gain_vdd s)
    I3 = offset (1 + offset_vdd s)
    I2 = I3 floor_share (1 + floor_share_vdd s)
    Ic = I2 + max(I3 - I2 + G (Vctl - Vref), 0)
    T  = 2 ct_dv (1 + ct_dv_vdd s) / Ic + 2 td (1 + td_vdd s),   f = 1 / T

The phase is integrated with ddt on an internal node and turns at the thresholds, so it stays
bounded in long runs. OUT and LCLK are made from it with smooth functions, PD holds the phase at
the start of the first ramp, and the first ramp after release takes first_ramp regular ramps.

Each corner's set is a ``.model`` card named ``chevco_va`` in ``model/corners/CORNER.spice``
(tt, slow, fast), which a testbench includes by corner name. Every sign-off run fits each set
once from the V-to-I stage and the delay stage with Ct, the Schmitt trigger and the chain, each
run at 3.0 and 3.6 V (the fit bench), and holds the committed card to that fit within 1 %. The
model bench then loads the committed card and compares the model with the whole transistor VCO
at 1.35, 1.8 and 2.4 V at each supply end. The sets (values at 3.3 V, supply terms in 1/V as the
model takes them) were written by ``make model-corners`` on the extracted core, and the agreement
is the model bench of ``runs/full`` (``model.csv``):

======  ===========  =========  ===========  ==========  ======  ==========  ==========  ============  =========  =========
corner  gain (uA/V)  gain_vdd   offset (uA)  offset_vdd  floor   ct_dv (pC)  ct_dv_vdd   td (ns)       td_vdd     error_pct
======  ===========  =========  ===========  ==========  ======  ==========  ==========  ============  =========  =========
tt      28.33        0.0065     0.654        0.0228      0.664   0.862       0.321       3.99          -0.228     0.86 %, 0.68 %
slow    26.01        0.0073     0.654        0.0234      0.665   0.978       0.306       4.44          -0.205     0.96 %, 0.67 %
fast    30.98        0.0056     0.657        0.0237      0.662   0.761       0.319       3.76          -0.171     0.89 %, 0.71 %
======  ===========  =========  ===========  ==========  ======  ==========  ==========  ============  =========  =========

The error column gives the largest error of the three points at 3.0 and at 3.6 V. first_ramp is
2.38 to 2.47 and rvtoi 32.7 to 39.0 kOhm.

The model leaves out these effects:

- The whole VCO's first edge after release comes later than the model's, because the OTA and the
  bias wake with it. The model's start-up is not held to the transistors.
- The duty cycle is exactly 50 % and the supply current is not modelled.
- Above 2.4 V the transistors clamp the forced node near 2.6 V and f levels off, while the
  model's line goes on rising. VREF takes Iv alone in the model, without the clamp reference's
  0.8 to 1.2 uA.
- Below Vctl = 1.35 V the model runs slow: 3.1 % at 1.2 V at slow, 3.0 V, and 1.8 to 4.4 % on
  the floor below Vref (``runs/model-sweep``; design failures, "Model low at the bottom of its
  range").
- The offset holds for the 10 uA reference, and each process corner takes its own set. The
  sets are fitted at the corners' own temperatures, and the model has no temperature term.

The model's line at each corner and supply end, and the committed sets against the whole VCO
below Vref, are recorded in ``runs/model-sweep``.

Test counter
------------

The counter (``rtl/counter.sv``) counts rising edges of LCLK over a window of tester cycles and
compares the count with two limits. Its sequence is owned by the TCLK domain:

#. TEST low resets both domains at once. When TEST rises, the TCLK domain leaves reset on the
   second TCLK edge, and the VCO domain on the second LCLK edge, after which it raises a ready
   flag.
#. The ready flag crosses into the TCLK domain through two flip-flops. The window then opens for
   16 << WIN tester cycles (codes 5 to 7 read as 256) and crosses into the VCO domain through
   two flip-flops.
#. A 14-bit count of LCLK edges runs while the synchronized window is high. It stops at 16383,
   and a further edge sets an overflow flag.
#. When the synchronized window falls, a done flag crosses back. The TCLK domain then takes the
   count, which has been static for two tester cycles, and raises DONE with PASS.

PASS is high only when DONE is high, LO <= COUNT <= HI and the count did not overflow. If the
ready flag has not returned 16 tester cycles after the TCLK domain leaves reset, or the done
flag 16 cycles after the window closes, DONE rises with PASS low and COUNT at zero, so a part
whose VCO is stopped or absent fails instead of hanging the tester.

===============  =====================================================================
output           meaning
===============  =====================================================================
DONE             the measurement is over, held until TEST falls
PASS             LO <= COUNT <= HI and no overflow, valid with DONE
COUNT[13:0]      LCLK edges counted in the window, valid with DONE, zero after a time-out
===============  =====================================================================

======================================  ===========================================================
timing, in TCLK cycles                   value
======================================  ===========================================================
window opens                             3 to 4 after TEST rises, with LCLK above about 2 MHz
window length                            16 << WIN, at most 256
DONE, PASS and COUNT                     3 after the window closes, with LCLK above about 2 MHz
DONE after a missing ready flag          18 after TEST rises
DONE after a missing done flag           16 after the window closes
======================================  ===========================================================

These are the edges that the logic bench of ``runs/full`` printed (``logic_cases.txt``), with TEST
rising 0.2 us before a TCLK edge and the model VCO near 9.8 MHz, stopped from the start or in
mid-window for the time-outs.

With LCLK near 0.3 MHz the window opens later, after the VCO domain has left reset, so no edge
is lost at the low end of the range. The counter closes timing at 50 MHz on LCLK.

Count limits
~~~~~~~~~~~~

``python3 -m measure.count_limits VALUES --vctl V --win CODE`` turns the corner results of a
whole sign-off run (signoff's ``values.csv``) into LO and HI for a window code and a control
voltage from 1.2 to 2.4 V. Each corner and supply end gives a line through its frequencies at
1.2 and 2.4 V. Between the ends the line is widened by twice that run's linearity figure,
because the curve's distance from its chord is at most twice its distance from the best line.
The largest distance of the 1.2 V mismatch seeds from their corner's median is added at every
Vctl. The count then takes one edge either way for the window's synchronizer, and
``--guard-pct`` adds a further margin. From ``runs/full`` (``python3 -m measure.count_limits
runs/full/values.csv --vctl V --win CODE``):

=========  ===============  ================  ======================
Vctl       WIN = 0 (16 us)  WIN = 4 (256 us)  good part (MHz)
=========  ===============  ================  ======================
1.2 V      2 to 11          52 to 150         0.2109 to 0.5812
1.35 V     21 to 74         357 to 1168       1.400 to 4.557
1.8 V      99 to 207        1601 to 3287      6.261 to 12.83
2.4 V      209 to 364       3371 to 5801      13.17 to 22.65
=========  ===============  ================  ======================

A tester sets VCTL and WIN, drives LO and HI with the tool's figures, raises TEST with TCLK
running and reads PASS once DONE is high. The 16-cycle window is the shortest test. The longer
windows resolve the low end better, where a 16-cycle window holds only 3 to 10 edges.

Counter results
~~~~~~~~~~~~~~~

The cosim bench of ``runs/full`` (``cosim.csv``) ran the whole transistor VCO, the level
shifter and the counter in d_cosim at each corner, with a 1 MHz TCLK through 1 kOhm and the
16-cycle window at Vctl = 1.8 V:

======  =====  ============================  ===========  ==============
corner  COUNT  OUT edges inside the window   count_error  DONE after 0 s
======  =====  ============================  ===========  ==============
tt      150    150                           0            22.70 us
slow    133    133                           0            22.70 us
fast    170    170                           0            22.70 us
======  =====  ============================  ===========  ==============

PASS was high at every corner with LO = 0 and HI = 16383. The logic bench ran 16 cases around
the Verilog-A model with no failure (``logic_cases.txt``), and the Icarus reset test found no output
bit unknown after the first reset and counted 80 edges of a 5 MHz clock in a 16-cycle window. The stock OpenROAD flow (ORFS, ihp-sg13g2) placed and routed
the counter in 458 cells (6595 um2 of cells) on a 133.9 x 133.9 um die with no routing, DRC,
antenna, slew, capacitance or fanout violation. Timed one library at a time with a 5 % derate,
the worst setup slack was 17.29 ns at slow and 18.84 ns at fast on the 20 ns LCLK period, and
the worst hold slack 0.373 ns at slow and 0.129 ns at fast (``flow.csv``).

Area
----

The drawn cells, from their own sign-off runs in ``runs/full`` (Magic layout):

===========  ==============  ===========
cell         size (um)       area (um2)
===========  ==============  ===========
mirror       35.0 x 45.7     1599.5
delay        21.1 x 11.3     238.3
tcap         18.2 x 18.2     331.2
schmitt      5.6 x 7.4       41.5
counter      133.9 x 133.9   17932 (die of the routed block)
===========  ==============  ===========

The bias, V-to-I, chain and level shifter are not drawn yet, so the macro's own outline is not
given.

.. image:: layout.png

Known limits of the data
------------------------

- The bias, V-to-I, chain and level shifter are not drawn, and they carry estimated wire loads.
- The counter's slack was computed with the flow's single RC extraction at both corners, because
  the platform has one extraction rule set.
- The count-limit tool reads the three locked corners and their mismatch runs only, so its limits
  do not yet cover the two crossings (a part at ff, -40 C, 3.0 V runs at 23.19 MHz at 2.4 V, above
  the 22.65 MHz of the table), and it holds no gain screen.
- About one run in 30 to 100 stops in the simulator at a Schmitt trip ("timestep too small"),
  which voids the run rather than passing it. The sign-off's own corners and samples run through,
  and 100 samples outside them at 1.2 V, tt, ran with no stop (``runs/seeds``), but one of the 30
  samples of the gain record at ff, -40 C, 3.0 V stopped (``runs/gain-mismatch``).
