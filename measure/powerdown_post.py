# Post-processing of the power-down bench

import sys

import numpy as np

from measure import MeasureError, run_folder
from measure.netlist import param_value, read_params, run_devices
from measure.pulses import crossings
from measure.rawfile import read_raw
from measure.stress import rating_lines, stress_in_run, worst_stresses

CIRCUIT = "robustbiaspump"
RUNS = ("down", "stop")
RESTART_RUN = "down"
EN_NODE = "en"
OUT_NODE = "out"
CLOCK_NODE = "xdut.ck"
SWITCH_NODE = "xdut.xcore.switch_gate"
SUPPLY = "i(vdd)"
DISCHARGED_V = 0.1
CURRENT_PERIODS = 20
SHOWN_STRESSES = 5


class PowerDownError(MeasureError):
    pass


def first_after(times, after, what):
    later = times[times > after]
    if not later.size:
        raise PowerDownError(f"no {what} after {after * 1e6:.4g} us")
    return float(later[0])


def en_window(time, en, threshold):
    """Return the time en falls and the time it rises again, or the record's end if it stays low."""
    rises, falls = crossings(time, en, threshold)
    if falls.size != 1:
        raise PowerDownError(f"en falls {falls.size} times, once is expected")
    fall = float(falls[0])
    later = rises[rises > fall]
    return fall, float(later[0]) if later.size else float(time[-1])


def discharge_time(time, out, fall, rise, level=DISCHARGED_V):
    """Return the time from en's fall until out last crosses below `level` while en is low,
    and whether it did.

    out must stay below the level from that crossing until en rises. If it is above the level
    when en rises, the time returned is the whole time that en was low, a lower bound, and
    the flag is False."""
    low = (time >= fall) & (time <= rise)
    if not low.any():
        raise PowerDownError("no samples while en is low")
    window_time, window_out = time[low], out[low]
    if window_out[-1] >= level:
        return rise - fall, False
    _, downs = crossings(window_time, window_out, level)
    if not downs.size:
        return 0.0, True
    return float(downs[-1]) - fall, True


def mean_supply_current(time, current, start, stop):
    """Return the mean current drawn from the supply over [start, stop], positive when drawn.

    ngspice gives a source's current as flowing into its positive node, so the supply's own
    current is negative when it feeds the circuit."""
    if not time[0] <= start < stop <= time[-1]:
        raise PowerDownError(f"current window {start * 1e6:.4g} to {stop * 1e6:.4g} us lies outside "
                             f"the record, {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return -float(charge) / (stop - start)


def restart_error(time, clock, switch, rise, period, length, clock_threshold, switch_threshold):
    """Return the bypass engagement after the restart, in periods, less the programmed length.

    The restart is the gated clock's first rise after en rises, and the engagement is the
    bypass gate's first rise after that."""
    clock_rises, _ = crossings(time, clock, clock_threshold)
    restart = first_after(clock_rises, rise, "rise of the gated clock after en rises")
    switch_rises, _ = crossings(time, switch, switch_threshold)
    engage = first_after(switch_rises, restart, "rise of the bypass gate after the gated clock restarts")
    return (engage - restart) / period - length, restart, engage


def worst_discharge(times):
    """Return the run name and time of the slowest discharge among the runs."""
    if not times:
        raise PowerDownError("no discharge time to judge")
    run = max(times, key=lambda name: times[name])
    return run, times[run]


def main():
    folder = run_folder()

    # read the deck and list the devices under check
    deck, devices, models = run_devices(folder, CIRCUIT)
    params = read_params(deck)
    vdd = param_value(params, "vdd")
    vlogic = param_value(params, "vlogic")
    period = param_value(params, "period")
    length = param_value(params, "len_restart")
    print(f"supply {vdd:g} V, logic {vlogic:g} V, period {period * 1e6:g} us, length after the restart {length:g}")

    # Read the raw files one at a time, because each can hold a few hundred megabytes.
    records = []
    discharges = {}
    for run in RUNS:
        raw = read_raw(folder / f"{run}.raw")
        print(f"read {raw.path.name} with {raw.time.size} points and {len(raw.vectors)} vectors "
              f"up to {raw.time[-1] * 1e3:.4f} ms")
        fall, rise = en_window(raw.time, raw.voltage(EN_NODE), vlogic / 2)
        out = raw.voltage(OUT_NODE)
        start_v = float(np.interp(fall, raw.time, out))
        discharges[run], reached = discharge_time(raw.time, out, fall, rise)
        if reached:
            print(f"{run}: en falls at {fall * 1e6:.3f} us with out at {start_v:.3f} V, "
                  f"out below {DISCHARGED_V:g} V {discharges[run] * 1e6:.2f} us later")
        else:
            end_v = float(np.interp(rise, raw.time, out))
            print(f"{run}: en falls at {fall * 1e6:.3f} us with out at {start_v:.3f} V, and out is still at "
                  f"{end_v:.3f} V {discharges[run] * 1e6:.2f} us later, when en rises or the run ends, so the "
                  f"discharge time is given as that whole time, a lower bound")
        records += stress_in_run(devices, run, raw)

        # power-down current over the periods before en rises, and the restart
        if run == RESTART_RUN:
            if rise >= raw.time[-1]:
                raise PowerDownError(f"en never rises again in the {run} run")
            stop = rise - period
            start = stop - CURRENT_PERIODS * period
            if float(np.interp(start, raw.time, out)) >= DISCHARGED_V:
                print(f"note: out is above {DISCHARGED_V:g} V at the current window's start, "
                      "so the window holds part of the discharge")
            current = mean_supply_current(raw.time, raw.vectors[SUPPLY], start, stop)
            print(f"{run}: supply current {current * 1e9:.3f} nA from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
            print(f"pd_current_na = {current * 1e9:.4f}")
            error, restart, engage = restart_error(raw.time, raw.voltage(CLOCK_NODE), raw.voltage(SWITCH_NODE),
                                                   rise, period, length, vdd / 2, vdd / 2)
            print(f"{run}: en rises at {rise * 1e6:.3f} us, gated clock restarts at {restart * 1e6:.3f} us, "
                  f"bypass engages at {engage * 1e6:.3f} us")
            print(f"restart_error_periods = {error:.4f}")
        del raw

    # slowest discharge over both runs
    for run, value in discharges.items():
        print(f"{run}_discharge_us = {value * 1e6:.3f}")
    run, value = worst_discharge(discharges)
    print(f"slowest discharge in the {run} run")
    print(f"discharge_us = {value * 1e6:.3f}")

    # worst stress over both runs
    worst = worst_stresses(records)
    for record in worst[:SHOWN_STRESSES]:
        print(f"stress {record.ratio:.3f} on {record.device} {record.pair}, {abs(record.volts):.2f} V "
              f"of {record.rating} V in the {record.run} run at {record.time * 1e6:.2f} us")
    print(f"stress_ratio = {worst[0].ratio:.4f}")
    for line in rating_lines(models):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"powerdown_post: error: {error}", file=sys.stderr)
        sys.exit(1)
