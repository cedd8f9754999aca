# chevco

chevco is a current-starved ring VCO hard macro in IHP SG13G2, built on sg13_hv devices for a
3.0 to 3.6 V supply and -40 to 105 C. It clocks the pulse-frequency-modulation loop of an on-die
switched-capacitor converter from below 0.8 MHz at Vctl = 1.2 V to above 12 MHz at 2.4 V, and
its selling point is a straight tuning line.

An OTA forces Vctl onto the node X, across a 36 kOhm rppd resistor to the 1.2 V VREF pin, so the
PMOS pass device carries Iv = (Vctl - Vref)/R. Above the tuning range the OTA clamps X near 2.6 V
(twice VREF plus the body effect of an NMOS sourced on VREF), so a control voltage that runs to VDD
draws at most about 1.2 times the current into VREF that 2.4 V draws. The bias block mirrors the
10 uA reference on IBIAS through equal units, eight in parallel against six in series, into two base
currents of about 0.21 uA (I0). One is sunk from X, so the pass device carries Iv + I0 and the loop
keeps its gain at Vctl = Vref. The other is sourced into the summing node SUM beside a half copy of
the pass device, so SUM takes 1.5 I0 + Iv/2. Self-cascode mirrors copy it, at twice its value, into
a charge and a discharge source that run all the time (Ic = 3 I0 + Iv). The delay stage steers each
current either onto a 0.44 pF cap_cmim (Ct, tc) or into a dump diode, so the source drains hardly
move at switch-on and the triangle between the thresholds of a six-transistor Schmitt trigger is
set by Ct. An inverter chain closes the ring and buffers OUT. The gain is K = 1/(2 R Ct dV), where
dV is the Schmitt hysteresis.

```
 IBIAS 10u -> [bias] --I0-----------------------------------+
                 | I0 sunk from X                           v
 VCTL -> [vtoi: OTA, pass device, R to VREF] -(Iv + I0)/2-> SUM -> [mirror] --ICH, IDIS--> [delay] --tc--> [schmitt] -> [chain] -> OUT
 VREF <---'                                                                                  ^   |                          |
                                                                               [tcap] Ct ----+   +--------- fb <------------+
 PD ---> every block (sources off, tc to VSS, OUT low)                                                              OUT -> [lshift] -> LCLK (VDDL)
                                                                                                                                        |
                                                                        TEST, TCLK, WIN, LO, HI -> [counter, VDDL] <--------------------+
                                                                                                         -> PASS, DONE, COUNT
```

A frequency counter on VDDL (`rtl/counter.sv`) lets a production tester check the part, and a
Verilog-A model (`model/chevco.va`) fitted at each corner serves system designers. The datasheet
is `doc/datasheet.rst`.

Leaf cells are xschem schematics in `xschem/`, with the reason for each size beside the device. The
levels above them are hand-written SPICE and carry estimated loads for the wires between blocks:
`spice/control.spice` holds `control` (bias and vtoi) and `sources` (the mirror),
`spice/vco_core.spice` holds `vco_core` (delay, tcap, schmitt and chain), and `spice/chevco.spice`
holds `outputs` (lshift) and `chevco`, which joins the four. Each bench instantiates these levels,
so a block added to one reaches every bench that uses it. The testbenches in `benches/` are plain
ngspice decks (the counter's are a Verilator wrapper, a Python bench and an Icarus testbench), and
`measure/` is the Python that turns their waveforms into figures and fits the model.

## Drawn core

The mirror, the delay stage, Ct and the Schmitt trigger are drawn, each by one Magic Tcl script in
`layout/` that uses Magic's own IHP device generators. Each has its own sign-off configuration
of kind analog (zero DRC errors on the kit's KLayout deck, an LVS match, and one row on the
block alone, judged on its extracted netlist), and `signoff/chevco.toml` simulates every row on
their extracted netlists.

| cell | contents | size (um) | own row | worst, extracted (`runs/full`) |
|---|---|---|---|---|
| mirror | NMOS array N S K N N K S N and PMOS array C P C C P C, one dummy at each row end | 35.0 x 45.7 | copy ratio at 18 uA, outputs loaded by the delay stage's switches, 30 seeds a corner, at most 5 % | 2.54 % (slow) |
| delay | two steering pairs with their dump diodes, FBB inverter, tc reset | 21.1 x 11.3 | share of the triangle lost at a ramp start, at most 10 % | 2.53 % (slow) |
| tcap | one cap_cmim 17 x 17 um, bottom plate on VSS | 18.2 x 18.2 | capacitance on TC against the schematic's, at most 2 % | 0.91 % (fast) |
| schmitt | six-transistor Schmitt trigger, halves mirrored about the output | 5.6 x 7.4 | hysteresis 0.48 to 0.56 of VDD, loaded by the chain, with Ct on its input | 0.489 (fast, 3.0 V) |

The sizes are the outlines of the layout scripts, whose areas the cells' own sign-off runs in
`runs/full` report (1599.5, 238.2, 331.2 and 41.5 um2). The extracted capacitance on tc is
439.8 fF at tt (483.0 fF slow, 396.6 fF fast), 0.8 % above the schematic's cap_cmim (the tcap
bench of `runs/full`). A planted layout fault (a via left out in the Schmitt trigger's script) is
caught by LVS. `layout/kit_rules.py` measures two of the kit's rules on every drawn GDS by itself:
every N+ area outside a well within 20 um of a substrate tie (LU.b), and the spacing beside wide
lines on Metal1 to Metal5 and TopMetal2. The kit's KLayout deck, run on the script's failing test
layouts, reported none of their wide-line spacing faults, because its check shields the
neighbouring line, so this script is the check that catches them.

![Drawn core: delay, mirror, schmitt, tcap](doc/layout.png)

## Verilog-A model

`model/chevco.va` models the whole macro behind the ports of `chevco`. OpenVAF compiles it into
`build/model/chevco.osdi` (`make model`), and the `osdi` key of `signoff/chevco.toml` loads it in
every sign-off run.

The model follows the circuit's own equations. Above the kink the charge current is a straight
line in the control voltage, each ramp of Ct between the Schmitt thresholds takes Ct dV / Ic, and
the loop adds td to each half period. The pass device carries Iv + I0, so below Vctl = Vref - I0 R
(about 1.192 V) it turns off and Ic keeps the two I0 that bypass it. The model takes that floor as
a share of offset, and rounds the pass device's turn-off over 0.2 mV of Vctl. The hysteresis grows
with VDD and the loop delay shrinks with it, so ct_dv and td are straight lines in VDD about 3.3 V,
and so are gain, offset and floor_share, which move far less:

```
s     = min(max(VDD, 3.0), 3.6) - 3.3
G     = gain (1 + gain_vdd s)
I3    = offset (1 + offset_vdd s)
I2    = I3 floor_share (1 + floor_share_vdd s)
Ic    = I2 + max(I3 - I2 + G (Vctl - Vref), 0)
T     = 2 ct_dv (1 + ct_dv_vdd s) / Ic + 2 td (1 + td_vdd s),   f = 1 / T
```

The lines are fitted at 3.0 and 3.6 V and held at those ends outside the range, because below it
ct_dv would fall towards zero and a supply ramp from 0 V would start a runaway oscillation.

An internal node integrates the phase with ddt at 2f, in half periods. It turns at 0 and 1 as Ct
does at the thresholds, so it stays bounded however long the run, and OUT is high while it
falls. OUT and LCLK are driven through 1 kOhm with first-order edges of 2 ns (10 to 90 %). LCLK
follows OUT on VDDL while TEST is high and is held high while TEST is low, as the level shifter's
NAND does. PD high holds the phase at the start of the first ramp, so OUT is low. After release
the first ramp takes first_ramp regular ramps, because it starts from tc = 0 and the sources turn
on with it. VREF sinks Iv = (Vctl - Vref) / rvtoi above the kink and sources I0 below it, and IBIAS
loads the reference with 12.5 uS. The model uses no cross, timer, transition, idtmod or absdelay,
because OpenVAF compiles them into wrong results. Instead it bounds its time step as the phase
nears a turn, which keeps the turns within 1e-5 of a half period.

| parameter | unit | meaning | from |
|---|---|---|---|
| gain | A/V | Ic per volt of Vctl - Vref, at 3.3 V | V-to-I step, 1.2 to 2.4 V |
| offset | A | Ic at Vctl = Vref (3 I0 with the 10 uA reference), at 3.3 V | V-to-I step, 1.2 to 2.4 V |
| floor_share | | Ic with the pass device off (2 I0), as a share of offset, at 3.3 V | V-to-I step, 0 to 1.1 V |
| ct_dv | C | Ct times the hysteresis, with the charge lost at each ramp start, at 3.3 V | ring step |
| td | s | delay of the switches, Schmitt trigger and chain in each half period, at 3.3 V | ring step |
| gain_vdd, offset_vdd, floor_share_vdd, ct_dv_vdd, td_vdd | 1/V | change of each line per volt of VDD, as a share of its value at 3.3 V | the same steps at both supplies |
| first_ramp | | first ramp after PD release, in regular ramps | ring step, both supplies |
| rvtoi | Ohm | V-to-I resistor, which sets the current that VREF takes | V-to-I step, mean of both supplies |
| rout, gbias, tedge, vlogic | | pin drive, IBIAS load, edge time and width of the PD and TEST thresholds | fixed |

The defaults are the typical corner's fit.

### Parameter sets by corner

Each corner's fitted set is committed as a `.model` card named `chevco_va` in
`model/corners/CORNER.spice` (tt, slow and fast). `make model-corners` writes the three files from
a fresh run of the fit bench at each corner, and is the one command to run after a change to any
cell. Every supply term is in 1/V, as the model takes it:

| corner | gain (uA/V) | gain_vdd | offset (uA) | offset_vdd | floor_share | floor_share_vdd | ct_dv (pC) | ct_dv_vdd | td (ns) | td_vdd | first_ramp | rvtoi (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28.33 | 0.0065 | 0.654 | 0.0228 | 0.6639 | 0.0013 | 0.862 | 0.321 | 3.99 | -0.228 | 2.47 | 35.8 |
| slow | 26.01 | 0.0073 | 0.654 | 0.0234 | 0.6653 | 0.0014 | 0.978 | 0.306 | 4.44 | -0.205 | 2.42 | 39.0 |
| fast | 30.98 | 0.0056 | 0.657 | 0.0237 | 0.6615 | 0.0019 | 0.761 | 0.319 | 3.76 | -0.171 | 2.38 | 32.7 |

These sets were written by `make model-corners` on commit ddf7278, with the V-to-I clamp and R at
139 um, from the fit bench on the extracted core. The floor is 2 I0 in the transistors, but the
fitted offset is the line's value at Vref, so the share lands at 0.66 instead of 2/3.

### Using the model in a testbench

ngspice must load the compiled model before it reads the circuit. Either the `.spiceinit` file
holds `osdi /path/to/build/model/chevco.osdi`, as signoff's own start-up file does, or the deck
opens with a `.control` block that holds `pre_osdi` with the same path. An `osdi` command in the
deck's later `.control` section comes too late and leaves "Unknown model type chevco", and so
does `pre_osdi` in `.spiceinit`. A deck at the slow corner:

```
* chevco model at the slow corner
.control
pre_osdi /path/to/build/model/chevco.osdi
.endc
.include /path/to/model/corners/slow.spice
...
nvco VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL 0 chevco_va
```

A parameter given on the instance line overrides the card's.

### Fitting and agreement benches

The `fit` bench (`python3 -m measure.model fit`) fits one parameter set for the corner that
signoff gives it. It runs once per corner, and the fit itself runs at 3.0 and 3.6 V whatever the
corner's supply. It simulates the cells that signoff supplies, so the drawn ones are extracted,
and each step is its own ngspice run on the project's own levels:

1. V-to-I step, at 3.0 and 3.6 V: `control` and `sources` into the delay stage, with Ct's node
   held at VDD/2 and FB held low, then high, so ICH and IDIS sit where the switches keep them on
   a ramp. Vctl runs from 0 to 2.4 V in 50 mV steps. Ic is the harmonic mean of the charge and
   discharge currents. gain and offset are a least-squares line on the relative error from 1.2 V
   up, the floor is the mean from 0 to 1.1 V, and the current into VREF gives rvtoi.
2. Held step, at 3.0 and 3.6 V: `sources` and the delay stage in DC, fed by a bench current into
   SUM at the Ic of 1.35, 1.8 and 2.4 V, with the switches held as in the first step. The
   harmonic mean of the charge and discharge copies is the current that each ring period is set
   against.
3. Ring step, at 3.0 and 3.6 V: `sources`, `vco_core` and `outputs`, fed by the same bench
   currents into SUM. The periods give ct_dv and td from T = 2 ct_dv / I + 2 td, and the first OUT
   edges after release give first_ramp over both supplies.
4. Each parameter's line runs through its values at the two supplies, which gives its value at
   3.3 V and its supply term.
5. The model with this set at 1.35, 1.8 and 2.4 V, in the whole-VCO fixture at the corner's
   supply.

It prints the set, the fit at each supply, each ring period and the CPU time of each ngspice
run. The judged figures are gain_mhz_per_v, the model's own slope from 1.35 to 2.4 V (row
model_gain), and committed_diff_pct (row model_committed, at most 1 %). That is the largest
relative difference between this fit and the committed corner file, taken on gain, offset, the
floor, ct_dv and td at 3.0 and 3.6 V and on first_ramp and rvtoi. A run on the same netlists
gives about 2e-8 %.

The `model` bench (`python3 -m measure.model agree`) loads the committed corner file and holds
the model to the whole transistor VCO, driven as in the tune bench, at 1.35, 1.8 and 2.4 V and the
supply that the bench runs at (SIGNOFF_VDD). It fits nothing. Its figure error_pct, the largest
|f_model - f_transistor| / f_transistor of the three points, is judged by the specification's
row model_agreement at both supply ends.

Each frequency is taken over the last three periods of its run, and the period before them must
agree with their mean to 0.1 %, so a run cut short fails instead of reading a settling VCO. A
ring run lasts 0.2 us before release and six periods of a guess that takes ct_dv as 0.33 pC per
volt of VDD, a tenth or more above every fit. A whole-VCO run lasts 1 us after release, for the
first edge (at most 0.92 us, slow corner at 1.35 V and 3.6 V) and the control loop's settling,
and then five periods of the model. Every transient keeps a 1 ns maximum step. In the typical
corner at 3.0 V, steps from 0.5 to 4 ns moved no ring or whole-VCO frequency by more than 0.06 %,
and steps up to 8 ns made the runs hardly shorter, because the edges rather than the ramps set the
number of steps. A failed simulation, a record without the edges it needs, or a missing or
garbled corner file fails the bench.

The sources stay in the ring step on purpose. Their outputs swing each time a switch turns, and
the current on a ramp runs about 7 % below its DC value. A delay stage fed by ideal sources gave
a model 7.5 % fast at 1.35 V. With the sources in, and each period set against the DC current of
the held copies, that effect lands in ct_dv and td. The held copies run apart from the ring
because in its transient they took 60 % of the time and gave the same current to 1e-5.

Measured CPU time of the ngspice runs (`signoff sim signoff/chevco.toml fit model --corner
tt,slow,fast`, before the V-to-I clamp):

| step | CPU per run (s) |
|---|---|
| V-to-I, both supplies | 2.0 to 2.9 |
| held copies, both supplies | 1.5 to 1.7 |
| ring, both supplies | 37.3 to 39.4 |
| model in the fixture | 0.2 to 0.3 |
| whole VCO, three points | 37.5 to 45.5 |

Before the split, the model bench fitted the corner in each of its runs, about 88 CPU-seconds a
run at tt (ring 41.9 s, whole VCO 44.7 s), and a sign-off ran it 9 times plus 3 times for the
planted fault, about 17.6 CPU-minutes. Now a sign-off runs the fit bench 3 times (41 to 43 s),
the model bench 6 times (38 to 46 s) and the fault's fit 3 times, about 8.4 CPU-minutes.

The committed sets against the transistors, from the model bench of `runs/full` on the extracted
core (mirror, delay, tcap and schmitt extracted, the other cells from their schematics), with the
model's own slope from the fit bench of the same run:

| corner | VDD (V) | error at 1.35 / 1.8 / 2.4 V | error_pct | model gain at the corner's supply (MHz/V) |
|---|---|---|---|---|
| tt | 3.0 | -0.66 / +0.86 / -0.25 % | 0.86 | 13.82 (3.3 V) |
| tt | 3.6 | -0.68 / +0.58 / +0.04 % | 0.68 |  |
| slow | 3.0 | -0.71 / +0.96 / -0.28 % | 0.96 | 12.18 |
| slow | 3.6 | -0.67 / +0.58 / +0.01 % | 0.67 |  |
| fast | 3.0 | -0.66 / +0.89 / -0.28 % | 0.89 |  |
| fast | 3.6 | -0.71 / +0.63 / +0.06 % | 0.71 | 15.61 |

Below Vref the model follows the kink, but runs low. `make model-sweep` held each committed set
to the whole VCO at 0, 0.6 and 1.1 V (`runs/model-sweep`, made on the clamped V-to-I stage with
R at 139 um): the model is 1.8 to 4.4 % below the transistors, and misses 3 % at slow, 3.0 V
(4.41 %). There the transistors give 0.2539 MHz at all three points and the slow set 0.2427 MHz,
where the set without the kink gave 0.377 MHz at 0.6 V. Most of the error is the one the model
already has at the low end above the kink: at 1.2 V the slow set gives 0.365 MHz against the tune
bench's 0.3768 MHz (slow, 3.0 V, `runs/full`), 3.1 % low. ct_dv and td are fitted from ring
currents of 5 to 36 uA, so they are carried out to the 0.4 to 0.7 uA of the low end, which no
ring point covers.

`make model-sweep` (outside CI) runs `records/model_below.toml`, which holds each committed set to
the whole VCO at 0, 0.6 and 1.1 V at each corner and supply end, and then sweeps the model alone
from 0 to 2.4 V (50 mV steps below 1.2 V, 10 mV above), one ngspice run per corner and supply. It records the frequency
against Vctl, the model's line from 1.2 V up and the comparison below Vref in `runs/model-sweep`.

The model leaves out these effects:
- The whole VCO's first edge after release is later than the model's (0.76 against 0.40 us at
  1.35 V, tt at 3.0 V, the model bench of `runs/full`), because the OTA, the bias and the control
  node wake with it. first_ramp only holds the ring step's own start.
- The duty cycle is exactly 50 % and the supply current is not modelled.
- Above 2.4 V the transistors clamp X near 2.6 V, so f levels off at 18.1 to 22.4 MHz at VDD
  (`runs/curve`), while the model's line goes on rising.
- VREF takes Iv alone. The transistors also sink the clamp reference's 0.8 to 1.2 uA at every
  Vctl, and below the kink the model's VREF sources (offset - floor) / (gain rvtoi), about
  0.22 uA at tt, where the transistors sink 1.0 uA (`runs/curve`).
- offset holds for the 10 uA reference, and each corner needs its own fit.
- The supply lines are straight and fitted at the ends of the range.

## Test counter

`rtl/counter.sv` is the production-test counter on VDDL, in synthesisable SystemVerilog. With
TEST high it waits for a ready flag from the LCLK domain, opens a window of 16 << WIN tester
cycles (at most 256), counts LCLK edges into a 14-bit saturating register while the
synchronized window is high, and raises DONE with PASS = LO <= COUNT <= HI and no overflow. A
ready or done flag 16 tester cycles late raises DONE with PASS low, so a stopped VCO cannot hang
the tester. TEST low resets both domains. The datasheet gives its timing.

| bench | what it runs | row |
|---|---|---|
| cosim | the whole transistor VCO, the level shifter and the counter in d_cosim (Verilator), a 1 MHz TCLK through 1 kOhm, a 16-cycle window at Vctl = 1.8 V, at every corner | test_count: COUNT against the OUT edges inside the window, at most 1 |
| logic | the counter in d_cosim beside the Verilog-A model, 16 cases: every window code, limits at and beside the count, 0.3 MHz, an overflowing count, a dead part, a VCO stopped in mid-window, TEST low in mid-window | logic_bench: failures, 0 |
| reset | Icarus from power-up with TEST driven from X to low, one measurement, then TEST low in mid-window | reset_test: output bits ever unknown after the first reset, 0; window_count: edges of a 5 MHz clock in a 16-cycle window against 80, at most 1 |
| flow | `flow/run.py`: the kit's stock OpenROAD flow (ORFS, ihp-sg13g2) with CORNERS = slow fast, then OpenSTA at each corner alone with a 5 % derate | flow_violations, slack_slow, slack_fast |

`benches/counter_cosim.v` wraps the counter for d_cosim. ngspice's vlnggen shim sets an input bit
with a shift of a plain int, so a vector wider than 32 bits loses its top bits, and the wrapper
takes three input vectors of at most 14 bits. `make cosim` builds it and checks the port order
in the generated inputs.h. The flow extracts its parasitics with the platform's single RC rule
set, so both corners' slack uses the same wire parasitics. The fitted model's own slope is held
to the gain window by the project row model_gain, which catches a planted slip in R
(`tests/faults/short_vtoi_resistor.patch`), and the reset bench's window count catches a window
one tester cycle too long (`tests/faults/window_off_by_one.patch`). `python3 -m measure.count_limits` turns a sign-off
run's values.csv into LO and HI for a window code and a control voltage.

## Results

The datasheet, `doc/datasheet.rst`, gives every figure with its limit, corner, source and run.
Its electrical table comes from `runs/full`, a whole sign-off run made by CI on a clean clone
(`make record RUN=full` copied its tables, points and printed figures). That run ended SIGNOFF
PASS for chevco and for each drawn cell's own configuration, with every row met and every planted
fault caught. The rows run on the extracted core: mirror, delay, tcap and schmitt from their
extracted netlists, and bias, vtoi, chain and lshift from their schematics with estimated wire
loads. Signoff writes "schematic" in its netlist column because four blocks are not drawn.

| figure | limit | worst, extracted core (`runs/full`) |
|---|---|---|
| f at 1.2 V, every corner and supply end | at most 0.8 MHz | 0.481 MHz (fast, 3.0 V) |
| f at 1.2 V, 30 seeds, fast at 3.0 V | at most 0.8 MHz | 0.557 MHz |
| f at 2.4 V | at least 12 MHz | 13.13 MHz (ss, 105 C, 3.6 V) |
| gain, every corner and supply end | 10 to 20 MHz/V | 10.77 (slow, 3.6 V) to 18.28 (fast, 3.0 V) |
| gain at the two crossings | 10 to 20 MHz/V | 10.64 (ss, 105 C, 3.6 V) and 18.85 (ff, -40 C, 3.0 V) |
| linearity | at most 4 % of span | 2.76 % (fast, 3.0 V) |
| duty, with 30 seeds a corner | 40 to 60 % | 48.8 to 53.3 % |
| first edge after PD release, 1.8 V | at most 1 us | 0.590 us (slow) |
| supply current at 10 MHz, tt | at most 140 uA | 119.3 uA |
| V-to-I phase margin, 1.2 to 2.4 V | at least 55 deg | 66.5 deg (fast) |
| current into VREF at Vctl = VDD against 2.4 V | at most 1.25 | 1.188 (slow) |
| clamp loop phase margin, Vctl = 2.7 V and VDD | at least 55 deg | 68.1 deg (fast) |
| model against transistors, both supply ends | at most 3 % | 0.96 % (slow, 3.0 V) |
| counter against OUT edges, cosim | at most 1 count | 0 at every corner |
| counter slack, slow and fast | at least 0 ns | 0.373 and 0.129 ns (hold) |
| supply pushing at 5 MHz (stretch) | at most 30 %/V | 28.1 %/V (tt) |

![Tuning lines](doc/tuning.png)

The crossings of process, supply, temperature and passives are recorded in `runs/crossings`, and
the earlier runs in `runs/drawn-core` (the drawn core alone) and `runs/first-cut`. The gain is
centred between the two crossings where it is highest and lowest: each sits 6 % inside its end
of the window, against a sigma of 1.0 % over 30 seeds (`runs/gain-mismatch`). The first edge
against Vctl is in `runs/first-edge`, the curve from 0 V to VDD in `runs/curve`, and 100 samples
outside the specification's own at 1.2 V in `runs/seeds`.

The Schmitt trigger on a rail regulated from VREF, which removes the supply pushing, was built
twice and met its figures, but it is not in the product yet because each simulated microsecond
cost 54 % more (design failures, "Schmitt trigger on a regulated rail kept out of the product"
and "Schmitt rail started fast, still too dear to simulate"). Every row that is not met, and
every part of the specification that is not built, would be listed in `signoff/pending`, which CI
prints, and the list is empty. The design failures met so far are noted in `doc/failures.rst`,
and the reviews of the plan and of the circuits in `doc/design_review.rst`.

## Commands

`make` netlists the schematics, draws the layouts into `build/`, compiles the Verilog-A model
(which every sign-off bench loads) and runs the tuning bench at the typical corner's own supply
and temperature (3.3 V, 27 C). `make test`
is what CI runs: the netlists, the layouts, the Verilog-A model, the
counter's d_cosim library, the kit-rule script on every drawn GDS, the unit tests and `signoff
run` on every configuration in `signoff/`. `.ci/run` installs what is missing (make, patch, g++,
python3-venv), makes the virtual environment under `build/venv` with the packages of
`requirements.txt`, runs `make` on the clean checkout as a new user would, then `make test`,
and prints `signoff/pending`, its wall time and its CPU-minutes (user plus system time of
everything it ran). CI may run on a machine with two cores, so the whole is held under 100
CPU-minutes, which leaves room for the Schmitt rail and the macro's extraction within 150. Every
python3 that the Makefile starts, the benches' post scripts included, is that environment's.

These targets run outside CI and record their results under `runs/`:

| target | record |
|---|---|
| `make crossings` | `runs/crossings`, each block's shortest bench at the crossings of process, supply, temperature and passives |
| `make curve` | `runs/curve`, the whole VCO from Vctl = 0 V to VDD at each corner's supply (`records/curve.toml`) |
| `make pd-entry` | `runs/pd-entry`, OUT when PD rises inside a high pulse (`records/pd_entry.toml`) |
| `make gain-mismatch` | `runs/gain-mismatch`, the two-point slope over 30 seeds at the two crossings where the gain is highest and lowest (`records/gain_mismatch.toml`) |
| `make first-edge` | `runs/first-edge`, the first OUT edge after release at 1.2, 1.35, 1.8 and 2.4 V (`records/first_edge.toml`) |
| `make seeds` | `runs/seeds`, the 1.2 V mismatch bench in 100 samples outside the specification's own, with every simulator stop listed (`records/seeds.toml`) |
| `make model-corners` | `model/corners/CORNER.spice`, the committed parameter set of each corner, from a fresh fit |
| `make model-sweep` | `runs/model-sweep`, the committed sets against the whole VCO below Vref, and the model from 0 to 2.4 V, at each corner and supply end |
| `make record RUN=NAME` | `runs/NAME`, the tables and points of the last whole sign-off run |
| `make plots` | the datasheet's plots in `doc/`, from `runs/full` and `runs/curve` |

The layout picture is drawn by `$PYTHON_EXE doc/plot_layout.py build/layout/*/*.gds`.

The project needs these tools on the path: ngspice, openvaf, xschem, magic, netgen, klayout,
verilator, iverilog, yosys, openroad (with ORFS in `$FLOW_HOME`, default /opt/orfs/flow), g++,
make, patch, python3 and `signoff`, and a Python with KLayout's module in `$PYTHON_EXE` (default
/opt/eda/bin/python3) for the kit-rule script. `signoff` is the project's sign-off tool. It runs
the benches at every corner and judges each figure against `signoff/chevco.limits.toml`, a copy
of the locked limits, and for a drawn block it also runs DRC, LVS and extraction. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.
