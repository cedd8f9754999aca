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
from measure.fit import first_ramp_fit, harmonic, ramp_fit, vtoi_fit, worst_error_pct  # noqa: E402
from measure.model import corner, frequencies, held, read_record  # noqa: E402

GAIN = 29.3e-6  # A/V
OFFSET = 0.69e-6  # A
CT_DV = 0.86e-12  # C
TD = 3.9e-9  # s
FIRST_RAMP = 2.5
VDD = 3.3


def period(current):
    return 2 * CT_DV / current + 2 * TD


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
    assert first_ramp_fit(current, first, ramp) == pytest.approx(FIRST_RAMP, rel=1e-6)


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

def write_run(path, frequency, release=0.2e-6, first=0.1e-6, stop=2e-6, ramp=1e-9):
    """OUT, VDD and PD of a run whose OUT starts first after release at the given frequency."""
    rises = release + first + np.arange(0, stop, 1 / frequency)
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


def test_held_rejects_unsettled():
    time = np.linspace(0, 1e-6, 11)
    assert held(time, np.full(11, 5e-6), 0.5e-6) == pytest.approx(5e-6)
    with pytest.raises(MeasureError):
        held(time, np.linspace(4e-6, 5e-6, 11), 0.5e-6)


def test_record_rejects(tmp_path):
    good = {
        "corner": "tt", "process": "tt", "vdd": 3.3, "vddl": 1.2, "temp": 27, "error_pct": 0.6, "extracted": ["delay"],
        "parameters": {"gain": GAIN, "offset": OFFSET, "ct_dv": CT_DV, "td": TD, "first_ramp": FIRST_RAMP, "rvtoi": 35e3},
    }
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(good))
    assert read_record(path)["parameters"]["ct_dv"] == CT_DV

    with pytest.raises(MeasureError):
        read_record(tmp_path / "absent.json")
    path.write_text("{ not json")
    with pytest.raises(MeasureError):
        read_record(path)
    del good["parameters"]["td"]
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

def test_model_runs_its_equations(tmp_path):
    # The model is compiled from source here, so a missing openvaf or ngspice fails the test.
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the path"
    subprocess.run(["openvaf", str(ROOT / "model" / "chevco.va"), "-o", str(tmp_path / "chevco.osdi")],
                   check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{tmp_path}/chevco.osdi'\n")
    (tmp_path / "check.sp").write_text(f"""* chevco model check
.model chevco_va chevco
vvdd VDD 0 {VDD}
vvddl VDDL 0 1.2
vctl VCTL 0 1.8
vref VREF 0 1.2
vpd PD 0 pwl(0 {VDD} 0.2u {VDD} 0.201u 0 1.5u 0 1.501u {VDD})
vtest TEST 0 pwl(0 1.2 1.8u 1.2 1.801u 0)
nvco VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL 0 chevco_va gain={GAIN} offset={OFFSET} ct_dv={CT_DV} td={TD} first_ramp={FIRST_RAMP}
cout OUT 0 100f
.control
tran 0.2n 2u 0 1n
wrdata run.txt v(OUT) v(VDD) v(PD) v(LCLK)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    time, out, _, pd, lclk = np.loadtxt(tmp_path / "run.txt")[:, [0, 1, 3, 5, 7]].T

    current = OFFSET + GAIN * 0.6
    rises = time[1:][(out[:-1] < VDD / 2) & (out[1:] >= VDD / 2)]
    running = rises[rises < 1.5e-6]
    assert 1 / np.mean(np.diff(running[1:])) == pytest.approx(1 / period(current), rel=2e-3)
    assert running[0] - 0.2005e-6 == pytest.approx(FIRST_RAMP * CT_DV / current + TD, rel=0.05)

    asleep = (time > 1.52e-6) & (time < 1.8e-6)
    assert np.all(out[asleep] < 0.01 * VDD)
    assert np.all(lclk[asleep] < 0.01 * 1.2)
    assert np.all(lclk[time > 1.82e-6] > 0.99 * 1.2)
