import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .fit import first_ramp_fit, floor_fit, harmonic, supply_line, supply_ramp_fit, supply_vtoi_fit, worst_error_pct
from .linear import line_fit
from .waveform import crossings, oscillation, release_time
from .wrdata import MeasureError, read_columns, read_transient

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ROOT / "model" / "corners"  # one committed parameter set a corner, CORNER.spice
MODEL_NAME = "chevco_va"  # the .model card in each corner file
MEGA = 1e6
VREF = 1.2  # V, the fixture's reference
POINTS = (1.35, 1.8, 2.4)  # V, where the model is held to the transistors
SUPPLIES = (3.0, 3.6)  # V, the fit's own supplies, whatever supply the bench runs at
VDD_REF = 3.3  # V, reference of the model's supply lines, VNOM in model/chevco.va
VDD_RANGE = (3.0, 3.6)  # V, the model holds its lines at these ends, VLOW and VHIGH
VSOFT = 2e-4  # V, rounding of the pass device's turn-off, as in model/chevco.va
VTOI_SWEEP = (0.0, 2.4, 0.05)  # V, start, stop and step of the V-to-I step
LINE_FROM = 1.2  # V, gain and offset are fitted from here up
FLOOR_TO = 1.1  # V, the floor is taken at and below this, clear of the kink near 1.193 V
RELEASE = 0.2e-6  # s, PD release in every deck
PERIODS = 3  # whole periods measured at the end of each run
SETTLED_PCT = 0.1  # the period before the measured ones must match their mean this closely
MAX_STEP = 1e-9  # s, in every transient
CT_DV_PER_VOLT = 0.33e-12  # C/V, a tenth or more above the fitted ct_dv / VDD, only to size the ring runs
TD_GUESS = 5e-9  # s
WAKE = 1e-6  # s, the whole VCO's first edge after release (0.92 us at most) and its settling
LINES = ("gain", "offset", "floor_share", "ct_dv", "td")  # each with a supply term NAME_vdd
FITTED = ("gain", "gain_vdd", "offset", "offset_vdd", "floor_share", "floor_share_vdd", "ct_dv", "ct_dv_vdd", "td", "td_vdd",
          "first_ramp", "rvtoi")
# The model is flat below the kink, so the sweep steps 50 mV there and 10 mV above Vref.
SWEEP = np.round(np.concatenate([np.arange(0.0, 1.15 + 1e-9, 0.05), np.arange(1.2, 2.4 + 1e-9, 0.01)]), 3)
CPU = []  # (run, CPU seconds) of each ngspice run of the bench

# Lines of an ngspice log that void its results. A measure that fails is not among them,
# because these decks measure nothing in ngspice.
SPICE_ERROR = re.compile(
    r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
    r"no such command|Unable to open input file|^Undefined parameter|Too (few|many) parameters|"
    r"is not a valid .* line, ignored"
)


# CORNER

def corner():
    """The corner that signoff runs the bench at, from its environment."""
    values = {}
    for name in ("CORNER", "PROCESS", "VDD", "VDDL", "TEMP", "HEADER", "NETLIST"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise MeasureError(f"SIGNOFF_{name} is not set, run the bench through signoff")
        values[name.lower()] = value
    for name in ("vdd", "vddl", "temp"):
        try:
            values[name] = float(values[name])
        except ValueError:
            raise MeasureError(f"SIGNOFF_{name.upper()} is not a number: {values[name]!r}") from None
    for name in ("header", "netlist"):
        if not Path(values[name]).is_file():
            raise MeasureError(f"SIGNOFF_{name.upper()} names no file: {values[name]}")
    return values


# NGSPICE

def simulate(directory, name, text, environment=None):
    """Write DIR/name.sp, run it in ngspice and fail on any error in its log."""
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output, stderr=subprocess.STDOUT, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU.append((name, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime))
    found = SPICE_ERROR.search(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice run {deck} failed ({reason}), see {log}")


def cpu_lines():
    lines = [f"# cpu {name} {seconds:.1f} s" for name, seconds in CPU]
    return lines + [f"# cpu total {sum(seconds for _, seconds in CPU):.1f} s in {len(CPU)} ngspice runs"]


def number(value):
    return f"{value:.8g}"


def head(title, place):
    return f"* chevco model fit: {title}\n.include {place['header']}\n.include {place['netlist']}\n"


def levels():
    return "".join(f".include {ROOT}/spice/{name}.spice\n" for name in ("control", "vco_core", "chevco"))


def fixture(vctl):
    return f".param vctl={vctl} trel={number(RELEASE)}\n.include {ROOT}/benches/fixture.sp\n"


def volts(supply):
    return f"{supply:.1f}".replace(".", "v")


def transient(run):
    return f"tran 0.2n {number(run)} 0 {number(MAX_STEP)}"


# MEASURES

def settled_frequency(time, out, level, release):
    """Frequency over the last PERIODS periods after release, and the first OUT rise after it.

    The period before the measured ones must match their mean to SETTLED_PCT, so a run cut
    short while the VCO still settles fails rather than reading low or high.
    """
    result = oscillation(time, out, level, PERIODS)
    rises = crossings(time, out, level / 2, "rising")
    rises = rises[rises > release]
    if rises.size < PERIODS + 2:
        raise MeasureError(f"{rises.size} rising OUT edges after release, {PERIODS + 2} needed")
    before = 1 / (rises[-PERIODS - 1] - rises[-PERIODS - 2])
    if abs(before - result.frequency) > SETTLED_PCT / 100 * result.frequency:
        raise MeasureError(f"OUT has not settled: {before / MEGA:.6g} MHz before the last {PERIODS} periods, "
                           f"{result.frequency / MEGA:.6g} MHz over them")
    return result, float(rises[0] - release)


def settled_record(path):
    """Settled frequency and first OUT edge after release of one record of OUT, VDD and PD."""
    time, out, vdd, pd = read_transient(path, 3)
    try:
        level = float(np.median(vdd))
        return settled_frequency(time, out, level, release_time(time, pd, level))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def frequencies(directory, prefix, controls):
    """Frequency over the last periods and first OUT edge after release, at each control voltage."""
    frequency, first = [], []
    for control in controls:
        result, edge = settled_record(directory / f"{prefix}_{control:.3f}.txt")
        frequency.append(result.frequency)
        first.append(edge)
    return np.array(frequency), np.array(first)


# STEP 1: V-TO-I STAGE

def vtoi_controls():
    start, stop, step = VTOI_SWEEP
    return np.round(np.arange(start, stop + step / 2, step), 3)


def vtoi_deck(place, supply):
    vdd = number(supply)
    start, stop, step = VTOI_SWEEP
    sweep = f"dc vctl_src {number(start)} {number(stop)} {number(step)}"
    saved = "v(VCTL) v(VREF) i(vtc) i(vref_src)"
    name = volts(supply)
    return head(f"V-to-I stage into the delay stage's switches at VDD = {supply:g} V, Ct held at mid-supply", place) + levels() + f"""\

* PINS as in the whole-VCO fixture
vvdd VDD 0 {vdd}
vctl_src vctl_s 0 {number(start)}
rctl vctl_s VCTL 1k
vref_src vref_s 0 {number(VREF)}
rref vref_s VREF 100
ibias 0 IBIAS 10u
rbias IBIAS 0 10meg
vpd PD 0 0

* CONTROL CURRENT as chevco wires it
xcontrol VCTL VREF IBIAS PD X X SUM PDB VDD 0 control
xsources SUM ICH IDIS PD PDB VDD 0 sources

* BENCH CONDITION
* The delay stage's switches are held where they sit on a ramp, with TC at mid-supply. FB low
* passes the charge current into TC and dumps the discharge current, and FB high does the reverse.
xdelay FB TC ICH IDIS PD VDD 0 delay
vtc TC 0 {number(supply / 2)}
vfb FB 0 0

.control
save {saved}
{sweep}
wrdata vtoi_{name}_charge.txt {saved}
alter vfb dc = {vdd}
{sweep}
wrdata vtoi_{name}_discharge.txt {saved}
.endc
.end
"""


class VtoISweep(NamedTuple):
    control: np.ndarray  # V, Vctl at each point
    drive: np.ndarray  # V, Vctl - Vref at each point
    current: np.ndarray  # A, Ic at each point
    rvtoi: float  # Ohm, from the current into VREF


def vtoi_step(directory, place, supply):
    """Vctl, drive, Ic and VREF's resistor at one supply."""
    name = volts(supply)
    simulate(directory, f"vtoi_{name}", vtoi_deck(place, supply))
    charge = read_columns(directory / f"vtoi_{name}_charge.txt", 8)
    discharge = read_columns(directory / f"vtoi_{name}_discharge.txt", 8)
    if charge.shape != discharge.shape or not np.allclose(charge[0], discharge[0]):
        raise MeasureError(f"{directory}: the charge and discharge sweeps at {supply:g} V differ in their Vctl points")
    controls = vtoi_controls()
    if charge.shape[1] != controls.size or not np.allclose(charge[0], controls, atol=1e-6):
        raise MeasureError(f"{directory}: {charge.shape[1]} V-to-I points at {supply:g} V, {controls.size} expected "
                           f"from {controls[0]:g} to {controls[-1]:g} V")

    drive = charge[1] - charge[3]
    # vtc takes the charge current in, and gives the discharge current out
    current = harmonic(charge[5], -discharge[5])

    # VREF takes Iv back through its 100 Ohm
    reference = charge[7]
    used = drive > 0.1
    if np.count_nonzero(used) < 3:
        raise MeasureError(f"{directory}: too few V-to-I points above Vref at {supply:g} V to fit the resistor")
    slope = np.polyfit(drive[used], reference[used], 1)[0]
    if slope <= 0:
        raise MeasureError(f"{directory}: VREF current does not rise with Vctl at {supply:g} V")
    return VtoISweep(controls, drive, current, 1 / slope)


# STEP 2: HELD COPIES
# The bench current into the sources and delay stage with the switches held as in the V-to-I
# step gives the current that each ring period is set against. This is a DC figure, so it
# runs apart from the ring, whose transient it would slow by more than half.

def held_deck(place, supply, currents):
    vdd = number(supply)
    lines = []
    for current in currents:
        half = number(current / 2)
        lines += [f"alter isum_discharge dc = {half}", f"dc isum_charge {half} {half} {half}",
                  f"wrdata held_{volts(supply)}.txt i(vtc_charge) i(vtc_discharge)"]
    runs_text = "\n".join(lines)
    return head(f"sources and delay stage with held switches at VDD = {supply:g} V", place) + levels() + f"""\

* PINS after power-down release
vvdd VDD 0 {vdd}
vpd PD 0 0
vpdb PDB 0 {vdd}

* BENCH CONDITION
* Two copies, one with the charge switch held on and one with the discharge switch held on,
* each fed by a bench current into SUM.
isum_charge VDD SUMC 1u
xsources_charge SUMC ICHC IDISC PD PDB VDD 0 sources
xdelay_charge 0 TCC ICHC IDISC PD VDD 0 delay
vtc_charge TCC 0 {number(supply / 2)}
isum_discharge VDD SUMD 1u
xsources_discharge SUMD ICHD IDISD PD PDB VDD 0 sources
xdelay_discharge VDD TCD ICHD IDISD PD VDD 0 delay
vtc_discharge TCD 0 {number(supply / 2)}

.control
set appendwrite
save i(vtc_charge) i(vtc_discharge)
{runs_text}
.endc
.end
"""


def held_currents(path, currents):
    """Harmonic mean of the held charge and discharge currents, one row for each bench current."""
    table = read_columns(path, 4)
    if table.shape[1] != len(currents) or not np.allclose(table[0], np.asarray(currents) / 2, rtol=1e-6):
        raise MeasureError(f"{path}: the rows do not follow the bench currents {list(currents)}")
    # vtc_charge takes the charge current in, and vtc_discharge gives the discharge current out
    return harmonic(table[1], -table[3])


def held_step(directory, place, supply, currents):
    path = directory / f"held_{volts(supply)}.txt"
    path.unlink(missing_ok=True)
    simulate(directory, f"held_{volts(supply)}", held_deck(place, supply, currents))
    return held_currents(path, currents)


# STEP 3: RING
# The sources, the VCO core and the outputs as chevco holds them, fed by bench currents into SUM.
# The sources stay in on purpose: their outputs swing each time a switch turns, which moves the
# ramp current by several percent.

RING_SAVED = "v(OUT) v(VDD) v(PD)"


def ring_period(supply, current):
    """A period a little longer than the ring's, only to size its runs."""
    return 2 * CT_DV_PER_VOLT * supply / current + 2 * TD_GUESS


def ring_run(supply, current):
    return math.ceil((RELEASE + (PERIODS + 3) * ring_period(supply, current)) / 0.1e-6) * 0.1e-6


def ring_deck(place, supply, currents):
    vdd = number(supply)
    lines = []
    for index, current in enumerate(currents):
        lines += [
            f"alter isum dc = {number(current / 2)}",
            transient(ring_run(supply, current)),
            f"wrdata ring_{volts(supply)}_{index}.txt {RING_SAVED}",
        ]
    runs_text = "\n".join(lines)
    return head(f"sources, VCO core and outputs from bench currents at VDD = {supply:g} V", place) + levels() + f"""\

* SUPPLIES AND PINS
* PD and PDB are driven without the fixture's 1 kOhm, because through it runs stopped with
* "timestep too small" on PD at the Schmitt trigger's switching instant.
vvdd VDD 0 {vdd}
vvddl VDDL 0 {{vddl}}
vpd PD 0 pwl(0 {vdd} {number(RELEASE)} {vdd} {number(RELEASE + 1e-9)} 0)
vpdb PDB 0 pwl(0 0 {number(RELEASE)} 0 {number(RELEASE + 1e-9)} {vdd})
vtest test_s 0 {{vddl}}
rtest test_s TEST 1k

* BENCH CONDITION
* A bench current into SUM in place of the control level.
isum VDD SUM 1u

xsources SUM ICH IDIS PD PDB VDD 0 sources
xcore ICH IDIS PD OUT VDD 0 vco_core
xoutputs OUT TEST LCLK VDDL 0 outputs

* FIXTURE LOADS
cout OUT 0 100f
clclk LCLK 0 5f

.control
save {RING_SAVED}
{runs_text}
.endc
.end
"""


def ring_step(directory, place, supply, currents):
    """Period and first OUT edge after release at each bench current."""
    simulate(directory, f"ring_{volts(supply)}", ring_deck(place, supply, currents))
    periods, first = [], []
    for index in range(len(currents)):
        result, edge = settled_record(directory / f"ring_{volts(supply)}_{index}.txt")
        periods.append(1 / result.frequency)
        first.append(edge)
    return np.array(periods), np.array(first)


# MODEL EQUATIONS
# As model/chevco.va computes them, to size the runs and to test the fit against.

def supply_value(parameters, name, vdd):
    """A fitted line's value at VDD, held at the ends of the fitted range as the model holds it."""
    step = min(max(vdd, VDD_RANGE[0]), VDD_RANGE[1]) - VDD_REF
    return parameters[name] * (1 + parameters[f"{name}_vdd"] * step)


def charge_current(parameters, control, vdd, vref=VREF):
    """Ic at Vctl = control: the floor, and the pass device's share above it, rounded at its turn-off."""
    gain = supply_value(parameters, "gain", vdd)
    offset = supply_value(parameters, "offset", vdd)
    least = offset * supply_value(parameters, "floor_share", vdd)
    passing = offset - least + gain * (control - vref)
    soft = gain * VSOFT
    return least + 0.5 * (passing + math.sqrt(passing * passing + soft * soft))


def expected_period(parameters, control, vdd):
    """Period that the model's own equations give, only to size its runs and the transistors'."""
    current = charge_current(parameters, control, vdd)
    if current <= 0:
        raise MeasureError(f"fitted charge current at {control:g} V is not positive")
    return 2 * supply_value(parameters, "ct_dv", vdd) / current + 2 * supply_value(parameters, "td", vdd)


def kink(parameters, vdd, vref=VREF):
    """Vctl at which the pass device turns off."""
    offset = supply_value(parameters, "offset", vdd)
    share = supply_value(parameters, "floor_share", vdd)
    return vref - offset * (1 - share) / supply_value(parameters, "gain", vdd)


# THE MODEL IN THE FIXTURE

def instance(parameters):
    return " ".join(f"{name}={number(value)}" for name, value in parameters.items())


def model_run(parameters, control, vdd):
    period = expected_period(parameters, control, vdd)
    first = parameters["first_ramp"] * period / 2
    return math.ceil((RELEASE + first + (PERIODS + 2) * period) / 0.1e-6) * 0.1e-6


def vco_run(parameters, control, vdd):
    period = expected_period(parameters, control, vdd)
    return math.ceil((RELEASE + WAKE + (PERIODS + 2) * period) / 0.1e-6) * 0.1e-6


def point_runs(controls, runs, prefix):
    """Control lines that run each point and write its OUT, VDD and PD."""
    lines = []
    for control, run in zip(controls, runs):
        lines += [
            f"alter vctl_src dc = {control:.3f}",
            transient(run),
            f"wrdata {prefix}_{control:.3f}.txt v(OUT) v(VDD) v(PD)",
        ]
    return "\n".join(lines)


def model_deck(title, preamble, card, parameters, vdd, controls, prefix):
    """The model in the whole-VCO fixture. card defines MODEL_NAME, and parameters only size the runs."""
    runs = [model_run(parameters, control, vdd) for control in controls]
    return f"""* chevco {title}
{preamble}
{card}
.subckt chevco VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL VSS
nmodel VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL VSS {MODEL_NAME}
.ends
{fixture(controls[0])}
.control
save v(OUT) v(VDD) v(PD)
{point_runs(controls, runs, prefix)}
.endc
.end
"""


def fitted_card(parameters):
    return f".model {MODEL_NAME} chevco {instance(parameters)}"


def corner_card(path):
    return f".include {path}"


def model_step(directory, place, card, parameters, controls):
    text = model_deck("model in the whole-VCO fixture", f".include {place['header']}", card, parameters, place["vdd"], controls, "model")
    simulate(directory, "model", text)
    return frequencies(directory, "model", controls)


# THE TRANSISTORS

def vco_deck(place, parameters, controls):
    runs = [vco_run(parameters, control, place["vdd"]) for control in controls]
    return head("whole VCO at the agreement points, as the tune bench drives it", place) + levels() + f"""\
{fixture(controls[0])}
.control
save v(OUT) v(VDD) v(PD)
{point_runs(controls, runs, "vco")}
.endc
.end
"""


def vco_step(directory, place, parameters, controls):
    simulate(directory, "vco", vco_deck(place, parameters, controls))
    return frequencies(directory, "vco", controls)


# FIT

def extracted(netlist):
    """The cells that signoff gave the bench as extracted netlists."""
    return re.findall(r"(?m)^\* (\w+), extracted", Path(netlist).read_text(errors="replace"))


def label(control):
    return f"{control:.2f}".replace(".", "v")


def fit(directory, place):
    """One parameter set from the block benches at both fit supplies, and the lines it prints."""
    sweeps, floors, rings, periods, firsts = [], [], [], [], []
    for supply in SUPPLIES:
        sweep = vtoi_step(directory, place, supply)
        at_points = np.interp(POINTS, sweep.control, sweep.current)
        ramps = held_step(directory, place, supply, at_points)
        period, first = ring_step(directory, place, supply, at_points)
        sweeps.append(sweep)
        floors.append(floor_fit(sweep.control, sweep.current, FLOOR_TO))
        rings.append(ramps)
        periods.append(period)
        firsts.append(first)

    line = [sweep.control >= LINE_FROM - 1e-6 for sweep in sweeps]
    vtoi = supply_vtoi_fit(SUPPLIES, [sweep.drive[used] for sweep, used in zip(sweeps, line)],
                           [sweep.current[used] for sweep, used in zip(sweeps, line)], VDD_REF)
    share = supply_line(SUPPLIES, [floor.current / vtoi.offset.at(supply) for floor, supply in zip(floors, SUPPLIES)], VDD_REF)
    ramp = supply_ramp_fit(SUPPLIES, rings, periods, VDD_REF)
    each = [np.full(len(ring), supply) for supply, ring in zip(SUPPLIES, rings)]
    first_ramp = first_ramp_fit(np.concatenate(rings), np.concatenate(firsts),
                                ramp.ct_dv.at(np.concatenate(each)), ramp.td.at(np.concatenate(each)))
    parameters = {
        "gain": vtoi.gain.value,
        "gain_vdd": vtoi.gain.slope,
        "offset": vtoi.offset.value,
        "offset_vdd": vtoi.offset.slope,
        "floor_share": share.value,
        "floor_share_vdd": share.slope,
        "ct_dv": ramp.ct_dv.value,
        "ct_dv_vdd": ramp.ct_dv.slope,
        "td": ramp.td.value,
        "td_vdd": ramp.td.slope,
        "first_ramp": first_ramp,
        "rvtoi": float(np.mean([sweep.rvtoi for sweep in sweeps])),
    }

    lines = [f"# model {instance(parameters)}"]
    for supply, floor, ring, period in zip(SUPPLIES, floors, rings, periods):
        lines.append(f"# fit at {supply:.1f} V  gain {vtoi.gain.at(supply) * MEGA:.5g} uA/V  offset {vtoi.offset.at(supply) * MEGA:.4g} uA  "
                     f"floor {floor.current * MEGA:.4g} uA (spread {floor.worst_pct:.2g} %)  kink {kink(parameters, supply):.4g} V  "
                     f"ct_dv {ramp.ct_dv.at(supply) * 1e12:.4g} pC  td {ramp.td.at(supply) * 1e9:.4g} ns")
        for current, time in zip(ring, period):
            lines.append(f"# ring {supply:.1f} V  {current * MEGA:.4g} uA  period {time * 1e9:.5g} ns")
    figures = [
        f"gain_ua_per_v = {vtoi.gain.value * MEGA:.6g}",
        f"gain_vdd_pct_per_v = {100 * vtoi.gain.slope:.4g}",
        f"offset_ua = {vtoi.offset.value * MEGA:.6g}",
        f"offset_vdd_pct_per_v = {100 * vtoi.offset.slope:.4g}",
        f"vtoi_fit_pct = {vtoi.worst_pct:.4g}",
        f"floor_share = {share.value:.6g}",
        f"floor_share_vdd_pct_per_v = {100 * share.slope:.4g}",
        f"floor_fit_pct = {max(floor.worst_pct for floor in floors):.4g}",
        f"ct_dv_pc = {ramp.ct_dv.value * 1e12:.6g}",
        f"ct_dv_vdd_pct_per_v = {100 * ramp.ct_dv.slope:.4g}",
        f"td_ns = {ramp.td.value * 1e9:.6g}",
        f"td_vdd_pct_per_v = {100 * ramp.td.slope:.4g}",
        f"ramp_fit_pct = {ramp.worst_pct:.4g}",
        f"first_ramp = {first_ramp:.6g}",
        f"rvtoi_kohm = {parameters['rvtoi'] / 1e3:.6g}",
    ]
    return parameters, lines, figures


def committed_difference(fitted, committed):
    """Largest relative difference in percent, and where, over each line at both fit supplies,
    first_ramp and rvtoi."""
    differences = []
    for supply in SUPPLIES:
        for name in LINES:
            new, old = supply_value(fitted, name, supply), supply_value(committed, name, supply)
            differences.append((abs(new - old) / abs(old), f"{name} at {supply:.1f} V"))
    for name in ("first_ramp", "rvtoi"):
        differences.append((abs(fitted[name] - committed[name]) / abs(committed[name]), name))
    worst, where = max(differences)
    if not math.isfinite(worst):
        raise MeasureError(f"no finite difference from the committed set at {where}")
    return 100 * worst, where


def place_record(place):
    return {
        "corner": place["corner"],
        "extracted": extracted(place["netlist"]),
        "process": place["process"],
        "vdd": place["vdd"],
        "vddl": place["vddl"],
        "temp": place["temp"],
    }


def fit_bench(directory):
    """Fit the corner's set, print it with the model's own slope and its distance from the committed set."""
    place = corner()
    directory = directory.resolve()
    CPU.clear()

    parameters, lines, figures = fit(directory, place)
    record = {**place_record(place), "fit_supplies": list(SUPPLIES), "parameters": parameters}
    (directory / "fit.json").write_text(json.dumps(record, indent=2) + "\n")

    f_model, _ = model_step(directory, place, fitted_card(parameters), parameters, POINTS)
    committed = read_corner_file(CORNERS / f"{place['corner']}.spice")
    difference, where = committed_difference(parameters, committed)

    for control, model in zip(POINTS, f_model):
        lines.append(f"# vctl {control:.2f} V  VDD {place['vdd']:.1f} V  model {model / MEGA:.5g} MHz")
    lines.append(f"# largest difference from model/corners/{place['corner']}.spice: {difference:.3g} % in {where}")
    lines += cpu_lines()
    lines += figures
    lines.append(f"gain_mhz_per_v = {(f_model[-1] - f_model[0]) / (POINTS[-1] - POINTS[0]) / MEGA:.6g}")
    lines.append(f"committed_diff_pct = {difference:.6g}")
    return lines


# AGREEMENT

def agree_bench(directory, controls):
    """The committed set of the corner against the whole transistor VCO at the bench's supply."""
    place = corner()
    directory = directory.resolve()
    CPU.clear()

    path = CORNERS / f"{place['corner']}.spice"
    parameters = read_corner_file(path)
    f_model, first_model = model_step(directory, place, corner_card(path), parameters, controls)
    f_vco, first_vco = vco_step(directory, place, parameters, controls)
    error = worst_error_pct(f_model, f_vco)

    record = {**place_record(place), "parameters": parameters, "controls": list(controls),
              "f_model": list(f_model), "f_transistor": list(f_vco), "error_pct": error}
    (directory / "agree.json").write_text(json.dumps(record, indent=2) + "\n")

    lines = [f"# model {instance(parameters)} from {path.relative_to(ROOT)}"]
    for control, model, vco in zip(controls, f_model, f_vco):
        lines.append(f"# vctl {control:.2f} V  VDD {place['vdd']:.1f} V  model {model / MEGA:.5g} MHz  transistors {vco / MEGA:.5g} MHz  "
                     f"error {100 * (model - vco) / vco:+.3f} %")
    for control, model, vco in zip(controls, first_model, first_vco):
        lines.append(f"# vctl {control:.2f} V  first OUT edge after release  model {model * MEGA:.3g} us  "
                     f"transistors {vco * MEGA:.3g} us")
    lines += cpu_lines()
    for control, model, vco in zip(controls, f_model, f_vco):
        lines.append(f"f_model_{label(control)}_mhz = {model / MEGA:.6g}")
        lines.append(f"f_transistor_{label(control)}_mhz = {vco / MEGA:.6g}")
    lines.append(f"error_pct = {error:.6g}")
    return lines


# RECORDS AND CORNER FILES

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None


def finite_parameters(path, values):
    try:
        parameters = {name: float(values[name]) for name in FITTED}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: no usable parameter {error}") from None
    if not all(math.isfinite(value) for value in parameters.values()):
        raise MeasureError(f"{path}: NaN or infinite parameter")
    return parameters


def read_record(path):
    """A fit record (fit.json) or an agreement record (agree.json) of one corner and supply."""
    record = read_json(path)
    if not isinstance(record, dict):
        raise MeasureError(f"{path}: not a record")
    parameters = finite_parameters(path, record.get("parameters"))
    try:
        values = {name: float(record[name]) for name in ("vdd", "vddl", "temp")}
        names = {name: str(record[name]) for name in ("corner", "process")}
        drawn = [str(name) for name in record["extracted"]]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: no usable {error} in the record") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path}: NaN or infinite value in the record")
    result = {**names, **values, "parameters": parameters, "extracted": drawn}
    if "error_pct" in record:
        try:
            controls = [float(value) for value in record["controls"]]
            f_model = [float(value) for value in record["f_model"]]
            f_vco = [float(value) for value in record["f_transistor"]]
            error = float(record["error_pct"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{path}: no usable {error} in the agreement record") from None
        if not len(controls) == len(f_model) == len(f_vco) or not controls:
            raise MeasureError(f"{path}: the agreement record's points differ in length")
        if not all(math.isfinite(value) for value in (*controls, *f_model, *f_vco, error)):
            raise MeasureError(f"{path}: NaN or infinite value in the agreement record")
        result.update(controls=controls, f_model=f_model, f_transistor=f_vco, error_pct=error)
    return result


def corner_text(record):
    values = record["parameters"]
    drawn = record["extracted"]
    source = f"with {listed(drawn)} extracted" if drawn else "on the schematics"
    lines = [
        "* Generated by `python3 -m measure.model corners` (make model-corners) from the fit bench's record. Do not edit.",
        f"* chevco Verilog-A model, {record['corner']} corner ({record['process']}, {record['temp']:g} C), "
        f"fitted at {listed([f'{supply:.1f}' for supply in SUPPLIES])} V {source}",
        f".model {MODEL_NAME} chevco",
    ]
    lines += [f"+ {name}={values[name]:.10g}" for name in FITTED]
    return "\n".join(lines) + "\n"


def read_corner_file(path):
    """The parameter set of a corner file, which must hold MODEL_NAME's card and every fitted parameter once."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file, make model-corners writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    card, values = False, {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields == [".model", MODEL_NAME, "chevco"] and not card:
            card = True
            continue
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)", line.strip())
        if not card or not match:
            raise MeasureError(f"{path}:{number}: not a line of the {MODEL_NAME} card: {line.strip()[:60]}")
        name, value = match.groups()
        if name not in FITTED or name in values:
            raise MeasureError(f"{path}:{number}: {'repeated' if name in values else 'unknown'} parameter {name}")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {value}") from None
    if not card:
        raise MeasureError(f"{path}: no .model {MODEL_NAME} chevco card")
    missing = [name for name in FITTED if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return finite_parameters(path, values)


def write_corners(output, paths):
    """One corner file for each fit record, named after its corner."""
    records = [read_record(path) for path in paths]
    names = [record["corner"] for record in records]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"more than one fit record of {', '.join(repeated)}")
    output.mkdir(parents=True, exist_ok=True)
    lines = []
    for record in records:
        path = output / f"{record['corner']}.spice"
        path.write_text(corner_text(record))
        lines.append(f"# wrote {path}")
    return lines


# SWEEP

def sweep_corner(record, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{ROOT}/build/model/chevco.osdi'\n")
    preamble = f".param vdd={record['vdd']:g} vddl={record['vddl']:g}"
    title = f"model sweep at the {record['corner']} corner, VDD = {record['vdd']:g} V"
    text = model_deck(title, preamble, fitted_card(record["parameters"]), record["parameters"], record["vdd"], SWEEP, "sweep")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    simulate(folder, "sweep", text, environment)
    frequency, _ = frequencies(folder, "sweep", SWEEP)
    return frequency / MEGA


def sweep(work, output, paths):
    work = work.resolve()
    output.mkdir(parents=True, exist_ok=True)
    rows = []
    for path in paths:
        record = read_record(path)
        if "error_pct" not in record:
            raise MeasureError(f"{path}: not an agreement record")
        name = f"{record['corner']}_{volts(record['vdd'])}"
        frequency = sweep_corner(record, work / name)
        tuning = SWEEP >= LINE_FROM - 1e-6
        line = line_fit(SWEEP[tuning], frequency[tuning])
        csv = output / f"{name}.csv"
        csv.write_text("vctl_v,f_mhz\n" + "".join(f"{control:.3f},{value:.6g}\n" for control, value in zip(SWEEP, frequency)))
        rows.append((record, line, frequency))
    (output / "README.md").write_text(sweep_report(rows))
    return [f"# {record['corner']} at {record['vdd']:.1f} V  gain {line.slope:.4g} MHz/V  f {frequency[0]:.4g} to {frequency[-1]:.4g} MHz  "
            f"linearity {line.linearity_pct:.3g} %  below Vref {record['error_pct']:.3g} %" for record, line, frequency in rows]


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def sweep_report(rows):
    at = lambda value: int(np.argmin(np.abs(SWEEP - value)))
    line_rows = "\n".join(
        f"| {record['corner']} | {record['process']} | {record['vdd']:.1f} | {record['temp']:g} | {line.slope:.2f} | "
        f"{frequency[0]:.3f} | {frequency[at(LINE_FROM)]:.3f} | {frequency[-1]:.2f} | {line.linearity_pct:.2f} |"
        for record, line, frequency in rows
    )
    controls = rows[0][0]["controls"]
    below_rows = "\n".join(
        f"| {record['corner']} | {record['vdd']:.1f} | "
        + " | ".join(f"{vco / MEGA:.4f} / {model / MEGA:.4f} ({100 * (model - vco) / vco:+.2f} %)"
                     for model, vco in zip(record["f_model"], record["f_transistor"]))
        + f" | {record['error_pct']:.2f} |"
        for record, _, _ in rows
    )
    fitted = {}
    for record, _, _ in rows:
        fitted.setdefault(record["corner"], record["parameters"])
    parameter_rows = "\n".join(
        f"| {name} | {values['gain'] * MEGA:.3f} | {values['gain_vdd']:.4f} | {values['offset'] * MEGA:.4f} | "
        f"{values['offset_vdd']:.4f} | {values['floor_share']:.4f} | {values['floor_share_vdd']:.4f} | "
        f"{values['ct_dv'] * 1e12:.4f} | {values['ct_dv_vdd']:.4f} | "
        f"{values['td'] * 1e9:.3f} | {values['td_vdd']:.4f} | {values['first_ramp']:.3f} | {values['rvtoi'] / 1e3:.2f} |"
        for name, values in fitted.items()
    )
    first, last = SWEEP[0], SWEEP[-1]
    drawn = sorted({cell for record, _, _ in rows for cell in record["extracted"]})
    source = (f"The transistor runs simulated {listed(drawn)} from their extracted netlists and the other cells from their schematics."
              if drawn else "The transistor runs simulated the schematics of every cell.")
    header = " | ".join(f"{control:g} V" for control in controls)
    return f"""# Model sweep

The sweep comes from the Verilog-A model alone, with the committed parameter set of each corner
(`model/corners/CORNER.spice`). The run is `make model-sweep`. It swept the model from {first:.1f}
to {last:.1f} V, in 50 mV steps below {LINE_FROM:.1f} V and 10 mV steps above, in one ngspice run at each
corner and supply end, and measured each
point over the last {PERIODS} periods after a power-down release. `CORNER_3v0.csv` and
`CORNER_3v6.csv` hold the frequency against Vctl. Gain and linearity are taken over the
{np.count_nonzero(SWEEP >= LINE_FROM - 1e-6)} points from {LINE_FROM:.1f} to {last:.1f} V, linearity as the largest deviation from the
least-squares line in percent of its span.

| corner | process | VDD (V) | temp (C) | gain (MHz/V) | f at {first:.1f} V (MHz) | f at {LINE_FROM:.1f} V (MHz) | f at {last:.1f} V (MHz) | linearity (% of span) |
|---|---|---|---|---|---|---|---|---|
{line_rows}

Below Vref the pass device is off and the model runs on its floor. The same committed sets
were held there to the whole transistor VCO by `signoff run records/model_below.toml`, which
runs the model bench at {listed([f"{control:g}" for control in controls])} V and each supply end. {source}
Each cell gives the transistors' frequency and the model's in MHz, and the model's error.

| corner | VDD (V) | {header} | largest error (%) |
|---|---|{"---|" * len(controls)}---|
{below_rows}

The committed parameters of each corner, with each supply term in 1/V as the model takes it:

| corner | gain (uA/V) | gain_vdd | offset (uA) | offset_vdd | floor_share | floor_share_vdd | ct_dv (pC) | ct_dv_vdd | td (ns) | td_vdd | first_ramp | rvtoi (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
{parameter_rows}
"""


# COMMAND LINE

def controls_list(text):
    try:
        values = tuple(float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of voltages: {text}") from None
    if not values or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"empty or repeated voltages: {text}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description="Fit the chevco Verilog-A model and hold it to the transistors.")
    commands = parser.add_subparsers(dest="command", required=True)
    fitting = commands.add_parser("fit", help="fit the set of the corner that signoff gives, against its committed corner file")
    fitting.add_argument("dir", type=Path, metavar="DIR", help="the bench's run folder ($SIGNOFF_DIR)")
    agreeing = commands.add_parser("agree", help="hold the committed set of the corner to the whole transistor VCO")
    agreeing.add_argument("dir", type=Path, metavar="DIR", help="the bench's run folder ($SIGNOFF_DIR)")
    agreeing.add_argument("--points", type=controls_list, default=POINTS, help="control voltages, with commas between them")
    cornering = commands.add_parser("corners", help="write one corner file for each fit record")
    cornering.add_argument("output", type=Path, metavar="OUTPUT", help="folder for CORNER.spice")
    cornering.add_argument("records", type=Path, nargs="+", metavar="FIT", help="fit.json of each corner")
    swept = commands.add_parser("sweep", help="sweep the model of each agreement record")
    swept.add_argument("work", type=Path, metavar="WORK", help="folder for the sweep runs")
    swept.add_argument("output", type=Path, metavar="OUTPUT", help="folder for the CSV files and README.md")
    swept.add_argument("records", type=Path, nargs="+", metavar="AGREE", help="agree.json of each corner and supply")
    args = parser.parse_args(argv)

    # nothing is printed until every figure is known
    try:
        if args.command == "fit":
            lines = fit_bench(args.dir)
        elif args.command == "agree":
            lines = agree_bench(args.dir, args.points)
        elif args.command == "corners":
            lines = write_corners(args.output, args.records)
        else:
            lines = sweep(args.work, args.output, args.records)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
