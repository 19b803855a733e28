# Post-processing of the macro bench

import sys

import numpy as np

from measure import MeasureError, run_folder
from measure.netlist import param_value, read_params, run_devices
from measure.powerdown_post import discharge_time, en_window, mean_supply_current, restart_error
from measure.pulses import crossings
from measure.rawfile import read_raw
from measure.stress import rating_lines, stress_in_run, worst_stresses

# Probe names, as in the top level's schematic
EN_NODE = "en"
RESET_NODE = "rst_n"
OUT_NODE = "out"
VLOGIC_NODE = "vlogic"
CLOCK_NODE = "xdut.ck"
# The bypass gate is inside pump_core in the schematic and a net of the flat macro once extracted.
SWITCH_NODES = ("xdut.xcore.switch_gate", "xdut.xcore_switch_gate")
CIRCUIT = "robustbiaspump"
VDD_SUPPLY = "i(vdd)"
VLOGIC_SUPPLY = "i(vlogic)"

# output instants and current windows, in periods from the run's start
OUT_PERIODS = (5, 10, 14, 20, 30, 40)
HOLD_WINDOW = (8, 14)
ABSENT_PERIODS = 20
DOWN_PERIODS = 5
PRESENT_V = 0.5
SHOWN_STRESSES = 5


class MacroError(MeasureError):
    pass


def supply_current(raw, name, start, stop):
    """Mean current drawn from a supply over [start, stop], positive when drawn."""
    if name not in raw.vectors:
        raise MacroError(f"{raw.path.name}: no {name} among its vectors")
    return mean_supply_current(raw.time, raw.vectors[name], start, stop)


def out_at(raw, instant):
    """out at a fixed instant of the record."""
    if not raw.time[0] <= instant <= raw.time[-1]:
        raise MacroError(f"{raw.path.name}: {instant * 1e6:.4g} us lies outside the record")
    return float(np.interp(instant, raw.time, raw.voltage(OUT_NODE)))


def first_rise(time, values, threshold, what):
    """Time of the first rise of a signal through a threshold."""
    rises, _ = crossings(time, values, threshold)
    if not rises.size:
        raise MacroError(f"{what} never rises")
    return float(rises[0])


def switch_gate(raw):
    """The bypass gate under its schematic or its extracted name, whichever the record holds."""
    found = [name for name in SWITCH_NODES if f"v({name})" in raw.vectors or name in raw.vectors]
    if len(found) != 1:
        raise MacroError(f"{raw.path.name}: expected one of {' and '.join(SWITCH_NODES)} among its vectors, "
                         f"found {len(found)}")
    return raw.voltage(found[0])


def pair_nets(record, terminals):
    """The nets of a stress record's terminal pair, as 'first to second'."""
    return " to ".join(terminals[record.device][end] for end in record.pair.split("-"))


def engagement(raw, after, period, length, vdd):
    """Bypass engagement, in periods from the gated clock's first rise after `after`, less len."""
    error, restart, engage = restart_error(raw.time, raw.voltage(CLOCK_NODE), switch_gate(raw),
                                           after, period, length, vdd / 2, vdd / 2)
    return error, restart, engage


def worst_engagement(errors):
    """Return the run and error of the engagement farthest from len, either side."""
    if not errors:
        raise MacroError("no engagement to judge")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def absent_window(raw, period):
    """Return the start and end of the last ABSENT_PERIODS periods before vlogic rises."""
    arrival = first_rise(raw.time, raw.voltage(VLOGIC_NODE), PRESENT_V, "vlogic")
    start = arrival - ABSENT_PERIODS * period
    if start < raw.time[0]:
        raise MacroError(f"vlogic rises at {arrival * 1e6:.4g} us, before {ABSENT_PERIODS} periods have passed")
    return start, arrival


def main():
    folder = run_folder()

    # read the corner's supplies, the deck's timing and the devices under check
    deck, devices, models = run_devices(folder, CIRCUIT)
    params = read_params(deck)
    vdd = param_value(params, "vdd")
    vlogic = param_value(params, "vlogic")
    period = param_value(params, "period")
    length = param_value(params, "len")
    print(f"supply {vdd:g} V, logic {vlogic:g} V, period {period * 1e6:g} us, len {length:g}")
    errors = {}

    # sequence run
    raw = read_raw(folder / "sequence.raw")
    print(f"read {raw.path.name} with {raw.time.size} points and {len(raw.vectors)} vectors "
          f"up to {raw.time[-1] * 1e6:.2f} us")
    records = stress_in_run(devices, "sequence", raw)
    for count in OUT_PERIODS:
        print(f"out_{count}t_v = {out_at(raw, count * period):.4f}")

    release = first_rise(raw.time, raw.voltage(RESET_NODE), vlogic / 2, "rst_n")
    errors["power-up"], restart, engage = engagement(raw, release, period, length, vdd)
    print(f"power-up: rst_n released at {release * 1e6:.3f} us, gated clock starts at {restart * 1e6:.3f} us, "
          f"bypass engages at {engage * 1e6:.3f} us")

    fall, rise = en_window(raw.time, raw.voltage(EN_NODE), vlogic / 2)
    if rise >= raw.time[-1]:
        raise MacroError("en never rises again in the sequence run")
    discharge, reached = discharge_time(raw.time, raw.voltage(OUT_NODE), fall, rise)
    start_v = out_at(raw, fall)
    if reached:
        print(f"en falls at {fall * 1e6:.3f} us with out at {start_v:.3f} V, out below 0.1 V "
              f"{discharge * 1e6:.2f} us later")
    else:
        print(f"en falls at {fall * 1e6:.3f} us with out at {start_v:.3f} V, and out is still above 0.1 V when "
              f"en rises, so the discharge time is the whole time that en was low, a lower bound")
    print(f"discharge_us = {discharge * 1e6:.3f}")

    errors["restart"], restart, engage = engagement(raw, rise, period, length, vdd)
    print(f"restart: en rises at {rise * 1e6:.3f} us, gated clock restarts at {restart * 1e6:.3f} us, "
          f"bypass engages at {engage * 1e6:.3f} us")

    # supply currents in hold and in power-down
    windows = {"hold": (HOLD_WINDOW[0] * period, HOLD_WINDOW[1] * period),
               "down": (rise - (DOWN_PERIODS + 1) * period, rise - period)}
    for name, (start, stop) in windows.items():
        for supply, label in ((VDD_SUPPLY, "vdd"), (VLOGIC_SUPPLY, "vlogic")):
            current = supply_current(raw, supply, start, stop)
            print(f"{name}_{label}_na = {current * 1e9:.4f}")
    del raw

    # absent run
    raw = read_raw(folder / "absent.raw")
    print(f"read {raw.path.name} with {raw.time.size} points and {len(raw.vectors)} vectors "
          f"up to {raw.time[-1] * 1e6:.2f} us")
    records += stress_in_run(devices, "absent", raw)
    start, arrival = absent_window(raw, period)
    before = raw.time <= arrival
    out = raw.voltage(OUT_NODE)
    peak = float(np.max(np.abs(out[before])))
    current = supply_current(raw, VDD_SUPPLY, start, arrival)
    print(f"vlogic arrives at {arrival * 1e6:.3f} us, out within {peak * 1e3:.3f} mV of 0 V before it, "
          f"{current * 1e9:.4f} nA from vdd from {start * 1e6:.2f} us")
    print(f"absent_out_mv = {peak * 1e3:.4f}")
    print(f"absent_current_na = {current * 1e9:.4f}")

    enable = first_rise(raw.time, raw.voltage(EN_NODE), vlogic / 2, "en")
    if enable <= arrival:
        raise MacroError(f"en rises at {enable * 1e6:.4g} us, before vlogic")
    errors["absent"], restart, engage = engagement(raw, enable, period, length, vdd)
    print(f"absent: en rises at {enable * 1e6:.3f} us, gated clock starts at {restart * 1e6:.3f} us, "
          f"bypass engages at {engage * 1e6:.3f} us")
    boost = float(np.max(out[raw.time >= enable]))
    print(f"absent_boost_v = {boost:.4f}")
    del raw

    # engagements, less len
    for name, value in errors.items():
        print(f"{name} engagement {value:+.3f} periods from len")
    name, value = worst_engagement(errors)
    print(f"farthest engagement from len in the {name} run")
    print(f"engagement_periods = {value:.4f}")

    # worst stress over both runs, with the nets of each pair
    terminals = {device.name: device.terminals for device in devices}
    worst = worst_stresses(records)
    for record in worst[:SHOWN_STRESSES]:
        print(f"stress {record.ratio:.3f} on {record.device} {record.pair} ({pair_nets(record, terminals)}), "
              f"{abs(record.volts):.3f} V of {record.rating} V in the {record.run} run at {record.time * 1e6:.2f} us")
    print(f"stress_ratio = {worst[0].ratio:.4f}")
    for line in rating_lines(models):
        print(line)

    # worst of each model, so that the analog devices show beside the counter's
    for model in models:
        record = next(record for record in worst if record.model == model)
        print(f"worst {model}: {record.ratio:.3f} on {record.device} {record.pair} ({pair_nets(record, terminals)}), "
              f"{abs(record.volts):.3f} V in the {record.run} run at {record.time * 1e6:.2f} us")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"macro_post: error: {error}", file=sys.stderr)
        sys.exit(1)
