# Model sweep

These figures come from the Verilog-A model alone, not from the transistors. The run is `make
model-sweep`. For each corner it ran the model bench (`signoff sim signoff/chevco.toml model
--corner C`), which fits the model from that corner's block benches, and then swept the model
with the fitted parameters from 1.2 to 2.4 V in 10 mV steps in one ngspice run. Each
point is measured over the last 3 periods after a power-down release. `CORNER.csv` holds the
frequency against Vctl. The block benches simulated delay, mirror, schmitt and tcap from their extracted netlists and the other cells from their schematics.

Linearity is the largest deviation from the least-squares line over all 121 points, in
percent of the line's span. The model error is the model bench's own figure, the largest
frequency error against the transistors at 1.35, 1.8 and 2.4 V.

| corner | process | VDD (V) | temp (C) | gain (MHz/V) | f at 1.2 V (MHz) | f at 2.4 V (MHz) | linearity (% of span) | model error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | 14.50 | 0.409 | 17.84 | 2.50 | 0.64 |
| slow | ss | 3 | -40 | 12.77 | 0.390 | 15.74 | 2.64 | 0.90 |
| fast | ff | 3.6 | 105 | 16.34 | 0.435 | 20.08 | 2.55 | 0.57 |

The fitted parameters of each corner:

| corner | gain (uA/V) | offset (uA) | Ct dV (pC) | td (ns) | first_ramp | rvtoi (kOhm) |
|---|---|---|---|---|---|---|
| tt | 29.287 | 0.692 | 0.8615 | 3.913 | 2.490 | 34.55 |
| slow | 26.844 | 0.682 | 0.8891 | 4.661 | 2.527 | 37.64 |
| fast | 32.054 | 0.712 | 0.8345 | 3.531 | 2.302 | 31.58 |
