# Raw file reader tests

import shutil
import subprocess

import numpy as np
import pytest

from measure.netlist import kit_devices, read_netlist
from measure.pulses import high_pulses
from measure.rawfile import RawError, read_raw


def sample_columns():
    time = np.linspace(0, 1e-3, 11)
    return {"time": time, "v(vdd)": np.full(11, 3.6), "v(xdut.xcore.n1)": time * 1e3, "i(vdd)": -time}


def test_round_trip(tmp_path, raw_writer):
    # write, then read back exactly
    columns = sample_columns()
    raw = read_raw(raw_writer(tmp_path / "boost.raw", columns))
    assert list(raw.vectors) == ["time", "v(vdd)", "v(xdut.xcore.n1)", "i(vdd)"]
    assert raw.plotname == "Transient Analysis"
    assert raw.time[-1] == 1e-3 and raw.time.size == 11
    assert np.array_equal(raw.voltage("XDUT.XCORE.N1"), columns["v(xdut.xcore.n1)"])
    assert np.array_equal(raw.vectors["i(vdd)"], -raw.time)
    assert np.array_equal(raw.voltage("gnd"), np.zeros(11))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_names_and_values(tmp_path, cases):
    # run a kit-free hierarchical deck
    shutil.copy(cases / "hier_rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "hier_rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    raw = read_raw(tmp_path / "hier_rc.raw")
    assert set(raw.vectors) == {"time", "i(v1)", "i(v.xdut.vsense)", "v(vin)", "v(xdut.sense)", "v(xdut.xcore.mid)"}

    # check the columns against the circuit
    vin = raw.voltage("vin")
    assert vin.max() == pytest.approx(1.0)
    assert np.allclose(raw.voltage("xdut.xcore.mid"), vin / 2, atol=1e-9)
    assert np.allclose(raw.vectors["i(v1)"], -vin / 1e3, atol=1e-12)
    assert np.allclose(raw.vectors["i(v.xdut.vsense)"], vin / 2e3, atol=1e-12)

    # check the pulse edges of the source
    starts, widths = high_pulses(raw.time, vin, 0.5)
    assert np.allclose(starts, [1.005e-6, 6.005e-6, 11.005e-6, 16.005e-6], rtol=0, atol=1e-12)
    assert np.allclose(widths, 2.01e-6, rtol=0, atol=1e-12)

    # check that flattened node names match the vector names
    _, ideals = kit_devices(read_netlist([cases / "hier_rc.sp"]), "stage")
    assert [element.name for element in ideals] == ["xdut.xcore.r1", "xdut.xcore.r2", "xdut.rload"]
    for element in ideals:
        for node in element.nodes:
            raw.voltage(node)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match=r"hold\.raw: cannot read"):
        read_raw(tmp_path / "hold.raw")


def test_truncated(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "boost.raw", sample_columns())
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(RawError, match="truncated, 41 of 44 values"):
        read_raw(path)


def test_extra_data(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "boost.raw", sample_columns())
    path.write_bytes(path.read_bytes() + bytes(16))
    with pytest.raises(RawError, match="2 values past the last point"):
        read_raw(path)


@pytest.mark.parametrize("damage, message", [
    (lambda data: bytes(range(256)) * 4, "not an ngspice binary raw file"),
    (lambda data: data.replace(b"No. Points: 11", b"No. Points: many"), "no valid variable or point count"),
    (lambda data: data.replace(b"\t2\tv(xdut", b"\t7\tv(xdut"), "garbled variable line"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "complex data"),
    (lambda data: data.replace(b"Binary:", b"Values:"), "ASCII raw file"),
])
def test_garbled(tmp_path, raw_writer, damage, message):
    path = raw_writer(tmp_path / "boost.raw", sample_columns())
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(RawError, match=message):
        read_raw(path)


def test_not_finite(tmp_path, raw_writer):
    columns = sample_columns()
    columns["v(vdd)"][4] = np.nan
    with pytest.raises(RawError, match="not finite"):
        read_raw(raw_writer(tmp_path / "boost.raw", columns))


def test_missing_node(tmp_path, raw_writer):
    raw = read_raw(raw_writer(tmp_path / "reset.raw", sample_columns()))
    with pytest.raises(RawError, match=r"reset\.raw: node xdut\.xcore\.phi1s is not among the 4 vectors"):
        raw.voltage("xdut.xcore.phi1s")
