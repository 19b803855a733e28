# Post-processing of the presence latch's start-up bench

import sys

import numpy as np

from measure import MeasureError, run_folder
from measure.powerdown_post import mean_supply_current
from measure.pulses import crossings
from measure.rawfile import read_raw

RAMPS = ("1us", "500us")
ORDERS = ("absent", "before", "with", "after")
LATCH = "absent"
INNER = "xdut.seen"
SET_HIGH = ("absent", "ck", "hold", "pd")
CLEARED_LOW = ("absent", "ck", "hold")
CLEARED_HIGH = ("pd",)
SETTLED_WINDOW = 100e-6
CURRENT_WINDOW = 20e-6
SUPPLY = "i(vvdd)"


class PresenceError(MeasureError):
    pass


def settled(time, window=SETTLED_WINDOW):
    """Mask of the samples in the last `window` of the record."""
    if time[-1] - time[0] < window:
        raise PresenceError(f"record of {(time[-1] - time[0]) * 1e6:.4g} us is shorter than the "
                            f"{window * 1e6:.4g} us settled window")
    return time >= time[-1] - window


def set_drop(raw):
    """Largest departure from vdd of the nets that the latch sets, over the settled window."""
    mask = settled(raw.time)
    vdd = raw.voltage("vdd")[mask]
    return max(float(np.max(np.abs(vdd - raw.voltage(net)[mask]))) for net in SET_HIGH)


def clear_level(raw):
    """Largest departure from the cleared state over the settled window: the nets that must be
    low from 0 V, and pd from vdd."""
    mask = settled(raw.time)
    vdd = raw.voltage("vdd")[mask]
    lows = [float(np.max(np.abs(raw.voltage(net)[mask]))) for net in CLEARED_LOW]
    highs = [float(np.max(np.abs(vdd - raw.voltage(net)[mask]))) for net in CLEARED_HIGH]
    return max(lows + highs)


def clear_vlogic(raw):
    """vlogic at the latch's last fall through vdd/2 after vlogic starts to rise."""
    vlogic = raw.voltage("vlogic")
    rising = np.flatnonzero(vlogic > 0.01)
    if not rising.size:
        raise PresenceError(f"{raw.path.name}: vlogic never rises")
    # take the rise from the last sample before vlogic leaves 0 V
    start = raw.time[max(rising[0] - 1, 0)]
    threshold = raw.voltage("vdd") / 2
    _, falls = crossings(raw.time, raw.voltage(LATCH) - threshold, 0.0)
    falls = falls[falls >= start]
    if not falls.size:
        raise PresenceError(f"{raw.path.name}: the latch does not clear after vlogic rises")
    return float(np.interp(falls[-1], raw.time, vlogic))


def settled_current(raw):
    """Mean current drawn from vdd over the last CURRENT_WINDOW of the record."""
    if SUPPLY not in raw.vectors:
        raise PresenceError(f"{raw.path.name}: no {SUPPLY} among its vectors")
    stop = float(raw.time[-1])
    return mean_supply_current(raw.time, raw.vectors[SUPPLY], stop - CURRENT_WINDOW, stop)


def worst(figures, what):
    """Return the key and value of the largest figure."""
    if not figures:
        raise PresenceError(f"no {what} to judge")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def main():
    folder = run_folder()
    drops, peaks, set_currents = {}, {}, {}
    levels, thresholds, present_currents = {}, {}, {}

    # read each run in turn
    for ramp in RAMPS:
        for order in ORDERS:
            case = f"{order}_{ramp}"
            raw = read_raw(folder / f"{case}.raw")
            current = settled_current(raw)
            if order == "absent":
                drops[case] = set_drop(raw)
                peaks[case] = float(np.max(raw.voltage(INNER)))
                set_currents[case] = current
                print(f"{case}: absent and the shifted signals within {drops[case] * 1e3:.2f} mV of vdd, "
                      f"seen peaks at {peaks[case] * 1e3:.1f} mV, {current * 1e9:.3f} nA from vdd")
            else:
                levels[case] = clear_level(raw)
                present_currents[case] = current
                note = ""
                if order == "after":
                    thresholds[case] = clear_vlogic(raw)
                    note = f", latch clears at vlogic = {thresholds[case]:.3f} V"
                print(f"{case}: cleared state within {levels[case] * 1e3:.2f} mV{note}, "
                      f"{current * 1e9:.3f} nA from vdd")
            del raw

    # worst of each figure over the runs
    for name, figures, scale, what in (("set_drop_mv", drops, 1e3, "set level"),
                                       ("seen_peak_mv", peaks, 1e3, "seen level"),
                                       ("set_current_na", set_currents, 1e9, "current with vlogic absent"),
                                       ("clear_level_mv", levels, 1e3, "cleared level"),
                                       ("clear_vlogic_v", thresholds, 1, "clearing vlogic"),
                                       ("clear_current_na", present_currents, 1e9, "current with vlogic present")):
        case, value = worst(figures, what)
        print(f"worst {what} in the {case} run")
        print(f"{name} = {value * scale:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"presence_post: error: {error}", file=sys.stderr)
        sys.exit(1)
