# Pump model output against load current and boost length
# Generates build/model/sweep_CORNER_load.csv, sweep_CORNER_len.csv and sweep_CORNER.png.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.params import ParamsError, command_line
from model.run_model import ModelError, build, run

BOOST_PERIODS = 500
LOAD_POINTS = 11
LOAD_SPAN = 10
LENGTHS = np.unique(np.round(np.geomspace(3, 1023, 12)).astype(int))


def write_csv(path, header, rows):
    lines = [header] + [f"{first:.6g},{second:.6f}" for first, second in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def plot(path, loads, load_vout, lengths, length_vout, corner):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    left.plot(loads * 1e9, load_vout, marker="o", color="tab:blue")
    left.set_xlabel("load current (nA)")
    left.set_ylabel(f"vout after {BOOST_PERIODS} periods (V)")
    left.set_title("Boost against load")
    right.semilogx(lengths, length_vout, marker="o", color="tab:red")
    right.set_xlabel("len (periods)")
    right.set_ylabel("vout when hold rises (V)")
    right.set_title("End of boost against len")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"Pump model, {corner}")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    arguments, parameters = command_line("Pump model output against load current and len")
    out = Path(arguments.out)
    program = build(out / "program")
    stem = f"sweep_{arguments.corner}"

    # sweep the load current
    loads = np.linspace(0, LOAD_SPAN * parameters["io"], LOAD_POINTS)
    print(f"running {BOOST_PERIODS} periods of boost at {LOAD_POINTS} load currents")
    load_vout = np.array([run(program, {**parameters, "io": float(io)}, BOOST_PERIODS)["end_v"] for io in loads])
    print("io_na  vout_v")
    for io, vout in zip(loads, load_vout):
        print(f"{io * 1e9:6.1f}  {vout:.4f}")
    write_csv(out / f"{stem}_load.csv", "io_na,vout_v", zip(loads * 1e9, load_vout))

    # The run stops where hold would rise, so short lengths end below the settled boost.
    print(f"running the boost for {LENGTHS.size} lengths from {LENGTHS[0]} to {LENGTHS[-1]} periods")
    length_vout = np.array([run(program, parameters, int(length))["end_v"] for length in LENGTHS])
    print("len   vout_v")
    for length, vout in zip(LENGTHS, length_vout):
        print(f"{length:4d}  {vout:.4f}")
    write_csv(out / f"{stem}_len.csv", "len,vout_v", zip(LENGTHS, length_vout))

    png = out / f"{stem}.png"
    plot(png, loads, load_vout, LENGTHS, length_vout, arguments.corner)
    print(f"wrote {png}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, ParamsError) as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        sys.exit(1)
