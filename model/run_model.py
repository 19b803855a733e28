# Build and run the pump model

import math
import shutil
import subprocess
from pathlib import Path

from measure.values import read_values

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "pump.sv"
TESTBENCH = ROOT / "model" / "pump_tb.sv"
PARAMETERS = ("a1", "a2", "a3", "a4", "c", "vd0", "vd", "vp", "cl", "io", "isink", "vknee")
SETTINGS = ("periods", "len", "off", "on", "vout0")
PERIOD = 5e-6
WORDING = {
    "unparsed": "unparsed line from the model: {line!r}",
    "unknown": "unexpected figure from the model: {line!r}",
    "repeated": "{name} printed twice by the model",
    "number": "{name} is not a number in {line!r}",
    "finite": "{name} is not finite in {line!r}",
    "missing": "the model printed no {names}",
}


class ModelError(Exception):
    """The model did not build, did not run, or printed something unexpected."""


def build(folder, model=MODEL, testbench=TESTBENCH):
    """Compile the model and its testbench into folder, and return the program."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not on the PATH")
    for source in (model, testbench):
        if not Path(source).is_file():
            raise ModelError(f"model source {source} does not exist")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "pump_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(model), str(testbench)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        raise ModelError(f"iverilog failed on {Path(model).name}:\n{result.stdout}{result.stderr}")
    return program


def plusarg(name, value):
    # floats keep every digit; anything else goes through as written
    text = format(value, ".17g") if isinstance(value, float) else str(value)
    return f"+{name}={text}"


def parse(text, expected):
    """Return the figures of `name = number` lines, raising on any other line or a missing name."""
    return read_values(text, expected, strict=True, wording=WORDING, error=ModelError)


def run(program, parameters, periods, length=-1, csv=None, off=-1, on=-1, vout0=0.0):
    """Run the built model for periods clock periods, hold rising after length of them.

    length 0 holds from the start and a negative length never holds. en falls at the
    start of period off and rises at the start of period on (negative: never), and the
    output starts at vout0. Returns the figures, with boost_v left out when length is 0
    and discharge_us, the time from en falling to vout below 0.1 V, when en falls.
    """
    unknown = set(parameters) - set(PARAMETERS)
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(sorted(unknown))}")
    if not Path(program).is_file():
        raise ModelError(f"model program {program} does not exist")

    settings = {"periods": periods, "len": length, "off": off, "on": on, "vout0": vout0}
    command = ["vvp", "-n", str(program)]
    command += [plusarg(name, value) for name, value in parameters.items()]
    command += [plusarg(name, value) for name, value in settings.items()]
    if csv is not None:
        command.append(f"+csv={csv}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model stopped with code {result.returncode}:\n{result.stdout}{result.stderr}")

    # check the echo against every value sent
    expected = list(PARAMETERS) + list(SETTINGS) + ["end_v"]
    if length != 0 and off != 0:
        expected.append("boost_v")
    if off >= 0:
        expected.append("discharge_us")
    figures = parse(result.stdout, expected)
    for name, value in {**parameters, **settings}.items():
        if not math.isclose(figures[name], float(value), rel_tol=1e-6, abs_tol=1e-30):
            raise ModelError(f"the model took {name} = {figures[name]:g}, not {value}")
    if csv is not None and not Path(csv).is_file():
        raise ModelError(f"the model wrote no {csv}")
    return figures


def read_csv(path):
    """Return the time and vout columns of a model CSV."""
    import numpy as np

    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "time_s,vout_v":
        raise ModelError(f"{path} does not start with the header time_s,vout_v")
    try:
        data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != 2:
        raise ModelError(f"{path} holds no time and vout rows")
    return data[:, 0], data[:, 1]


def settle_periods(time, vout, final, start, fraction=0.9):
    """Return the periods from start until vout first reaches fraction of final.

    The model's samples lie a quarter period after the edge that set them, so the
    crossing is placed on that edge.
    """
    import numpy as np

    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.size == 0 or time.size != vout.size:
        raise ModelError("no vout samples to take the settling from")
    if not final > 0:
        raise ModelError(f"settling needs a positive final level, not {final}")
    reached = np.flatnonzero((time > start) & (vout >= fraction * final))
    if not reached.size:
        raise ModelError(f"vout never reaches {fraction:.0%} of {final:.4f} V")
    return float(time[reached[0]] - PERIOD / 4 - start) / PERIOD


def boost_formula(a, vp, c, io, vd0, vd, frequency=1 / PERIOD):
    """Dickson's boost level, four stages, with a separate first drop."""
    return sum(a) * vp - sum(io / (frequency * c / ratio) for ratio in a) - vd0 - 4 * vd


def discharge_time(vout, cl, isink, vknee, level=0.1):
    """Time for the switch alone to take a load cl from vout to level, without the chain or the load current."""
    tail = cl * vknee / isink
    if vout <= vknee:
        return tail * math.log(vout / level)
    return cl * (vout - vknee) / isink + tail * math.log(vknee / level)


def hold_formula(a, vp, c, io, vd, frequency=1 / PERIOD):
    """Dickson's hold level, stages 2 to 4 from node 1 at vss."""
    return sum(a[1:]) * vp - sum(io / (frequency * c / ratio) for ratio in a[1:]) - 4 * vd
