import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .fit import first_ramp_fit, harmonic, supply_ramp_fit, supply_vtoi_fit, worst_error_pct
from .linear import line_fit
from .waveform import crossings, oscillation, release_time
from .wrdata import MeasureError, read_columns, read_transient

ROOT = Path(__file__).resolve().parents[1]
MEGA = 1e6
POINTS = (1.35, 1.8, 2.4)  # V, where the model is held to the transistors
SUPPLIES = (3.0, 3.6)  # V, the fit's own supplies, whatever supply the bench runs at
VDD_REF = 3.3  # V, reference of the model's supply lines, VNOM in model/chevco.va
VDD_RANGE = (3.0, 3.6)  # V, the model holds its lines at these ends, VLOW and VHIGH
VTOI_STEPS = 25  # 1.2 to 2.4 V in 50 mV
RELEASE = 0.2e-6  # s, PD release in every deck
PERIODS = 3  # whole periods measured at the end of each run
SETTLED_PCT = 0.1  # the period before the measured ones must match their mean this closely
MAX_STEP = 1e-9  # s, in every transient
CT_DV_PER_VOLT = 0.33e-12  # C/V, a tenth or more above the fitted ct_dv / VDD, only to size the ring runs
TD_GUESS = 5e-9  # s
WAKE = 1e-6  # s, the whole VCO's first edge after release (0.92 us at most) and its settling
FITTED = ("gain", "gain_vdd", "offset", "offset_vdd", "ct_dv", "ct_dv_vdd", "td", "td_vdd", "first_ramp", "rvtoi")
SWEEP = np.round(np.arange(1.2, 2.4 + 1e-9, 0.01), 3)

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
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output, stderr=subprocess.STDOUT, env=environment)
    found = SPICE_ERROR.search(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice run {deck} failed ({reason}), see {log}")


def number(value):
    return f"{value:.8g}"


def head(title, place):
    return f"* chevco model fit: {title}\n.include {place['header']}\n.include {place['netlist']}\n"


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

def vtoi_deck(place, supply):
    vdd = number(supply)
    stop = POINTS[-1]
    step = (stop - 1.2) / (VTOI_STEPS - 1)
    sweep = f"dc vctl_src 1.2 {stop} {number(step)}"
    saved = "v(VCTL) v(VREF) i(vtc) i(vref_src)"
    name = volts(supply)
    return head(f"V-to-I stage into the delay stage's switches at VDD = {supply:g} V, Ct held at mid-supply", place) + f"""\
.include {ROOT}/spice/control.spice

* PINS as in the whole-VCO fixture
vvdd VDD 0 {vdd}
vctl_src vctl_s 0 1.2
rctl vctl_s VCTL 1k
vref_src vref_s 0 1.2
rref vref_s VREF 100
ibias 0 IBIAS 10u
rbias IBIAS 0 10meg
vpd PD 0 0

* The switches keep ICH and IDIS where they sit on a ramp. FB low passes the charge current
* into TC and dumps the discharge current, and FB high does the reverse.
xcontrol VCTL VREF IBIAS PD X X ICH IDIS VDD 0 control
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


def vtoi_step(directory, place, supply):
    """Drive Vctl - Vref, charge current and VREF's resistor at one supply, and Ic at each point."""
    name = volts(supply)
    simulate(directory, f"vtoi_{name}", vtoi_deck(place, supply))
    charge = read_columns(directory / f"vtoi_{name}_charge.txt", 8)
    discharge = read_columns(directory / f"vtoi_{name}_discharge.txt", 8)
    if charge.shape != discharge.shape or not np.allclose(charge[0], discharge[0]):
        raise MeasureError(f"{directory}: the charge and discharge sweeps at {supply:g} V differ in their Vctl points")
    if charge.shape[1] != VTOI_STEPS:
        raise MeasureError(f"{directory}: {charge.shape[1]} V-to-I points at {supply:g} V, {VTOI_STEPS} expected")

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

    return drive, current, 1 / slope, np.interp(POINTS, charge[0], current)


# STEP 2: HELD COPIES
# The bench current into the mirror and delay stage with the switches held as in the V-to-I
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
    return head(f"mirror and delay stage with held switches at VDD = {supply:g} V", place) + f"""\

* PINS after power-down release
vvdd VDD 0 {vdd}
vpd PD 0 0
vpdb PDB 0 {vdd}

* HELD COPIES, one with the charge switch on and one with the discharge switch on
isum_charge VDD SUMC 1u
xmirror_charge SUMC ICHC IDISC PD PDB VDD 0 mirror
xdelay_charge 0 TCC ICHC IDISC PD VDD 0 delay
vtc_charge TCC 0 {number(supply / 2)}
isum_discharge VDD SUMD 1u
xmirror_discharge SUMD ICHD IDISD PD PDB VDD 0 mirror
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


# STEP 3: DELAY STAGE, CT, SCHMITT TRIGGER AND CHAIN

# RING CORE
# The cells between the mirror's outputs and OUT, wired as in vco_core and chevco, with the wire
# loads of those levels. A cell added to the core is placed here, and in the model bench's cell
# list in signoff/chevco.toml.
RING_CORE = """\
xdelay FB TC ICH IDIS PD VDD 0 delay
xtcap TC 0 tcap
xschmitt TC S VDD 0 schmitt
xchain S PD FB OUT VDD 0 chain
xlshift OUT TEST LCLK VDDL 0 lshift
xcw_ich ICH 0 cparasitic c=2f
xcw_idis IDIS 0 cparasitic c=2f
xcw_fb FB 0 cparasitic c=4f
xcw_tc TC 0 cparasitic c=2f
xcw_s S 0 cparasitic c=1f
xcw_out OUT 0 cparasitic c=5f
xcw_lclk LCLK 0 cparasitic c=3f
"""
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
    return head(f"delay stage, Ct, Schmitt trigger and chain from bench currents at VDD = {supply:g} V", place) + f"""\

* SUPPLIES AND PINS
* PD and PDB are driven without the fixture's 1 kOhm, because through it runs stopped with
* "timestep too small" on PD at the Schmitt trigger's switching instant.
vvdd VDD 0 {vdd}
vvddl VDDL 0 {{vddl}}
vpd PD 0 pwl(0 {vdd} {number(RELEASE)} {vdd} {number(RELEASE + 1e-9)} 0)
vpdb PDB 0 pwl(0 0 {number(RELEASE)} 0 {number(RELEASE + 1e-9)} {vdd})
vtest test_s 0 {{vddl}}
rtest test_s TEST 1k

* The mirror turns the bench current into the charge and discharge sources, because their
* output swing at each turn of a switch moves the ramp current by several percent.
isum VDD SUM 1u
xmirror SUM ICH IDIS PD PDB VDD 0 mirror
xcw_sum SUM 0 cparasitic c=6f

{RING_CORE}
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


# STEP 4: THE MODEL

def instance(parameters):
    return " ".join(f"{name}={number(value)}" for name, value in parameters.items())


def expected_period(parameters, control, vdd):
    """Period that the model's own equations give, only to size its runs and the transistors'."""
    supply = min(max(vdd, VDD_RANGE[0]), VDD_RANGE[1]) - VDD_REF

    def line(name):
        return parameters[name] * (1 + parameters[f"{name}_vdd"] * supply)

    current = line("offset") + line("gain") * max(control - 1.2, 0)
    if current <= 0:
        raise MeasureError(f"fitted charge current at {control:g} V is not positive")
    return 2 * line("ct_dv") / current + 2 * line("td")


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


def model_deck(title, preamble, parameters, vdd, controls, prefix):
    runs = [model_run(parameters, control, vdd) for control in controls]
    return f"""* chevco {title}
{preamble}
.model chevco_va chevco
.subckt chevco VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL VSS
nmodel VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL VSS chevco_va {instance(parameters)}
.ends
{fixture(controls[0])}
.control
save v(OUT) v(VDD) v(PD)
{point_runs(controls, runs, prefix)}
.endc
.end
"""


def model_step(directory, place, parameters):
    text = model_deck("model fit: model at the agreement points", f".include {place['header']}", parameters, place["vdd"], POINTS, "model")
    simulate(directory, "model", text)
    return frequencies(directory, "model", POINTS)


# STEP 5: THE TRANSISTORS

def vco_deck(place, parameters):
    runs = [vco_run(parameters, control, place["vdd"]) for control in POINTS]
    return head("whole VCO at the agreement points, as the tune bench drives it", place) + f"""\
.include {ROOT}/spice/control.spice
.include {ROOT}/spice/vco_core.spice
.include {ROOT}/spice/chevco.spice
{fixture(POINTS[0])}
.control
save v(OUT) v(VDD) v(PD)
{point_runs(POINTS, runs, "vco")}
.endc
.end
"""


def vco_step(directory, place, parameters):
    simulate(directory, "vco", vco_deck(place, parameters))
    return frequencies(directory, "vco", POINTS)


# BENCH

def extracted(netlist):
    """The cells that signoff gave the bench as extracted netlists."""
    return re.findall(r"(?m)^\* (\w+), extracted", Path(netlist).read_text(errors="replace"))


def label(control):
    return f"{control:.2f}".replace(".", "v")


def fit(directory, place):
    """One parameter set from the block benches at both fit supplies, and the lines it prints."""
    drives, currents, resistors, rings, periods, firsts = [], [], [], [], [], []
    for supply in SUPPLIES:
        drive, current, rvtoi, at_points = vtoi_step(directory, place, supply)
        ramps = held_step(directory, place, supply, at_points)
        period, first = ring_step(directory, place, supply, at_points)
        drives.append(drive)
        currents.append(current)
        resistors.append(rvtoi)
        rings.append(ramps)
        periods.append(period)
        firsts.append(first)

    vtoi = supply_vtoi_fit(SUPPLIES, drives, currents, VDD_REF)
    ramp = supply_ramp_fit(SUPPLIES, rings, periods, VDD_REF)
    each = [np.full(len(ring), supply) for supply, ring in zip(SUPPLIES, rings)]
    first_ramp = first_ramp_fit(np.concatenate(rings), np.concatenate(firsts),
                                ramp.ct_dv.at(np.concatenate(each)), ramp.td.at(np.concatenate(each)))
    parameters = {
        "gain": vtoi.gain.value,
        "gain_vdd": vtoi.gain.slope,
        "offset": vtoi.offset.value,
        "offset_vdd": vtoi.offset.slope,
        "ct_dv": ramp.ct_dv.value,
        "ct_dv_vdd": ramp.ct_dv.slope,
        "td": ramp.td.value,
        "td_vdd": ramp.td.slope,
        "first_ramp": first_ramp,
        "rvtoi": float(np.mean(resistors)),
    }

    lines = [f"# model {instance(parameters)}"]
    for supply, ring, period in zip(SUPPLIES, rings, periods):
        lines.append(f"# fit at {supply:.1f} V  gain {vtoi.gain.at(supply) * MEGA:.5g} uA/V  offset {vtoi.offset.at(supply) * MEGA:.4g} uA  "
                     f"ct_dv {ramp.ct_dv.at(supply) * 1e12:.4g} pC  td {ramp.td.at(supply) * 1e9:.4g} ns")
        for current, time in zip(ring, period):
            lines.append(f"# ring {supply:.1f} V  {current * MEGA:.4g} uA  period {time * 1e9:.5g} ns")
    figures = [
        f"gain_ua_per_v = {vtoi.gain.value * MEGA:.6g}",
        f"gain_vdd_pct_per_v = {100 * vtoi.gain.slope:.4g}",
        f"offset_ua = {vtoi.offset.value * MEGA:.6g}",
        f"offset_vdd_pct_per_v = {100 * vtoi.offset.slope:.4g}",
        f"vtoi_fit_pct = {vtoi.worst_pct:.4g}",
        f"ct_dv_pc = {ramp.ct_dv.value * 1e12:.6g}",
        f"ct_dv_vdd_pct_per_v = {100 * ramp.ct_dv.slope:.4g}",
        f"td_ns = {ramp.td.value * 1e9:.6g}",
        f"td_vdd_pct_per_v = {100 * ramp.td.slope:.4g}",
        f"ramp_fit_pct = {ramp.worst_pct:.4g}",
        f"first_ramp = {first_ramp:.6g}",
        f"rvtoi_kohm = {parameters['rvtoi'] / 1e3:.6g}",
    ]
    return parameters, lines, figures


def bench(directory):
    place = corner()
    directory = directory.resolve()

    parameters, lines, figures = fit(directory, place)
    f_model, first_model = model_step(directory, place, parameters)
    f_vco, first_vco = vco_step(directory, place, parameters)
    error = worst_error_pct(f_model, f_vco)

    record = {
        "corner": place["corner"],
        "extracted": extracted(place["netlist"]),
        "process": place["process"],
        "vdd": place["vdd"],
        "vddl": place["vddl"],
        "temp": place["temp"],
        "fit_supplies": list(SUPPLIES),
        "parameters": parameters,
        "error_pct": error,
    }
    (directory / "fit.json").write_text(json.dumps(record, indent=2) + "\n")

    for control, model, vco in zip(POINTS, f_model, f_vco):
        lines.append(f"# vctl {control:.2f} V  VDD {place['vdd']:.1f} V  model {model / MEGA:.5g} MHz  transistors {vco / MEGA:.5g} MHz  "
                     f"error {100 * (model - vco) / vco:+.3f} %")
    for control, model, vco in zip(POINTS, first_model, first_vco):
        lines.append(f"# vctl {control:.2f} V  first OUT edge after release  model {model * MEGA:.3g} us  "
                     f"transistors {vco * MEGA:.3g} us")
    lines += figures
    for control, model, vco in zip(POINTS, f_model, f_vco):
        lines.append(f"f_model_{label(control)}_mhz = {model / MEGA:.6g}")
        lines.append(f"f_transistor_{label(control)}_mhz = {vco / MEGA:.6g}")
    lines.append(f"gain_mhz_per_v = {(f_model[-1] - f_model[0]) / (POINTS[-1] - POINTS[0]) / MEGA:.6g}")
    lines.append(f"error_pct = {error:.6g}")
    return lines


# SWEEP

def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    try:
        parameters = {name: float(record["parameters"][name]) for name in FITTED}
        values = {name: float(record[name]) for name in ("vdd", "vddl", "temp", "error_pct")}
        names = {name: str(record[name]) for name in ("corner", "process")}
        drawn = [str(name) for name in record["extracted"]]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: no usable {error} in the fit record") from None
    if not all(math.isfinite(value) for value in (*parameters.values(), *values.values())):
        raise MeasureError(f"{path}: NaN or infinite value in the fit record")
    return {**names, **values, "parameters": parameters, "extracted": drawn}


def sweep_corner(record, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{ROOT}/build/model/chevco.osdi'\n")
    preamble = f".param vdd={record['vdd']:g} vddl={record['vddl']:g}"
    title = f"model sweep at the {record['corner']} corner's fit, VDD = {record['vdd']:g} V"
    text = model_deck(title, preamble, record["parameters"], record["vdd"], SWEEP, "sweep")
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
        name = f"{record['corner']}_{volts(record['vdd'])}"
        frequency = sweep_corner(record, work / name)
        line = line_fit(SWEEP, frequency)
        csv = output / f"{name}.csv"
        csv.write_text("vctl_v,f_mhz\n" + "".join(f"{control:.3f},{value:.6g}\n" for control, value in zip(SWEEP, frequency)))
        rows.append((record, line, frequency))
    (output / "README.md").write_text(sweep_report(rows))
    return [f"# {record['corner']} at {record['vdd']:.1f} V  gain {line.slope:.4g} MHz/V  f {frequency[0]:.4g} to {frequency[-1]:.4g} MHz  "
            f"linearity {line.linearity_pct:.3g} %" for record, line, frequency in rows]


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def sweep_report(rows):
    line_rows = "\n".join(
        f"| {record['corner']} | {record['process']} | {record['vdd']:.1f} | {record['temp']:g} | {line.slope:.2f} | "
        f"{frequency[0]:.3f} | {frequency[-1]:.2f} | {line.linearity_pct:.2f} | {record['error_pct']:.2f} |"
        for record, line, frequency in rows
    )
    fitted = {}
    for record, _, _ in rows:
        fitted.setdefault(record["corner"], record["parameters"])
    parameter_rows = "\n".join(
        f"| {name} | {values['gain'] * MEGA:.3f} | {100 * values['gain_vdd']:.2f} | {values['offset'] * MEGA:.3f} | "
        f"{100 * values['offset_vdd']:.2f} | {values['ct_dv'] * 1e12:.4f} | {100 * values['ct_dv_vdd']:.2f} | "
        f"{values['td'] * 1e9:.3f} | {100 * values['td_vdd']:.2f} | {values['first_ramp']:.3f} | {values['rvtoi'] / 1e3:.2f} |"
        for name, values in fitted.items()
    )
    first, last = SWEEP[0], SWEEP[-1]
    drawn = sorted({cell for record, _, _ in rows for cell in record["extracted"]})
    source = (f"The block benches simulated {listed(drawn)} from their extracted netlists and the other cells from their schematics."
              if drawn else "The block benches simulated the schematics of every cell.")
    return f"""# Model sweep

These figures come from the Verilog-A model alone, not from the transistors. The run is `make
model-sweep`. For each corner it ran the model bench at both supply ends (`signoff sim
signoff/chevco.toml model --corner C --at vdd={",".join(f"{supply:.1f}" for supply in SUPPLIES)}`), which fits one parameter set for the
corner from its block benches at {listed([f"{supply:.1f}" for supply in SUPPLIES])} V. It then swept the model with that set from
{first:.1f} to {last:.1f} V in 10 mV steps, in one ngspice run at each supply. Each point is measured over
the last {PERIODS} periods after a power-down release. `CORNER_3v0.csv` and `CORNER_3v6.csv` hold the
frequency against Vctl. {source}

Linearity is the largest deviation from the least-squares line over all {len(SWEEP)} points, in
percent of the line's span. The model error is the model bench's own figure at that supply, the
largest frequency error against the transistors at {listed([f"{point:g}" for point in POINTS])} V.

| corner | process | VDD (V) | temp (C) | gain (MHz/V) | f at {first:.1f} V (MHz) | f at {last:.1f} V (MHz) | linearity (% of span) | model error (%) |
|---|---|---|---|---|---|---|---|---|
{line_rows}

The fitted parameters of each corner, with each supply term in percent per volt:

| corner | gain (uA/V) | gain_vdd | offset (uA) | offset_vdd | ct_dv (pC) | ct_dv_vdd | td (ns) | td_vdd | first_ramp | rvtoi (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|
{parameter_rows}
"""


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description="Fit the chevco Verilog-A model and sweep it.")
    commands = parser.add_subparsers(dest="command", required=True)
    fitting = commands.add_parser("fit", help="fit the model at the corner signoff gives and hold it to the transistors")
    fitting.add_argument("dir", type=Path, metavar="DIR", help="the bench's run folder ($SIGNOFF_DIR)")
    swept = commands.add_parser("sweep", help="sweep the model of each fit record")
    swept.add_argument("work", type=Path, metavar="WORK", help="folder for the sweep runs")
    swept.add_argument("output", type=Path, metavar="OUTPUT", help="folder for the CSV files and README.md")
    swept.add_argument("records", type=Path, nargs="+", metavar="FIT", help="fit.json of each corner and supply")
    args = parser.parse_args(argv)

    # nothing is printed until every figure is known
    try:
        lines = bench(args.dir) if args.command == "fit" else sweep(args.work, args.output, args.records)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
