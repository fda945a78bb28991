# =============================================================================
# test_cells.py    Cell lists from the configurations, functions from schematics
# =============================================================================

import pytest

from lumen_hyst import ROOT, cells
from lumen_hyst.cells import CellError, configured, schematic_function


def test_receivers_are_those_of_the_configuration():
    listed = configured(ROOT / "signoff" / "receivers.toml")
    assert list(cells.receivers()) == listed
    assert cells.drawn() == listed + ["out_core"]


def test_segment_is_built_after_the_cells_it_places():
    assert cells.segments() == ("ring_segment",)
    assert cells.built() == cells.drawn() + ["ring_segment"]


def test_drawn_cells_leave_out_the_segment(capsys):
    assert cells.main(["--drawn"]) == 0
    assert capsys.readouterr().out.split() == cells.drawn()
    assert cells.main([]) == 0
    assert capsys.readouterr().out.split() == cells.built()


def test_every_cell_has_a_schematic_and_a_generator():
    for name in cells.built():
        assert (ROOT / "schem" / f"{name}.sch").is_file()
        assert (ROOT / "layout" / f"{name}.py").is_file()


@pytest.mark.parametrize("name, sense", [("st_conventional", "inverting"), ("st_steyaert", "non-inverting"),
                                         ("st_alsarawi", "inverting"), ("out_core", "non-inverting")])
def test_sense_comes_from_the_schematic(name, sense):
    assert cells.cell(name).sense == sense


def test_output_stage_drives_the_core():
    stage = cells.cell("out_core")
    assert (stage.power, stage.ground, stage.driven_by_receivers) == ("vdd", "vss", True)
    assert stage.footprint != cells.cell("st_conventional").footprint


def test_receivers_share_one_footprint():
    assert len({cells.cell(name).footprint for name in cells.receivers()}) == 1


def test_unknown_cell_fails():
    with pytest.raises(CellError, match="unknown cell 'nokit_cell'"):
        cells.cell("nokit_cell")


@pytest.mark.parametrize("text, words", [
    ("name = 'x'\n", "must be a list"),
    ("[library]\ncells = []\n", "must be a list"),
    ("[library]\ncells = 'st_a'\n", "must be a list"),
    ("[library\ncells = ['st_a']\n", "receivers.toml"),
])
def test_garbled_configuration_fails(tmp_path, text, words):
    path = tmp_path / "receivers.toml"
    path.write_text(text)
    with pytest.raises(CellError, match=words):
        configured(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CellError, match="not found"):
        configured(tmp_path / "receivers.toml")


def schematic(tmp_path, k_block):
    (tmp_path / "st_a.sch").write_text("v {xschem version=3.4.7 file_version=1.2\n}\nG {}\n"
                                       f"{k_block}\nV {{}}\nS {{}}\nE {{}}\n")
    return tmp_path


@pytest.mark.parametrize("block, function", [('K {function="!A"}', "!A"), ('K {function="A"}', "A"),
                                             ('K {type=subcircuit\nfunction="!A"\n}', "!A")])
def test_function_is_read_from_the_k_block(tmp_path, block, function):
    assert schematic_function("st_a", schematic(tmp_path, block)) == function


@pytest.mark.parametrize("block, words", [("K {}", "no function"), ('K {function="A&B"}', "not one of"),
                                          ("G {}", "no function")])
def test_schematic_without_a_known_function_fails(tmp_path, block, words):
    with pytest.raises(CellError, match=words):
        schematic_function("st_a", schematic(tmp_path, block))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(CellError, match="not found"):
        schematic_function("st_a", tmp_path)
