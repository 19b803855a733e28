# Shared test helpers

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def write_raw(path, columns, flags="real", plotname="Transient Analysis"):
    """Write a binary raw file laid out the way ngspice 45 writes one."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = ["Title: measure test", "Date: none", "Command: ngspice-45", f"Plotname: {plotname}",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes())
    return path


def break_folder(folder, change):
    """Garble one file of a run folder: ("delete", name), ("cut", name) drops its last
    100 bytes, ("replace", name, old, new) replaces bytes."""
    kind, name, *rest = change
    path = folder / name
    if kind == "delete":
        path.unlink()
    elif kind == "cut":
        path.write_bytes(path.read_bytes()[:-100])
    elif kind == "replace":
        path.write_bytes(path.read_bytes().replace(*rest))
    else:
        raise ValueError(f"unknown change {kind}")


@pytest.fixture
def raw_writer():
    return write_raw


@pytest.fixture
def folder_breaker():
    return break_folder


@pytest.fixture
def cases():
    return CASES
