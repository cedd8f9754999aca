import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, ramp_loss  # noqa: E402

VDD = 3.3
LOW, HIGH = 0.8, 2.5
HALF_PERIOD = 30e-9
EDGE = 0.5e-9


# SIGNAL HELPERS

def triangle(jumps_up, jumps_down, half=HALF_PERIOD, points=300):
    """tc and FB of a ring whose ramps each start with a step of the given share of HIGH - LOW.

    Each charging ramp starts at LOW when FB falls, and each discharging ramp at HIGH when FB rises.
    """
    span = HIGH - LOW
    times, tc, fb = [], [], []
    start = 0.0
    for index in range(2 * len(jumps_up)):
        rising = index % 2 == 0
        jump = (jumps_up if rising else jumps_down)[index // 2] * span
        local = np.linspace(0, half, points, endpoint=False)
        if rising:
            ramp = LOW + jump + (span - jump) * (local - EDGE / 2) / (half - EDGE / 2)
            level = np.where(local < EDGE, VDD * (1 - local / EDGE), 0.0)
        else:
            ramp = HIGH - jump - (span - jump) * (local - EDGE / 2) / (half - EDGE / 2)
            level = np.where(local < EDGE, VDD * local / EDGE, VDD)
        # FB passes VDD/2 at EDGE/2, and the step follows once the switch is on
        ramp[local < EDGE] = LOW if rising else HIGH
        times.append(start + local)
        tc.append(ramp)
        fb.append(level)
        start += half
    return np.concatenate(times), np.concatenate(tc), np.concatenate(fb)



# KNOWN ANSWERS

def test_loss_known_answer():
    time, tc, fb = triangle([0.1] * 6, [0.05] * 6)
    loss = ramp_loss(time, tc, fb, VDD)
    assert loss.charge_pct == pytest.approx(10, abs=0.3)
    assert loss.discharge_pct == pytest.approx(5, abs=0.3)
    assert loss.triangle == pytest.approx(HIGH - LOW, rel=1e-3)


def test_loss_of_clean_triangle_is_small():
    time, tc, fb = triangle([0.0] * 6, [0.0] * 6)
    loss = ramp_loss(time, tc, fb, VDD)
    assert abs(loss.charge_pct) < 0.3
    assert abs(loss.discharge_pct) < 0.3


@pytest.mark.parametrize("order", [[0.02, 0.02, 0.02, 0.15, 0.02, 0.02], [0.02, 0.02, 0.15, 0.02, 0.02, 0.02]])
def test_loss_takes_worst_ramp(order):
    time, tc, fb = triangle(order, list(reversed(order)))
    loss = ramp_loss(time, tc, fb, VDD, ramps=4)
    assert loss.charge_pct == pytest.approx(15, abs=0.4)
    assert loss.discharge_pct == pytest.approx(15, abs=0.4)


def test_loss_refuses_swapped_polarity():
    time, tc, fb = triangle([0.1] * 6, [0.1] * 6)
    with pytest.raises(MeasureError):
        ramp_loss(time, tc, VDD - fb, VDD)


def test_loss_needs_edges():
    time, tc, fb = triangle([0.1] * 2, [0.1] * 2)
    with pytest.raises(MeasureError):
        ramp_loss(time, tc, fb, VDD, ramps=4)


def test_loss_refuses_flat_tc():
    time, tc, fb = triangle([0.1] * 6, [0.1] * 6)
    with pytest.raises(MeasureError):
        ramp_loss(time, np.full_like(tc, 1.5), fb, VDD)


# COMMAND LINE

def run(directory):
    return subprocess.run(
        [sys.executable, "-m", "measure.bench", "ramp", str(directory)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_cli_ramp(tmp_path):
    time, tc, fb = triangle([0.08] * 6, [0.12] * 6)
    vdd = np.full_like(time, VDD)
    np.savetxt(tmp_path / "ramp.txt", np.column_stack([time, tc, time, fb, time, vdd]), fmt="%.12e")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["charge_lost_pct"]) == pytest.approx(8, abs=0.3)
    assert float(values["discharge_lost_pct"]) == pytest.approx(12, abs=0.3)
    assert float(values["lost_pct"]) == pytest.approx(12, abs=0.3)


@pytest.mark.parametrize("text", [None, "", "0 1 0 3.3 0 3.3\n1e-9 x 1e-9 3.3 1e-9 3.3\n"], ids=["missing", "empty", "garbled"])
def test_cli_ramp_bad_record(tmp_path, text):
    if text is not None:
        (tmp_path / "ramp.txt").write_text(text)
    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stdout.strip() == ""
