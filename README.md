# chevco

chevco is a current-starved ring VCO hard macro in IHP SG13G2, built on sg13_hv devices for a
3.0 to 3.6 V supply and -40 to 105 C. It clocks the pulse-frequency-modulation loop of an on-die
switched-capacitor converter from below 0.8 MHz at Vctl = 1.2 V to above 12 MHz at 2.4 V, and
its selling point is a straight tuning line.

A base current I0 (0.7 uA, mirrored from the 10 uA reference on IBIAS) is added to
Iv = (Vctl - Vref)/R, which an OTA forces across a 35 kOhm rppd resistor to the 1.2 V VREF pin.
Self-cascode mirrors copy the sum into the charge and discharge sources of a current-starved
inverter, which ramps a 0.54 pF cap_cmim between the thresholds of a six-transistor Schmitt
trigger. An inverter chain closes the ring and buffers OUT. The gain is K = 1/(2 R Ct dV), where
dV is the Schmitt hysteresis.

```
 IBIAS 10u -> [bias] --I0--------------------------+
                 |                                 v
 VCTL -> [vtoi: OTA, pass device, R to VREF] --Iv--> SUM -> [mirror] --vn, vp--> [delay] --tc--> [schmitt] -> [chain] -> OUT
 VREF <---'                                                                        ^   |                          |
                                                                     [tcap] Ct ----+   +--------- fb <-------------+
 PD ---> every block (bias off, tc to VSS, OUT low)                                                           OUT -> [lshift] -> LCLK (VDDL)
```

Leaf cells are xschem schematics in `xschem/`, with the reason for each size beside the device.
The levels above them (`spice/vco_core.spice`, `spice/chevco.spice`) are hand-written SPICE and
carry estimated wire loads. The testbenches in `benches/` are plain ngspice decks, and `measure/`
is the Python that turns their waveforms into figures.

## Results

All figures below come from the run recorded in `runs/first-cut` (a whole sign-off run of the
schematic with estimated wire loads). No block is drawn yet, so no figure comes from an
extracted layout, and the Verilog-A model does not exist yet. The corners are tt (3.3 V, 27 C),
slow (ss, 3.0 V, -40 C, wcs passives) and fast (ff, 3.6 V, 105 C, bcs passives). The tuning rows
are run at 3.0 and 3.6 V at every corner.

| figure | limit | worst | where | source |
|---|---|---|---|---|
| OUT swing at 1.8 V | at least 90 % | 101.7 % | fast | schematic |
| f at 1.2 V | at most 0.8 MHz | 0.538 MHz | fast, 3.0 V | schematic |
| f at 2.4 V | at least 12 MHz | 12.92 MHz | slow, 3.6 V | schematic |
| gain | 10 to 20 MHz/V | 10.46 to 19.41 MHz/V | slow 3.6 V, fast 3.0 V | schematic |
| linearity | at most 4 % of span | 1.93 % | fast, 3.0 V | schematic |
| duty at 1.2 V and 2.4 V | 40 to 60 % | 51.5 to 53.2 % | every corner | schematic |
| f at 1.2 V, 30 seeds a corner | at most 0.8 MHz | 0.523 MHz | fast | schematic |
| f at 1.2 V, 30 seeds, fast at 3.0 V | at most 0.8 MHz | 0.627 MHz | fast, 3.0 V | schematic |
| duty at 1.2 V, 30 seeds a corner | 40 to 60 % | 49.2 to 54.1 % | slow | schematic |
| duty at 2.4 V, 30 seeds a corner | 40 to 60 % | 51.0 to 53.4 % | fast | schematic |
| first edge after PD release | at most 1 us | 0.425 us | slow | schematic |
| frequency error 5 us after release | at most 2 % | 0.009 % | slow | schematic |
| supply current at 10 MHz, 3.3 V, 27 C | at most 140 uA | 126.3 uA | tt | schematic |
| V-to-I phase margin, 1.2 to 2.4 V | at least 55 deg | 70.7 deg | fast | schematic |
| supply pushing at 5 MHz (stretch) | at most 30 %/V | 28.2 %/V | tt | schematic |
| power-down current at 105 C (stretch) | at most 100 nA | 2.6 nA | fast | schematic |
| model against transistors | at most 3 % | not built | | |
| counter, logic bench, reset test, flow | see the specification | not built | | |

![Tuning lines](doc/tuning.png)

Every row that is not met, and every part of the specification that is not built yet, is listed
in `signoff/pending`, which CI prints. The design failures met so far are noted in
`doc/failures.rst` and the review of the plan in `doc/design_review.rst`.

## Commands

`make` netlists the schematics into `build/` and runs the tuning bench at the typical corner.
`make test` is what CI runs: the netlists, the unit tests of `measure/` and `signoff run` on every
configuration in `signoff/`. `.ci/run` installs the Python packages of `requirements.txt`, calls
`make test`, prints `signoff/pending` and its own wall time.

The project needs these tools on the path: ngspice, xschem, make, patch, python3 and `signoff`.
`signoff` is the project's sign-off tool. It runs the benches at every corner and judges each
figure against `signoff/chevco.limits.toml`, a copy of the locked limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.
