# Run gain-mismatch

`make gain-mismatch`, which runs `signoff run records/gain_mismatch.toml --only spec`: the whole
macro at Vctl = 1.35 and 2.4 V, each point from its own power-down release, nominal and in 30
fixed-seed mismatch samples (the specification's own seeds 1 to 30), at the two crossings where
the gain is highest (fast process and passives, -40 C, 3.0 V) and lowest (slow process and
passives, 105 C, 3.6 V). The figure is the two-point slope (f(2.4 V) - f(1.35 V)) / 1.05 V. The
mirror, delay, tcap and schmitt cells are simulated from their extracted netlists and bias,
vtoi, chain and lshift from their schematics with estimated wire loads. The run was made on
commit a39f178, with the V-to-I clamp and R at 139 um.

`table.md` and `values.csv` are written by signoff and copied unchanged. `samples.csv` holds
every figure that each run printed (`python3 -m measure.points --figures`), and `spread.csv` the
lowest, highest, mean and sigma of the slope over the samples (`python3 -m measure.spread`).

Sample 5 at the fast crossing stopped with "timestep too small ... trouble with node vctl" at
0.72 us, at a Schmitt trip in the 1.35 V point, so signoff reports that row as not measured and
the verdict as FAIL. The other 29 samples are in `samples.csv` and `spread.csv`. The same kind of
stop is recorded in the design failures ("Timestep too small at a Schmitt trip").

| crossing | nominal two-point slope (MHz/V) | samples | lowest | highest | sigma |
|---|---|---|---|---|---|
| ff, -40 C, 3.0 V | 18.546 | 29 of 30 | 18.139 | 18.932 | 1.03 % |
| ss, 105 C, 3.6 V | 10.469 | 30 of 30 | 10.248 | 10.652 | 0.91 % |

The nine-point gain of the tune bench at the same crossings is 18.85 and 10.64 MHz/V (rows
gain_fast_cold and gain_slow_hot of `runs/full`). Their margins to the window's ends are 6.1 and
6.0 % of the nominal gain, 5.9 and 6.6 times each crossing's sigma. Scaled from the two-point slope to the nine-point
line, the highest sample at the fast crossing reads 19.24 MHz/V and the lowest at the slow
crossing 10.41 MHz/V.

Before the gain was centred (R at 134 um, no clamp, the circuit of commit 1be3247), the same
record gave a nominal two-point slope of 19.116 MHz/V at the fast crossing, with 29 samples from
18.474 to 19.652 MHz/V (sigma 1.61 %; sample 6 stopped the same way at 1.74 us), and 10.797 MHz/V
at the slow crossing, with 30 samples from 10.502 to 11.060 MHz/V (sigma 1.32 %). The nine-point
gains there were 19.43 and 10.97 MHz/V, so the fast crossing sat 2.9 % inside the window, under
two of its sigma, and the highest sample scaled to the nine-point line read 19.97 MHz/V.
