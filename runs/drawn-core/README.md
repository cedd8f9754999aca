# Run drawn-core

A whole `signoff run signoff/chevco.toml` with the mirror, delay, tcap and schmitt cells
simulated from their extracted netlists (Magic, capacitance only) and bias, vtoi, chain and
lshift from their schematics with estimated wire loads. Verdict SIGNOFF OPEN, with only the
rows of the model, the counter, the logic and the flow open. The spec check took 1439 s on
8 cores, with one tuning run of another bench sharing the machine at its start. `table.md`
and `values.csv` are written by signoff and copied here unchanged. Signoff writes "schematic"
in their netlist column because four blocks are not drawn. `doc/tuning.png` was drawn from the
same run by `doc/plot_tuning.py`.

The four drawn cells' own configurations were run whole just before, each ending SIGNOFF PASS
on its extracted netlist. Their tables are copied here as CELL.table.md and CELL.values.csv.

| configuration | row | tt | slow | fast |
|---|---|---|---|---|
| delay | lost share of the triangle at a ramp start, Vctl = 2.4 V | 2.53 % | 2.52 % | 2.27 % |
| mirror | copy error at 18 uA, worst of 30 seeds | 2.57 % | 2.69 % | 2.43 % |
| tcap | capacitance on TC against the schematic's cap_cmim | 0.82 % | 0.75 % | 0.91 % |
| schmitt | hysteresis share of VDD at 3.0 / 3.6 V | 0.508 / 0.519 | 0.523 / 0.540 | 0.489 / 0.498 |

The delay's lost shares on the schematic were 2.71 % (charge) and 2.52 % (discharge) at tt,
against 19.3 % and 11.4 % for the first circuit's switched delay stage on the same bench.
