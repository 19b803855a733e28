# Netlist reader tests

import pytest

from measure.netlist import NetlistError, kit_devices, param_value, read_netlist, read_params


def pump_files(folder):
    return [folder / "run.sp", folder / "cells.spice"]


def copy_case(cases, tmp_path, old="", new=""):
    # copy the pump run folder, changing one piece of text
    for path in pump_files(cases / "pump_run"):
        text = path.read_text()
        if old in text:
            text = text.replace(old, new)
        (tmp_path / path.name).write_text(text)
    return pump_files(tmp_path)


def test_pump_devices(cases):
    devices, ideals = kit_devices(read_netlist(pump_files(cases / "pump_run")), "robustbiaspump")
    found = {device.name: (device.model, device.terminals) for device in devices}
    assert found == {
        "xdut.xcore.xdrv.xm1": ("sky130_fd_pr__nfet_g5v0d10v5",
                                {"d": "xdut.xcore.phi1s", "g": "vdd", "s": "0", "b": "0"}),
        "xdut.xcore.xc1": ("sky130_fd_pr__cap_mim_m3_1", {"c0": "xdut.xcore.n1", "c1": "xdut.xcore.phi1s"}),
        "xdut.xcore.xc3a": ("sky130_fd_pr__cap_mim_m3_1", {"c0": "xdut.c3mid", "c1": "xdut.xcore.phi1s"}),
        "xdut.xcore.xc3b": ("sky130_fd_pr__cap_mim_m3_1", {"c0": "xdut.xcore.n1", "c1": "xdut.c3mid"}),
        "xdut.xcore.xc4a": ("sky130_fd_pr__cap_mim_m3_1", {"c0": "xdut.c4low", "c1": "xdut.xcore.phi1s"}),
        "xdut.xcore.xc4b": ("sky130_fd_pr__cap_mim_m3_1", {"c0": "xdut.c4high", "c1": "xdut.c4low"}),
        "xdut.xcore.xc4c": ("sky130_fd_pr__cap_mim_m3_1", {"c0": "xdut.xcore.n1", "c1": "xdut.c4high"}),
        "xdut.xcore.xd1.xm1": ("sky130_fd_pr__nfet_g5v0d10v5",
                               {"d": "xdut.xcore.n1", "g": "xdut.xcore.n1", "s": "vout", "b": "vout"}),
        "xdut.xcore.d1": ("sky130_fd_pr__model__parasitic__diode_ps2dn", {"a": "0", "c": "xdut.xcore.n1"}),
        "xdut.xls.xm1": ("sky130_fd_pr__nfet_01v8", {"d": "xdut.enh", "g": "en", "s": "0", "b": "0"}),
        "xdut.xls.xm2": ("sky130_fd_pr__pfet_g5v0d10v5", {"d": "xdut.enh", "g": "en", "s": "vdd", "b": "vdd"}),
    }
    assert [(element.name, element.nodes, element.value) for element in ideals] == [
        ("xdut.xcore.cwire", ("vout", "0"), "5f"),
        ("xdut.rleak", ("vout", "0"), "1g"),
    ]


def test_island_junction_is_rated(cases, tmp_path):
    files = copy_case(cases, tmp_path, "Cwire out vss 5f", "Dpw out vss pw2dn_island")
    devices, _ = kit_devices(read_netlist(files), "robustbiaspump")
    found = {device.name: (device.model, device.terminals) for device in devices}
    assert found["xdut.xcore.dpw"] == ("pw2dn_island", {"a": "vout", "c": "0"})


def test_tie_cell_resistor_is_unrated(cases, tmp_path):
    files = copy_case(cases, tmp_path, "Cwire out vss 5f", "Xtie out vss sky130_fd_pr__res_generic_po w=0.48 l=0.045")
    devices, ideals = kit_devices(read_netlist(files), "robustbiaspump")
    assert "xdut.xcore.xtie" not in {device.name for device in devices}
    assert ("xdut.xcore.xtie", ("vout", "0"), "sky130_fd_pr__res_generic_po") in \
        [(element.name, element.nodes, element.value) for element in ideals]


def test_last_vdd_wins(cases):
    params = read_params(cases / "pump_run" / "run.sp")
    assert param_value(params, "vdd") == 3.6
    assert param_value(params, "vlogic") == 1.8


@pytest.mark.parametrize("text, value", [("3300m", 3.3), ("{vcore}", 1.2), ("'1.5v'", 1.5), ("2meg", 2e6)])
def test_param_values(text, value):
    assert param_value({"vdd": text, "vcore": "1.2"}, "vdd") == pytest.approx(value)


def test_param_errors():
    with pytest.raises(NetlistError, match="no .param vdd"):
        param_value({}, "vdd")
    with pytest.raises(NetlistError, match="cannot evaluate .param vdd"):
        param_value({"vdd": "{vnom*1.1}"}, "vdd")


@pytest.mark.parametrize("old, new, message", [
    ("xd1 n1 out xfer_diode", "xd1 n1 out xfer_diod", r"cells\.spice:16: xd1 uses xfer_diod, neither"),
    ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po", "xm1 uses sky130_fd_pr__res_high_po, neither"),
    ("sky130_fd_pr__cap_mim_m3_1", "mystery_cap", "xc1 uses mystery_cap, neither a subcircuit"),
    ("XM1 out in vss vss", "XM1 out in vss", "xm1 has 3 nodes, sky130_fd_pr__nfet_01v8 has 4 terminals"),
    ("xd1 n1 out xfer_diode", "xd1 n1 xfer_diode", "xd1 has 1 nodes, xfer_diode has 2 ports"),
    ("Cwire out vss 5f", "Xtie out sky130_fd_pr__res_generic_po w=0.48", "xtie has 1 nodes, sky130_fd_pr__res_generic_po has 2"),
    ("Cwire out vss 5f", "Dwire out vss ideal", "dwire is not a kit device"),
    ("Cwire out vss 5f", "Dwire out vss pw2dn", "dwire is not a kit device"),
    ("xdut vdd 0 vout en robustbiaspump", "* xdut", "no instance of robustbiaspump"),
    (".ends\n\n.subckt xfer", "\n.subckt xfer", r"cells\.spice:22: subcircuit nocdrv has no \.ends"),
    ("Xls EN", ".include extra.sp\nXls EN", "includes extra.sp, which is not among the files read"),
])
def test_netlist_errors(cases, tmp_path, old, new, message):
    files = copy_case(cases, tmp_path, old, new)
    assert any(new in path.read_text() for path in files)
    with pytest.raises(NetlistError, match=message):
        kit_devices(read_netlist(files), "robustbiaspump")


def test_other_subcircuit(cases):
    netlist = read_netlist(pump_files(cases / "pump_run"))
    devices, ideals = kit_devices(netlist, "dnw_junctions")
    assert [(device.name, device.terminals) for device in devices] == [("xjunctions.d1", {"a": "0", "c": "vout"})]
    assert ideals == []
    with pytest.raises(NetlistError, match="no subcircuit nosuch"):
        kit_devices(netlist, "nosuch")


def test_missing_netlist(tmp_path):
    with pytest.raises(NetlistError, match=r"cells\.spice: cannot read"):
        read_netlist([tmp_path / "run.sp", tmp_path / "cells.spice"][1:])
