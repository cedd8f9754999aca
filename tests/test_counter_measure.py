import numpy as np
import pytest

from measure.counter import counter_result, final_bits, single_pulse
from measure.wrdata import MeasureError

VDD = 3.3


def record(frequency=5e6, start=2.05e-6, stop=18.05e-6, count=80, done_at=20e-6, end=24e-6):
    """A square OUT, the window pulse, DONE and the count bits on a 1 ns grid."""
    time = np.arange(0, end, 1e-9)
    out = VDD * ((time * frequency) % 1 < 0.5)
    window = ((time >= start) & (time < stop)).astype(float)
    done = (time >= done_at).astype(float)
    passed = done.copy()
    bits = [((count >> bit) & 1) * done for bit in range(13, -1, -1)]
    return time, out, VDD, window, passed, done, bits


def test_known_count():
    result = counter_result(*record())
    assert result.count == 80
    assert result.edges == 80
    assert result.done and result.passed
    assert result.window_stop - result.window_start == pytest.approx(16e-6, abs=2e-9)


def test_count_and_edges_differ_by_the_error():
    result = counter_result(*record(count=83))
    assert result.count - result.edges == 3


def test_bits_are_read_highest_first():
    assert final_bits([[0, 1], [0, 0], [0, 0]]) == 4
    assert final_bits([[0, 0], [0, 0], [0, 1]]) == 1


def test_window_that_never_closes():
    time, out, vdd, window, passed, done, bits = record(stop=30e-6)
    with pytest.raises(MeasureError):
        counter_result(time, out, vdd, window, passed, done, bits)


def test_done_never_rises():
    time, out, vdd, window, passed, done, bits = record()
    with pytest.raises(MeasureError):
        counter_result(time, out, vdd, window, passed, np.zeros_like(done), bits)


def test_done_before_the_window_closes():
    with pytest.raises(MeasureError):
        counter_result(*record(done_at=10e-6))


def test_wrong_number_of_bits():
    time, out, vdd, window, passed, done, bits = record()
    with pytest.raises(MeasureError):
        counter_result(time, out, vdd, window, passed, done, bits[1:])


def test_two_pulses_are_refused():
    time = np.linspace(0, 4, 401)
    values = ((time % 2) > 1).astype(float)
    with pytest.raises(MeasureError):
        single_pulse(time, values, "the window")
