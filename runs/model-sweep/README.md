# Model sweep

These figures come from the Verilog-A model alone, not from the transistors. The run is `make
model-sweep`. For each corner it ran the model bench at both supply ends (`signoff sim
signoff/chevco.toml model --corner C --at vdd=3.0,3.6`), which fits one parameter set for the
corner from its block benches at 3.0 and 3.6 V. It then swept the model with that set from
1.2 to 2.4 V in 10 mV steps, in one ngspice run at each supply. Each point is measured over
the last 3 periods after a power-down release. `CORNER_3v0.csv` and `CORNER_3v6.csv` hold the
frequency against Vctl. The block benches simulated delay, mirror, schmitt and tcap from their extracted netlists and the other cells from their schematics.

Linearity is the largest deviation from the least-squares line over all 121 points, in
percent of the line's span. The model error is the model bench's own figure at that supply, the
largest frequency error against the transistors at 1.35, 1.8 and 2.4 V.

| corner | process | VDD (V) | temp (C) | gain (MHz/V) | f at 1.2 V (MHz) | f at 2.4 V (MHz) | linearity (% of span) | model error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 3.0 | 27 | 15.57 | 0.449 | 19.17 | 2.96 | 0.80 |
| tt | tt | 3.6 | 27 | 13.52 | 0.376 | 16.63 | 2.15 | 0.53 |
| slow | ss | 3.0 | -40 | 12.78 | 0.390 | 15.75 | 2.63 | 0.92 |
| slow | ss | 3.6 | -40 | 11.12 | 0.329 | 13.69 | 1.96 | 0.54 |
| fast | ff | 3.0 | 105 | 18.79 | 0.518 | 23.13 | 3.38 | 0.83 |
| fast | ff | 3.6 | 105 | 16.34 | 0.435 | 20.08 | 2.55 | 0.57 |

The fitted parameters of each corner, with each supply term in percent per volt:

| corner | gain (uA/V) | gain_vdd | offset (uA) | offset_vdd | ct_dv (pC) | ct_dv_vdd | td (ns) | td_vdd | first_ramp | rvtoi (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 29.289 | 0.66 | 0.693 | 2.52 | 0.8624 | 31.99 | 3.948 | -22.44 | 2.476 | 34.55 |
| slow | 26.904 | 0.74 | 0.687 | 2.46 | 0.9787 | 30.52 | 4.382 | -20.24 | 2.422 | 37.63 |
| fast | 32.001 | 0.56 | 0.706 | 2.81 | 0.7617 | 31.86 | 3.720 | -16.93 | 2.387 | 31.59 |
