# Run first-edge

`make first-edge`, which runs `signoff run records/first_edge.toml --only spec`: the whole VCO
released from PD high at Vctl = 1.2, 1.35, 1.8 and 2.4 V, each point its own release, at each
corner and at 3.0 and 3.6 V. The first edge is the time from PD falling through VDD/2 to OUT
rising through 90 % of VDD. The mirror, delay, tcap and schmitt cells are simulated from their
extracted netlists and bias, vtoi, chain and lshift from their schematics with estimated wire
loads. `table.md` and `values.csv` are written by signoff and copied unchanged, and `points.csv`
is the first edge of each point, collected from each run's log by `python3 -m measure.points`.
The run was made on commit a39f178, with the V-to-I clamp and the centred R.

| corner | VDD (V) | 1.2 V (us) | 1.35 V (us) | 1.8 V (us) | 2.4 V (us) |
|---|---|---|---|---|---|
| tt | 3.0 | 4.078 | 0.761 | 0.497 | 0.477 |
| tt | 3.6 | 4.337 | 0.799 | 0.509 | 0.484 |
| slow | 3.0 | 4.617 | 0.907 | 0.590 | 0.555 |
| slow | 3.6 | 4.979 | 0.963 | 0.609 | 0.566 |
| fast | 3.0 | 3.135 | 0.588 | 0.396 | 0.388 |
| fast | 3.6 | 3.392 | 0.622 | 0.405 | 0.396 |

The same record on the circuit of commit 1be3247, before the clamp and the new R, gave 2.985 to 4.728 us at
1.2 V and 0.386 to 0.603 us from 1.8 V up. At 1.2 V the loop wakes on the base currents alone,
so the first edge comes late; from 1.35 V up the pass device carries Iv and the first edge comes
within 1 us at every corner.
