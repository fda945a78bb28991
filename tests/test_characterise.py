# =============================================================================
# test_characterise.py    Characteriser grid, decks and configuration
# =============================================================================

import pytest

from lumen_hyst import characterise, config
from lumen_hyst.characterise import (MAX_POINTS, CharacteriseError, bend_index, edge_times,
                                     extra_points, leakage_deck, read_leakage, transient_deck)
from lumen_hyst.config import ConfigError, evaluate

from test_liberty import BIAS, PORTS, job
from test_waveform import raw_text
from simulate import NoWorkers

SLEWS = [0.1, 0.562, 3.16, 17.8, 100.0]


# Grid

def test_straight_rows_need_no_extra_points():
    rows = [[2 * s + 1 for s in SLEWS], [0.5 * s for s in SLEWS]]
    assert bend_index(SLEWS, rows) is None
    assert extra_points(SLEWS, rows) == []


def test_points_go_on_both_sides_of_the_sharpest_bend():
    # flat up to 3.16 ns, then rising: the bend is at the third point
    rows = [[1.0, 1.0, 1.0, 5.0, 30.0], [1.0, 1.0, 1.02, 1.04, 1.1]]
    assert bend_index(SLEWS, rows) == 2
    assert extra_points(SLEWS, rows) == [1.33, 7.5]


def test_a_bend_just_under_the_limit_adds_nothing():
    xs = [1.0, 2.0, 3.0]
    assert bend_index(xs, [[1.0, 2.0 + 0.0199 * 3.0, 3.0]]) is None
    assert bend_index(xs, [[1.0, 2.0 + 0.0201 * 3.0, 3.0]]) == 1
    assert bend_index(xs, [[-1.0, 0.0 + 0.0201 * 1.0, 1.0]]) == 1


def test_the_grid_stops_at_seven_points():
    rows = [[1.0, 1.0, 1.0, 5.0, 30.0, 40.0]]
    assert len(extra_points(SLEWS + [200.0], rows)) == MAX_POINTS - 6
    assert extra_points(list(range(1, MAX_POINTS + 1)), [[0, 0, 0, 9, 0, 0, 0]]) == []


# Decks

def test_run_ends_on_a_whole_number_of_steps():
    for slew in SLEWS:
        rise, fall, stop, step = edge_times(slew)
        assert rise < fall < stop
        assert stop / step == pytest.approx(round(stop / step), abs=1e-6)


def test_transient_deck_drives_and_biases_the_cell(tmp_path):
    made = job(name="st_conventional")
    made.netlist = tmp_path / "st_conventional.spice"
    deck = transient_deck(made, 0.562, [0.005, 0.5], ["load0.raw", "load1.raw"])
    lines = deck.splitlines()
    assert lines[0].startswith("* st_conventional at typ")
    assert "Viovdd iovdd 0 3.3" in lines and "Vvdd vdd 0 1.2" in lines and "Vvss vss 0 0.0" in lines
    assert "Xdut A Y iovdd iovss vdd vss st_conventional" in lines
    assert "alter Cload = 0.5p" in lines and "write load1.raw" in deck
    assert "set num_threads=1" in lines
    assert any(line.startswith(".lib") and line.endswith("cornerMOShv.lib mos_tt") for line in lines)
    # 10 to 90 % in 0.562 ns is a full ramp of 0.7025 ns
    assert "VA A 0 pwl(0 0.0 1n 0.0 1.7025n 3.3 " in deck


def test_levels_of_the_input_drive_the_ramp(tmp_path):
    made = job(name="st_conventional")
    made.entry = config.CellEntry("st_conventional", PORTS, BIAS, {"A": [0, "vcore"]})
    made.netlist = tmp_path / "st_conventional.spice"
    assert made.levels() == (0.0, 1.2)
    assert "1.7025n 1.2 " in transient_deck(made, 0.562, [0.005], ["load0.raw"])
    assert "alter VA = 1.2" in leakage_deck(made)


def write_leakage(folder, low_output, high_output):
    for state, output, current in (("low", low_output, -2e-12), ("high", high_output, -1e-12)):
        columns = {"v(y)": [output], "i(viovdd)": [current], "i(viovss)": [0.0],
                   "i(vvdd)": [0.0], "i(vvss)": [0.0]}
        (folder / f"{state}.raw").write_text(raw_text(columns))


def test_leakage_is_power_from_each_supply(tmp_path):
    write_leakage(tmp_path, 3.3, 0.0)
    leakage = read_leakage(job(), tmp_path)
    assert leakage["low"]["iovdd"] == pytest.approx(6.6e-12)
    assert leakage["high"]["total"] == pytest.approx(3.3e-12)


@pytest.mark.parametrize("sense", ["inverting", "non-inverting"])
def test_output_against_the_declared_sense_fails(tmp_path, sense):
    low, high = (0.0, 3.3) if sense == "inverting" else (3.3, 0.0)
    write_leakage(tmp_path, low, high)
    with pytest.raises(CharacteriseError, match=f"does not fit a {sense} cell"):
        read_leakage(job(sense), tmp_path)


def test_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "EXTRACTED", tmp_path)
    loaded = config.load(characterise.CONFIG)
    with pytest.raises(CharacteriseError, match="run signoff extract"):
        characterise.make_jobs(loaded)


def test_unknown_cell_fails(tmp_path, monkeypatch):
    loaded = config.load(characterise.CONFIG)
    with pytest.raises(CharacteriseError, match="cells not in .*st_absent"):
        characterise.make_jobs(loaded, ["st_absent"])


# Ring cells

RING_CONFIG = """\
name = "receivers"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27
params = {{vcore = 1.2}}
lib = ["{root}/lib/typ/*.lib"]

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 125
params = {{vcore = 1.08}}
lib = ["{root}/lib/slow/*.lib"]

[library]
cells = ["st_conventional", "ring_tap"]
bias = {{iovdd = "vdd", iovss = "0", vdd = "vcore", vss = "0"}}

[[cell]]
name = "st_conventional"
ports = "A Y iovdd iovss vdd vss"

[[cell]]
name = "ring_tap"
ports = "iovdd iovss vdd vss"
bench = "ring_tap"
reason = "it has no logic"
"""


def made_up_figures(jobs, workers, progress):
    for made in jobs:
        figures = job(made.cell.sense)
        made.slews, made.loads = figures.slews, figures.loads
        made.points, made.leakage = figures.points, figures.leakage
    return jobs


@pytest.fixture
def ring_root(tmp_path, monkeypatch):
    """A configuration of one receiver and one ring cell, with only the receiver extracted."""
    (tmp_path / "receivers.toml").write_text(RING_CONFIG.format(root=tmp_path))
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "st_conventional.spice").write_text("* extracted\n")
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "st_conventional.lef").write_text(
        "MACRO st_conventional\n  CLASS PAD ;\n  SIZE 20.000 BY 180.000 ;\n  SITE sg13g2_ioSite ;\n")
    monkeypatch.setattr(characterise, "EXTRACTED", tmp_path / "extracted")
    monkeypatch.setattr(characterise, "LEF", tmp_path / "lef")
    monkeypatch.setattr(characterise, "VERILOG", tmp_path / "verilog")
    monkeypatch.setattr(characterise, "Workers", NoWorkers)
    monkeypatch.setattr(characterise, "characterise", made_up_figures)
    return tmp_path


def test_ring_cells_are_not_characterised(ring_root):
    loaded = config.load(ring_root / "receivers.toml")
    jobs = characterise.make_jobs(loaded)
    assert [made.label for made in jobs] == ["st_conventional typ", "st_conventional slow"]
    assert [entry.name for entry in characterise.ring_entries(loaded)] == ["ring_tap"]


def test_ring_cell_asked_for_by_name_fails(ring_root):
    loaded = config.load(ring_root / "receivers.toml")
    with pytest.raises(CharacteriseError, match="ring_tap: ring cells have no logic"):
        characterise.make_jobs(loaded, ["st_conventional", "ring_tap"])


def test_every_cell_gets_its_views(ring_root):
    assert characterise.main(["--config", str(ring_root / "receivers.toml"), "--jobs", "1"]) == 0
    for corner in ("typ", "slow"):
        [library] = (ring_root / "lib" / corner).glob("*.lib")
        text = library.read_text()
        assert "cell (st_conventional) {" in text and "ring_tap" not in text
    assert sorted(path.name for path in (ring_root / "verilog").iterdir()) == ["ring_tap.v", "st_conventional.v"]
    model = (ring_root / "verilog" / "ring_tap.v").read_text()
    assert "module ring_tap (iovdd, iovss, vdd, vss);" in model and "specify" not in model


def test_ring_cell_without_a_reason_fails(ring_root, capsys):
    path = ring_root / "receivers.toml"
    path.write_text(path.read_text().replace('reason = "it has no logic"\n', ""))
    assert characterise.main(["--config", str(path), "--jobs", "1"]) == 1
    assert "ring cell ring_tap gives no reason" in capsys.readouterr().err
    assert not (ring_root / "verilog").exists()


# Configuration

def test_receivers_configuration_gives_corners_and_biases():
    loaded = config.load(characterise.CONFIG)
    assert [(c.name, c.process, c.vdd, c.temp) for c in loaded.corners] == \
        [("typ", "tt", 3.3, 27.0), ("slow", "ss", 3.0, 125.0)]
    conventional = [entry for entry in loaded.cells if entry.name == "st_conventional"][0]
    assert conventional.bias["vdd"] == "vcore"


@pytest.mark.parametrize("expression, value", [("vdd", 3.3), ("vdd - 0.3", 3.0), ("0", 0.0),
                                               (1.2, 1.2), ("-vcore / 2", -0.6)])
def test_expressions(expression, value):
    assert evaluate(expression, {"vdd": 3.3, "vcore": 1.2}) == pytest.approx(value)


@pytest.mark.parametrize("expression, words", [("vio", "unknown name vio"), ("vdd ** 2", "only numbers"),
                                               ("__import__('os')", "only numbers"), ("3 +", "not an expression")])
def test_bad_expressions_fail(expression, words):
    with pytest.raises(ConfigError, match=words):
        evaluate(expression, {"vdd": 3.3})


def test_cell_without_bias_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
                    '[library]\ncells = ["st_conventional"]\n'
                    '[[cell]]\nname = "st_conventional"\nports = "A Y iovdd iovss"\nbias = {iovdd = "vdd"}\n')
    with pytest.raises(ConfigError, match="gives no bias for iovss"):
        config.load(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ConfigError, match="configuration not found"):
        config.load(tmp_path / "absent.toml")
