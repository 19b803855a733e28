# Crossing and pulse tests

import numpy as np
import pytest

from measure.pulses import PulseError, crossings, high_pulses, shortest_high_pulse


def trapezoids(corners):
    # sample a piecewise linear wave on a 10 ns grid that holds every corner
    times, levels = zip(*corners)
    time = np.arange(round(times[-1] / 10e-9) + 1) * 10e-9
    return time, np.interp(time, times, levels)


def test_crossings():
    time, values = trapezoids([(0, 0), (1e-6, 0), (1.4e-6, 2.0), (3e-6, 2.0), (3.2e-6, 0), (5e-6, 0)])
    rises, falls = crossings(time, values, 1.5)
    assert rises == pytest.approx([1.3e-6], abs=1e-15)
    assert falls == pytest.approx([3.05e-6], abs=1e-15)


def test_shortest_pulse_skips_cut_pulses():
    # 0.5 us cut at the start, 2 us and 1 us whole, 0.3 us cut at the end; low gaps are shorter
    time, values = trapezoids([
        (0, 3.3), (0.5e-6, 3.3), (0.5e-6 + 1e-9, 0), (1e-6, 0), (1e-6 + 1e-9, 3.3),
        (3e-6, 3.3), (3e-6 + 1e-9, 0), (3.4e-6, 0), (3.4e-6 + 1e-9, 3.3), (4.4e-6, 3.3),
        (4.4e-6 + 1e-9, 0), (4.7e-6, 0), (4.7e-6 + 1e-9, 3.3), (5e-6, 3.3)])
    starts, widths = high_pulses(time, values, 1.65)
    assert starts == pytest.approx([1.0e-6 + 5e-9, 3.4e-6 + 5e-9], abs=1e-12)
    assert widths == pytest.approx([2e-6, 1e-6], abs=1e-12)
    assert shortest_high_pulse(time, values, 1.65) == pytest.approx((1e-6, 3.405e-6), abs=1e-12)


@pytest.mark.parametrize("corners", [
    [(0, 3.3), (1e-6, 3.3)],
    [(0, 0), (1e-6, 0), (1.1e-6, 3.3), (2e-6, 3.3)],
    [(0, 3.3), (1e-6, 3.3), (1.1e-6, 0), (2e-6, 0)],
])
def test_no_complete_pulse(corners):
    time, values = trapezoids(corners)
    with pytest.raises(PulseError, match="no complete high pulse across 1.65"):
        shortest_high_pulse(time, values, 1.65)
