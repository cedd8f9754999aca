# Run full

The whole CI of the project on a clean clone of commit e6892f2 (`.ci/run` with /usr/bin first on
the PATH, an empty HOME and a copy of the shared lock beside it), then `make record RUN=full` in
that clone. chevco ended SIGNOFF PASS with all 35 rows of its spec met (716 s) and its three
planted faults caught (88 s). The four drawn cells' configurations each ended SIGNOFF PASS.
The CI took 970 s on 8 cores and 95.7 CPU-minutes, as `.ci/run` printed them.

The rows ran on the extracted core: mirror, delay, tcap and schmitt from their extracted
netlists (Magic, capacitance only), and bias, vtoi, chain and lshift from their schematics with
estimated wire loads. Signoff writes "schematic" in its netlist column because four blocks are
not drawn.

| file | contents |
|---|---|
| `table.md`, `values.csv` | chevco's rows, written by signoff and copied unchanged |
| `CELL.table.md`, `CELL.values.csv` | each drawn cell's own rows, copied unchanged |
| `tune_points.csv` | the nine tuning points of each corner, supply end and crossing |
| `wake_points.csv` | the frequency of each OUT period after PD release at Vctl = 1.8 V |
| `fit.csv` | the fit bench's parameter set, its model slope and its difference from the committed corner file, at each corner |
| `model.csv` | the model bench's frequencies of the committed set and the transistors at each corner and supply end |
| `vref.csv` | the current into VREF at Vctl = 2.4 V and VDD, their ratio, Ic and the clamp loop's phase margin at each corner |
| `cosim.csv` | COUNT, the OUT edges in the window and count_error at each corner |
| `logic.csv`, `logic_cases.txt` | the logic bench's failures and the cases it printed |
| `reset.csv`, `flow.csv` | the reset test and window count, and the counter flow's figures |

The CSV files of points and figures were collected from the runs' logs by
`python3 -m measure.points`.
