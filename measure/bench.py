import argparse
import math
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .counter import counter_result
from .linear import line_fit
from .loop import phase_margin
from .ramp import ramp_loss
from .waveform import average_current, crossings, first_edge, oscillation, release_time, settling, window_mean
from .wrdata import MeasureError, read_columns, read_response, read_transient

MEGA = 1e6
TUNE_CONTROLS = [1.2 + 0.15 * step for step in range(9)]
SLOPE_CONTROLS = [1.35, 2.4]
EDGE_CONTROLS = [1.2, 1.35, 1.8, 2.4]
PUSH_STEP = 0.1  # V
SAME_VOLTAGE = 1e-6  # V, for matching file names against options
STUCK_WINDOW = 1e-6  # s
FOLD_RESOLUTION = 1e-4  # share of the frequency below which a drop is measurement noise
TUNE_TOP = 2.4  # V, top of the tuning range


# HELPERS

@contextmanager
def about(path):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def figure(name, value):
    return f"{name} = {value:.6g}"


def periods_note(result):
    return (f"last_period {result.last_period * MEGA:.6g} us  mean_period {result.mean_period * MEGA:.6g} us  "
            f"spread {100 * result.spread:.3g} %")


def supply(column):
    vdd = float(np.median(column))
    if vdd <= 0:
        raise MeasureError(f"supply column median {vdd:.6g} V is not positive")
    return vdd


def positive(current, what):
    # A supply current that comes out negative is almost always a probe with the wrong
    # sign, and it would pass any maximum, so it is refused instead of reported.
    if current <= 0:
        raise MeasureError(f"{what} {current:.6g} A is not positive, check the sign of the current probe")
    return current


def sweep(directory, prefix):
    """Return (value, path) pairs of DIR/prefix_<value>.txt, sorted by value."""
    points = []
    for path in Path(directory).glob(f"{prefix}_*.txt"):
        label = path.name[len(prefix) + 1:-len(".txt")]
        try:
            value = float(label)
        except ValueError:
            raise MeasureError(f"{path}: no voltage in the file name") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: no voltage in the file name")
        points.append((value, path))

    if not points:
        raise MeasureError(f"{directory}: no {prefix}_*.txt files")
    points.sort()
    values = [value for value, _ in points]
    if np.any(np.diff(values) < SAME_VOLTAGE):
        raise MeasureError(f"{directory}: two {prefix} files name the same voltage")
    return points


def expected_sweep(directory, prefix, wanted, what):
    """sweep() of DIR/prefix_<value>.txt that must hold exactly the control voltages wanted."""
    points = sweep(directory, prefix)
    controls = [value for value, _ in points]
    if len(controls) != len(wanted) or not np.allclose(controls, wanted, rtol=0, atol=SAME_VOLTAGE):
        found = ", ".join(f"{value:g}" for value in controls)
        raise MeasureError(f"{prefix} needs Vctl = {what}, found {found}")
    return points


def match(points, wanted):
    for value, path in points:
        if abs(value - wanted) < SAME_VOLTAGE:
            return value, path
    return None


def oscillation_file(path, periods=3):
    time, out, vdd = read_transient(path, 2)
    with about(path):
        return oscillation(time, out, supply(vdd), periods)


# BENCHES

def bench_osc(args):
    path = args.dir / "osc.txt"
    time, out, vdd = read_transient(path, 2)
    with about(path):
        level = supply(vdd)
        rises = crossings(time, out, level / 2, "rising")
        if rises.size >= 4:
            result = oscillation(time, out, level)
            return [f"# {periods_note(result)}",
                    figure("swing_pct", result.swing_pct), figure("f_mhz", result.frequency / MEGA)]

        # A ring that has stopped still has a swing, and it is measured rather than refused
        # so that a stuck OUT fails the row instead of voiding the run.
        start = time[-1] - STUCK_WINDOW
        if start <= time[0]:
            raise MeasureError(f"record shorter than the {STUCK_WINDOW * MEGA:g} us stuck window")
        window = time >= start
        swing = 100 * (out[window].max() - out[window].min()) / level
        return [f"# OUT made {rises.size} rising edges, swing taken over the last {STUCK_WINDOW * MEGA:g} us",
                figure("swing_pct", swing)]


def bench_tune(args):
    points = expected_sweep(args.dir, "tune", TUNE_CONTROLS, "1.2 to 2.4 V in 0.15 V steps")
    controls = [value for value, _ in points]

    results = [oscillation_file(path) for _, path in points]

    # The points after the first run share one transient, so a point whose run ended early
    # would hold the same last periods as the point before it.
    stops = [result.stop for result in results]
    if len(set(stops)) < len(stops):
        raise MeasureError(f"{args.dir}: two tune records end on the same OUT edge")
    frequency = [result.frequency / MEGA for result in results]
    with about(args.dir):
        line = line_fit(controls, frequency)

    lines = [
        f"# vctl {control:.3f} V  f {value:.6g} MHz  duty {result.duty_pct:.4g} %  {periods_note(result)}"
        for control, value, result in zip(controls, frequency, results)
    ]
    return lines + [
        figure("f_low_mhz", frequency[0]),
        figure("f_high_mhz", frequency[-1]),
        figure("gain_mhz_per_v", line.slope),
        figure("linearity_pct", line.linearity_pct),
        figure("duty_low_pct", results[0].duty_pct),
        figure("duty_high_pct", results[-1].duty_pct),
    ]


def bench_mismatch(args):
    result = oscillation_file(args.dir / "mm.txt")
    return [f"# {periods_note(result)}",
            figure("f_mhz", result.frequency / MEGA), figure("duty_pct", result.duty_pct)]


def bench_wake(args):
    path = args.dir / "wake.txt"
    time, out, vdd, pd = read_transient(path, 3)
    with about(path):
        vdd = supply(vdd)
        edge = first_edge(time, out, pd, vdd)
        release = release_time(time, pd, vdd)
        error, final = settling(time, out, vdd, release)
        rises = crossings(time, out, vdd / 2, "rising")
        rises = rises[rises >= release]
    lines = [
        f"# t {(begin - release) * MEGA:.4f} us  f {1 / (end - begin) / MEGA:.6g} MHz"
        for begin, end in zip(rises[:-1], rises[1:])
    ]
    return lines + [
        figure("first_edge_us", edge * MEGA),
        figure("settle_error_pct", error),
        figure("f_final_mhz", final / MEGA),
    ]


def bench_power(args):
    path = args.dir / "power.txt"
    time, out, vdd, idd = read_transient(path, 3)
    with about(path):
        vdd = supply(vdd)
        result = oscillation(time, out, vdd, periods=5)
        frequency = result.frequency / MEGA
        current = positive(average_current(time, out, idd, vdd, periods=5), "mean supply current")
        if args.target_mhz is not None:
            error = 100 * abs(frequency - args.target_mhz) / args.target_mhz
            if error > args.tolerance_pct:
                raise MeasureError(
                    f"OUT runs at {frequency:.6g} MHz, {error:.3g} % from the {args.target_mhz:g} MHz target "
                    f"(tolerance {args.tolerance_pct:g} %)"
                )
    return [f"# {periods_note(result)}", figure("idd_ua", current * MEGA), figure("f_mhz", frequency)]


def bench_loop(args):
    points = sweep(args.dir, "loop")
    results = {}
    lines = []
    for control, path in points:
        frequency, ratio = read_response(path)
        with about(path):
            results[control] = phase_margin(frequency, ratio)
        if results[control] is None:
            lines.append(f"# vctl {control:.3f} V  below unity at every frequency")
        else:
            unity, margin = results[control]
            lines.append(f"# vctl {control:.3f} V  unity gain {unity:.6g} Hz  phase margin {margin:.4g} deg")

    for wanted in args.require:
        found = match(points, wanted)
        if found is None:
            raise MeasureError(f"{args.dir}: no loop file for Vctl = {wanted:g} V")
        if results[found[0]] is None:
            raise MeasureError(f"{found[1]}: |T| is below unity at every frequency, a crossing is required")

    margins = [result.margin_deg for result in results.values() if result is not None]
    if not margins:
        raise MeasureError(f"{args.dir}: no loop point reaches unity gain")
    return lines + [figure("phase_margin_deg", min(margins)), figure("unity_points", len(margins))]


def bench_push(args):
    points = sweep(args.dir, "push")
    supplies = np.array([value for value, _ in points])
    if supplies.size < 2:
        raise MeasureError(f"{args.dir}: pushing needs at least two push_*.txt files")
    if not np.allclose(np.diff(supplies), PUSH_STEP, rtol=0, atol=SAME_VOLTAGE):
        raise MeasureError(f"{args.dir}: supplies are not in {PUSH_STEP:g} V steps")

    frequency, lines = [], []
    for value, path in points:
        time, out, vdd = read_transient(path, 2)
        with about(path):
            vdd = supply(vdd)
            if abs(vdd - value) > 0.01 * value:
                raise MeasureError(f"supply column reads {vdd:.4g} V, the file name says {value:g} V")
            result = oscillation(time, out, vdd)
        frequency.append(result.frequency / MEGA)
        lines.append(f"# vdd {value:.3f} V  f {frequency[-1]:.6g} MHz  {periods_note(result)}")
    frequency = np.array(frequency)

    wanted = supplies[0] if args.nominal is None else args.nominal
    nominal = match(points, wanted)
    if nominal is None:
        raise MeasureError(f"{args.dir}: no push file for the nominal supply {wanted:g} V")
    f_nominal = frequency[list(supplies).index(nominal[0])]

    slope = np.abs(np.diff(frequency)) / np.diff(supplies)
    return lines + [
        figure("pushing_pct_per_v", 100 * slope.max() / f_nominal),
        figure("f_nominal_mhz", f_nominal),
    ]


def bench_sleep(args):
    path = args.dir / "sleep.txt"
    time, idd = read_transient(path, 1)
    with about(path):
        current = window_mean(time, idd, (time[0] + time[-1]) / 2, time[-1])
        positive(current, "power-down supply current")
    return [figure("idd_pd_na", current * 1e9)]


def bench_ramp(args):
    path = args.dir / "ramp.txt"
    time, tc, fb, vdd = read_transient(path, 3)
    with about(path):
        loss = ramp_loss(time, tc, fb, supply(vdd))
    return [
        figure("charge_lost_pct", loss.charge_pct),
        figure("discharge_lost_pct", loss.discharge_pct),
        figure("lost_pct", max(loss.charge_pct, loss.discharge_pct)),
        figure("triangle_v", loss.triangle),
    ]


def bench_curve(args):
    points = sweep(args.dir, "curve")
    if len(points) < 2:
        raise MeasureError(f"{args.dir}: {len(points)} curve points, at least two needed")

    lines, frequency = [], []
    for control, path in points:
        time, out, vdd, idd, iref = read_transient(path, 4)
        with about(path):
            vdd = supply(vdd)
            result = oscillation(time, out, vdd, periods=3)
            current = positive(window_mean(time, idd, result.start, result.stop), "mean supply current")
            sink = window_mean(time, iref, result.start, result.stop)
        frequency.append(result.frequency / MEGA)
        lines.append(
            f"# vctl {control:.3f} V  f {result.frequency / MEGA:.6g} MHz  duty {result.duty_pct:.4g} %"
            f"  idd {current * MEGA:.5g} uA  vref_sink {sink * MEGA:.5g} uA"
        )

    # A fold is a drop of frequency from one point to the next. Below Vref every point runs on
    # the base current alone, and the same frequency measured twice differs by far less.
    drops = -np.diff(frequency)
    folds = drops[drops > FOLD_RESOLUTION * np.asarray(frequency[:-1])]
    return lines + [
        f"# largest drop between points {float(drops.max()):.3g} MHz",
        figure("fold_back_mhz", float(folds.max()) if folds.size else 0.0),
        figure("f_top_mhz", frequency[-1]),
        figure("vref_sink_top_ua", sink * MEGA),
    ]


def bench_cosim(args):
    path = args.dir / "cosim.txt"
    time, out, vdd, window, passed, done, *count_bits = read_transient(path, 19)
    with about(path):
        result = counter_result(time, out, supply(vdd), window, passed, done, count_bits)
    return [
        figure("count_error", abs(result.count - result.edges)),
        figure("count", result.count),
        figure("edges", result.edges),
        figure("pass", int(result.passed)),
        figure("window_us", (result.window_stop - result.window_start) * MEGA),
        figure("done_us", result.done_time * MEGA),
    ]


def bench_slope(args):
    points = expected_sweep(args.dir, "slope", SLOPE_CONTROLS, "1.35 and 2.4 V")
    controls = [value for value, _ in points]

    results = [oscillation_file(path) for _, path in points]
    low, high = (result.frequency / MEGA for result in results)
    lines = [f"# vctl {control:.3f} V  f {result.frequency / MEGA:.6g} MHz  {periods_note(result)}"
             for control, result in zip(controls, results)]
    return lines + [
        figure("f_low_mhz", low),
        figure("f_high_mhz", high),
        figure("gain_mhz_per_v", (high - low) / (controls[1] - controls[0])),
    ]


def bench_first_edge(args):
    points = expected_sweep(args.dir, "edge", EDGE_CONTROLS, "1.2, 1.35, 1.8 and 2.4 V")

    edges = []
    for control, path in points:
        time, out, vdd, pd = read_transient(path, 3)
        with about(path):
            edges.append(first_edge(time, out, pd, supply(vdd)))
    lines = [f"# vctl {control:.3f} V  first edge {edge * MEGA:.4g} us" for (control, _), edge in zip(points, edges)]
    figures = [figure(f"first_edge_{control:.2f}_us".replace(".", "v"), edge * MEGA) for (control, _), edge in zip(points, edges)]
    return lines + figures + [figure("first_edge_worst_us", max(edges) * MEGA)]


def bench_vref(args):
    path = args.dir / "vref.txt"
    data = read_columns(path, 10)
    control = data[0]
    with about(path):
        for scale in data[2::2]:
            if not np.array_equal(scale, control):
                raise MeasureError("sweep columns disagree")
        if control.size < 3 or np.any(np.diff(control) <= 0):
            raise MeasureError("Vctl does not rise from point to point")
        forced, vdd, sink, charge, idd = data[1::2]
        vdd = supply(vdd)

        points = list(zip(control, range(control.size)))
        top, middle = match(points, vdd), match(points, TUNE_TOP)
        if top is None or top[1] != control.size - 1:
            raise MeasureError(f"the sweep does not end at VDD = {vdd:.4g} V")
        if middle is None:
            raise MeasureError(f"no point at Vctl = {TUNE_TOP:g} V")
        top, middle = top[1], middle[1]
        if sink[middle] <= 0:
            raise MeasureError(f"VREF takes {sink[middle]:.6g} A at {TUNE_TOP:g} V, a sink is expected")
        positive(charge[middle], f"Ic at {TUNE_TOP:g} V")
        positive(idd[top], "supply current at Vctl = VDD")

    # clamp loop, at least two points above the range, each with a unity-gain crossing
    loops = sweep(args.dir, "clamp")
    if len(loops) < 2:
        raise MeasureError(f"{args.dir}: {len(loops)} clamp loop files, two expected")
    lines, margins = [], []
    for point, loop_path in loops:
        with about(loop_path):
            result = phase_margin(*read_response(loop_path))
            if result is None:
                raise MeasureError("|T| is below unity at every frequency, a crossing is required")
        margins.append(result.margin_deg)
        lines.append(f"# clamp at vctl {point:.3f} V  unity gain {result.frequency:.6g} Hz  phase margin {result.margin_deg:.4g} deg")

    # Above the tuning range Ic must keep rising without a jump, so its largest drop and its
    # largest step are printed beside the largest step inside the range.
    step = np.diff(charge)
    above = control[1:] > TUNE_TOP + SAME_VOLTAGE
    drops = -step[above]
    drops = drops[drops > FOLD_RESOLUTION * charge[1:][above]]
    return lines + [
        f"# vctl {TUNE_TOP:g} V  X {forced[middle]:.4f} V  Ic {charge[middle] * MEGA:.5g} uA",
        f"# vctl {vdd:g} V  X {forced[top]:.4f} V  Ic {charge[top] * MEGA:.5g} uA",
        figure("sink_range_ua", sink[middle] * MEGA),
        figure("sink_top_ua", sink[top] * MEGA),
        figure("ratio", sink[top] / sink[middle]),
        figure("sink_max_ua", sink.max() * MEGA),
        figure("ic_range_ua", charge[middle] * MEGA),
        figure("ic_top_ua", charge[top] * MEGA),
        figure("ic_drop_ua", drops.max() * MEGA if drops.size else 0.0),
        figure("ic_step_range_ua", step[~above].max() * MEGA),
        figure("ic_step_above_ua", step[above].max() * MEGA),
        figure("idd_top_ua", idd[top] * MEGA),
        figure("clamp_phase_margin_deg", min(margins)),
    ]

BENCHES = {
    "osc": bench_osc,
    "tune": bench_tune,
    "mismatch_low": bench_mismatch,
    "mismatch_high": bench_mismatch,
    "wake": bench_wake,
    "power": bench_power,
    "loop": bench_loop,
    "push": bench_push,
    "sleep": bench_sleep,
    "ramp": bench_ramp,
    "cosim": bench_cosim,
    "curve": bench_curve,
    "slope": bench_slope,
    "first_edge": bench_first_edge,
    "vref": bench_vref,
}


# COMMAND LINE

def voltage_list(text):
    try:
        return [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of voltages: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.bench", description="Reduce chevco bench records to figures.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH", help=", ".join(BENCHES))
    options = {}
    for name, run in BENCHES.items():
        options[name] = benches.add_parser(name)
        options[name].add_argument("dir", type=Path, metavar="DIR", help="directory holding the bench records")
        options[name].set_defaults(run=run)
    options["power"].add_argument("--target-mhz", type=float)
    options["power"].add_argument("--tolerance-pct", type=float, default=5.0)
    options["loop"].add_argument("--require", type=voltage_list, default=[])
    options["push"].add_argument("--nominal", type=float)
    args = parser.parse_args(argv)

    # nothing is printed until every figure of the bench is known
    try:
        lines = args.run(args)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
