# Pump model tests against Dickson's formulas

import numpy as np
import pytest

from model.params import ParamsError, command_line, find_run_log, read_params
from model.run_model import (PERIOD, ModelError, boost_formula, build, discharge_time, hold_formula, parse, run,
                             settle_periods)

PERIODS = 3000
TOLERANCE = 5e-3
IDEAL = {"c": 1e-12, "vd0": 0.5, "vd": 0.5, "vp": 3.3, "cl": 10e-12, "io": 10e-9}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model"))


def ideal(ratio, **changes):
    return {**IDEAL, "a1": ratio, "a2": ratio, "a3": ratio, "a4": ratio, **changes}


def expected(parameters):
    a = [parameters[f"a{node}"] for node in range(1, 5)]
    boost = boost_formula(a, parameters["vp"], parameters["c"], parameters["io"], parameters["vd0"], parameters["vd"])
    hold = hold_formula(a, parameters["vp"], parameters["c"], parameters["io"], parameters["vd"])
    return boost, hold


# Known answers

@pytest.mark.parametrize("ratio", [1.0, 0.9])
def test_boost_level(program, ratio):
    parameters = ideal(ratio)
    figures = run(program, parameters, PERIODS)
    assert figures["boost_v"] == pytest.approx(expected(parameters)[0], abs=TOLERANCE)


@pytest.mark.parametrize("ratio", [1.0, 0.9])
def test_hold_from_start(program, ratio):
    parameters = ideal(ratio)
    figures = run(program, parameters, PERIODS, length=0)
    assert "boost_v" not in figures
    assert figures["end_v"] == pytest.approx(expected(parameters)[1], abs=TOLERANCE)


def test_boost_then_hold(program):
    parameters = ideal(0.9)
    figures = run(program, parameters, PERIODS, length=1000)
    boost, hold = expected(parameters)
    assert figures["boost_v"] == pytest.approx(boost, abs=TOLERANCE)
    assert figures["end_v"] == pytest.approx(hold, abs=TOLERANCE)


def test_doubled_load_is_seen(program):
    # 4 Io/(f C) is 0.2 V at 10 nA, so the tolerance must reject the doubled current
    parameters = ideal(1.0)
    doubled = run(program, {**parameters, "io": 2 * parameters["io"]}, PERIODS)["boost_v"]
    assert abs(doubled - expected(parameters)[0]) > 0.15
    assert doubled == pytest.approx(expected({**parameters, "io": 2 * parameters["io"]})[0], abs=TOLERANCE)


def test_separate_ratios_and_first_drop(program):
    parameters = {**IDEAL, "a1": 0.95, "a2": 0.9, "a3": 0.85, "a4": 0.8, "vd0": 0.3}
    boost, hold = expected(parameters)
    assert run(program, parameters, PERIODS)["boost_v"] == pytest.approx(boost, abs=TOLERANCE)
    assert run(program, parameters, PERIODS, length=0)["end_v"] == pytest.approx(hold, abs=TOLERANCE)


def test_balance_string_lifts_the_output_in_the_first_period(program, tmp_path):
    # While phi1 is high in the first period, node 3 rests on Vp - 2 VD through C3's string,
    # and D3 and D4 carry out to Vp - 4 VD. Without the strings vout would still be 0 V.
    parameters = ideal(1.0, io=0.0)
    path = tmp_path / "vout.csv"
    run(program, parameters, 1, csv=path)
    vout = [float(line.split(",")[1]) for line in path.read_text().splitlines()[1:]]
    assert vout == pytest.approx([0.0, parameters["vp"] - 4 * parameters["vd"]], abs=1e-6)


def test_balance_string_leaves_the_steady_level(program):
    # In steady boost node 3 and node 4 lie far above the strings' floors.
    parameters = ideal(0.9, vd=0.6)
    assert run(program, parameters, PERIODS)["boost_v"] == pytest.approx(expected(parameters)[0], abs=TOLERANCE)


# Power-down: the switch alone, then the chain behind it

@pytest.mark.parametrize("vout0, isink", [(12.0, 10e-6), (12.0, 5e-6), (0.4, 10e-6)])
def test_discharge_known_answer(program, vout0, isink):
    # with the chain at 0 V every transfer diode is off, so only the load capacitance drains
    parameters = ideal(1.0, io=0.0, isink=isink, vknee=0.5)
    figures = run(program, parameters, 100, length=-1, off=0, vout0=vout0)
    answer = discharge_time(vout0, parameters["cl"], isink, 0.5) * 1e6
    assert figures["discharge_us"] == pytest.approx(answer, rel=0.01)


def test_discharge_time_known_values():
    # 10 pF from 12 V at 10 uA: 1.15 us per volt down to the knee, then 0.5 us ln 5
    assert discharge_time(12.0, 10e-12, 10e-6, 0.5) == pytest.approx(11.5e-6 + 0.5e-6 * np.log(5.0), rel=1e-9)
    assert discharge_time(0.3, 10e-12, 10e-6, 0.5) == pytest.approx(0.5e-6 * np.log(3.0), rel=1e-9)


def test_discharge_drains_the_chain_too(program):
    # the nodes follow the output down through their diodes, so a boosted chain takes longer
    parameters = ideal(1.0, isink=10e-6, vknee=0.5)
    figures = run(program, parameters, 600, length=-1, off=400)
    alone = discharge_time(figures["boost_v"], parameters["cl"], 10e-6, 0.5) * 1e6
    assert figures["discharge_us"] > 1.05 * alone
    assert abs(figures["end_v"]) < 0.01


def test_clock_edges_do_not_pump_in_power_down(program, tmp_path):
    parameters = ideal(1.0, isink=10e-6, vknee=0.5)
    path = tmp_path / "vout.csv"
    run(program, parameters, 300, length=-1, off=100, csv=path)
    vout = [float(line.split(",")[1]) for line in path.read_text().splitlines()[1:]]
    after = vout[2 * 110:]
    assert max(after) < 0.1
    assert all(later <= earlier + 1e-12 for earlier, later in zip(vout[2 * 100:], vout[2 * 100 + 1:]))


def test_restart_pumps_again_and_counts_len_from_it(program):
    parameters = ideal(0.9)
    restarted = run(program, parameters, 3000, length=1000, off=200, on=240)
    boost, hold = expected(parameters)
    assert restarted["end_v"] == pytest.approx(hold, abs=TOLERANCE)
    late = run(program, parameters, 1239, length=1000, off=200, on=240)
    assert late["end_v"] > hold + 1.0


def test_on_without_off_is_refused(program):
    with pytest.raises(ModelError, match="stopped with code"):
        run(program, ideal(1.0), 10, on=5)


def test_csv(program, tmp_path):
    path = tmp_path / "vout.csv"
    run(program, ideal(1.0), 10, csv=path)
    lines = path.read_text().splitlines()
    assert lines[0] == "time_s,vout_v"
    assert len(lines) == 1 + 2 * 10


# Missing or garbled inputs

@pytest.mark.parametrize("value", ["abc", "1e-8x", ""])
def test_garbled_plusarg(program, value):
    with pytest.raises(ModelError, match="stopped with code"):
        run(program, ideal(1.0, io=value), 10)


def test_garbled_setting(program):
    with pytest.raises(ModelError, match="stopped with code"):
        run(program, ideal(1.0), "many")


def test_unknown_parameter(program):
    with pytest.raises(ModelError, match="unknown model parameters: ix"):
        run(program, {"ix": 1e-9}, 10)


def test_missing_model_file(tmp_path):
    with pytest.raises(ModelError, match="does not exist"):
        build(tmp_path, model=tmp_path / "pump.sv")


def test_failed_compile(tmp_path):
    broken = tmp_path / "pump.sv"
    broken.write_text("module pump (input logic clk;\nendmodule\n")
    with pytest.raises(ModelError, match="iverilog failed"):
        build(tmp_path / "out", model=broken)


@pytest.mark.parametrize("text, message", [
    ("end_v = 1.5\nboost_v = 2\n", None),
    ("end_v = 1.5\n", "printed no boost_v"),
    ("end_v = 1.5\nboost_v = two\n", "not a number"),
    ("end_v = 1.5\nboost_v = nan\n", "not finite"),
    ("end_v = 1.5\nboost_v = 2\nFATAL: stop\n", "unparsed line"),
    ("end_v = 1.5\nboost_v = 2\nend_v = 1.6\n", "printed twice"),
    ("end_v = 1.5\nboost_v = 2\nripple_v = 0.1\n", "unexpected figure"),
])
def test_parse(text, message):
    if message is None:
        assert parse(text, ["end_v", "boost_v"]) == {"end_v": 1.5, "boost_v": 2.0}
    else:
        with pytest.raises(ModelError, match=message):
            parse(text, ["end_v", "boost_v"])


# Bench parameters

def test_read_params(cases):
    parameters = read_params(cases / "model_params.log")
    assert parameters["a2"] == 0.951
    assert parameters["c"] == pytest.approx(1e-12)
    assert parameters["cl"] == pytest.approx(10e-12)
    assert parameters["io"] == pytest.approx(10e-9)
    assert len(parameters) == 10


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("io_na = 10\n", ""), "no io_na line"),
    (lambda text: text.replace("vd_v = 0.49", "vd_v = high"), "is not a number"),
    (lambda text: text + "a3 = 0.9\n", "more than once"),
])
def test_params_garbled(cases, tmp_path, change, message):
    path = tmp_path / "run.log"
    path.write_text(change((cases / "model_params.log").read_text()))
    with pytest.raises(ParamsError, match=message):
        read_params(path)


def test_params_missing_file(tmp_path):
    with pytest.raises(ParamsError, match="does not exist"):
        read_params(tmp_path / "run.log")


def test_run_log_lookup(cases, tmp_path):
    with pytest.raises(ParamsError, match="found none"):
        find_run_log(tmp_path, "tt_27C_3v3")
    first = tmp_path / "spec" / "model" / "tt_27C_3v3" / "command.log"
    first.parent.mkdir(parents=True)
    first.write_text((cases / "model_params.log").read_text())
    assert find_run_log(tmp_path, "tt_27C_3v3") == first
    second = tmp_path / "spec" / "model" / "other" / "command.log"
    second.parent.mkdir(parents=True)
    second.write_text("")
    with pytest.raises(ParamsError, match="expected one command.log"):
        find_run_log(tmp_path, "tt_27C_3v3")


# Settling

def exponential(tau_periods, final=10.0, periods=400):
    # one sample a quarter period after each edge, as the testbench writes them
    edges = np.arange(1, 2 * periods) * PERIOD / 2
    vout = final * (1 - np.exp(-(edges - PERIOD / 2) / (tau_periods * PERIOD)))
    return edges + PERIOD / 4, vout


def test_settle_known_answer():
    # 90 % of an exponential is reached after tau ln 10
    time, vout = exponential(40.0)
    assert settle_periods(time, vout, 10.0, PERIOD / 2) == pytest.approx(40.0 * np.log(10), abs=0.5)
    time, vout = exponential(20.0)
    assert settle_periods(time, vout, 10.0, PERIOD / 2) == pytest.approx(20.0 * np.log(10), abs=0.5)


def test_settle_counts_from_the_start():
    time, vout = exponential(40.0)
    early = settle_periods(time, vout, 10.0, PERIOD / 2)
    late = settle_periods(time, vout, 10.0, PERIOD / 2 + 10 * PERIOD)
    assert early - late == pytest.approx(10.0)


def test_settle_fails_when_never_reached_or_empty():
    time, vout = exponential(40.0, periods=50)
    with pytest.raises(ModelError, match="never reaches"):
        settle_periods(time, vout, 10.0, PERIOD / 2)
    with pytest.raises(ModelError, match="no vout samples"):
        settle_periods([], [], 10.0, 0.0)
    with pytest.raises(ModelError, match="positive final"):
        settle_periods(time, vout, float("nan"), 0.0)


# Model scripts' command line

def test_command_line_reads_the_parameters(cases, tmp_path):
    print("parsing --params and --out as fall and sweep do")
    arguments, parameters = command_line("test", ["--params", str(cases / "model_params.log"), "--out", str(tmp_path)])
    assert arguments.corner == "tt_27C_3v3"
    assert arguments.out == str(tmp_path)
    assert parameters["a2"] == 0.951
    assert parameters["io"] == pytest.approx(10e-9)


def test_command_line_without_a_file_fails(tmp_path):
    print("parsing --params with a file that does not exist")
    with pytest.raises(ParamsError, match="does not exist"):
        command_line("test", ["--params", str(tmp_path / "run.log")])
