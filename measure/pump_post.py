# Post-processing of the pump bench

import sys

from measure import MeasureError, run_folder
from measure.netlist import param_value, read_params, run_devices
from measure.pulses import PulseError, shortest_high_pulse
from measure.rawfile import read_raw
from measure.stress import rating_lines, stress_in_run, worst_stresses, worst_touching

CIRCUIT = "robustbiaspump"
RUNS = ("boost", "hold", "reset")
CLOCK_NODE = "xdut.xcore.phi1s"
CLOCK_RUNS = ("boost", "reset")
CLOCK_PERIOD = 5e-6
SHOWN_STRESSES = 5
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
STACKS = (("stack3", ("xdut.c3mid",)), ("stack4", ("xdut.c4low", "xdut.c4high")))


def main():
    folder = run_folder()

    # read the deck and list the devices under check
    deck, devices, models = run_devices(folder, CIRCUIT)
    ratings = rating_lines(models)
    vdd = param_value(read_params(deck), "vdd")
    print(f"supply {vdd:g} V, clock threshold {vdd / 2:g} V")

    # Read the raw files one at a time, because each can hold a few hundred megabytes.
    records = []
    widths = []
    for run in RUNS:
        raw = read_raw(folder / f"{run}.raw")
        print(f"read {raw.path.name} with {raw.time.size} points and {len(raw.vectors)} vectors "
              f"up to {raw.time[-1] * 1e3:.3f} ms")
        records += stress_in_run(devices, run, raw)
        if run in CLOCK_RUNS:
            try:
                width, start = shortest_high_pulse(raw.time, raw.voltage(CLOCK_NODE), vdd / 2)
            except PulseError as error:
                raise PulseError(f"{CLOCK_NODE} in the {run} run: {error}") from None
            print(f"shortest {CLOCK_NODE} high pulse in the {run} run is {width * 1e6:.4g} us "
                  f"from {start * 1e3:.4f} ms")
            widths.append(width)
        del raw

    # report the worst stresses
    worst = worst_stresses(records)
    for record in worst[:SHOWN_STRESSES]:
        print(f"stress {record.ratio:.3f} on {record.device} {record.pair}, {abs(record.volts):.2f} V "
              f"of {record.rating} V in the {record.run} run")
    top = worst[0]
    print(f"stress_ratio = {top.ratio:.4f}")
    print(f"stress set by {top.device} {top.pair}: {abs(top.volts):.2f} V of {top.rating} V "
          f"in the {top.run} run at {top.time * 1e3:.3f} ms")
    for line in ratings:
        print(line)

    # report the worst unit of each MIM stack, found by its inner plates
    for stack, plates in STACKS:
        unit = worst_touching(worst, devices, plates, MIM_MODELS)
        print(f"{stack} worst unit {unit.device}, {abs(unit.volts):.2f} V of {unit.rating} V "
              f"in the {unit.run} run at {unit.time * 1e3:.3f} ms")
        print(f"{stack}_unit_ratio = {unit.ratio:.4f}")

    # report the clock
    print(f"phi1s_min_pulse_periods = {min(widths) / CLOCK_PERIOD:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"pump_post: error: {error}", file=sys.stderr)
        sys.exit(1)
