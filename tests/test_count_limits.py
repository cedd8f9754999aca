from pathlib import Path

import pytest

from measure.count_limits import count_limits, main, read_values, window_cycles
from measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases" / "count_limits"


def values():
    return read_values(CASES / "values.csv")


# KNOWN ANSWERS
# At 1.8 V the tt line gives 10.1 to 10.9 MHz and the slow line 5.82 to 6.78 MHz, and the
# seeds' offset is 0.1 MHz, so a good part runs at 5.72 to 11.0 MHz.

def test_mid_line():
    limits = count_limits(values(), 1.8, 0)
    assert limits.f_min_hz == pytest.approx(5.72e6)
    assert limits.f_max_hz == pytest.approx(11.0e6)
    assert (limits.lo, limits.hi) == (90, 177)


def test_low_end_has_no_linearity_spread():
    limits = count_limits(values(), 1.2, 7)
    assert limits.f_min_hz == pytest.approx(0.2e6)
    assert limits.f_max_hz == pytest.approx(0.6e6)
    assert (limits.lo, limits.hi) == (50, 155)


def test_window_codes():
    assert [window_cycles(code) for code in range(8)] == [16, 32, 64, 128, 256, 256, 256, 256]
    assert count_limits(values(), 1.8, 2).hi == 4 * (177 - 1) + 1
    with pytest.raises(MeasureError):
        window_cycles(8)


def test_row_order_does_not_matter(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    reversed_file = tmp_path / "values.csv"
    reversed_file.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert count_limits(read_values(reversed_file), 1.8, 0) == count_limits(values(), 1.8, 0)


def test_guard_band_widens_both_limits():
    plain = count_limits(values(), 1.8, 0)
    guarded = count_limits(values(), 1.8, 0, guard_pct=10)
    assert guarded.lo < plain.lo and guarded.hi > plain.hi


# REFUSED INPUTS

def test_outside_the_judged_line():
    with pytest.raises(MeasureError):
        count_limits(values(), 2.5, 0)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "none.csv")


def test_garbled_value():
    with pytest.raises(MeasureError):
        read_values(CASES / "garbled.csv")


def test_missing_row():
    with pytest.raises(MeasureError):
        count_limits(read_values(CASES / "no_linearity.csv"), 1.8, 0)


def test_command_line(capsys):
    assert main([str(CASES / "values.csv"), "--vctl", "1.8", "--win", "0"]) == 0
    assert capsys.readouterr().out.splitlines()[:2] == ["LO = 90", "HI = 177"]
    assert main([str(CASES / "garbled.csv"), "--vctl", "1.8", "--win", "0"]) == 1
