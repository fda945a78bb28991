# =============================================================================
# test_magic.py    Magic extraction of small synthetic cells
# =============================================================================

import re

import pytest

try:
    import pya as db
except ImportError:
    import klayout.db as db

from lumen_hyst.magic import MagicError, extract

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
