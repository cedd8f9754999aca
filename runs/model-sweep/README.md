# Model sweep

The sweep comes from the Verilog-A model alone, with the committed parameter set of each corner
(`model/corners/CORNER.spice`). The run is `make model-sweep`. It swept the model from 0.0
to 2.4 V, in 50 mV steps below 1.2 V and 10 mV steps above, in one ngspice run at each
corner and supply end, and measured each
point over the last 3 periods after a power-down release. `CORNER_3v0.csv` and
`CORNER_3v6.csv` hold the frequency against Vctl. Gain and linearity are taken over the
121 points from 1.2 to 2.4 V, linearity as the largest deviation from the
least-squares line in percent of its span.

| corner | process | VDD (V) | temp (C) | gain (MHz/V) | f at 0.0 V (MHz) | f at 1.2 V (MHz) | f at 2.4 V (MHz) | linearity (% of span) |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 3.0 | 27 | 15.13 | 0.276 | 0.415 | 18.62 | 2.95 |
| tt | tt | 3.6 | 27 | 13.13 | 0.231 | 0.348 | 16.13 | 2.15 |
| slow | ss | 3.0 | -40 | 12.40 | 0.243 | 0.365 | 15.28 | 2.63 |
| slow | ss | 3.6 | -40 | 10.79 | 0.205 | 0.308 | 13.27 | 1.96 |
| fast | ff | 3.0 | 105 | 18.28 | 0.313 | 0.472 | 22.48 | 3.36 |
| fast | ff | 3.6 | 105 | 15.88 | 0.262 | 0.396 | 19.50 | 2.54 |

Below Vref the pass device is off and the model runs on its floor. The same committed sets
were held there to the whole transistor VCO by `signoff run records/model_below.toml`, which
runs the model bench at 0, 0.6 and 1.1 V and each supply end. The transistor runs simulated delay, mirror, schmitt and tcap from their extracted netlists and the other cells from their schematics.
Each cell gives the transistors' frequency and the model's in MHz, and the model's error.

| corner | VDD (V) | 0 V | 0.6 V | 1.1 V | largest error (%) |
|---|---|---|---|---|---|
| tt | 3.0 | 0.2845 / 0.2760 (-2.97 %) | 0.2845 / 0.2760 (-2.97 %) | 0.2845 / 0.2760 (-2.97 %) | 2.97 |
| tt | 3.6 | 0.2354 / 0.2311 (-1.83 %) | 0.2354 / 0.2311 (-1.83 %) | 0.2354 / 0.2311 (-1.83 %) | 1.83 |
| slow | 3.0 | 0.2539 / 0.2427 (-4.41 %) | 0.2539 / 0.2427 (-4.41 %) | 0.2539 / 0.2427 (-4.41 %) | 4.41 |
| slow | 3.6 | 0.2094 / 0.2050 (-2.07 %) | 0.2094 / 0.2050 (-2.07 %) | 0.2094 / 0.2050 (-2.07 %) | 2.07 |
| fast | 3.0 | 0.3219 / 0.3127 (-2.83 %) | 0.3219 / 0.3127 (-2.83 %) | 0.3219 / 0.3127 (-2.84 %) | 2.84 |
| fast | 3.6 | 0.2675 / 0.2622 (-1.97 %) | 0.2675 / 0.2623 (-1.97 %) | 0.2675 / 0.2623 (-1.97 %) | 1.97 |

The committed parameters of each corner, with each supply term in 1/V as the model takes it:

| corner | gain (uA/V) | gain_vdd | offset (uA) | offset_vdd | floor_share | floor_share_vdd | ct_dv (pC) | ct_dv_vdd | td (ns) | td_vdd | first_ramp | rvtoi (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28.332 | 0.0065 | 0.6540 | 0.0228 | 0.6639 | 0.0013 | 0.8618 | 0.3205 | 3.994 | -0.2280 | 2.471 | 35.77 |
| slow | 26.014 | 0.0073 | 0.6544 | 0.0234 | 0.6653 | 0.0014 | 0.9780 | 0.3058 | 4.437 | -0.2054 | 2.419 | 38.97 |
| fast | 30.975 | 0.0056 | 0.6574 | 0.0237 | 0.6615 | 0.0019 | 0.7611 | 0.3190 | 3.762 | -0.1706 | 2.381 | 32.71 |
