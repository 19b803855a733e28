# Macro layout script tests: the counter's pins and the blocks' ports

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import robustbiaspump as macro  # noqa: E402

DEF = ROOT / "tests" / "cases" / "flow" / "counter_pins.def"
PLAN = ROOT / "flow" / "pins.txt"


def moved_def(tmp_path, pin, old, new):
    """A copy of the routed counter's DEF with one pin's statement changed."""
    text = DEF.read_text()
    head, tail = text.split(f"- {pin} + NET", 1)
    assert old in tail.split(";", 1)[0]
    path = tmp_path / "counter.def"
    path.write_text(head + f"- {pin} + NET" + tail.replace(old, new, 1))
    return path


# counter pins

def test_counter_pins_as_planned():
    print("reading the routed counter's pins for the macro")
    die, pins = macro.counter_pins(DEF, PLAN)
    assert die == (0.0, 0.0, 70.0, 70.0)
    assert pins["clk"].box == pytest.approx((0.0, 59.35, 0.8, 59.65))
    assert pins["len[0]"].centre == pytest.approx((0.4, 10.54))
    assert pins["pump_clk"].centre == pytest.approx((69.6, 43.18))


@pytest.mark.parametrize("pin, old, new, message", [
    ("clk", "( 400 59500 )", "( 1400 59500 )", "clk: off the west edge"),
    ("hold", "( 69600 35020 )", "( 400 35020 )", "hold: off the east edge"),
    ("len[0]", "FIXED", "PLACED", "len[0]: PLACED, not FIXED"),
])
def test_moved_counter_pin_stops_the_script(tmp_path, pin, old, new, message):
    print(f"{pin}: {old} becomes {new}")
    with pytest.raises(macro.MacroError, match=r"counter pins moved: .*" + message.replace("[", r"\[").replace("]", r"\]")):
        macro.counter_pins(moved_def(tmp_path, pin, old, new), PLAN)


def test_counter_pin_on_another_metal_stops_the_script(tmp_path):
    print("moving en to met2")
    path = moved_def(tmp_path, "en", "LAYER met3", "LAYER met2")
    with pytest.raises(macro.MacroError, match="counter pin en is on met2"):
        macro.counter_pins(path, PLAN)


def test_missing_counter_def_stops_the_script(tmp_path):
    with pytest.raises(macro.MacroError, match="counter pins: .*No such file"):
        macro.counter_pins(tmp_path / "counter.def", PLAN)


# block ports

def block_gds(tmp_path, label_at):
    """A one-cell ls_up GDS with a met1 pad at (1, 1) to (2, 1.4) and its port label at label_at."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ls_up")
    cell.shapes(layout.layer(68, 20)).insert(kdb.DBox(1.0, 1.0, 2.0, 1.4))
    cell.shapes(layout.layer(68, 5)).insert(kdb.DText("out", kdb.DTrans(kdb.DVector(*label_at))))
    path = tmp_path / "ls_up.gds"
    layout.write(str(path))
    return str(path)


def test_block_port_in_macro_coordinates(tmp_path, monkeypatch):
    monkeypatch.setitem(macro.BLOCK_GDS, "ls_up", block_gds(tmp_path, (1.5, 1.2)))
    block = macro.Block(macro.kdb.Layout(), "ls_up", 10.0, 20.0)
    assert block.port("out") == ("met1", 11.5, 21.2)
    block.encloses("met1", (11.3, 21.05, 11.7, 21.35), "out stub")


def test_landing_off_a_moved_port_stops_the_script(tmp_path, monkeypatch):
    # the port has moved right, so a column drawn at the left end of the old pad misses it
    monkeypatch.setitem(macro.BLOCK_GDS, "ls_up", block_gds(tmp_path, (1.9, 1.2)))
    block = macro.Block(macro.kdb.Layout(), "ls_up", 10.0, 20.0)
    with pytest.raises(macro.MacroError, match="ls_up: vlogic column at .* lands off the block's met1"):
        block.encloses("met1", (10.6, 21.05, 11.0, 21.35), "vlogic column")


def test_missing_port_label_stops_the_script(tmp_path, monkeypatch):
    monkeypatch.setitem(macro.BLOCK_GDS, "ls_up", block_gds(tmp_path, (1.5, 1.2)))
    block = macro.Block(macro.kdb.Layout(), "ls_up", 0.0, 0.0)
    with pytest.raises(macro.MacroError, match="ls_up: no port set labelled"):
        block.port("set")


def test_missing_block_gds_stops_the_script(tmp_path, monkeypatch):
    monkeypatch.setitem(macro.BLOCK_GDS, "ls_up", str(tmp_path / "ls_up.gds"))
    with pytest.raises(macro.MacroError, match="ls_up.gds is missing"):
        macro.Block(macro.kdb.Layout(), "ls_up", 0.0, 0.0)
