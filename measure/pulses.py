# Threshold crossings and pulse widths

import numpy as np

from measure import MeasureError


class PulseError(MeasureError):
    pass


def crossings(time, values, threshold):
    """Return the rising and falling crossing times, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[index], values[index + 1]
    at = time[index] + (threshold - before) * (time[index + 1] - time[index]) / (after - before)
    rising = above[index + 1]
    return at[rising], at[~rising]


def high_pulses(time, values, threshold):
    """Return the start times and widths of the high pulses that lie wholly inside the record."""
    rises, falls = crossings(time, values, threshold)

    # drop a pulse already high at the start, then one still high at the end
    if falls.size and (not rises.size or falls[0] < rises[0]):
        falls = falls[1:]
    count = min(rises.size, falls.size)
    return rises[:count], falls[:count] - rises[:count]


def shortest_high_pulse(time, values, threshold):
    """Return the width and start time of the shortest complete high pulse."""
    starts, widths = high_pulses(time, values, threshold)
    if not widths.size:
        raise PulseError(f"no complete high pulse across {threshold:.4g}")
    index = int(np.argmin(widths))
    return float(widths[index]), float(starts[index])
