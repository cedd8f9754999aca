import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .fit import first_ramp_fit, harmonic, ramp_fit, vtoi_fit, worst_error_pct
from .linear import line_fit
from .waveform import crossings, oscillation, release_time
from .wrdata import MeasureError, read_columns, read_transient

ROOT = Path(__file__).resolve().parents[1]
MEGA = 1e6
POINTS = (1.35, 1.8, 2.4)  # V, where the model is held to the transistors
RUNS = (4e-6, 2e-6, 2e-6)  # s, each point's transient, long enough for the slow corner at 1.35 V
VTOI_STEPS = 25  # 1.2 to 2.4 V in 50 mV
RELEASE = 0.2e-6  # s, PD release in every deck
PERIODS = 3  # whole periods measured at the end of each run
CT_DV_GUESS = 1.1e-12  # C, a quarter above the fitted Ct dV, only to size the ring runs
TD_GUESS = 5e-9  # s
FITTED = ("gain", "offset", "ct_dv", "td", "first_ramp", "rvtoi")
RING_SAVED = "v(OUT) v(VDD) v(PD) i(vtc_charge) i(vtc_discharge)"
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


# STEP 1: V-TO-I STAGE

def vtoi_deck(place):
    vdd = number(place["vdd"])
    stop = POINTS[-1]
    step = (stop - 1.2) / (VTOI_STEPS - 1)
    sweep = f"dc vctl_src 1.2 {stop} {number(step)}"
    saved = "v(VCTL) v(VREF) i(vtc) i(vref_src)"
    return head("V-to-I stage into the delay stage's switches, Ct held at mid-supply", place) + f"""\
.include {ROOT}/spice/control.spice

* PINS as in the whole-VCO fixture
vvdd VDD 0 {{vdd}}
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
vtc TC 0 {{vdd/2}}
vfb FB 0 0

.control
save {saved}
{sweep}
wrdata vtoi_charge.txt {saved}
alter vfb dc = {vdd}
{sweep}
wrdata vtoi_discharge.txt {saved}
.endc
.end
"""


def vtoi_step(directory, place):
    simulate(directory, "vtoi", vtoi_deck(place))
    charge = read_columns(directory / "vtoi_charge.txt", 8)
    discharge = read_columns(directory / "vtoi_discharge.txt", 8)
    if charge.shape != discharge.shape or not np.allclose(charge[0], discharge[0]):
        raise MeasureError(f"{directory}: the charge and discharge sweeps differ in their Vctl points")
    if charge.shape[1] != VTOI_STEPS:
        raise MeasureError(f"{directory}: {charge.shape[1]} V-to-I points, {VTOI_STEPS} expected")

    drive = charge[1] - charge[3]
    # vtc takes the charge current in, and gives the discharge current out
    current = harmonic(charge[5], -discharge[5])
    line = vtoi_fit(drive, current)

    # VREF takes Iv back through its 100 Ohm
    reference = charge[7]
    used = drive > 0.1
    if np.count_nonzero(used) < 3:
        raise MeasureError(f"{directory}: too few V-to-I points above Vref to fit the resistor")
    slope = np.polyfit(drive[used], reference[used], 1)[0]
    if slope <= 0:
        raise MeasureError(f"{directory}: VREF current does not rise with Vctl")

    at_points = np.interp(POINTS, charge[0], current)
    return line, 1 / slope, at_points


# STEP 2: DELAY STAGE, CT, SCHMITT TRIGGER AND CHAIN

def ring_deck(place, currents, runs):
    lines = []
    for index, (current, run) in enumerate(zip(currents, runs)):
        lines += [f"alter {source} dc = {number(current / 2)}" for source in ("isum", "isum_charge", "isum_discharge")]
        lines += [
            f"tran 0.2n {number(run)} 0 1n",
            f"wrdata ring_{index}.txt {RING_SAVED}",
        ]
    runs_text = "\n".join(lines)
    return head("delay stage, Ct, Schmitt trigger and chain from bench currents", place) + f"""\

* SUPPLIES AND PINS
vvdd VDD 0 {{vdd}}
vvddl VDDL 0 {{vddl}}
vpd pd_s 0 pwl(0 {{vdd}} {number(RELEASE)} {{vdd}} {number(RELEASE + 1e-9)} 0)
rpd pd_s PD 1k
vpdb pdb_s 0 pwl(0 0 {number(RELEASE)} 0 {number(RELEASE + 1e-9)} {{vdd}})
rpdb pdb_s PDB 1k
vtest test_s 0 {{vddl}}
rtest test_s TEST 1k

* The mirror turns the bench current into the charge and discharge sources, because their
* output swing at each turn of a switch moves the ramp current by several percent.
isum VDD SUM 1u
xmirror SUM ICH IDIS PD PDB VDD 0 mirror

* HELD COPIES
* The same bench current into two more mirrors whose switches are held as in the V-to-I
* bench, so the ring's period is set against the current that the V-to-I bench measures.
* They take PD and PDB through resistors of their own, because the ring's edges on the
* shared pins move their currents.
rpd_held pd_s PDH 1k
rpdb_held pdb_s PDBH 1k
isum_charge VDD SUMC 1u
xmirror_charge SUMC ICHC IDISC PDH PDBH VDD 0 mirror
xdelay_charge 0 TCC ICHC IDISC PDH VDD 0 delay
vtc_charge TCC 0 {{vdd/2}}
isum_discharge VDD SUMD 1u
xmirror_discharge SUMD ICHD IDISD PDH PDBH VDD 0 mirror
xdelay_discharge VDD TCD ICHD IDISD PDH VDD 0 delay
vtc_discharge TCD 0 {{vdd/2}}

* RING as in vco_core
xdelay FB TC ICH IDIS PD VDD 0 delay
xtcap TC 0 tcap
xschmitt TC S VDD 0 schmitt
xchain S PD FB OUT VDD 0 chain
xlshift OUT TEST LCLK VDDL 0 lshift

* WIRE LOADS as in the control, vco_core and chevco levels, and the fixture's loads
xcw_sum SUM 0 cparasitic c=6f
xcw_ich ICH 0 cparasitic c=2f
xcw_idis IDIS 0 cparasitic c=2f
xcw_fb FB 0 cparasitic c=4f
xcw_tc TC 0 cparasitic c=2f
xcw_s S 0 cparasitic c=1f
xcw_out OUT 0 cparasitic c=5f
xcw_lclk LCLK 0 cparasitic c=3f
cout OUT 0 100f
clclk LCLK 0 5f

.control
save {RING_SAVED}
{runs_text}
.endc
.end
"""


def ring_run(current):
    guess = 2 * CT_DV_GUESS / current + 2 * TD_GUESS
    return math.ceil((RELEASE + (PERIODS + 3) * guess) / 0.1e-6) * 0.1e-6


def held(time, current, start):
    """Current of a held copy over the measured periods, which must have settled to 0.1 %."""
    window = current[time >= start]
    if window.size < 2:
        raise MeasureError("no held current samples in the measured periods")
    mean = float(np.mean(window))
    if mean <= 0 or np.ptp(window) > 1e-3 * mean:
        raise MeasureError(f"held copy current {mean:.4g} A has not settled")
    return mean


def ring_step(directory, place, currents):
    runs = [ring_run(current) for current in currents]
    simulate(directory, "ring", ring_deck(place, currents, runs))
    periods, ramps, first = [], [], []
    for index in range(len(currents)):
        path = directory / f"ring_{index}.txt"
        time, out, vdd, pd, charge, discharge = read_transient(path, 5)
        try:
            level = float(np.median(vdd))
            result = oscillation(time, out, level, PERIODS)
            release = release_time(time, pd, level)
            rises = crossings(time, out, level / 2, "rising")
            rises = rises[rises > release]
            # vtc_charge takes the charge current in, and vtc_discharge gives the discharge current out
            ramp = harmonic(held(time, charge, result.start), held(time, -discharge, result.start))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        periods.append(1 / result.frequency)
        ramps.append(float(ramp))
        first.append(rises[0] - release)

    ramp = ramp_fit(ramps, periods)
    ratio = first_ramp_fit(ramps, first, ramp)
    return ramp, ratio, ramps, periods


# STEP 3: THE MODEL

def instance(parameters):
    return " ".join(f"{name}={number(value)}" for name, value in parameters.items())


def point_runs(controls, runs, prefix):
    """Control lines that run each point and write its OUT, VDD and PD."""
    lines = []
    for control, run in zip(controls, runs):
        lines += [
            f"alter vctl_src dc = {control:.3f}",
            f"tran 0.2n {number(run)} 0 1n",
            f"wrdata {prefix}_{control:.3f}.txt v(OUT) v(VDD) v(PD)",
        ]
    return "\n".join(lines)


def model_deck(title, preamble, parameters, controls, runs, prefix):
    runs_text = point_runs(controls, runs, prefix)
    return f"""* chevco {title}
{preamble}
.model chevco_va chevco
.subckt chevco VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL VSS
nmodel VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL VSS chevco_va {instance(parameters)}
.ends
{fixture(controls[0])}
.control
save v(OUT) v(VDD) v(PD)
{runs_text}
.endc
.end
"""


def frequencies(directory, prefix, controls):
    """Frequency over the last periods and first OUT edge after release, at each control voltage."""
    frequency, first = [], []
    for control in controls:
        path = directory / f"{prefix}_{control:.3f}.txt"
        time, out, vdd, pd = read_transient(path, 3)
        try:
            level = float(np.median(vdd))
            frequency.append(oscillation(time, out, level, PERIODS).frequency)
            release = release_time(time, pd, level)
            rises = crossings(time, out, level / 2, "rising")
            first.append(rises[rises > release][0] - release)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return np.array(frequency), np.array(first)


def model_step(directory, place, parameters):
    text = model_deck("model fit: model at the agreement points", f".include {place['header']}", parameters, POINTS, RUNS, "model")
    simulate(directory, "model", text)
    return frequencies(directory, "model", POINTS)


# STEP 4: THE TRANSISTORS

def vco_deck(place):
    runs_text = point_runs(POINTS, RUNS, "vco")
    return head("whole VCO at the agreement points, as the tune bench drives it", place) + f"""\
.include {ROOT}/spice/control.spice
.include {ROOT}/spice/vco_core.spice
.include {ROOT}/spice/chevco.spice
{fixture(POINTS[0])}
.control
save v(OUT) v(VDD) v(PD)
{runs_text}
.endc
.end
"""


def vco_step(directory, place):
    simulate(directory, "vco", vco_deck(place))
    return frequencies(directory, "vco", POINTS)


# BENCH

def extracted(netlist):
    """The cells that signoff gave the bench as extracted netlists."""
    return re.findall(r"(?m)^\* (\w+), extracted", Path(netlist).read_text(errors="replace"))


def label(control):
    return f"{control:.2f}".replace(".", "v")


def bench(directory):
    place = corner()
    directory = directory.resolve()

    line, rvtoi, currents = vtoi_step(directory, place)
    ramp, first_ramp, ramps, periods = ring_step(directory, place, currents)
    parameters = {
        "gain": line.gain,
        "offset": line.offset,
        "ct_dv": ramp.ct_dv,
        "td": ramp.td,
        "first_ramp": first_ramp,
        "rvtoi": rvtoi,
    }
    f_model, first_model = model_step(directory, place, parameters)
    f_vco, first_vco = vco_step(directory, place)
    error = worst_error_pct(f_model, f_vco)

    record = {
        "corner": place["corner"],
        "extracted": extracted(place["netlist"]),
        "process": place["process"],
        "vdd": place["vdd"],
        "vddl": place["vddl"],
        "temp": place["temp"],
        "parameters": parameters,
        "error_pct": error,
    }
    (directory / "fit.json").write_text(json.dumps(record, indent=2) + "\n")

    lines = [f"# model {instance(parameters)}"]
    for current, period in zip(ramps, periods):
        lines.append(f"# ring {current * MEGA:.4g} uA  period {period * 1e9:.5g} ns")
    for control, model, vco in zip(POINTS, f_model, f_vco):
        lines.append(f"# vctl {control:.2f} V  model {model / MEGA:.5g} MHz  transistors {vco / MEGA:.5g} MHz  "
                     f"error {100 * (model - vco) / vco:+.3f} %")
    for control, model, vco in zip(POINTS, first_model, first_vco):
        lines.append(f"# vctl {control:.2f} V  first OUT edge after release  model {model * MEGA:.3g} us  "
                     f"transistors {vco * MEGA:.3g} us")
    lines += [
        f"gain_ua_per_v = {line.gain * MEGA:.6g}",
        f"offset_ua = {line.offset * MEGA:.6g}",
        f"vtoi_fit_pct = {line.worst_pct:.4g}",
        f"ct_dv_pc = {ramp.ct_dv * 1e12:.6g}",
        f"td_ns = {ramp.td * 1e9:.6g}",
        f"ramp_fit_pct = {ramp.worst_pct:.4g}",
        f"first_ramp = {first_ramp:.6g}",
        f"rvtoi_kohm = {rvtoi / 1e3:.6g}",
    ]
    for control, model, vco in zip(POINTS, f_model, f_vco):
        lines.append(f"f_model_{label(control)}_mhz = {model / MEGA:.6g}")
        lines.append(f"f_transistor_{label(control)}_mhz = {vco / MEGA:.6g}")
    lines.append(f"gain_mhz_per_v = {(f_model[-1] - f_model[0]) / (POINTS[-1] - POINTS[0]) / MEGA:.6g}")
    lines.append(f"error_pct = {error:.6g}")
    return lines


# SWEEP

def expected_period(parameters, control):
    """Period that the model's own equations give, only to size each sweep run."""
    current = parameters["offset"] + parameters["gain"] * max(control - 1.2, 0)
    if current <= 0:
        raise MeasureError(f"fitted charge current at {control:g} V is not positive")
    return 2 * parameters["ct_dv"] / current + 2 * parameters["td"]


def sweep_run(parameters, control):
    period = expected_period(parameters, control)
    first = parameters["first_ramp"] * period / 2
    return math.ceil((RELEASE + first + (PERIODS + 2) * period) / 0.1e-6) * 0.1e-6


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
    runs = [sweep_run(record["parameters"], control) for control in SWEEP]
    preamble = f".param vdd={record['vdd']:g} vddl={record['vddl']:g}"
    text = model_deck(f"model sweep at the {record['corner']} corner's fit", preamble, record["parameters"], SWEEP, runs, "sweep")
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
        frequency = sweep_corner(record, work / record["corner"])
        line = line_fit(SWEEP, frequency)
        csv = output / f"{record['corner']}.csv"
        csv.write_text("vctl_v,f_mhz\n" + "".join(f"{control:.3f},{value:.6g}\n" for control, value in zip(SWEEP, frequency)))
        rows.append((record, line, frequency))
    (output / "README.md").write_text(sweep_report(rows))
    return [f"# {record['corner']}  gain {line.slope:.4g} MHz/V  f {frequency[0]:.4g} to {frequency[-1]:.4g} MHz  "
            f"linearity {line.linearity_pct:.3g} %" for record, line, frequency in rows]


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def sweep_report(rows):
    line_rows = "\n".join(
        f"| {record['corner']} | {record['process']} | {record['vdd']:g} | {record['temp']:g} | {line.slope:.2f} | "
        f"{frequency[0]:.3f} | {frequency[-1]:.2f} | {line.linearity_pct:.2f} | {record['error_pct']:.2f} |"
        for record, line, frequency in rows
    )
    parameter_rows = "\n".join(
        f"| {record['corner']} | {record['parameters']['gain'] * MEGA:.3f} | {record['parameters']['offset'] * MEGA:.3f} | "
        f"{record['parameters']['ct_dv'] * 1e12:.4f} | {record['parameters']['td'] * 1e9:.3f} | "
        f"{record['parameters']['first_ramp']:.3f} | {record['parameters']['rvtoi'] / 1e3:.2f} |"
        for record, _, _ in rows
    )
    first, last = SWEEP[0], SWEEP[-1]
    drawn = sorted({cell for record, _, _ in rows for cell in record["extracted"]})
    source = (f"The block benches simulated {listed(drawn)} from their extracted netlists and the other cells from their schematics."
              if drawn else "The block benches simulated the schematics of every cell.")
    return f"""# Model sweep

These figures come from the Verilog-A model alone, not from the transistors. The run is `make
model-sweep`. For each corner it ran the model bench (`signoff sim signoff/chevco.toml model
--corner C`), which fits the model from that corner's block benches, and then swept the model
with the fitted parameters from {first:.1f} to {last:.1f} V in 10 mV steps in one ngspice run. Each
point is measured over the last {PERIODS} periods after a power-down release. `CORNER.csv` holds the
frequency against Vctl. {source}

Linearity is the largest deviation from the least-squares line over all {len(SWEEP)} points, in
percent of the line's span. The model error is the model bench's own figure, the largest
frequency error against the transistors at {listed([f"{point:g}" for point in POINTS])} V.

| corner | process | VDD (V) | temp (C) | gain (MHz/V) | f at {first:.1f} V (MHz) | f at {last:.1f} V (MHz) | linearity (% of span) | model error (%) |
|---|---|---|---|---|---|---|---|---|
{line_rows}

The fitted parameters of each corner:

| corner | gain (uA/V) | offset (uA) | Ct dV (pC) | td (ns) | first_ramp | rvtoi (kOhm) |
|---|---|---|---|---|---|---|
{parameter_rows}
"""


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description="Fit the chevco Verilog-A model and sweep it.")
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit", help="fit the model at the corner signoff gives and hold it to the transistors")
    fit.add_argument("dir", type=Path, metavar="DIR", help="the bench's run folder ($SIGNOFF_DIR)")
    swept = commands.add_parser("sweep", help="sweep the model of each fit record")
    swept.add_argument("work", type=Path, metavar="WORK", help="folder for the sweep runs")
    swept.add_argument("output", type=Path, metavar="OUTPUT", help="folder for the CSV files and README.md")
    swept.add_argument("records", type=Path, nargs="+", metavar="FIT", help="fit.json of each corner")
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
