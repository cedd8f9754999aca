Plan: thresholds referred to VREF
=================================

This note changes the plan of the landed design (drawn core, every locked row met) in two
places. The first makes the V-to-I loop settle at Vctl = Vref. The second moves the Schmitt
trigger onto a rail regulated from VREF, so its thresholds stop following VDD.

The design as landed
--------------------

* bias mirrors the 10 uA reference on IBIAS (eight NMOS units of 2u/4u in parallel) into
  I0 = 10 uA / 32 (four units in series) and sources it, through a PMOS 1:1 self-cascode
  mirror, into the summing node SUM.
* vtoi: a five-transistor NMOS-input OTA (3.75 uA tail) drives the gate G of the PMOS pass
  device MP (two self-cascode units). MP forces X = Vctl across R (rppd 1u x 134u, about
  35 kOhm) to the VREF pin, so MP carries Iv = (Vctl - Vref)/R. A one-unit copy of MP gives
  Iv/2 into SUM. G has 1.35 pF to VDD through a 5 kOhm zero resistor.
* mirror copies the SUM current at twice its value into a charge source (PMOS) and a
  discharge source (NMOS), so Ic = 2 I0 + Iv, which run all the time.
* delay steers each source onto tc (Ct, cap_cmim 17 x 17 um, 0.44 pF) or into a dump diode.
* schmitt: six-transistor Schmitt trigger on VDD (inputs 0.3/0.45 and 0.6/0.45 um, feedback
  1.2/0.45 and 2.4/0.45 um), hysteresis about 0.51 VDD (1.53 to 1.87 V).
* chain: inverters on VDD (one gated by PD) back to the delay switches (FB) and to OUT.
* Gain K = 1/(2 R Ct dV), realised 11.1 to 18.8 MHz/V on the recorded corners and 19.4 at the
  ff, -40 C, 3.0 V crossing. Pushing at 5 MHz is 27 to 28 %/V.

Change A: part of I0 through the pass device
--------------------------------------------

At Vctl = Vref, MP carries no current, so the loop has no gain and the OTA's output creeps on
its own offset current. On the extracted core X moved from 1.2000 to 1.2012 V 10 to 13 us
after power-down release, and f(1.2 V) stepped by 5 %.

* bias gets a second I0 output, an NMOS string that sinks I0 from X. Both strings become six
  units in series, so I0 = 10 uA / 48 = 0.21 uA each.
* MP then carries Iv + I0, and its copy gives (Iv + I0)/2 into SUM, beside the I0 sourced
  there as before. Ic = 2 (I0 + (Iv + I0)/2) = 3 I0 + Iv = 0.625 uA + Iv, the same line as
  today (2 x 10 uA / 32 = 0.625 uA).
* At Vctl = Vref MP carries 0.21 uA, so the loop keeps gain, and the OTA's offset (a few mV,
  0.1 uA or less through R) moves the current without turning MP off.
* Below Vctl = Vref - I0 R (1.193 V) MP turns off, X is held at 1.193 V by the sink, and Ic
  falls to 2 I0 (f about 2/3 of f0). The oscillator never stops.

Change B: replica-biased Schmitt rail
-------------------------------------

Blocks, in signal order:

* rail (new leaf): an NMOS-input five-transistor OTA (tail from the bias reference, so PD turns
  it off), a PMOS pass device from VDD to the rail VS, and a divider of two equal rppd units
  from VS to VSS whose midpoint goes to the OTA. The loop closes on VS itself, the node that
  the Schmitt trigger loads, so VS = 2 Vref = 2.4 V. A cap_cmim decouples VS, and the loop is
  compensated at the pass device's gate or on VS, whichever holds 55 degrees over the load
  range. PD holds the pass gate at VDD and a switch pulls VS to VSS.
* schmitt: the same six transistors on VS instead of VDD. Longer channels cut the crossover
  current near the upper threshold (45 to 70 uA at VS = 2.4 V with today's devices) five to
  nine times, but slow the regeneration: a first trigger with 2 um inputs and 1 um feedback
  lagged its static threshold by 6 to 10 ns and bent the line to 3.2 % of span. The lengths
  are set between the rail's load and the loop delay.
* vsshift (new leaf): an inverter on VS makes the complement of the trigger's output, two NMOS
  pull-downs driven by the pair and a cross-coupled PMOS pair on VDD restore a VDD swing. A PD
  switch holds its output at a defined level, because in power-down VS collapses and both
  pull-downs are off. Its output feeds the chain, and the ring keeps an odd inversion count.
* tcap: Ct grows in the ratio of the two hysteresis values, from 0.44 pF to about 0.61 pF
  (20 x 20 um), so K stays centred near 14.1 MHz/V.
* delay, mirror, chain and lshift keep their circuits.

Budgets and figures:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
   * - VS
     - 2 Vref = 2.4 V at every corner and supply
   * - VS error over a ramp, load, offset and VREF included
     - at most 1 % of dV (about 12 mV)
   * - hysteresis dV
     - about 1.22 V at VS = 2.4 V
   * - pass device dropout
     - VS held at ss, -40 C, VDD = 3.0 V under the trigger's peak current
   * - rail current (divider, OTA, standing bias)
     - what the trigger saves by running at 2.4 V; supply at 10 MHz at most 130 uA
   * - added loop delay (level shift, slower trigger)
     - held so that linearity at fast and 3.6 V stays under 4 %
   * - rail start-up after PD release
     - VS within 1 % before the first ramp reaches the lower threshold
   * - supply pushing at 5 MHz
     - at most 5 %/V at every corner
   * - gain at both supply ends and at ff, -40 C, 3.0 V
     - 11 to 18.2 MHz/V

Power-down holds OUT low on the VDD side, whatever VS does. After PD release tc starts at
VSS, the rail comes up with a slew-limited pass gate and a pull-down path on VS, so it does not
overshoot, and the first ramp then runs as today.

Rows added with the parts: supply pushing at 5 MHz at most 5 %/V at every corner; gain between
11 and 18.2 MHz/V at both supply ends and at ff, -40 C, 3.0 V, with f(2.4 V) and linearity at
that crossing; the rail's own bench holding VS error to 1 % of dV over a ramp at every corner;
the rail loop's phase margin at its smallest and largest load, at least 55 degrees at every
corner; and a planted fault that refers the rail to VDD again, caught by the pushing row.

After the review
----------------

The review of this plan (design review, findings 30 to 36) changed it in these places:

* The trigger's current flows for most of each ramp, so the rail's budget is no longer 10 uA.
  The feedback NMOS may take its drain from VDD, which moves the rising ramp's current off VS
  while its source, and so the upper threshold, still follows OUT.
* The trigger's inputs and feedback devices are lengthened by one factor, and Ct is sized
  from the simulated hysteresis of the chosen trigger.
* The loop delay is budgeted against the bottom of the triangle at ss, -40 C with bcs
  passives and against linearity at every corner.
* The rail's error is taken against twice the voltage at the VREF pin.

The model gains a supply term: the hysteresis and the loop delay are fitted as straight lines in
VDD from the delay-stage bench at 3.0 and 3.6 V, so one parameter set per process corner holds
at both supply ends.

Status
------

Change A is built and in the product. Change B was built and met its figures, but it is kept out
of the product for now, because the rail's slow settling and its cost per time step would take
the sign-off to roughly twice the CPU time that CI may spend. The design failures note
"Schmitt trigger on a regulated rail kept out of the product" gives the rail as built, its
figures and what must change first.
