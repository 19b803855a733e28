# Macro post script tests

import math
import re

import numpy as np
import pytest

from measure.macro_post import MacroError, absent_window, out_at, supply_current, worst_engagement
from measure.rawfile import read_raw

STEP = 0.05e-6
PERIOD = 5e-6
VDD = 3.3
VLOGIC = 1.8
RUN_SP = """* run at tt, 3.3 V, 27 C
.param vdd=3.3
.param vlogic=1.8
.param period=5u tedge=5n tstart=2.5u
.param len=3
xdut clk rst_n en len9 len8 len7 len6 len5 len4 len3 len2 len1 len0 out vdd vlogic 0 robustbiaspump
"""

# one 10.5 V device from out and one 1.8 V device across vlogic
HV_DEVICE = "XHV out vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
LV_DEVICE = "XLV vlogic vlogic vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
CELLS = (".subckt robustbiaspump clk rst_n en len9 len8 len7 len6 len5 len4 len3 len2 len1 len0 out vdd vlogic vss\n"
         "{devices}.ends robustbiaspump\n")


def axis(stop_us):
    return np.arange(round(stop_us * 1e-6 / STEP) + 1) * STEP


def steps(time, changes, first):
    """Piecewise-constant wave: `first`, then each (time in us, level) from its time on."""
    wave = np.full(time.size, float(first))
    for at, level in changes:
        wave[time >= at * 1e-6] = level
    return wave


def gated_clock(time, windows):
    """Clock of PERIOD rising half a period into each, running inside each (start, stop) in us."""
    phase = np.mod(time - PERIOD / 2, PERIOD) < PERIOD / 2
    running = np.zeros(time.size, dtype=bool)
    for start, stop in windows:
        running |= (time >= start * 1e-6) & (time < stop * 1e-6)
    return np.where(running & phase, VDD, 0.0)


def ramp(time, start_us, slope_v_per_us):
    return np.clip(time - start_us * 1e-6, 0.0, None) * 1e6 * slope_v_per_us


def sequence_out(time):
    """out rises 0.1 V/us to 7.375 V at 73.75 us, decays with 4 us, and rises 0.02 V/us from 126.25 us."""
    fall = 73.75e-6
    out = np.where(time < fall, ramp(time, 0, 0.1), 7.375 * np.exp(-(time - fall) / 4e-6))
    return out + ramp(time, 126.25, 0.02)


def sequence_run(time):
    """Power-up engaging 0.5 periods late, en low from 73.75 to 126.25 us, restart 0.25 periods early."""
    return {
        "time": time,
        "v(clk)": gated_clock(time, [(2.5, 1e3)]) * VLOGIC / VDD,
        "v(rst_n)": steps(time, [(6.25, VLOGIC)], 0.0),
        "v(en)": steps(time, [(73.75, 0.0), (126.25, VLOGIC)], VLOGIC),
        "v(out)": sequence_out(time),
        "v(vdd)": np.full(time.size, VDD),
        "v(vlogic)": np.full(time.size, VLOGIC),
        "i(vdd)": steps(time, [(73.75, -1e-6), (95, -4e-9), (126.25, -1e-6)], -2e-6),
        "i(vlogic)": steps(time, [(73.75, -5e-8), (95, -2e-9), (126.25, -5e-8)], -1e-7),
        "v(xdut.ck)": gated_clock(time, [(12.5, 75), (137.5, 1e3)]),
        "v(xdut.xcore.switch_gate)": steps(time, [(30.0, VDD), (73.75, 0.0), (151.25, VDD)], 0.0),
    }


def absent_run(time, enable_us=216.25):
    """vlogic at 0 V until 200 us, out bumps of +30 and -45 mV, 5 nA from vdd, engagement 0.9 periods late."""
    vlogic = np.clip((time - 200e-6) / 1e-6, 0.0, 1.0) * VLOGIC
    out = steps(time, [(50, 0.030), (51, 0.0), (150, -0.045), (151, 0.0)], 0.0) + ramp(time, 227.5, 0.1)
    return {
        "time": time,
        "v(clk)": np.zeros(time.size),
        "v(rst_n)": steps(time, [(206.25, VLOGIC)], 0.0),
        "v(en)": steps(time, [(enable_us, VLOGIC)], 0.0),
        "v(out)": out,
        "v(vdd)": np.full(time.size, VDD),
        "v(vlogic)": vlogic,
        "i(vdd)": steps(time, [(90, -5e-9), (205, -1e-6)], -1e-7),
        "i(vlogic)": steps(time, [(200, -1e-7)], 0.0),
        "v(xdut.ck)": gated_clock(time, [(227.5, 1e3)]),
        "v(xdut.xcore.switch_gate)": steps(time, [(247.0, VDD)], 0.0),
    }


def load(tmp_path, raw_writer, name, data):
    return read_raw(raw_writer(tmp_path / name, data))


# output at fixed instants
def test_out_at_known_answer(tmp_path, raw_writer):
    raw = load(tmp_path, raw_writer, "a.raw", sequence_run(axis(200)))
    assert out_at(raw, 50e-6) == pytest.approx(5.0, rel=1e-6)
    assert out_at(raw, 100e-6) == pytest.approx(7.375 * math.exp(-26.25 / 4), rel=1e-3)


def test_out_at_outside_the_record_fails(tmp_path, raw_writer):
    raw = load(tmp_path, raw_writer, "a.raw", sequence_run(axis(100)))
    with pytest.raises(MacroError, match="outside the record"):
        out_at(raw, 150e-6)


# supply currents
def test_supply_current_known_answer_and_sign(tmp_path, raw_writer):
    raw = load(tmp_path, raw_writer, "a.raw", sequence_run(axis(200)))
    assert supply_current(raw, "i(vdd)", 40e-6, 70e-6) == pytest.approx(2e-6, rel=1e-6)
    assert supply_current(raw, "i(vlogic)", 100e-6, 120e-6) == pytest.approx(2e-9, rel=1e-6)


def test_supply_current_without_its_vector_fails(tmp_path, raw_writer):
    data = sequence_run(axis(200))
    del data["i(vlogic)"]
    raw = load(tmp_path, raw_writer, "a.raw", data)
    with pytest.raises(MacroError, match=r"no i\(vlogic\)"):
        supply_current(raw, "i(vlogic)", 40e-6, 70e-6)


# absent window
def test_absent_window_is_the_last_20_periods(tmp_path, raw_writer):
    raw = load(tmp_path, raw_writer, "a.raw", absent_run(axis(281.25)))
    start, arrival = absent_window(raw, PERIOD)
    assert arrival == pytest.approx(200e-6 + 0.5 / VLOGIC * 1e-6, abs=STEP)
    assert arrival - start == pytest.approx(100e-6, rel=1e-9)


def test_absent_window_with_vlogic_early_fails(tmp_path, raw_writer):
    data = absent_run(axis(281.25))
    data["v(vlogic)"] = np.clip((data["time"] - 50e-6) / 1e-6, 0.0, 1.0) * VLOGIC
    raw = load(tmp_path, raw_writer, "a.raw", data)
    with pytest.raises(MacroError, match="before 20 periods"):
        absent_window(raw, PERIOD)


def test_absent_window_without_vlogic_fails(tmp_path, raw_writer):
    data = absent_run(axis(281.25))
    data["v(vlogic)"] = np.zeros(data["time"].size)
    raw = load(tmp_path, raw_writer, "a.raw", data)
    with pytest.raises(MacroError, match="vlogic never rises"):
        absent_window(raw, PERIOD)


# worst engagement
@pytest.mark.parametrize("errors", [{"a": 0.5, "b": -0.8}, {"b": -0.8, "a": 0.5}])
def test_worst_engagement_in_both_orders_keeps_its_sign(errors):
    assert worst_engagement(errors) == ("b", -0.8)


@pytest.mark.parametrize("errors", [{"a": -0.2, "b": 0.7}, {"b": 0.7, "a": -0.2}])
def test_worst_engagement_late(errors):
    assert worst_engagement(errors) == ("b", 0.7)


def test_worst_engagement_of_nothing_fails():
    with pytest.raises(MacroError, match="no engagement"):
        worst_engagement({})


# whole post script on a run folder
def write_run_folder(tmp_path, raw_writer, enable_us=216.25, devices=HV_DEVICE + LV_DEVICE):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(RUN_SP)
    (folder / "cells.spice").write_text(CELLS.format(devices=devices))
    raw_writer(folder / "sequence.raw", sequence_run(axis(200)))
    raw_writer(folder / "absent.raw", absent_run(axis(281.25), enable_us))
    return folder


@pytest.fixture
def run_post(script_runner):
    return lambda folder: script_runner("measure.macro_post", folder)


def test_figures(tmp_path, raw_writer, run_post, figures):
    result = run_post(write_run_folder(tmp_path, raw_writer))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    time = axis(200)
    for count in (5, 10, 14, 20, 30, 40):
        expected = float(np.interp(count * PERIOD, time, sequence_out(time)))
        assert float(found[f"out_{count}t_v"]) == pytest.approx(expected, abs=1e-3)
    assert float(found["discharge_us"]) == pytest.approx(4 * math.log(73.75), abs=0.05)
    assert float(found["hold_vdd_na"]) == pytest.approx(2000, rel=1e-6)
    assert float(found["hold_vlogic_na"]) == pytest.approx(100, rel=1e-6)
    assert float(found["down_vdd_na"]) == pytest.approx(4.0, rel=1e-6)
    assert float(found["down_vlogic_na"]) == pytest.approx(2.0, rel=1e-6)
    assert float(found["absent_out_mv"]) == pytest.approx(45.0, rel=1e-6)
    assert float(found["absent_current_na"]) == pytest.approx(5.0, rel=1e-6)
    assert float(found["absent_boost_v"]) == pytest.approx(5.375, abs=1e-3)
    runs = dict(re.findall(r"^(\S+) engagement (\S+) periods from len$", result.stdout, re.MULTILINE))
    assert float(runs["power-up"]) == pytest.approx(0.5, abs=0.02)
    assert float(runs["restart"]) == pytest.approx(-0.25, abs=0.02)
    assert float(runs["absent"]) == pytest.approx(0.9, abs=0.02)
    assert "farthest engagement from len in the absent run" in result.stdout
    assert float(found["engagement_periods"]) == pytest.approx(0.9, abs=0.02)
    assert float(found["stress_ratio"]) == pytest.approx(1.8 / 1.95, rel=1e-4)


@pytest.mark.parametrize("devices", [HV_DEVICE + LV_DEVICE, LV_DEVICE + HV_DEVICE])
def test_worst_stress_in_both_orders(tmp_path, raw_writer, run_post, figures, devices):
    result = run_post(write_run_folder(tmp_path, raw_writer, devices=devices))
    assert result.returncode == 0, result.stderr
    # Pairs of one device can tie (d-s and d-b here), so the device and its nets are compared.
    stresses = re.findall(r"^stress (\S+) on (\S+) \S+ \((.*)\),", result.stdout, re.MULTILINE)
    assert stresses[0][1:] == ("xdut.xlv", "vlogic to 0")
    assert float(stresses[0][0]) == pytest.approx(1.8 / 1.95, abs=1e-3)
    hv = [stress for stress in stresses if stress[1] == "xdut.xhv"]
    assert hv[0][2] == "out to 0"
    assert float(hv[0][0]) == pytest.approx(7.375 / 10.5, abs=1e-3)
    assert float(figures(result.stdout)["stress_ratio"]) == pytest.approx(1.8 / 1.95, rel=1e-4)
    per_model = dict(re.findall(r"^worst (\S+): (\S+) on ", result.stdout, re.MULTILINE))
    assert float(per_model["sky130_fd_pr__nfet_g5v0d10v5"]) == pytest.approx(7.375 / 10.5, abs=1e-3)
    assert float(per_model["sky130_fd_pr__nfet_01v8"]) == pytest.approx(1.8 / 1.95, abs=1e-3)


def test_extracted_switch_gate_name(tmp_path, raw_writer, run_post, figures, folder_breaker):
    folder = write_run_folder(tmp_path, raw_writer)
    for name in ("sequence.raw", "absent.raw"):
        folder_breaker(folder, ("replace", name, b"v(xdut.xcore.switch_gate)", b"v(xdut.xcore_switch_gate)"))
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    assert float(figures(result.stdout)["engagement_periods"]) == pytest.approx(0.9, abs=0.02)


def test_en_before_vlogic_fails(tmp_path, raw_writer, run_post):
    result = run_post(write_run_folder(tmp_path, raw_writer, enable_us=150))
    assert result.returncode != 0
    assert "before vlogic" in result.stderr, result.stderr
    assert "engagement_periods =" not in result.stdout


@pytest.mark.parametrize("change, message", [
    (("delete", "absent.raw"), r"absent\.raw: cannot read the raw file"),
    (("cut", "sequence.raw"), r"sequence\.raw: truncated"),
    (("replace", "sequence.raw", b"v(xdut.xcore.switch_gate)", b"v(xdut.xcore.switch_gats)"),
     r"expected one of xdut\.xcore\.switch_gate and xdut\.xcore_switch_gate among its vectors, found 0"),
    (("replace", "absent.raw", b"v(vlogic)", b"v(vlogix)"), r"node vlogic is not among"),
    (("delete", "cells.spice"), r"cells\.spice"),
    (("replace", "cells.spice", b"sky130_fd_pr__nfet_01v8", b"nokit_nfet"), r"neither a subcircuit in the netlist nor a known kit device"),
    (("replace", "sequence.raw", b"i(vlogic)", b"i(vlogix)"), r"no i\(vlogic\)"),
    (("replace", "run.sp", b"period=5u", b"cycle=5u"), "no .param period in the deck"),
    (("replace", "run.sp", b"len=3", b"len={n}"), "cannot evaluate .param len"),
])
def test_failures(tmp_path, raw_writer, folder_breaker, change, message, run_post, failed_run):
    folder = write_run_folder(tmp_path, raw_writer)
    folder_breaker(folder, change)
    failed_run(run_post(folder), "macro_post", message, "engagement_periods =")
