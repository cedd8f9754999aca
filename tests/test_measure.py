import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# measure/ sits beside tests/, so plain pytest finds it from any directory
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import (  # noqa: E402
    MeasureError,
    average_current,
    crossings,
    first_edge,
    line_fit,
    oscillation,
    phase_margin,
    read_columns,
    read_transient,
    release_time,
    settling,
)
from measure.waveform import SETTLED_SPREAD  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 3.3
RAMP = 4e-9


# SIGNAL HELPERS

def trapezoid(rises, falls, high=VDD, ramp=RAMP):
    """Breakpoints of a wave that crosses high/2 at exactly the given times."""
    edges = sorted([(when, True) for when in rises] + [(when, False) for when in falls])
    times, levels = [], []
    for when, rising in edges:
        times += [when - ramp / 2, when + ramp / 2]
        levels += [0.0, high] if rising else [high, 0.0]
    return np.array(times), np.array(levels)


def square(frequency, duty, count, start=100e-9):
    rises = start + np.arange(count) / frequency
    return list(rises), list(rises + duty / frequency)


def sample(stop, *waves, points=400):
    """Common time grid holding every breakpoint, and each wave on it."""
    grid = [np.linspace(0, stop, points)] + [times for times, _ in waves]
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= stop)]
    return time, [np.interp(time, times, levels) for times, levels in waves]


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def constant(time, value):
    return np.full_like(time, value)


def run(bench, directory, *options):
    return subprocess.run(
        [sys.executable, "-m", "measure.bench", bench, str(directory), *options],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result):
    assert result.returncode == 1
    assert result.stdout.strip() == ""
    assert result.stderr.strip()


def ratio_poles(frequency, gain, poles):
    ratio = np.full(frequency.shape, gain, dtype=complex)
    for pole in poles:
        ratio /= 1 + 1j * frequency / pole
    return ratio


def write_loop(path, frequency, ratio):
    np.savetxt(path, np.column_stack([frequency, ratio.real, ratio.imag]), fmt="%.12e")


# RECORD READING

def test_read_pairs(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    path = write_wrdata(tmp_path / "a.txt", time, time * 2, time * 3)
    read_time, first, second = read_transient(path, 2)
    assert np.allclose(read_time, time)
    assert np.allclose(first, time * 2)
    assert np.allclose(second, time * 3)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        "0 1 0 3.3\n1e-9 oops 1e-9 3.3\n",
        "0 1 0 3.3\n1e-9 1 1e-9\n",
        "0 1 0 3.3\n1e-9 nan 1e-9 3.3\n",
        "0 1\n1e-9 1\n",
        "0 1 0 3.3\n2e-9 1 2e-9 3.3\n1e-9 1 1e-9 3.3\n",
        "0 1 0 3.3\n1e-9 1 2e-9 3.3\n",
    ],
    ids=["empty", "blank", "garbled", "ragged", "nan", "columns", "backwards", "scales"],
)
def test_read_rejects(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_transient(path, 2)


def test_read_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", 2)


# CROSSINGS AND OSCILLATION

def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, values, 0.25, "rising"), [0.25, 2.25])
    assert np.allclose(crossings(time, values, 0.25, "falling"), [1.75])


def test_oscillation_square():
    time, (out,) = sample(1.2e-6, trapezoid(*square(5e6, 0.3, 5)))
    result = oscillation(time, out, VDD)
    assert result.frequency == pytest.approx(5e6, rel=1e-9)
    assert result.duty_pct == pytest.approx(30, abs=1e-6)
    assert result.swing_pct == pytest.approx(100)


def test_oscillation_uses_last_periods():
    slow_rises, slow_falls = square(2e6, 0.5, 3)
    fast_rises, fast_falls = square(8e6, 0.4, 4, start=1.6e-6)
    time, (out,) = sample(2.2e-6, trapezoid(slow_rises + fast_rises, slow_falls + fast_falls))
    result = oscillation(time, out, VDD)
    assert result.frequency == pytest.approx(8e6, rel=1e-9)
    assert result.duty_pct == pytest.approx(40, abs=1e-6)
    assert result.start == pytest.approx(fast_rises[0])


def test_oscillation_swing_share():
    times, levels = trapezoid(*square(5e6, 0.5, 5))
    time, (out,) = sample(1.2e-6, (times, 0.3 + levels * 2.7 / VDD))
    assert oscillation(time, out, VDD).swing_pct == pytest.approx(2.7 / VDD * 100)


def test_oscillation_too_few_edges():
    time, (out,) = sample(1.2e-6, trapezoid(*square(5e6, 0.5, 3)))
    with pytest.raises(MeasureError):
        oscillation(time, out, VDD)


def stepped(periods, start=100e-9, duty=0.5):
    """Rises and falls of a wave with the given periods, one after another."""
    rises = start + np.concatenate(([0.0], np.cumsum(periods)))
    falls = rises[:-1] + duty * np.asarray(periods)
    return list(rises), list(falls)


def stepped_record(periods):
    rises, falls = stepped(periods)
    return sample(rises[-1] + 0.5 * periods[-1], trapezoid(rises, falls), points=2000)


def test_oscillation_settled_low_end():
    period = 1 / 0.4e6
    time, (out,) = sample(12e-6, trapezoid(*stepped([period] * 4)), points=2000)
    result = oscillation(time, out, VDD)
    assert result.frequency == pytest.approx(0.4e6, rel=1e-9)
    assert result.last_period == pytest.approx(period, rel=1e-9)
    assert result.mean_period == pytest.approx(period, rel=1e-9)
    assert result.spread == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("before", [1, 2])
def test_oscillation_refuses_a_step(before):
    # 0.3787 to 0.3976 MHz, the step of the unsettled V-to-I loop, inside the last three periods
    periods = [1 / 0.3787e6] * (1 + before) + [1 / 0.3976e6] * (3 - before)
    time, (out,) = stepped_record(periods)
    with pytest.raises(MeasureError, match="spread"):
        oscillation(time, out, VDD)


def test_oscillation_step_before_window():
    periods = [1 / 0.3787e6] * 2 + [1 / 0.3976e6] * 3
    time, (out,) = stepped_record(periods)
    assert oscillation(time, out, VDD).frequency == pytest.approx(0.3976e6, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, settled", [(0.9, True), (1.1, False)])
def test_oscillation_spread_edge(sign, share, settled):
    period = 1 / 2e6
    periods = [period] * 3 + [period * (1 + sign * share * SETTLED_SPREAD)]
    time, (out,) = stepped_record(periods)
    if settled:
        result = oscillation(time, out, VDD)
        assert result.spread == pytest.approx(share * SETTLED_SPREAD / (1 + sign * share * SETTLED_SPREAD / 3), rel=1e-6)
        assert result.last_period == pytest.approx(periods[-1], rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="spread"):
            oscillation(time, out, VDD)


def test_oscillation_noise_is_not_edges():
    time = np.linspace(0, 1e-6, 1000)
    out = VDD / 2 + 1e-3 * np.sin(2 * np.pi * 20e6 * time)
    with pytest.raises(MeasureError):
        oscillation(time, out, VDD)


# LINE FIT

def test_line_fit_bump():
    x = np.arange(9.0)
    y = 2 * x + 1
    y[4] += 0.9  # the middle point leaves the slope alone and lifts the line by 0.1
    line = line_fit(x, y)
    assert line.slope == pytest.approx(2)
    assert line.intercept == pytest.approx(1.1)
    assert line.linearity_pct == pytest.approx(100 * 0.8 / 16)


def test_line_fit_negative_bump():
    x = np.arange(9.0)
    y = 2 * x + 1
    y[4] -= 0.9
    assert line_fit(x, y).linearity_pct == pytest.approx(100 * 0.8 / 16)


@pytest.mark.parametrize("bumps", [(0.9, 0.45), (0.45, 0.9)])
def test_line_fit_largest_residual(bumps):
    x = np.arange(9.0)
    y = 2 * x + 1
    y[2] += bumps[0]
    y[6] += bumps[1]
    slope, intercept = np.polyfit(x, y, 1)
    expected = 100 * np.max(np.abs(y - slope * x - intercept)) / (slope * 8)
    assert line_fit(x, y).linearity_pct == pytest.approx(expected)
    assert expected > 100 * 0.7 / 16


@pytest.mark.parametrize(
    "x, y",
    [([1, 2], [1, 2]), ([1, 1, 2], [1, 2, 3]), ([1, 2, 3], [3, 2, 1])],
    ids=["two points", "duplicate x", "falling"],
)
def test_line_fit_rejects(x, y):
    with pytest.raises(MeasureError):
        line_fit(x, y)


# PHASE MARGIN

FREQUENCY = np.logspace(0, 9, 181)


def two_pole_margin(gain, poles):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(ratio_poles(np.array([middle]), gain, poles)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - sum(np.degrees(np.arctan(low / pole)) for pole in poles)


@pytest.mark.parametrize("second", [1e6, 3e6])
def test_phase_margin_two_pole(second):
    poles = [1e3, second]
    result = phase_margin(FREQUENCY, ratio_poles(FREQUENCY, 1000, poles))
    assert result.margin_deg == pytest.approx(two_pole_margin(1000, poles), abs=0.3)
    assert 0.7e6 < result.frequency < 1.1e6


def test_phase_margin_unwraps_past_180():
    result = phase_margin(FREQUENCY, ratio_poles(FREQUENCY, 100, [1e3] * 3))
    expected = 180 - 3 * np.degrees(np.arctan(np.sqrt(100 ** (2 / 3) - 1)))
    assert expected < 0
    assert result.margin_deg == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("first, second", [(70, 40), (40, 70)])
def test_phase_margin_worst_crossing(first, second):
    # |T| falls through one twice, and each crossing sits midway in log f between its neighbours
    frequency = np.array([0.1, 1, 10, 100, 1000, 10000])
    magnitude = np.array([10, 10, 0.1, 10, 0.1, 0.01])
    phase = np.array([0, -170 + first, -190 + first, -170 + second, -190 + second, -200 + second])
    result = phase_margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
    assert result.margin_deg == pytest.approx(min(first, second))
    assert result.frequency == pytest.approx(np.sqrt(10) if first < second else np.sqrt(1e5))


def test_phase_margin_below_unity():
    assert phase_margin(FREQUENCY, ratio_poles(FREQUENCY, 0.5, [1e3, 1e6])) is None


def test_phase_margin_no_crossing_in_range():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY[:60], ratio_poles(FREQUENCY[:60], 1e6, [1e3, 1e6]))


def test_phase_margin_negative_ratio():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, -ratio_poles(FREQUENCY, 1000, [1e3, 1e6]))


# SUPPLY CURRENT

def test_average_current_whole_periods():
    start_rises, start_falls = square(2e6, 0.5, 2)
    rises, falls = square(10e6, 0.4, 7, start=1.2e-6)
    wave = trapezoid(start_rises + rises, start_falls + falls)
    time, (out,) = sample(2.0e-6, wave)
    current = 100e-6 + 50e-6 * out / VDD
    current[time < 1.0e-6] = 1e-3  # start-up surge outside the last five periods
    assert average_current(time, out, current, VDD) == pytest.approx(120e-6, rel=1e-9)


# START-UP

def wake_record(periods, release=1e-6, first=1.3e-6, glitch=None):
    rises = list(first + np.concatenate(([0], np.cumsum(periods[:-1]))))
    falls = [rise + period / 2 for rise, period in zip(rises, periods)]
    if glitch is not None:
        rises.insert(0, glitch)
        falls.insert(0, glitch + 50e-9)
    out = trapezoid(rises, falls, ramp=20e-9)
    pd = (np.array([release - 5e-9, release + 5e-9]), np.array([VDD, 0.0]))
    return sample(first + sum(periods) + 20e-9, out, pd, points=2000)


def settle_periods(early, late):
    """Slow start, one 6.67 MHz period just before 6 us, then 10 MHz with two stray periods."""
    fast = 0.1e-6 / (1 + early / 100)
    slow = 0.1e-6 / (1 - late / 100)
    return [0.5e-6] * 9 + [0.15e-6, 0.1e-6, fast, 0.1e-6, slow] + [0.1e-6] * 8


def test_first_edge_at_ninety_percent():
    time, (out, pd) = wake_record([100e-9] * 8, glitch=0.4e-6)
    assert release_time(time, pd, VDD) == pytest.approx(1e-6)
    # the 20 ns ramp reaches 90 % of VDD 8 ns after its midpoint
    assert first_edge(time, out, pd, VDD) == pytest.approx(0.308e-6, rel=1e-9)


def test_first_edge_needs_release():
    time, (out, pd) = wake_record([100e-9] * 8)
    with pytest.raises(MeasureError):
        first_edge(time, out, np.full_like(time, VDD), VDD)
    with pytest.raises(MeasureError):
        first_edge(time, 0.8 * out, pd, VDD)


@pytest.mark.parametrize("early, late", [(1.0, 1.5), (1.5, 1.0)])
def test_settling_window(early, late):
    time, (out, pd) = wake_record(settle_periods(early, late))
    rises = crossings(time, out, VDD / 2, "rising")
    assert rises[9] == pytest.approx(5.8e-6) and rises[10] == pytest.approx(5.95e-6)
    error, final = settling(time, out, VDD, release_time(time, pd, VDD))
    assert final == pytest.approx(10e6, rel=1e-9)
    assert error == pytest.approx(max(early, late), rel=1e-9)


def test_settling_needs_periods_after_delay():
    time, (out, pd) = wake_record([0.1e-6] * 20)
    with pytest.raises(MeasureError):
        settling(time, out, VDD, 1e-6)


# COMMAND LINE

def write_osc(path, frequency=5e6, duty=0.3, count=5):
    time, (out,) = sample((count + 1) / frequency + 100e-9, trapezoid(*square(frequency, duty, count)))
    return write_wrdata(path, time, out, constant(time, VDD))


def test_cli_osc_case():
    values = figures(run("osc", CASES / "osc_5mhz"))
    assert values["f_mhz"] == pytest.approx(5, rel=1e-6)
    assert values["swing_pct"] == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("case", ["empty", "garbled", "missing"])
def test_cli_bad_case(case):
    assert_fails(run("osc", CASES / case))


def test_cli_few_edges_needs_periods(tmp_path):
    (tmp_path / "mm.txt").write_text((CASES / "few_edges" / "osc.txt").read_text())
    assert_fails(run("mismatch_low", tmp_path))


def test_cli_osc_stuck_low(tmp_path):
    time = np.linspace(0, 3e-6, 301)
    write_wrdata(tmp_path / "osc.txt", time, constant(time, 0.02), constant(time, VDD))
    values = figures(run("osc", tmp_path))
    assert values == pytest.approx({"swing_pct": 0.0}, abs=1e-9)


def test_cli_osc_stopped_after_two_edges(tmp_path):
    # two whole pulses early on, then OUT stays high for the last 2 us
    time = np.linspace(0, 3e-6, 3001)
    out = np.where((time > 0.1e-6) & (time < 0.3e-6) | (time > 0.5e-6) & (time < 0.7e-6) | (time > 1e-6), VDD, 0.0)
    write_wrdata(tmp_path / "osc.txt", time, out, constant(time, VDD))
    values = figures(run("osc", tmp_path))
    assert values["swing_pct"] == pytest.approx(0.0, abs=1e-9)


def test_cli_osc_short_stuck_record(tmp_path):
    time = np.linspace(0, 0.5e-6, 51)
    write_wrdata(tmp_path / "osc.txt", time, constant(time, 0.0), constant(time, VDD))
    assert_fails(run("osc", tmp_path))


def test_cli_mismatch(tmp_path):
    write_osc(tmp_path / "mm.txt", frequency=0.6e6, duty=0.45)
    for bench in ("mismatch_low", "mismatch_high"):
        values = figures(run(bench, tmp_path))
        assert values == pytest.approx({"f_mhz": 0.6, "duty_pct": 45.0}, rel=1e-6)


def test_cli_mismatch_unsettled(tmp_path):
    time, (out,) = stepped_record([1 / 0.3787e6] * 3 + [1 / 0.3976e6] * 2)
    write_wrdata(tmp_path / "mm.txt", time, out, constant(time, VDD))
    assert_fails(run("mismatch_low", tmp_path))


def test_cli_mismatch_prints_periods(tmp_path):
    time, (out,) = stepped_record([1 / 0.4e6] * 4)
    write_wrdata(tmp_path / "mm.txt", time, out, constant(time, VDD))
    result = run("mismatch_low", tmp_path)
    assert figures(result)["f_mhz"] == pytest.approx(0.4, rel=1e-6)
    assert "# last_period 2.5 us  mean_period 2.5 us  spread" in result.stdout


def test_cli_tune(tmp_path):
    controls = 1.2 + 0.15 * np.arange(9)
    frequency = 1 + 10 * (controls - 1.2)
    frequency[4] += 0.9
    duty = np.linspace(0.45, 0.55, 9)
    for control, value, share in zip(controls, frequency, duty):
        write_osc(tmp_path / f"tune_{control:.3f}.txt", value * 1e6, share)
    values = figures(run("tune", tmp_path))
    assert values["f_low_mhz"] == pytest.approx(1, rel=1e-6)
    assert values["f_high_mhz"] == pytest.approx(13, rel=1e-6)
    assert values["gain_mhz_per_v"] == pytest.approx(10, rel=1e-5)
    assert values["linearity_pct"] == pytest.approx(100 * 0.8 / 12, rel=1e-4)
    assert values["duty_low_pct"] == pytest.approx(45, rel=1e-5)
    assert values["duty_high_pct"] == pytest.approx(55, rel=1e-5)

    (tmp_path / "tune_2.400.txt").write_text((tmp_path / "tune_2.250.txt").read_text())
    assert_fails(run("tune", tmp_path))

    (tmp_path / "tune_2.400.txt").unlink()
    assert_fails(run("tune", tmp_path))


def test_cli_wake(tmp_path):
    time, (out, pd) = wake_record(settle_periods(0.5, 1.5))
    write_wrdata(tmp_path / "wake.txt", time, out, constant(time, VDD), pd)
    values = figures(run("wake", tmp_path))
    assert values["first_edge_us"] == pytest.approx(0.308, rel=1e-5)
    assert values["settle_error_pct"] == pytest.approx(1.5, rel=1e-4)
    assert values["f_final_mhz"] == pytest.approx(10, rel=1e-6)


def test_cli_power(tmp_path):
    rises, falls = square(10e6, 0.4, 7)
    time, (out,) = sample(0.8e-6, trapezoid(rises, falls))
    idd = 100e-6 + 50e-6 * out / VDD
    write_wrdata(tmp_path / "power.txt", time, out, constant(time, VDD), idd)
    values = figures(run("power", tmp_path, "--target-mhz", "10", "--tolerance-pct", "5"))
    assert values["idd_ua"] == pytest.approx(120, rel=1e-6)
    assert values["f_mhz"] == pytest.approx(10, rel=1e-6)
    assert_fails(run("power", tmp_path, "--target-mhz", "12"))

    write_wrdata(tmp_path / "power.txt", time, out, constant(time, VDD), -idd)
    assert_fails(run("power", tmp_path))


@pytest.mark.parametrize("margins", [(60, 50, 70), (50, 70, 60)])
def test_cli_loop(tmp_path, margins):
    # second pole placed for the wanted margin at a 1 MHz unity-gain frequency
    for control, margin in zip(["1.350", "1.800", "2.400"], margins):
        poles = [1.0, 1e6 / np.tan(np.radians(90 - margin))]
        ratio = ratio_poles(FREQUENCY, 1, poles) / abs(ratio_poles(np.array([1e6]), 1, poles)[0])
        write_loop(tmp_path / f"loop_{control}.txt", FREQUENCY, ratio)
    write_loop(tmp_path / "loop_1.200.txt", FREQUENCY, ratio_poles(FREQUENCY, 0.5, [1e3]))

    result = run("loop", tmp_path, "--require", "1.35,1.8,2.4")
    values = figures(result)
    assert values["phase_margin_deg"] == pytest.approx(50, abs=0.3)
    assert values["unity_points"] == 3
    assert "below unity" in result.stdout

    assert_fails(run("loop", tmp_path, "--require", "1.2,1.8"))
    assert_fails(run("loop", tmp_path, "--require", "2.1"))


@pytest.mark.parametrize("steps", [(0.2, 0.05), (0.05, 0.2)])
def test_cli_push(tmp_path, steps):
    frequency = np.cumsum([5.0, *steps])
    for supply, value in zip([3.2, 3.3, 3.4], frequency):
        time, (out,) = sample(6 / (value * 1e6), trapezoid(*square(value * 1e6, 0.5, 5), high=supply))
        write_wrdata(tmp_path / f"push_{supply:.3f}.txt", time, out, constant(time, supply))
    values = figures(run("push", tmp_path))
    assert values["pushing_pct_per_v"] == pytest.approx(40, rel=1e-6)
    assert values["f_nominal_mhz"] == pytest.approx(5, rel=1e-6)

    values = figures(run("push", tmp_path, "--nominal", "3.3"))
    assert values["pushing_pct_per_v"] == pytest.approx(2 / frequency[1] * 100, rel=1e-6)
    assert_fails(run("push", tmp_path, "--nominal", "3.0"))


def test_cli_push_needs_two_supplies(tmp_path):
    write_osc(tmp_path / "push_3.300.txt")
    assert_fails(run("push", tmp_path))


def test_cli_sleep(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    idd = np.where(time < 4e-6, 1e-6, 50e-9)
    write_wrdata(tmp_path / "sleep.txt", time, idd)
    assert figures(run("sleep", tmp_path)) == {"idd_pd_na": pytest.approx(50, rel=1e-9)}


# WHOLE CURVE

def write_curve(directory, frequencies, sink=20e-6, supply_current=100e-6):
    for control, frequency in frequencies.items():
        time, (out,) = sample(4.2 / frequency, trapezoid(*square(frequency, 0.5, 4, start=0.1 / frequency)))
        write_wrdata(directory / f"curve_{control}.txt", time, out, constant(time, VDD),
                     constant(time, supply_current), constant(time, sink))


def test_curve_monotonic(tmp_path):
    write_curve(tmp_path, {"0.000": 0.4e6, "1.200": 0.4e6, "2.4": 18e6, "3.3": 30e6})
    values = figures(run("curve", tmp_path))
    assert values["fold_back_mhz"] == 0
    assert values["f_top_mhz"] == pytest.approx(30, rel=1e-3)
    assert values["vref_sink_top_ua"] == pytest.approx(20, rel=1e-6)


def test_curve_fold_back(tmp_path):
    write_curve(tmp_path, {"1.2": 0.4e6, "2.4": 18e6, "3.0": 25e6, "3.3": 22e6})
    assert figures(run("curve", tmp_path))["fold_back_mhz"] == pytest.approx(3, rel=1e-3)


def test_curve_refuses_a_missing_record(tmp_path):
    assert_fails(run("curve", tmp_path))


# CURRENT INTO VREF ABOVE THE TUNING RANGE

def write_clamp_loops(path, margins=(65, 60)):
    # second pole placed for the wanted margin at a 1 MHz unity-gain frequency
    for control, margin in zip(["2.700", "3.300"], margins):
        poles = [1.0, 1e6 / np.tan(np.radians(90 - margin))]
        ratio = ratio_poles(FREQUENCY, 1, poles) / abs(ratio_poles(np.array([1e6]), 1, poles)[0])
        write_loop(path / f"clamp_{control}.txt", FREQUENCY, ratio)


def write_vref(path, top=3.3, clamp=2.6, step=0.025, sink_offset=0.0):
    write_clamp_loops(path)
    control = np.round(np.arange(0, top + step / 2, step), 6)
    forced = np.minimum(control, clamp)
    sink = (forced - 1.2) / 35e3 + sink_offset
    charge = 0.6e-6 + np.maximum(forced - 1.2, 0) / 35e3
    idd = 100e-6 + 2 * charge
    columns = []
    for vector in (forced, np.full_like(control, top), sink, charge, idd):
        columns += [control, vector]
    np.savetxt(path / "vref.txt", np.column_stack(columns), fmt="%.12e")
    return control, sink, charge


def test_cli_vref_clamped(tmp_path):
    write_vref(tmp_path)
    values = figures(run("vref", tmp_path))
    assert values["sink_range_ua"] == pytest.approx(1.2 / 35e3 * 1e6, rel=1e-5)
    assert values["sink_top_ua"] == pytest.approx(1.4 / 35e3 * 1e6, rel=1e-5)
    assert values["ratio"] == pytest.approx(1.4 / 1.2, rel=1e-5)
    assert values["sink_max_ua"] == pytest.approx(values["sink_top_ua"], rel=1e-5)
    assert values["ic_drop_ua"] == 0
    assert values["ic_step_range_ua"] == pytest.approx(0.025 / 35e3 * 1e6, rel=1e-3)
    assert values["idd_top_ua"] == pytest.approx(100 + 2 * (0.6 + 1.4 / 35e3 * 1e6), rel=1e-5)
    assert values["clamp_phase_margin_deg"] == pytest.approx(60, abs=0.3)


@pytest.mark.parametrize("margins", [(50, 70), (70, 50)])
def test_cli_vref_worst_clamp_margin(tmp_path, margins):
    write_vref(tmp_path)
    write_clamp_loops(tmp_path, margins)
    assert figures(run("vref", tmp_path))["clamp_phase_margin_deg"] == pytest.approx(50, abs=0.3)


def test_cli_vref_needs_both_clamp_points(tmp_path):
    write_vref(tmp_path)
    (tmp_path / "clamp_3.300.txt").unlink()
    assert_fails(run("vref", tmp_path))


def test_cli_vref_unclamped_ratio(tmp_path):
    write_vref(tmp_path, top=3.6, clamp=10)
    assert figures(run("vref", tmp_path))["ratio"] == pytest.approx(2.4 / 1.2, rel=1e-5)


@pytest.mark.parametrize("peak_at_top", [True, False])
def test_cli_vref_largest_sink(tmp_path, peak_at_top):
    control, sink, charge = write_vref(tmp_path)
    data = np.loadtxt(tmp_path / "vref.txt")
    peak = 60e-6
    data[-1 if peak_at_top else 100, 5] = peak
    np.savetxt(tmp_path / "vref.txt", data, fmt="%.12e")
    assert figures(run("vref", tmp_path))["sink_max_ua"] == pytest.approx(60, rel=1e-5)


def test_cli_vref_drop_above_range(tmp_path):
    write_vref(tmp_path)
    data = np.loadtxt(tmp_path / "vref.txt")
    data[-3, 7] -= 2e-6
    np.savetxt(tmp_path / "vref.txt", data, fmt="%.12e")
    assert figures(run("vref", tmp_path))["ic_drop_ua"] == pytest.approx(2, rel=1e-5)


def test_cli_vref_refuses_bad_records(tmp_path):
    assert_fails(run("vref", tmp_path))

    write_vref(tmp_path, top=2.3)
    assert_fails(run("vref", tmp_path))

    write_vref(tmp_path)
    data = np.loadtxt(tmp_path / "vref.txt")
    np.savetxt(tmp_path / "vref.txt", data[:-1], fmt="%.12e")
    assert_fails(run("vref", tmp_path))

    write_vref(tmp_path, sink_offset=-50e-6)
    assert_fails(run("vref", tmp_path))

    (tmp_path / "vref.txt").write_text("0 1.2 0 3.3\nnot numbers at all\n")
    assert_fails(run("vref", tmp_path))
