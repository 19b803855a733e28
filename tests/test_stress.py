# Stress table and worst-case tests

import itertools

import numpy as np
import pytest

from measure.netlist import KitDevice, kit_terminals
from measure.rawfile import read_raw
from measure.stress import (RATINGS, StressError, rating_lines, ratings_for, stress_in_run, worst_stresses,
                            worst_touching)

HV_NFET = "sky130_fd_pr__nfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
DEVICES = [
    KitDevice("xa", MIM, {"c0": "top", "c1": "bottom"}),
    KitDevice("xb", HV_NFET, {"d": "drain", "g": "gate", "s": "0", "b": "0"}),
]


def run_file(tmp_path, raw_writer, name, top=0.0, drain=0.0, gate=0.0, at=3):
    # write a run with one peak per node at sample `at`
    time = np.arange(6) * 1e-4
    peak = np.zeros(6)
    peak[at] = 1.0
    columns = {"time": time, "v(top)": top * peak, "v(bottom)": np.zeros(6),
               "v(drain)": drain * peak, "v(gate)": gate * peak}
    return read_raw(raw_writer(tmp_path / f"{name}.raw", columns))


@pytest.mark.parametrize("top, drain, device, pair, volts, ratio", [
    (4.0, 7.0, "xa", "c0-c1", 4.0, 0.8),
    (3.0, 8.4, "xb", "d-s", 8.4, 0.8),
    (-4.5, 7.0, "xa", "c0-c1", -4.5, 0.9),
    (3.0, -9.45, "xb", "d-s", -9.45, 0.9),
])
def test_worst_device(tmp_path, raw_writer, top, drain, device, pair, volts, ratio):
    raw = run_file(tmp_path, raw_writer, "boost", top=top, drain=drain)
    worst = worst_stresses(stress_in_run(DEVICES, "boost", raw))[0]
    assert (worst.device, worst.pair, worst.run) == (device, pair, "boost")
    assert worst.volts == pytest.approx(volts)
    assert worst.ratio == pytest.approx(ratio)
    assert worst.time == pytest.approx(3e-4)


def test_gate_rating(tmp_path, raw_writer):
    # 5 V on the gate outranks 9 V on the drain
    raw = run_file(tmp_path, raw_writer, "hold", drain=9.0, gate=5.0, at=2)
    worst = worst_stresses(stress_in_run(DEVICES[1:], "hold", raw))[0]
    assert (worst.pair, worst.volts) in {("g-s", 5.0), ("g-b", 5.0)}
    assert worst.ratio == pytest.approx(5.0 / 5.5)


@pytest.mark.parametrize("hold_top, reset_top, run, at", [(4.0, 3.0, "hold", 2e-4), (3.0, 4.0, "reset", 5e-4)])
def test_worst_run(tmp_path, raw_writer, hold_top, reset_top, run, at):
    hold = run_file(tmp_path, raw_writer, "hold", top=hold_top, at=2)
    reset = run_file(tmp_path, raw_writer, "reset", top=reset_top, at=5)
    records = stress_in_run(DEVICES, "hold", hold) + stress_in_run(DEVICES, "reset", reset)
    worst = worst_stresses(records)
    assert len(worst) == 1 + 6
    assert (worst[0].device, worst[0].run, worst[0].time) == ("xa", run, at)
    assert worst[0].ratio == pytest.approx(0.8)


def test_unrated_model(tmp_path, raw_writer):
    raw = run_file(tmp_path, raw_writer, "boost")
    device = KitDevice("xm9", "sky130_fd_pr__nfet_05v0_nvt", {"d": "drain", "g": "gate", "s": "0", "b": "0"})
    with pytest.raises(StressError, match="sky130_fd_pr__nfet_05v0_nvt has no row in the rating table"):
        stress_in_run(DEVICES + [device], "boost", raw)


def test_table_covers_every_pair():
    # every rated model has each terminal pair rated exactly once
    models = {model for row in RATINGS for model in row[0]}
    for model in models:
        terminals = kit_terminals(model)
        rated = sorted(tuple(sorted(pair.split("-"))) for row in RATINGS if model in row[0] for pair in row[1])
        wanted = sorted(tuple(sorted(pair)) for pair in itertools.combinations(terminals, 2))
        assert rated == wanted, model


def test_island_junction_rating():
    assert ratings_for("pw2dn_island") == [(("a-c",), 16.38, "kit diode_pw2dn breakdown, for its resistor-free copy")]


def test_rating_lines():
    lines = rating_lines([HV_NFET, MIM, HV_NFET])
    assert len(lines) == 2
    assert lines[0] == "rating sky130_fd_pr__cap_mim_m3_1: 5.0 V on c0-c1 (SKY130 device details, MiM capacitor)"
    assert lines[1].startswith("rating sky130_fd_pr__nfet_g5v0d10v5: 5.5 V on g-s b-s g-b (")
    assert "10.5 V on d-s d-g d-b (" in lines[1]
    assert not any("=" in line for line in lines)


# Worst unit of a stack

STACK = [
    KitDevice("xlow", MIM, {"c0": "mid", "c1": "bottom"}),
    KitDevice("xhigh", MIM, {"c0": "top", "c1": "mid"}),
    KitDevice("xother", MIM, {"c0": "top", "c1": "bottom"}),
    KitDevice("xfet", HV_NFET, {"d": "mid", "g": "bottom", "s": "bottom", "b": "bottom"}),
]


def stack_file(tmp_path, raw_writer, top, mid):
    time = np.arange(4) * 1e-4
    columns = {"time": time, "v(top)": np.full(4, top), "v(mid)": np.full(4, mid), "v(bottom)": np.zeros(4)}
    return read_raw(raw_writer(tmp_path / "boost.raw", columns))


@pytest.mark.parametrize("top, mid, device, volts", [
    (6.0, 2.5, "xhigh", 3.5),
    (6.0, 3.5, "xlow", 3.5),
])
def test_worst_stack_unit(tmp_path, raw_writer, top, mid, device, volts):
    # the unit across top and bottom sees more, but does not touch the inner plate
    raw = stack_file(tmp_path, raw_writer, top, mid)
    worst = worst_stresses(stress_in_run(STACK, "boost", raw))
    unit = worst_touching(worst, STACK, ("mid",), (MIM,))
    assert unit.device == device
    assert unit.volts == pytest.approx(volts)
    assert unit.ratio == pytest.approx(3.5 / 5.0)


def test_worst_stack_unit_missing(tmp_path, raw_writer):
    raw = stack_file(tmp_path, raw_writer, 6.0, 3.0)
    worst = worst_stresses(stress_in_run(STACK, "boost", raw))
    with pytest.raises(StressError, match="touches c3mid"):
        worst_touching(worst, STACK, ("c3mid",), (MIM,))
    with pytest.raises(StressError, match="no stress recorded"):
        worst_touching([], STACK, ("mid",), (MIM,))


@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8",
                                   "sky130_fd_pr__pfet_01v8_hvt"])
def test_standard_cell_fets_at_their_rating(tmp_path, raw_writer, model):
    # 1.95 V from drain to source is exactly the rating of a 1.8 V FET
    device = KitDevice("xc", model, {"d": "drain", "g": "0", "s": "0", "b": "0"})
    raw = run_file(tmp_path, raw_writer, "boost", drain=1.95)
    worst = worst_stresses(stress_in_run([device], "boost", raw))[0]
    assert worst.ratio == pytest.approx(1.0)
    assert kit_terminals(model) == ("d", "g", "s", "b")
