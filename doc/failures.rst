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

Several tuning points stopped with "timestep too small" and a trouble node of VCTL, and some
decks failed their power-down operating point.

*Cause.* Not fully understood. Every failing run had a fast Schmitt edge in flight, and
relaxing the charge tolerance removed the stops.

*Fix.* Every simulation runs with gear integration, reltol 1e-4, chgtol 1e-16 and rshunt 1e12
(1 TOhm from every node, under 4 pA at 3.6 V). The benches also put 2 pF of pin capacitance on
VCTL and VREF. Both are set once in the sign-off configuration.

Miller compensation unstable near 1.2 V
---------------------------------------

With the Miller capacitor from the pass device's gate to the forced node, the loop bench gave
a phase margin of -59 deg at Vctl = 1.2 V, -35 deg at 1.21 V and 3 deg at 1.225 V at the
typical corner, and -75 deg at the slow corner.

*Cause.* Near 1.2 V the pass device carries almost no current. The OTA output current then
flows through the Miller capacitor into R, a positive path with a gain of about gm1 R = 3 that
the nulling resistor cannot cancel because 1/gm of the pass device goes to infinity.

*Fix.* The compensation capacitor (1.35 pF of cap_cmim) now goes from the gate to VDD. The
worst phase margin over the seven control points is 64.9 deg at the slow corner.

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

*Fix.* I0 is back at the planned 0.8 uA, which puts f(1.2 V) at 0.39 to 0.46 MHz at the slow
corner.

Control vectors lost between runs
---------------------------------

The power and push decks first computed the 10 MHz and 5 MHz control voltages from vectors of
an earlier transient, and ngspice reported "no such variable".

*Cause.* A vector made with let belongs to the plot of the run before, and a new transient
makes a new current plot.

*Fix.* The frequencies are copied into control variables with set before the next run.
