# Run crossings

One `make crossings` (a `signoff run crossings/crossings.toml --only spec`), made after the
drawn-core run on the same tree. It ran each block's shortest bench once at the crossings that
the specification's ranges allow, with the drawn cells (mirror, delay, tcap, schmitt) from their
extracted netlists and the others from their schematics: the whole VCO's osc, tune, wake, loop
and sleep benches, the delay's ramp bench, the Schmitt trigger's hysteresis bench, Ct's
capacitance bench and the mirror's copy-ratio bench (nominal devices, no mismatch seeds). The
spec check took 520 s on 8 cores. `table.md` and `values.csv` are written by signoff and copied
here unchanged. The lock, logic and fault checks were not run.

| crossing | process | VDD | temp | passives |
|---|---|---|---|---|
| tt_wcs | tt | 3.3 V | 27 C | wcs |
| tt_bcs | tt | 3.3 V | 27 C | bcs |
| ss_cold_high_wcs | ss | 3.6 V | -40 C | wcs |
| ss_cold_low_bcs | ss | 3.0 V | -40 C | bcs |
| ff_hot_low_bcs | ff | 3.0 V | 105 C | bcs |
| ff_hot_high_wcs | ff | 3.6 V | 105 C | wcs |

Every row was met at every crossing, so no case was added as a row or to the pending list. The
gain lay between 11.12 MHz/V (ss_cold_high_wcs) and 18.82 MHz/V (ff_hot_low_bcs), f(2.4 V) was at
least 13.71 MHz, f(1.2 V) at most 0.520 MHz, the linearity at most 2.75 % of span, the first edge
at most 0.587 us after release and the phase margin at least 70.8 deg. The power-down current,
printed against the stretch row's limit at each crossing's own temperature, was at most 2.9 nA.
The ss_cold_high_wcs and ff_hot_low_bcs crossings are the slow and fast corners at their other
supply end, which the tuning rows of signoff/chevco.toml also cover.
