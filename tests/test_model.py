import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.fit import (  # noqa: E402
    first_ramp_fit,
    floor_fit,
    harmonic,
    ramp_fit,
    supply_line,
    supply_ramp_fit,
    supply_vtoi_fit,
    vtoi_fit,
    worst_error_pct,
)
from measure.model import (  # noqa: E402
    FITTED,
    VDD_REF,
    charge_current,
    committed_difference,
    corner,
    expected_period,
    frequencies,
    held_currents,
    kink,
    read_corner_file,
    read_record,
    write_corners,
)

GAIN = 29.3e-6  # A/V
OFFSET = 0.69e-6  # A
CT_DV = 0.86e-12  # C
TD = 3.9e-9  # s
FIRST_RAMP = 2.5
VDD = 3.3

FLOOR_SHARE = 2 / 3  # two of the three I0 bypass the pass device
RVTOI = 35e3  # Ohm

# supply terms, 1/V
GAIN_VDD = 0.0066
OFFSET_VDD = 0.025
FLOOR_SHARE_VDD = 0.003
CT_DV_VDD = 0.32
TD_VDD = -0.21
SUPPLIES = (3.0, 3.6)
CURRENTS = np.array([5.2e-6, 18.4e-6, 36e-6])


PARAMETERS = {"gain": GAIN, "gain_vdd": GAIN_VDD, "offset": OFFSET, "offset_vdd": OFFSET_VDD, "floor_share": FLOOR_SHARE,
              "floor_share_vdd": FLOOR_SHARE_VDD, "ct_dv": CT_DV, "ct_dv_vdd": CT_DV_VDD, "td": TD, "td_vdd": TD_VDD,
              "first_ramp": FIRST_RAMP, "rvtoi": RVTOI}


def period(current):
    return 2 * CT_DV / current + 2 * TD


def supply_period(current, vdd):
    ct_dv = CT_DV * (1 + CT_DV_VDD * (vdd - VDD_REF))
    td = TD * (1 + TD_VDD * (vdd - VDD_REF))
    return 2 * ct_dv / current + 2 * td


# FITS

@pytest.mark.parametrize("offset", [OFFSET, -OFFSET], ids=["positive", "negative"])
def test_vtoi_known_line(offset):
    drive = np.linspace(0.1, 1.2, 13)
    line = vtoi_fit(drive, GAIN * drive + offset)
    assert line.gain == pytest.approx(GAIN, rel=1e-6)
    assert line.offset == pytest.approx(offset, rel=1e-6)
    assert line.worst_pct < 1e-6


def test_vtoi_weights_relative_error():
    # a bend at the low end costs more there than the same current at the top
    drive = np.linspace(0.0, 1.2, 25)
    current = GAIN * drive + OFFSET
    current[0] *= 1.05
    line = vtoi_fit(drive, current)
    assert line.worst_pct < 5
    assert line.gain == pytest.approx(GAIN, rel=0.01)


def test_ramp_known_delay():
    current = np.array([5.2e-6, 18.4e-6, 36e-6])
    ramp = ramp_fit(current, period(current))
    assert ramp.ct_dv == pytest.approx(CT_DV, rel=1e-6)
    assert ramp.td == pytest.approx(TD, rel=1e-6)
    assert ramp.worst_pct < 1e-6


def test_first_ramp_known_ratio():
    current = np.array([5.2e-6, 18.4e-6, 36e-6])
    ramp = ramp_fit(current, period(current))
    first = FIRST_RAMP * CT_DV / current + TD
    assert first_ramp_fit(current, first, ramp.ct_dv, ramp.td) == pytest.approx(FIRST_RAMP, rel=1e-6)


def test_first_ramp_each_supply():
    current = np.concatenate([CURRENTS, CURRENTS])
    ct_dv = np.repeat([0.78e-12, 0.95e-12], 3)
    td = np.repeat([4.2e-9, 3.7e-9], 3)
    first = FIRST_RAMP * ct_dv / current + td
    assert first_ramp_fit(current, first, ct_dv, td) == pytest.approx(FIRST_RAMP, rel=1e-6)
    with pytest.raises(MeasureError):
        first_ramp_fit(current, first, ct_dv[:2], td)
    with pytest.raises(MeasureError):
        first_ramp_fit(current, first[:-1], ct_dv, td)


# SUPPLY LINES

def test_supply_line_known_slope():
    line = supply_line(SUPPLIES, [CT_DV * (1 + CT_DV_VDD * (vdd - VDD_REF)) for vdd in SUPPLIES], VDD_REF)
    assert line.value == pytest.approx(CT_DV, rel=1e-9)
    assert line.slope == pytest.approx(CT_DV_VDD, rel=1e-9)
    assert line.at(3.6) == pytest.approx(CT_DV * (1 + 0.3 * CT_DV_VDD), rel=1e-9)


def test_supply_line_flat():
    line = supply_line(SUPPLIES, [CT_DV, CT_DV], VDD_REF)
    assert line.value == pytest.approx(CT_DV, rel=1e-9)
    assert abs(line.slope) < 1e-9


def test_supply_ramp_known_slopes():
    # periods at two supplies from known lines must give those lines back, in either order
    periods = [supply_period(CURRENTS, vdd) for vdd in SUPPLIES]
    for order in (slice(None), slice(None, None, -1)):
        ramp = supply_ramp_fit(SUPPLIES[order], [CURRENTS, CURRENTS][order], periods[order], VDD_REF)
        assert ramp.ct_dv.value == pytest.approx(CT_DV, rel=1e-6)
        assert ramp.ct_dv.slope == pytest.approx(CT_DV_VDD, rel=1e-6)
        assert ramp.td.value == pytest.approx(TD, rel=1e-6)
        assert ramp.td.slope == pytest.approx(TD_VDD, rel=1e-6)
        assert ramp.worst_pct < 1e-6


def test_supply_ramp_worst_both_orders():
    periods = [supply_period(CURRENTS, vdd) for vdd in SUPPLIES]
    bent = periods[1].copy()
    bent[1] *= 1.02
    forward = supply_ramp_fit(SUPPLIES, [CURRENTS, CURRENTS], [periods[0], bent], VDD_REF)
    backward = supply_ramp_fit(SUPPLIES[::-1], [CURRENTS, CURRENTS], [bent, periods[0]], VDD_REF)
    assert forward.worst_pct > 0.5
    assert forward.worst_pct == pytest.approx(backward.worst_pct)


def test_supply_vtoi_known_slopes():
    drive = np.linspace(0.1, 1.2, 13)
    currents = [GAIN * (1 + GAIN_VDD * (vdd - VDD_REF)) * drive + OFFSET * (1 + OFFSET_VDD * (vdd - VDD_REF)) for vdd in SUPPLIES]
    line = supply_vtoi_fit(SUPPLIES, [drive, drive], currents, VDD_REF)
    assert line.gain.value == pytest.approx(GAIN, rel=1e-6)
    assert line.gain.slope == pytest.approx(GAIN_VDD, rel=1e-4)
    assert line.offset.value == pytest.approx(OFFSET, rel=1e-6)
    assert line.offset.slope == pytest.approx(OFFSET_VDD, rel=1e-4)


@pytest.mark.parametrize(
    "supplies, values",
    [
        ([3.3], [CT_DV]),
        ([3.0, 3.0], [CT_DV, CT_DV]),
        ([3.0, 3.6], [CT_DV]),
        ([3.0, np.nan], [CT_DV, CT_DV]),
        ([3.0, 3.6], [CT_DV, np.inf]),
        ([3.0, 3.6], [-CT_DV, CT_DV]),
    ],
    ids=["single", "duplicate", "ragged", "nan", "infinite", "sign_change"],
)
def test_supply_line_rejects(supplies, values):
    with pytest.raises(MeasureError):
        supply_line(supplies, values, VDD_REF)


def test_supply_fits_reject():
    periods = [supply_period(CURRENTS, vdd) for vdd in SUPPLIES]
    with pytest.raises(MeasureError):
        supply_ramp_fit(SUPPLIES, [CURRENTS], periods[:1], VDD_REF)
    with pytest.raises(MeasureError):
        supply_ramp_fit(SUPPLIES, [CURRENTS, CURRENTS], [periods[0], periods[1][:2]], VDD_REF)
    with pytest.raises(MeasureError):
        supply_ramp_fit(SUPPLIES[:1] * 2, [CURRENTS, CURRENTS], periods, VDD_REF)
    drive = np.linspace(0.1, 1.2, 13)
    with pytest.raises(MeasureError):
        supply_vtoi_fit(SUPPLIES, [drive], [GAIN * drive + OFFSET], VDD_REF)


def test_harmonic_both_orders():
    assert harmonic([4e-6], [6e-6])[0] == pytest.approx(4.8e-6)
    assert harmonic([6e-6], [4e-6])[0] == pytest.approx(4.8e-6)


def test_worst_error_both_orders():
    assert worst_error_pct([1.01, 0.97], [1.0, 1.0]) == pytest.approx(3)
    assert worst_error_pct([0.97, 1.01], [1.0, 1.0]) == pytest.approx(3)


@pytest.mark.parametrize(
    "drive, current",
    [
        ([0.1, 0.2], [3e-6, 6e-6]),
        ([0.1, 0.2, 0.3], [3e-6, 6e-6]),
        ([0.1, 0.2, np.nan], [3e-6, 6e-6, 9e-6]),
        ([0.1, 0.2, 0.3], [3e-6, -6e-6, 9e-6]),
        ([0.1, 0.1, 0.3], [3e-6, 6e-6, 9e-6]),
        ([0.1, 0.2, 0.3], [9e-6, 6e-6, 3e-6]),
    ],
    ids=["few", "ragged", "nan", "negative", "duplicate", "falling"],
)
def test_vtoi_rejects(drive, current):
    with pytest.raises(MeasureError):
        vtoi_fit(drive, current)


@pytest.mark.parametrize(
    "current, periods",
    [
        ([5e-6], [300e-9]),
        ([5e-6, 20e-6], [100e-9, 300e-9]),
        ([5e-6, 20e-6], [300e-9, 0.0]),
        ([5e-6, 20e-6], [300e-9, np.inf]),
        ([5e-6, 20e-6], [100e-9, 20e-9]),
    ],
    ids=["single", "rising", "zero", "infinite", "negative_delay"],
)
def test_ramp_rejects(current, periods):
    with pytest.raises(MeasureError):
        ramp_fit(current, periods)


def test_worst_error_rejects():
    with pytest.raises(MeasureError):
        worst_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        worst_error_pct([1.0], [0.0])


# RECORDS

def write_run(path, frequency, release=0.2e-6, first=0.1e-6, stop=2e-6, ramp=1e-9, periods=None):
    """OUT, VDD and PD of a run whose OUT starts first after release at the given frequency.

    periods, if given, lists each period in turn in place of the frequency's.
    """
    if periods is None:
        periods = np.full(int(stop * frequency) + 1, 1 / frequency)
    rises = release + first + np.concatenate([[0.0], np.cumsum(periods)])
    rises = rises[rises + 1 / frequency < stop]
    times, levels = [0.0], [0.0]
    for rise in rises:
        fall = rise + 0.5 / frequency
        times += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    levels.append(0.0)
    pd_times = [0, release - 0.5e-9, release + 0.5e-9, stop]
    time = np.unique(np.concatenate([np.linspace(0, stop, 2000), times, pd_times]))
    out = np.interp(time, times, levels)
    pd = np.interp(time, pd_times, [VDD, VDD, 0, 0])
    columns = [time, out, time, np.full_like(time, VDD), time, pd]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def test_frequencies_known(tmp_path):
    write_run(tmp_path / "vco_1.350.txt", 3e6)
    write_run(tmp_path / "vco_1.800.txt", 10e6, first=0.05e-6)
    frequency, first = frequencies(tmp_path, "vco", (1.35, 1.8))
    assert frequency == pytest.approx([3e6, 10e6], rel=1e-6)
    assert first == pytest.approx([0.1e-6, 0.05e-6], rel=1e-3)


def test_frequencies_rejects(tmp_path):
    write_run(tmp_path / "vco_1.350.txt", 1e6, stop=3e-6)
    (tmp_path / "vco_1.800.txt").write_text("0 1 0 3.3 0 0\n1e-9 oops 1e-9 3.3 1e-9 0\n")
    with pytest.raises(MeasureError):
        frequencies(tmp_path, "vco", (1.35,))
    with pytest.raises(MeasureError):
        frequencies(tmp_path, "vco", (1.8,))
    with pytest.raises(MeasureError):
        frequencies(tmp_path, "vco", (2.4,))


def test_frequencies_rejects_unsettled(tmp_path):
    # the period before the measured three runs 0.5 % long
    write_run(tmp_path / "vco_1.800.txt", 5e6, stop=2.2e-6, periods=[200e-9] * 4 + [201e-9] + [200e-9] * 3)
    with pytest.raises(MeasureError, match="settled"):
        frequencies(tmp_path, "vco", (1.8,))
    write_run(tmp_path / "vco_1.800.txt", 5e6, stop=2.2e-6, periods=[200e-9] * 4 + [200.1e-9] + [200e-9] * 3)
    assert frequencies(tmp_path, "vco", (1.8,))[0] == pytest.approx([5e6], rel=1e-6)


def test_frequencies_needs_a_period_before(tmp_path):
    # four rises after release make three periods, and none before them to judge settling by
    write_run(tmp_path / "vco_1.800.txt", 5e6, stop=1.1e-6)
    with pytest.raises(MeasureError, match="edges"):
        frequencies(tmp_path, "vco", (1.8,))


def test_held_currents(tmp_path):
    path = tmp_path / "held.txt"
    rows = [(1e-6, 2e-6, 1e-6, -2e-6), (4e-6, 6e-6, 4e-6, -12e-6)]
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    assert held_currents(path, [2e-6, 8e-6]) == pytest.approx([2e-6, 8e-6], rel=1e-9)

    with pytest.raises(MeasureError):
        held_currents(path, [8e-6, 2e-6])
    with pytest.raises(MeasureError):
        held_currents(path, [2e-6, 8e-6, 20e-6])
    with pytest.raises(MeasureError):
        held_currents(tmp_path / "absent.txt", [2e-6])
    path.write_text("1e-6 2e-6 1e-6\n")
    with pytest.raises(MeasureError):
        held_currents(path, [2e-6])
    # a discharge current of the wrong sign
    path.write_text("1e-6 2e-6 1e-6 2e-6\n")
    with pytest.raises(MeasureError):
        held_currents(path, [2e-6])


def fit_record(corner="tt", parameters=None):
    return {"corner": corner, "process": "tt", "vdd": 3.3, "vddl": 1.2, "temp": 27, "extracted": ["delay"],
            "fit_supplies": [3.0, 3.6], "parameters": dict(parameters or PARAMETERS)}


def test_record_rejects(tmp_path):
    good = fit_record()
    assert set(good["parameters"]) == set(FITTED)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(good))
    assert read_record(path)["parameters"]["ct_dv"] == CT_DV

    with pytest.raises(MeasureError):
        read_record(tmp_path / "absent.json")
    path.write_text("{ not json")
    with pytest.raises(MeasureError):
        read_record(path)
    del good["parameters"]["td_vdd"]
    path.write_text(json.dumps(good))
    with pytest.raises(MeasureError):
        read_record(path)


def test_corner_needs_signoff(monkeypatch):
    for name in ("CORNER", "PROCESS", "VDD", "VDDL", "TEMP", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(MeasureError):
        corner()
    result = subprocess.run([sys.executable, "-m", "measure.model", "fit", "."], cwd=ROOT, capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert result.returncode == 1
    assert result.stdout.strip() == ""
    assert "SIGNOFF_" in result.stderr


# VERILOG-A MODEL

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    # The model is compiled from source here, so a missing openvaf or ngspice fails the test.
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the path"
    folder = tmp_path_factory.mktemp("osdi")
    subprocess.run(["openvaf", str(ROOT / "model" / "chevco.va"), "-o", str(folder / "chevco.osdi")],
                   check=True, capture_output=True)
    return folder / "chevco.osdi"


def run_model(folder, osdi, vdd, vctl, card, stop=2e-6, pd_back=1.5e-6):
    """OUT, PD, LCLK and the current into VREF of the model in a small deck; card defines chevco_va."""
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    (folder / "check.sp").write_text(f"""* chevco model check
{card}
vvdd VDD 0 {vdd}
vvddl VDDL 0 1.2
vctl VCTL 0 {vctl}
vref VREF 0 1.2
vpd PD 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 {pd_back} 0 {pd_back + 1e-9} {vdd})
vtest TEST 0 pwl(0 1.2 1.8u 1.2 1.801u 0)
nvco VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL 0 chevco_va
cout OUT 0 100f
.control
tran 0.2n {stop} 0 1n
wrdata run.txt v(OUT) v(VDD) v(PD) v(LCLK) i(vref)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, check=True, capture_output=True,
                   env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    return np.loadtxt(folder / "run.txt")[:, [0, 1, 5, 7, 9]].T


def rising(time, out, level):
    return time[1:][(out[:-1] < level) & (out[1:] >= level)]


def line_value(value, slope, vdd):
    return value * (1 + slope * (min(max(vdd, 3.0), 3.6) - VDD_REF))


# The supply lines are held at their ends, so 2.7 V runs as 3.0 V does.
@pytest.mark.parametrize("vdd, used", [(3.3, 3.3), (3.0, 3.0), (3.6, 3.6), (2.7, 3.0)])
def test_model_runs_its_equations(tmp_path, osdi, vdd, used):
    card = f".model chevco_va chevco {' '.join(f'{name}={value}' for name, value in PARAMETERS.items())}"
    time, out, pd, lclk, _ = run_model(tmp_path, osdi, vdd, 1.8, card)

    step = used - 3.3
    current = OFFSET * (1 + OFFSET_VDD * step) + GAIN * (1 + GAIN_VDD * step) * 0.6
    ct_dv = CT_DV * (1 + CT_DV_VDD * step)
    td = TD * (1 + TD_VDD * step)
    expected = 2 * ct_dv / current + 2 * td
    assert expected_period(PARAMETERS, 1.8, vdd) == pytest.approx(expected, rel=1e-6)

    rises = rising(time, out, vdd / 2)
    running = rises[rises < 1.5e-6]
    assert 1 / np.mean(np.diff(running[1:])) == pytest.approx(1 / expected, rel=2e-3)
    assert running[0] - 0.2005e-6 == pytest.approx(FIRST_RAMP * ct_dv / current + td, rel=0.05)

    asleep = (time > 1.52e-6) & (time < 1.8e-6)
    assert np.all(out[asleep] < 0.01 * vdd)
    assert np.all(lclk[asleep] < 0.01 * 1.2)
    assert np.all(lclk[time > 1.82e-6] > 0.99 * 1.2)


# THE KINK BELOW VREF

def test_charge_current_kink():
    floor = OFFSET * FLOOR_SHARE
    # two I0 below the kink, three at Vref, and the line above
    for control in (0.0, 0.6, 1.1):
        assert charge_current(PARAMETERS, control, VDD_REF) == pytest.approx(floor, rel=1e-4)
    assert charge_current(PARAMETERS, 1.2, VDD_REF) == pytest.approx(OFFSET, rel=1e-3)
    assert charge_current(PARAMETERS, 1.8, VDD_REF) == pytest.approx(OFFSET + 0.6 * GAIN, rel=1e-6)
    assert kink(PARAMETERS, VDD_REF) == pytest.approx(1.2 - OFFSET / 3 / GAIN, rel=1e-9)
    # the floor follows its own supply line
    low = line_value(OFFSET, OFFSET_VDD, 3.6) * line_value(FLOOR_SHARE, FLOOR_SHARE_VDD, 3.6)
    assert charge_current(PARAMETERS, 0.6, 3.6) == pytest.approx(low, rel=1e-6)
    assert expected_period(PARAMETERS, 0.6, VDD_REF) == pytest.approx(2 * CT_DV / floor + 2 * TD, rel=1e-5)


def test_floor_known():
    control = np.round(np.arange(0, 2.401, 0.05), 3)
    floor = OFFSET * FLOOR_SHARE
    current = np.where(control < 1.19, floor, OFFSET + GAIN * (control - 1.2))
    result = floor_fit(control, current, 1.1)
    assert result.current == pytest.approx(floor, rel=1e-9)
    assert result.worst_pct < 1e-9
    # a sloping floor shows in the spread, whichever end is higher
    for tilt in (1.02, 1 / 1.02):
        bent = current.copy()
        bent[0] *= tilt
        assert floor_fit(control, bent, 1.1).worst_pct > 1.5


@pytest.mark.parametrize(
    "control, current, top",
    [
        ([0.0, 0.5, 1.5], [4e-7, 4e-7, 9e-6], 1.1),
        ([0.0, 0.5, 1.0, 1.5], [4e-7, np.nan, 4e-7, 9e-6], 1.1),
        ([0.0, 0.5, 1.0, 1.5], [4e-7, -4e-7, 4e-7, 9e-6], 1.1),
        ([0.0, 0.5, 1.0], [4e-7, 4e-7], 1.1),
    ],
    ids=["few", "nan", "negative", "ragged"],
)
def test_floor_rejects(control, current, top):
    with pytest.raises(MeasureError):
        floor_fit(control, current, top)


def test_model_below_vref(tmp_path, osdi):
    # the corner file that the generator writes, run below the kink: the floor sets the period
    write_corners(tmp_path / "corners", [write_json(tmp_path / "fit.json", fit_record())])
    card = f".include {tmp_path / 'corners' / 'tt.spice'}"
    time, out, _, _, vref = run_model(tmp_path, osdi, 3.3, 0.6, card, stop=25e-6, pd_back=30e-6)
    expected = 2 * CT_DV / (OFFSET * FLOOR_SHARE) + 2 * TD
    rises = rising(time, out, 3.3 / 2)
    assert rises.size >= 4
    assert np.mean(np.diff(rises[1:])) == pytest.approx(expected, rel=2e-3)
    # VREF gives I0 to the sink on X, so its source delivers current, which ngspice reads as negative
    settled = time > 1e-6
    assert np.median(vref[settled]) == pytest.approx(-OFFSET / 3 / (GAIN * RVTOI), rel=1e-3)


# CORNER FILES

def write_json(path, record):
    path.write_text(json.dumps(record))
    return path


def test_corner_file_round_trip(tmp_path):
    other = dict(PARAMETERS, gain=GAIN * 1.1, td_vdd=-0.3)
    paths = [write_json(tmp_path / "tt.json", fit_record("tt")), write_json(tmp_path / "slow.json", fit_record("slow", other))]
    lines = write_corners(tmp_path / "corners", paths)
    assert len(lines) == 2
    text = (tmp_path / "corners" / "tt.spice").read_text()
    assert text.splitlines()[0].startswith("* Generated by")
    assert read_corner_file(tmp_path / "corners" / "tt.spice") == pytest.approx(PARAMETERS, rel=1e-9)
    assert read_corner_file(tmp_path / "corners" / "slow.spice") == pytest.approx(other, rel=1e-9)


def test_corner_generator_rejects(tmp_path):
    output = tmp_path / "corners"
    with pytest.raises(MeasureError):
        write_corners(output, [tmp_path / "absent.json"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "parameters": {"gain": "fast"')
    with pytest.raises(MeasureError):
        write_corners(output, [garbled])
    partial = fit_record()
    del partial["parameters"]["floor_share"]
    with pytest.raises(MeasureError):
        write_corners(output, [write_json(tmp_path / "partial.json", partial)])
    twice = write_json(tmp_path / "tt.json", fit_record())
    with pytest.raises(MeasureError):
        write_corners(output, [twice, twice])
    assert not (output / "tt.spice").exists()

    # the command line fails and prints nothing on stdout
    result = subprocess.run([sys.executable, "-m", "measure.model", "corners", str(output), str(garbled)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.strip() == ""


@pytest.mark.parametrize(
    "text",
    [
        "",
        "* only a comment\n",
        ".model chevco_va chevco\n+ gain=1e-5\n",
        ".model chevco_va chevco\n" + "".join(f"+ {name}=1\n" for name in FITTED) + "+ gain=2\n",
        ".model chevco_va chevco\n" + "".join(f"+ {name}=1\n" for name in FITTED) + "+ speed=2\n",
        ".model chevco_va chevco\n" + "".join(f"+ {name}={'fast' if name == 'td' else 1}\n" for name in FITTED),
        ".model chevco_va chevco\n" + "".join(f"+ {name}={'nan' if name == 'td' else 1}\n" for name in FITTED),
        ".model other chevco\n" + "".join(f"+ {name}=1\n" for name in FITTED),
    ],
    ids=["empty", "no_card", "missing", "repeated", "unknown", "not_a_number", "nan", "other_card"],
)
def test_corner_file_rejects(tmp_path, text):
    path = tmp_path / "tt.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_corner_file(path)
    with pytest.raises(MeasureError):
        read_corner_file(tmp_path / "absent.spice")


def test_committed_difference():
    assert committed_difference(PARAMETERS, PARAMETERS)[0] == 0
    # 2 % on offset, in both orders
    moved = dict(PARAMETERS, offset=OFFSET * 1.02)
    forward, where = committed_difference(moved, PARAMETERS)
    backward, _ = committed_difference(PARAMETERS, moved)
    assert forward == pytest.approx(2, rel=1e-6)
    assert backward == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-6)
    assert where.startswith("offset")
    # a supply term is judged by the values it gives at the fit's supplies
    tilted = dict(PARAMETERS, td_vdd=TD_VDD + 0.05)
    difference, where = committed_difference(tilted, PARAMETERS)
    assert difference == pytest.approx(100 * 0.05 * 0.3 / (1 + TD_VDD * 0.3), rel=1e-6)
    assert where == "td at 3.6 V"
    assert committed_difference(dict(PARAMETERS, rvtoi=RVTOI / 2), PARAMETERS) == (pytest.approx(50), "rvtoi")
