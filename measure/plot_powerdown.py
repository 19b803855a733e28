# Pump output through boost, power-down and restart

# Generates the datasheet's power-down plot (doc/powerdown_output.png) from the power-down
# bench's down run at one corner (make datasheet-plots).

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.plot_output import run_folder  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402


def main():
    out, png = sys.argv[1], sys.argv[2]
    folder = run_folder(out, "powerdown", "down.raw")
    print(f"plot_powerdown: reading {folder}", flush=True)
    raw = read_raw(folder / "down.raw")
    time = raw.time * 1e3

    # output above, en and the shifted discharge signal below
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, raw.voltage("out"), linewidth=1, label="out")
    upper.set_ylabel("out (V)")
    upper.set_title(f"Boost, power-down and restart, extracted pump_core, ls_up and discharge, {folder.name}")
    upper.grid(True, alpha=0.3)
    lower.plot(time, raw.voltage("en"), linewidth=1, label="en")
    lower.plot(time, raw.voltage("xdut.pd"), linewidth=1, label="pd (shifted discharge)")
    lower.set_xlabel("time (ms)")
    lower.set_ylabel("V")
    lower.grid(True, alpha=0.3)
    lower.legend(loc="center left")
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_powerdown: wrote {png}")


if __name__ == "__main__":
    main()
