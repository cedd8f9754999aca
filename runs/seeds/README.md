# Run seeds

`make seeds`, which runs `signoff sim -j 2 records/seeds.toml mismatch_low --samples 100 --seed 7`:
the whole VCO at Vctl = 1.2 V, released from PD high, in 100 mismatch samples at the typical
corner (3.3 V, 27 C). `--seed 7` draws samples 70001 to 70100, none of which is among the
specification's own (1 to 30). The mirror, delay, tcap and schmitt cells are simulated from
their extracted netlists and bias, vtoi, chain and lshift from their schematics with estimated
wire loads. `table.md` and `values.csv` are written by signoff and copied unchanged, and
`stops.txt` lists every sample whose simulation stopped with "timestep too small" (it is empty).

The deck is `benches/mismatch_low.sp` at trtol = 1 with a 10 ns ceiling, on commit a310257 (the
V-to-I clamp and R at 139 um in). It ran with no simulator stop: f at 1.2 V from 0.3050 to
0.4669 MHz (mean 0.3866, sigma 0.0357) and duty from 48.14 to 54.60 % (mean 51.41, sigma 1.30).

Before the clamp, on the circuit of commit 1be3247, the same 100 samples were run with the deck
of that commit and with a first error-controlled deck (20 ns ceiling), from a scratch copy of
`records/seeds.toml` that pointed at each deck:

| deck | simulator stops | f at 1.2 V (MHz) | duty (%) | CPU-s a run |
|---|---|---|---|---|
| 20 ns ceiling, trtol = 1 | 0 of 100 | 0.3153 to 0.4836 (mean 0.4058, sigma 0.0346) | 48.16 to 54.60 (mean 51.40, sigma 1.22) | 11.0 |
| 1 ns ceiling, trtol = 7 | 1 of 100 (sample 70021, at 16.30 us) | 0.3153 to 0.4838 | 48.16 to 54.60 | 20.1 |

Over the 99 samples that both decks completed, f moved by at most 0.022 % and the duty by at most
0.002 %, and sample 70021 gave 0.343126 MHz and 50.47 % with the 20 ns deck. The 20 ns ceiling
was later narrowed to 10 ns because it let single periods at the slow corner come out 1.2 %
short (bench cost, "The 1.2 V ceiling after a whole run"). The CPU time is user plus system time
of each `signoff sim` call over its 100 runs, on a shared eight-core machine.
