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
| tt | tt | 3.0 | 27 | 15.58 | 0.276 | 0.433 | 19.18 | 3.01 |
| tt | tt | 3.6 | 27 | 13.53 | 0.231 | 0.362 | 16.63 | 2.20 |
| slow | ss | 3.0 | -40 | 12.78 | 0.242 | 0.378 | 15.75 | 2.69 |
| slow | ss | 3.6 | -40 | 11.13 | 0.205 | 0.318 | 13.69 | 2.00 |
| fast | ff | 3.0 | 105 | 18.80 | 0.312 | 0.497 | 23.14 | 3.43 |
| fast | ff | 3.6 | 105 | 16.36 | 0.262 | 0.417 | 20.09 | 2.60 |

Below Vref the pass device is off and the model runs on its floor. The same committed sets
were held there to the whole transistor VCO by `signoff run records/model_below.toml`, which
runs the model bench at 0, 0.6 and 1.1 V and each supply end. The transistor runs simulated delay, mirror, schmitt and tcap from their extracted netlists and the other cells from their schematics.
Each cell gives the transistors' frequency and the model's in MHz, and the model's error.

| corner | VDD (V) | 0 V | 0.6 V | 1.1 V | largest error (%) |
|---|---|---|---|---|---|
| tt | 3.0 | 0.2845 / 0.2758 (-3.06 %) | 0.2845 / 0.2758 (-3.06 %) | 0.2845 / 0.2758 (-3.06 %) | 3.06 |
| tt | 3.6 | 0.2354 / 0.2309 (-1.88 %) | 0.2354 / 0.2309 (-1.88 %) | 0.2354 / 0.2309 (-1.88 %) | 1.88 |
| slow | 3.0 | 0.2539 / 0.2425 (-4.49 %) | 0.2539 / 0.2425 (-4.49 %) | 0.2539 / 0.2425 (-4.49 %) | 4.49 |
| slow | 3.6 | 0.2094 / 0.2049 (-2.13 %) | 0.2094 / 0.2049 (-2.13 %) | 0.2094 / 0.2049 (-2.12 %) | 2.13 |
| fast | 3.0 | 0.3219 / 0.3124 (-2.92 %) | 0.3219 / 0.3124 (-2.92 %) | 0.3219 / 0.3124 (-2.93 %) | 2.93 |
| fast | 3.6 | 0.2675 / 0.2621 (-2.03 %) | 0.2675 / 0.2621 (-2.03 %) | 0.2675 / 0.2621 (-2.04 %) | 2.04 |

The committed parameters of each corner, with each supply term in 1/V as the model takes it:

| corner | gain (uA/V) | gain_vdd | offset (uA) | offset_vdd | floor_share | floor_share_vdd | ct_dv (pC) | ct_dv_vdd | td (ns) | td_vdd | first_ramp | rvtoi (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 29.309 | 0.0066 | 0.6824 | 0.0214 | 0.6362 | 0.0027 | 0.8624 | 0.3198 | 3.949 | -0.2245 | 2.475 | 34.55 |
| slow | 26.921 | 0.0074 | 0.6778 | 0.0208 | 0.6423 | 0.0039 | 0.9787 | 0.3053 | 4.389 | -0.2053 | 2.422 | 37.63 |
| fast | 32.029 | 0.0057 | 0.6930 | 0.0241 | 0.6275 | 0.0015 | 0.7617 | 0.3186 | 3.721 | -0.1690 | 2.387 | 31.59 |
