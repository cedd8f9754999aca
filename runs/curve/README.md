# Run curve

`make curve`, which runs `signoff run records/curve.toml --only spec`: the whole VCO from
Vctl = 0 V to VDD at each corner's own supply (tt 3.3 V, slow 3.0 V, fast 3.6 V), with the
mirror, delay, tcap and schmitt cells simulated from their extracted netlists and bias, vtoi,
chain and lshift from their schematics with estimated wire loads. The points below Vref run
16 us, and from 1.35 V the points run 3.5 us in 0.15 V steps up to VDD. The spec check took
1418 s with three runs in parallel, while other benches shared the machine.

`table.md` and `values.csv` are written by signoff and copied unchanged. `points.csv` is
collected from the runs' post.log by `python3 -m measure.points` and holds, at each point, the
frequency, the duty cycle, the mean VDD current and the mean current into VREF over the last
three periods. Signoff writes "schematic" in its netlist column because four blocks are not
drawn.

| corner | VDD (V) | f at 0 V (MHz) | f at VDD (MHz) | VREF sink at VDD (uA) | largest step up (MHz) |
|---|---|---|---|---|---|
| tt | 3.3 | 0.385 | 30.89 | 52.8 | 4.40 (2.85 to 3.0 V) |
| slow | 3.0 | 0.379 | 24.45 | 41.9 | 3.97 (2.7 to 2.85 V) |
| fast | 3.6 | 0.401 | 37.37 | 64.8 | 4.60 (3.15 to 3.3 V) |

No point lies below the one before it. The row's figure counts drops larger than 1e-4 of the
frequency, because the points below Vref run on I0 alone and two of them at fast differed by
7e-8 MHz.
