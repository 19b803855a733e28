# Pump output through boost and hold

# Generates the datasheet's plot of the output (doc/pump_output.png) from the pump bench's
# boost and hold runs at one corner (make datasheet-plots).

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.rawfile import read_raw  # noqa: E402


def run_folder(out, bench="pump", raw="boost.raw"):
    """The only corner folder of a `signoff sim --out` run of one bench"""
    folders = sorted(path.parent for path in Path(out).glob(f"spec/{bench}/*/{raw}"))
    if len(folders) != 1:
        raise SystemExit(f"expected one {bench} run under {out}, found {len(folders)}")
    return folders[0]


def main():
    out, png = sys.argv[1], sys.argv[2]
    folder = run_folder(out)
    print(f"plot_output: reading {folder}", flush=True)
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    for name, label in (("boost.raw", "boost run, len = 500"), ("hold.raw", "hold run, len = 0")):
        raw = read_raw(folder / name)
        axis.plot(raw.time * 1e3, raw.voltage("out"), label=label, linewidth=1)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("out (V)")
    axis.set_title(f"Pump output into 10 pF and 10 nA, extracted pump_core and ls_up, {folder.name}")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_output: wrote {png}")


if __name__ == "__main__":
    main()
