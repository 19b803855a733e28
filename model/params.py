# Model parameters from the model bench

import argparse
from pathlib import Path

from measure.values import read_values

BUILD = Path(__file__).resolve().parents[1] / "build" / "model"

# bench figure, model parameter, scale to SI
FIGURES = (
    ("a1", "a1", 1.0),
    ("a2", "a2", 1.0),
    ("a3", "a3", 1.0),
    ("a4", "a4", 1.0),
    ("c_pf", "c", 1e-12),
    ("vd0_v", "vd0", 1.0),
    ("vd_v", "vd", 1.0),
    ("vp_v", "vp", 1.0),
    ("cl_pf", "cl", 1e-12),
    ("io_na", "io", 1e-9),
)
WORDING = {
    "repeated": "{source} gives {name} more than once: {values}",
    "number": "{name} = {value!r} in {source} is not a number",
    "finite": "{name} = {value} in {source} is not finite",
    "missing": "{source} has no {name} line",
}


class ParamsError(Exception):
    """The bench's figures are missing, repeated or not numbers."""


def find_run_log(folder, corner):
    """Return the only command.log of the model bench under a `signoff sim --out` folder."""
    base = Path(folder) / "spec" / "model"
    logs = sorted(base.rglob("command.log")) if base.is_dir() else []
    if len(logs) != 1:
        found = ", ".join(str(log) for log in logs) or "none"
        raise ParamsError(f"expected one command.log of the model bench at {corner} under {base}, found {found}")
    return logs[0]


def read_params(path):
    """Return the model parameters, in SI units, from the `name = value` lines of a log."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"parameter file {path} does not exist")
    figures = read_values(path.read_text(errors="replace"), [figure for figure, _, _ in FIGURES], repeats="same",
                          source=str(path), wording=WORDING, error=ParamsError)
    return {name: figures[figure] * scale for figure, name, scale in FIGURES}


def load(corner, params=None, bench_folder=None):
    """Return the parameters from a given file, or else from the bench's run at corner."""
    if params is None:
        folder = Path(bench_folder) if bench_folder else BUILD / corner
        params = find_run_log(folder, corner)
    parameters = read_params(params)
    print(f"parameters from {params}: " + ", ".join(f"{name} {value:.4g}" for name, value in parameters.items()))
    return parameters


def command_line(description, argv=None):
    """Return the options of a model script and the parameters that they select."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt_27C_3v3")
    parser.add_argument("--params", help="file of name = value lines in place of the bench's command.log")
    parser.add_argument("--out", default=str(BUILD))
    arguments = parser.parse_args(argv)
    return arguments, load(arguments.corner, arguments.params)
