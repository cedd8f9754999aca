# Run first-cut

A whole `signoff run signoff/chevco.toml` on the schematic netlists with estimated wire loads,
made before the first landing. Verdict SIGNOFF OPEN, 10.3 min wall time and 80 CPU-minutes on
8 cores. `table.md` and `values.csv` are written by signoff and copied here unchanged.
`doc/tuning.png` was drawn from the same run by `doc/plot_tuning.py`.

## Schmitt trigger thresholds

Static thresholds of the schmitt cell loaded by one chain inverter, from a 10 us ramp up and down
in a separate ngspice deck (not a sign-off bench).

| corner | VDD (V) | upper (V) | lower (V) | hysteresis (V) |
|---|---|---|---|---|
| tt, 27 C | 3.0 | 2.291 | 0.760 | 1.531 |
| tt, 27 C | 3.6 | 2.758 | 0.884 | 1.874 |
| ss, -40 C | 3.0 | 2.340 | 0.762 | 1.578 |
| ss, -40 C | 3.6 | 2.824 | 0.873 | 1.951 |
| ff, 105 C | 3.0 | 2.236 | 0.762 | 1.474 |
| ff, 105 C | 3.6 | 2.694 | 0.895 | 1.799 |

## Level shifter

The lshift cell alone at ss, -40 C and VDDL = 1.08 V, driven by a 25 MHz square wave of 0 to 3.0 V
with 1 ns edges and loaded by 7 fF, swung from -0.04 to 1.11 V with about 0.1 ns of delay. This
was a separate ngspice deck, not a sign-off bench.
