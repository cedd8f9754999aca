import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_measure import VDD, assert_fails, constant, figures, run, sample, square, trapezoid, wake_record, write_wrdata  # noqa: E402


def write_point(path, frequency, count=6):
    time, (out,) = sample((count + 1) / frequency + 100e-9, trapezoid(*square(frequency, 0.5, count)), points=2000)
    return write_wrdata(path, time, out, constant(time, VDD))


# SLOPE

@pytest.mark.parametrize("low, high", [(2.0, 16.7), (16.7, 2.0)])
def test_slope_two_points(tmp_path, low, high):
    write_point(tmp_path / "slope_1.350.txt", low * 1e6)
    write_point(tmp_path / "slope_2.400.txt", high * 1e6)
    values = figures(run("slope", tmp_path))
    assert values["f_low_mhz"] == pytest.approx(low, rel=1e-6)
    assert values["f_high_mhz"] == pytest.approx(high, rel=1e-6)
    assert values["gain_mhz_per_v"] == pytest.approx((high - low) / 1.05, rel=1e-6)


@pytest.mark.parametrize("names", [["slope_1.350.txt"], ["slope_1.350.txt", "slope_2.250.txt"],
                                   ["slope_1.350.txt", "slope_2.400.txt", "slope_1.800.txt"]])
def test_slope_needs_its_two_points(tmp_path, names):
    for name in names:
        write_point(tmp_path / name, 5e6)
    assert_fails(run("slope", tmp_path))


def test_slope_garbled_record(tmp_path):
    write_point(tmp_path / "slope_1.350.txt", 2e6)
    (tmp_path / "slope_2.400.txt").write_text("time out\nnot numbers\n")
    assert_fails(run("slope", tmp_path))


# FIRST EDGE

def write_edge(path, first):
    time, (out, pd) = wake_record([100e-9] * 4, first=first)
    return write_wrdata(path, time, out, constant(time, VDD), pd)


def test_first_edge_each_point_and_worst(tmp_path):
    # release at 1 us, the 20 ns edge reaches 90 % of VDD 8 ns after its midpoint
    firsts = {"1.200": 5.0e-6, "1.350": 1.8e-6, "1.800": 1.5e-6, "2.400": 1.45e-6}
    for label, first in firsts.items():
        write_edge(tmp_path / f"edge_{label}.txt", first)
    values = figures(run("first_edge", tmp_path))
    assert values["first_edge_1v20_us"] == pytest.approx(4.008, rel=1e-6)
    assert values["first_edge_2v40_us"] == pytest.approx(0.458, rel=1e-6)
    assert values["first_edge_worst_us"] == pytest.approx(4.008, rel=1e-6)


def test_first_edge_worst_is_not_the_first_point(tmp_path):
    firsts = {"1.200": 1.5e-6, "1.350": 1.8e-6, "1.800": 6.0e-6, "2.400": 1.45e-6}
    for label, first in firsts.items():
        write_edge(tmp_path / f"edge_{label}.txt", first)
    assert figures(run("first_edge", tmp_path))["first_edge_worst_us"] == pytest.approx(5.008, rel=1e-6)


def test_first_edge_missing_point_fails(tmp_path):
    for label in ("1.200", "1.350", "1.800"):
        write_edge(tmp_path / f"edge_{label}.txt", 1.5e-6)
    assert_fails(run("first_edge", tmp_path))


def test_first_edge_never_rises_fails(tmp_path):
    for label in ("1.200", "1.350", "1.800", "2.400"):
        write_edge(tmp_path / f"edge_{label}.txt", 1.5e-6)
    time = np.linspace(0, 3e-6, 100)
    pd = np.where(time < 1e-6, VDD, 0.0)
    write_wrdata(tmp_path / "edge_1.200.txt", time, constant(time, 0.0), constant(time, VDD), pd)
    assert_fails(run("first_edge", tmp_path))
