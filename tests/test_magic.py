# =============================================================================
# test_magic.py    Magic extraction of small synthetic cells
# =============================================================================

import re

import pytest

try:
    import pya as db
except ImportError:
    import klayout.db as db

from lumen_hyst.magic import MagicError, extract, simulation_netlist, subckt_ports

CELL = "st_strip"


def build_strip(path, pin_shapes=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for name, x in (("A", 1.0), ("Y", 3.0)):
        wire = db.DBox(x, 0, x + 0.3, 10)
        cell.shapes(layout.layer(10, 0)).insert(wire)
        if pin_shapes:
            cell.shapes(layout.layer(10, 2)).insert(wire)
        cell.shapes(layout.layer(10, 25)).insert(db.DText(name, x + 0.15, 5))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("pin_shapes", [True, False])
def test_strip_extracts_to_subcircuit(tmp_path, pin_shapes):
    gds = build_strip(tmp_path / "strip.gds", pin_shapes)
    spice = extract(gds, CELL, tmp_path / "pex" / f"{CELL}.spice", tmp_path / "run")
    text = spice.read_text()
    header = re.search(rf"^\.subckt {CELL} (.*)$", text, re.M)
    assert header and sorted(header.group(1).split()) == ["A", "Y"]
    assert re.search(r"^C\d+ .*f$", text, re.M)
    assert (tmp_path / "run" / "magic.log").is_file()
    assert (tmp_path / "run" / "extract.tcl").read_text().startswith("# ====")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MagicError, match="GDS not found"):
        extract(tmp_path / "absent.gds", CELL, tmp_path / "out.spice", tmp_path / "run")


def test_unknown_cell_fails(tmp_path):
    gds = build_strip(tmp_path / "strip.gds")
    with pytest.raises(MagicError, match=r"st_absent: .*cell st_absent not found.*magic\.log"):
        extract(gds, "st_absent", tmp_path / "out.spice", tmp_path / "run")
    assert not (tmp_path / "out.spice").exists()


# -----------------------------------------------------------------------------
# Simulation form
# -----------------------------------------------------------------------------

def test_simulation_form_drops_the_floating_note_and_keeps_the_capacitor():
    text = simulation_netlist("C21 a_1068_20025# iovss 9.31336f **FLOATING\nC0 Y vp 0.6f\n")
    assert text.splitlines() == ["C21 a_1068_20025# iovss 9.31336f", "C0 Y vp 0.6f"]


@pytest.mark.parametrize("value", ["0.000000", "0", "0."])
def test_zero_ohm_tie_becomes_one_milliohm(value):
    assert simulation_netlist(f"R0 iovss vss {value}\n") == "R0 iovss vss 1m\n"


def test_resistor_of_some_ohms_is_kept():
    assert simulation_netlist("R3 a b 0.5\nR4 c d 10\n") == "R3 a b 0.5\nR4 c d 10\n"


def test_ports_in_layout_order():
    text = ".subckt other X\n.ends\n.subckt st_strip A Y iovss iovdd\n.ends\n"
    assert subckt_ports(text, "st_strip") == ["A", "Y", "iovss", "iovdd"]
    with pytest.raises(MagicError, match="no .subckt st_none"):
        subckt_ports(text, "st_none")


def test_ports_continued_on_a_second_line():
    text = ".subckt st_strip A Y\n+ iovss iovdd\n.ends\n"
    assert subckt_ports(text, "st_strip") == ["A", "Y", "iovss", "iovdd"]
