# Post-processing of the bypass bench

import sys
from dataclasses import dataclass

import numpy as np

from measure import MeasureError, run_folder
from measure.netlist import param_value, read_params
from measure.pulses import high_pulses
from measure.rawfile import read_raw

RUNS = ("edge_1", "edge_5", "edge_20")
PHI1 = "xdut.phi1"
PHI1S = "xdut.phi1s"
HOLD = "hold"

# Each period starts this far ahead of its phi1 rise, so a phi1s edge that leads phi1's
# crossing still lands in its own period, and neither mid-half hold change sits on a boundary.
LEAD = 0.1

# a phi1s pulse under half of phi1's is a runt
RUNT = 0.5

# with hold high, phi1s above a tenth of vdd is a pulse
HELD_LIMIT = 0.1

# phi1 must rise once a period, give or take this much
PERIOD_TOLERANCE = 0.1


class LatchError(MeasureError):
    pass


@dataclass
class Period:
    start: float
    end: float
    hold: str
    phi1_width: float
    phi1s_widths: list
    phi1s_max: float
    error: str


def judge_periods(time, phi1, phi1s, hold, vdd, period):
    """Split the record at phi1's rises and judge phi1s in each period against hold."""
    time = np.asarray(time, dtype=float)
    phi1s = np.asarray(phi1s, dtype=float)
    hold = np.asarray(hold, dtype=float)
    threshold = vdd / 2

    # phi1 pulses, one a period
    rises, widths = high_pulses(time, phi1, threshold)
    if not rises.size:
        raise LatchError(f"no complete phi1 pulse across {threshold:.4g} V")
    gaps = np.diff(rises)
    odd = np.flatnonzero(np.abs(gaps - period) > PERIOD_TOLERANCE * period)
    if odd.size:
        index = odd[0]
        raise LatchError(f"phi1 rises {gaps[index] * 1e6:.4g} us apart at {rises[index] * 1e6:.4g} us, "
                         f"not once every {period * 1e6:.4g} us period")

    # phi1s pulses, each filed under the period in which it starts
    starts, pulse_widths = high_pulses(time, phi1s, threshold)
    bounds = list(rises - LEAD * period) + [min(rises[-1] + (1 - LEAD) * period, time[-1])]

    periods = []
    for index, width in enumerate(widths):
        start, end = max(bounds[index], time[0]), bounds[index + 1]
        inside = (time >= start) & (time < end)
        held = hold[inside] > threshold
        state = "high" if held.all() else "low" if not held.any() else "change"
        mine = (starts >= start) & (starts < end)
        found = [float(value) for value in pulse_widths[mine]]
        level = float(phi1s[inside].max())

        # judge against hold
        error = ""
        if state == "low":
            if len(found) != 1:
                error = f"{len(found)} phi1s pulses with hold low"
            elif found[0] < RUNT * width:
                error = f"phi1s pulse {found[0] * 1e6:.4g} us against phi1's {width * 1e6:.4g} us"
        elif state == "high" and level > HELD_LIMIT * vdd:
            error = f"phi1s at {level:.3g} V with hold high"
        periods.append(Period(float(start), float(end), state, float(width), found, level, error))
    return periods


def summarize(periods_by_run, period):
    """Return the error count, the shortest phi1s pulse with hold low in periods, and phi1s's highest level with hold high."""
    low = [entry for periods in periods_by_run.values() for entry in periods if entry.hold == "low"]
    high = [entry for periods in periods_by_run.values() for entry in periods if entry.hold == "high"]
    changes = [entry for periods in periods_by_run.values() for entry in periods if entry.hold == "change"]
    if not low or not high or not changes:
        raise LatchError(f"{len(low)} periods with hold low, {len(high)} with hold high and {len(changes)} "
                         f"with a change, so the latch is not tested both ways")

    errors = sum(1 for entry in low + high if entry.error)
    shortest = min(min(entry.phi1s_widths, default=0.0) for entry in low) / period
    highest = max(entry.phi1s_max for entry in high)
    return errors, shortest, highest


def main():
    folder = run_folder()

    # supply and clock period from the deck
    deck = folder / "run.sp"
    params = read_params(deck)
    vdd = param_value(params, "vdd")
    period = param_value(params, "period")
    print(f"read {deck.name}: supply {vdd:g} V, period {period * 1e6:g} us")

    # judge each run's periods
    periods_by_run = {}
    for run in RUNS:
        raw = read_raw(folder / f"{run}.raw")
        try:
            periods = judge_periods(raw.time, raw.voltage(PHI1), raw.voltage(PHI1S), raw.voltage(HOLD), vdd, period)
        except LatchError as error:
            raise LatchError(f"{raw.path.name}: {error}") from None
        periods_by_run[run] = periods
        counts = {state: sum(1 for entry in periods if entry.hold == state) for state in ("low", "high", "change")}
        print(f"{raw.path.name}: {len(periods)} periods, {counts['low']} with hold low, "
              f"{counts['high']} with hold high, {counts['change']} with a change left out")
        for entry in periods:
            if entry.error:
                print(f"{raw.path.name}: period from {entry.start * 1e6:.3f} us: {entry.error}")

    # figures over every run
    errors, shortest, highest = summarize(periods_by_run, period)
    print(f"latch_errors = {errors}")
    print(f"phi1s_min_pulse_periods = {shortest:.4f}")
    print(f"phi1s_held_max_v = {highest:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"bypass_post: error: {error}", file=sys.stderr)
        sys.exit(1)
