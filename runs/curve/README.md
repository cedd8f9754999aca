# Run curve

`make curve`, which runs `signoff run records/curve.toml --only spec`: the whole VCO from
Vctl = 0 V to VDD at each corner's own supply (tt 3.3 V, slow 3.0 V, fast 3.6 V), with the
mirror, delay, tcap and schmitt cells simulated from their extracted netlists and bias, vtoi,
chain and lshift from their schematics with estimated wire loads. The points up to Vref stop at
their fifth rising OUT edge, and from 1.35 V the points run in 0.15 V steps up to VDD, each
stopped at the fourth rising edge after a 0.15 us wait. The run was made on commit a39f178,
with the V-to-I clamp and the centred R.

`table.md` and `values.csv` are written by signoff and copied unchanged. `points.csv` is
collected from the runs' post.log by `python3 -m measure.points` and holds, at each point, the
frequency, the duty cycle, the mean VDD current and the mean current into VREF over the last
three periods. Signoff writes "schematic" in its netlist column because four blocks are not
drawn.

| corner | VDD (V) | f at 0 V (MHz) | f at 1.2 V (MHz) | f at 2.4 V (MHz) | f at VDD (MHz) | largest step inside 1.35 to 2.4 V (MHz) | largest step above 2.4 V (MHz) | VREF sink at VDD (uA) | IDD at VDD (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 0.257 | 0.383 | 17.33 | 20.13 | 2.28 | 1.76 | 40.9 | 203.1 |
| slow | 3.0 | 0.254 | 0.377 | 15.33 | 18.05 | 2.01 | 1.64 | 37.7 | 179.7 |
| fast | 3.6 | 0.268 | 0.399 | 19.49 | 22.42 | 2.58 | 1.83 | 44.3 | 228.6 |

Below Vref - I0 R the pass device turns off and the VCO runs on 2 I0, about two thirds of
f(1.2 V), with the VREF pin sinking the clamp reference's 0.8 to 1.2 uA. Above 2.4 V the clamp
holds X near 2.6 V, so f levels off with no step larger than the line's own, and no point lies
below the one before it. The previous record, made before the pass device carried I0 and before the clamp, rose to 30.9, 24.4
and 37.4 MHz at VDD with a step of 4.0 to 4.6 MHz near the top, and the VREF pin sank up to
64.8 uA (fast).
