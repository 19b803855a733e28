# Fall from boost to hold in the pump model
# Generates build/model/fall_CORNER.csv and fall_CORNER.png.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.params import ParamsError, command_line
from model.run_model import PERIOD, ModelError, boost_formula, build, hold_formula, read_csv, run

BOOST_PERIODS = 500
HOLD_PERIODS = 2000
BAND = 0.01
WINDOW_PERIODS = 10
DRIFT_PERIODS = 100
DRIFT_V = 1e-3


def window_mean(time, vout, end):
    """Return the mean of vout over WINDOW_PERIODS periods up to end."""
    inside = (time > end - WINDOW_PERIODS * PERIOD) & (time <= end)
    return float(np.mean(vout[inside]))


def settling(time, vout, start, final):
    """Return the time after start from which vout stays within BAND of final."""
    after = time > start
    outside = np.flatnonzero(after & (np.abs(vout - final) > BAND * abs(final)))
    if not outside.size:
        return 0.0
    if outside[-1] + 1 >= time.size:
        raise ModelError(f"vout is still outside {BAND:.0%} of {final:.4f} V at the end of the run")
    return float(time[outside[-1] + 1] - start)


def plot(path, time, vout, start, boost, final, corner):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(time * 1e3, vout, color="tab:blue", label="vout")
    axes.axvline(start * 1e3, color="gray", linestyle=":", label="hold rises")
    axes.axhline(boost, color="tab:red", linestyle="--", linewidth=1, label=f"boost {boost:.3f} V")
    axes.axhline(final, color="tab:green", linestyle="--", linewidth=1, label=f"hold {final:.3f} V")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("vout (V)")
    axes.set_title(f"Pump model, boost to hold, {corner}")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    arguments, parameters = command_line("Fall of the pump model from boost to hold")
    out = Path(arguments.out)

    # build and run
    program = build(out / "program")
    csv = out / f"fall_{arguments.corner}.csv"
    periods = BOOST_PERIODS + HOLD_PERIODS
    print(f"running {BOOST_PERIODS} periods of boost, then {HOLD_PERIODS} of hold")
    figures = run(program, parameters, periods, BOOST_PERIODS, csv=csv)
    time, vout = read_csv(csv)
    print(f"wrote {csv}")

    # Take the hold level as the mean of the last periods, once it has stopped drifting.
    end = time[-1]
    final = window_mean(time, vout, end)
    drift = final - window_mean(time, vout, end - DRIFT_PERIODS * PERIOD)
    if abs(drift) > DRIFT_V:
        raise ModelError(f"vout still drifts {drift * 1e3:.2f} mV over the last {DRIFT_PERIODS} periods, "
                         "so the run is too short to give the hold level")
    start = BOOST_PERIODS * PERIOD
    settle = settling(time, vout, start, final)

    # print the figures
    a = [parameters[f"a{node}"] for node in range(1, 5)]
    expected_boost = boost_formula(a, parameters["vp"], parameters["c"], parameters["io"],
                                   parameters["vd0"], parameters["vd"])
    expected_hold = hold_formula(a, parameters["vp"], parameters["c"], parameters["io"], parameters["vd"])
    print(f"boost_v = {figures['boost_v']:.4f}")
    print(f"hold_v = {final:.4f}")
    print(f"hold_over_boost = {final / figures['boost_v']:.4f}")
    print(f"settle_periods = {settle / PERIOD:.1f}")
    print(f"settle_ms = {settle * 1e3:.3f}")
    print(f"Dickson's formulas give {expected_boost:.4f} V boost and {expected_hold:.4f} V hold")

    png = csv.with_suffix(".png")
    plot(png, time, vout, start, figures["boost_v"], final, arguments.corner)
    print(f"wrote {png}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, ParamsError) as error:
        print(f"fall: error: {error}", file=sys.stderr)
        sys.exit(1)
