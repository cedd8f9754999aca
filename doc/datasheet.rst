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
  Vctl = 2.4 V. Above the tuning range the V-to-I stage clamps its forced node near 2.6 V, so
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
frequency at Vctl = 1.2 V                   at most 0.8 MHz       0.511 MHz            fast, 3.0 V                  extracted core
frequency at Vctl = 2.4 V                   at least 12 MHz       13.71 MHz            slow, 3.6 V                  extracted core
gain (least-squares slope)                  10 to 20 MHz/V        11.12 to 18.82       slow 3.6 V, fast 3.0 V       extracted core
linearity, share of the span                at most 4 %           2.77 %               fast, 3.0 V                  extracted core
duty at 1.2 V                               40 to 60 %            51.0 to 51.8 %       slow 3.0 V, fast 3.6 V       extracted core
duty at 2.4 V                               40 to 60 %            50.6 to 50.8 %       slow 3.0 V, fast 3.6 V       extracted core
f at 1.2 V, 30 seeds a corner               at most 0.8 MHz       0.510 MHz            fast, seed 9                 extracted core
f at 1.2 V, 30 seeds, fast at 3.0 V         at most 0.8 MHz       0.615 MHz            fast 3.0 V, seed 9           extracted core
duty at 1.2 V, 30 seeds a corner            40 to 60 %            47.1 to 53.4 %       slow seed 8, fast seed 22    extracted core
duty at 1.2 V, 30 seeds, fast at 3.0 V      40 to 60 %            48.6 to 53.0 %       fast 3.0 V                   extracted core
duty at 2.4 V, 30 seeds a corner            40 to 60 %            49.6 to 51.2 %       slow seed 8, fast seed 30    extracted core
first edge after PD release, 1.8 V          at most 1 us          0.586 us             slow                         extracted core
frequency error 5 us after release          at most 2 %           0.014 %              slow                         extracted core
supply current at 10 MHz, 3.3 V, 27 C       at most 140 uA        116.3 uA             tt                           extracted core
V-to-I loop phase margin, 1.2 to 2.4 V      at least 55 deg       70.6 deg             fast                         extracted core
model against transistors, 3.0 and 3.6 V    at most 3 %           0.92 %               slow, 3.0 V                  model against extracted core
model gain, 1.35 to 2.4 V                   10 to 20 MHz/V        12.55 to 16.07       slow, fast                   model
counter against OUT edges, 16 cycles        at most 1 count       1 count              slow (0 at tt and fast)      extracted core and RTL
logic bench failures                        0                     0                                                 model and RTL
outputs unknown after reset                 0                     0                                                 RTL (Icarus)
counter routing and DRC violations          0                     0                                                 routed counter
counter slack, slow library                 at least 0 ns         0.373 ns (hold)      1.08 V, 125 C                routed counter
counter slack, fast library                 at least 0 ns         0.129 ns (hold)      1.32 V, -40 C                routed counter
supply pushing at 5 MHz (stretch)           at most 30 %/V        28.1 %/V             tt                           extracted core
power-down current at 105 C (stretch)       at most 100 nA        2.9 nA               fast                         extracted core
==========================================  ====================  ===================  ===========================  ==========================

The gain at each corner and supply end, from the same run:

======  ======  ============  ==============  ==============  ==========
corner  VDD     K (MHz/V)     f(1.2 V) (MHz)  f(2.4 V) (MHz)  linearity
======  ======  ============  ==============  ==============  ==========
tt      3.0 V   15.59         0.445           19.25           2.42 %
tt      3.6 V   13.51         0.368           16.64           1.86 %
slow    3.0 V   12.79         0.392           15.81           2.09 %
slow    3.6 V   11.12         0.324           13.71           1.68 %
fast    3.0 V   18.82         0.511           23.24           2.77 %
fast    3.6 V   16.34         0.424           20.11           2.19 %
ff -40  3.0 V   19.43         --              23.91           2.19 %
======  ======  ============  ==============  ==============  ==========

Tuning
------

The tuning lines are straight from 1.2 to 2.4 V at every corner and supply end (largest
deviation from the least-squares line at most 2.77 % of the span). The gain is lowest at slow
with 3.6 V and highest at fast with 3.0 V, because the Schmitt hysteresis follows VDD. The
highest gain of the whole operating range, 19.43 MHz/V, is at the fast process made cold
(ff, -40 C, 3.0 V, bcs passives), 2.9 % inside the limit, and its own rows hold it there. The
last row of the gain table is that crossing, whose f(1.2 V) is not judged.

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
upper threshold, so its first rising edge marks a real oscillation. The first full-swing edge comes within
0.586 us (slow) of release, and 5 us after release the frequency is within 0.014 % of its final
value. The current in power-down is at most 2.9 nA at 105 C (fast). These figures are from
``runs/full``, extracted core.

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

``model/chevco.va`` models the macro behind the same pins. The charge current is a straight
line in Vctl, each ramp of Ct between the Schmitt thresholds takes Ct dV / Ic, and the loop adds
td to each half period. The hysteresis follows VDD and the loop delay shrinks with it, so each
parameter is a straight line in VDD about 3.3 V, held at its value at 3.0 or 3.6 V outside that
range::

    s  = min(max(VDD, 3.0), 3.6) - 3.3
    Ic = gain (1 + gain_vdd s) (Vctl - Vref) + offset (1 + offset_vdd s)
    T  = 2 ct_dv (1 + ct_dv_vdd s) / Ic + 2 td (1 + td_vdd s),   f = 1 / T

The phase is integrated with ddt on an internal node and turns at the thresholds, so it stays
bounded in long runs. OUT and LCLK are made from it with smooth functions, PD holds the phase at
the start of the first ramp, and the first ramp after release takes first_ramp regular ramps.
The model bench fits one parameter set a process corner from the V-to-I stage and the delay
stage with Ct, the Schmitt trigger and the chain, each run at 3.0 and 3.6 V, whatever supply
the row runs at. It then compares the model with the whole transistor VCO at 1.35, 1.8 and
2.4 V at the row's supply.

The fitted sets (values at 3.3 V, supply terms in % per volt) and the agreement at each corner
and supply end, from the model bench of ``runs/full`` (``model.csv``), fitted on the extracted
core:

======  ============  ============  ============  ============  ==========  ============  ================  ================
corner  gain (uA/V)   offset (uA)   ct_dv (pC)    td (ns)       first_ramp  rvtoi (kOhm)  error_pct, 3.0 V  error_pct, 3.6 V
======  ============  ============  ============  ============  ==========  ============  ================  ================
tt      29.31 (0.66)  0.682 (2.14)  0.862 (32.0)  3.95 (-22.4)  2.48        34.5          0.82 %            0.60 %
slow    26.92 (0.74)  0.678 (2.08)  0.979 (30.5)  4.39 (-20.6)  2.42        37.6          0.92 %            0.61 %
fast    32.03 (0.57)  0.693 (2.41)  0.762 (31.9)  3.72 (-16.9)  2.39        31.6          0.86 %            0.61 %
======  ============  ============  ============  ============  ==========  ============  ================  ================

The model leaves out these effects:

- The whole VCO's first edge after release comes later than the model's, because the OTA and the
  bias wake with it. The model's start-up is not held to the transistors.
- The duty cycle is exactly 50 % and the supply current is not modelled.
- The offset holds for the 10 uA reference, and each process corner takes its own set. The
  sets are fitted at the corners' own temperatures, and the model has no temperature term.

The model's line from 1.2 to 2.4 V in 10 mV steps at each corner is recorded in
``runs/model-sweep``.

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
``--guard-pct`` adds a further margin. From ``runs/full``:

=========  ===============  ================  ======================
Vctl       WIN = 0 (16 us)  WIN = 4 (256 us)  good part (MHz)
=========  ===============  ================  ======================
1.2 V      2 to 11          55 to 159         0.221 to 0.616
1.35 V     21 to 77         365 to 1206       1.43 to 4.71
1.8 V      102 to 213       1651 to 3388      6.46 to 13.23
2.4 V      216 to 375       3483 to 5976      13.61 to 23.34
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
tt      155    155                           0            22.70 us
slow    137    137                           0            22.70 us
fast    175    175                           0            22.70 us
======  =====  ============================  ===========  ==============

PASS was high at every corner with LO = 0 and HI = 16383. The logic bench ran 16 cases around
the Verilog-A model with no failure (``logic_cases.txt``), and the Icarus reset test found no output
bit unknown after the first reset. The stock OpenROAD flow (ORFS, ihp-sg13g2) placed and routed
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
- The frequency spread from mismatch is measured at 1.2 V only, so the count-limit tool applies
  the low end's offset spread at every Vctl and holds no gain mismatch.
