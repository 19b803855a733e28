# Pump output through boost, power-down and restart

# Generates the datasheet's power-down plot (doc/powerdown_output.png) from the power-down
# bench's down run at one corner (make datasheet-plots).

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.rawfile import read_raw  # noqa: E402


def run_folder(out):
    """The only corner folder of a `signoff sim --out` run of the power-down bench"""
    folders = sorted(path.parent for path in Path(out).glob("spec/powerdown/*/down.raw"))
    if len(folders) != 1:
        raise SystemExit(f"plot_powerdown: expected one power-down run under {out}, found {len(folders)}")
    return folders[0]


def main():
    out, png = sys.argv[1], sys.argv[2]
    folder = run_folder(out)
    print(f"plot_powerdown: reading {folder}", flush=True)
    raw = read_raw(folder / "down.raw")
    time = raw.time * 1e3

    # output on the left, en and the shifted discharge signal below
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
