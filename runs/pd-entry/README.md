# Run pd-entry

`make pd-entry`, which runs `signoff run records/pd_entry.toml --only spec`: the whole VCO at
Vctl = 1.8 V with PD raised 15 ns after a rising OUT edge, inside the high pulse, at each
corner. The mirror, delay, tcap and schmitt cells are simulated from their extracted netlists
and bias, vtoi, chain and lshift from their schematics with estimated wire loads. `table.md` and
`values.csv` are written by signoff and copied unchanged. The pulse widths below were read from
each run's log, where the deck prints them.

| corner | PD to OUT low (ns) | cut high pulse (ns) | full high pulse (ns) | highest OUT after PD (V) |
|---|---|---|---|---|
| tt | 2.77 | 18.3 | 52.5 | 6.6e-10 |
| slow | 3.27 | 18.8 | 59.2 | 1.3e-12 |
| fast | 2.48 | 18.0 | 45.2 | 1.6e-7 |

The high pulse in progress at PD entry ends about 3 ns after PD rises, so it is cut to about a
third of its width, and OUT stays low afterwards.
