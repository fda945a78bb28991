# =============================================================================
# test_libtable.py    Liberty timing tables and their interpolation
# =============================================================================

import math

import pytest

from lumen_hyst.libtable import LibertyTableError, interpolate, table

from simulate import CASES

CASE = CASES / "libtable_two_arcs.lib"
CELL = "case_nand2"

INDEX_1 = [0.1, 1.0]
INDEX_2 = [0.01, 0.1, 0.5]
TABLES = {
    ("A", "cell_rise"): [[0.10, 0.20, 0.60], [0.30, 0.50, 1.10]],
    ("A", "cell_fall"): [[0.05, 0.08, 0.20], [0.15, 0.19, 0.35]],
    ("B", "cell_rise"): [[0.12, 0.26, 0.72], [0.42, 0.61, 1.31]],
    ("B", "cell_fall"): [[0.06, 0.10, 0.24], [0.18, 0.23, 0.41]],
}


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def line_of(text, part):
    return text[:text.index(part)].count("\n") + 1


# Reading

@pytest.mark.parametrize("related, kind", list(TABLES))
def test_grid_points_are_exact(related, kind):
    index_1, index_2, values = table(CASE, CELL, "Y", related, kind)
    assert (index_1, index_2, values) == (INDEX_1, INDEX_2, TABLES[(related, kind)])
    for i, x1 in enumerate(index_1):
        for j, x2 in enumerate(index_2):
            assert interpolate(index_1, index_2, values, x1, x2) == pytest.approx(values[i][j], abs=1e-12)


@pytest.mark.parametrize("related, other", [("A", "B"), ("B", "A")])
def test_each_arc_gives_its_own_table(related, other):
    _, _, values = table(CASE, CELL, "Y", related, "cell_rise")
    assert values == TABLES[(related, "cell_rise")]
    assert values != TABLES[(other, "cell_rise")]


@pytest.mark.parametrize("kind, other", [("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")])
def test_each_kind_gives_its_own_table(kind, other):
    _, _, values = table(CASE, CELL, "Y", "A", kind)
    assert values == TABLES[("A", kind)]
    assert values != TABLES[("A", other)]


def test_table_without_indices_takes_its_template():
    # B's cell_rise names delay_2x3 and gives only its values
    index_1, index_2, _ = table(CASE, CELL, "Y", "B", "cell_rise")
    assert (index_1, index_2) == (INDEX_1, INDEX_2)


# Interpolation

def test_midpoint_by_hand():
    # along index_2 at 0.055: 0.15 and 0.40, then halfway along index_1 at 0.55
    assert interpolate(*table(CASE, CELL, "Y", "A", "cell_rise"), 0.55, 0.055) == pytest.approx(0.275)


@pytest.mark.parametrize("related, expected", [("A", 0.4 + 0.4 / 3), ("B", 0.49 + 0.47 / 3)])
def test_unequal_shares_by_hand(related, expected):
    # a third of the way along index_1 and halfway between 0.1 and 0.5 pF
    assert interpolate(*table(CASE, CELL, "Y", related, "cell_rise"), 0.4, 0.3) == pytest.approx(expected)


@pytest.mark.parametrize("x1, x2", [(0.1, 0.3), (1.0, 0.3), (0.5, 0.01), (0.5, 0.5)])
def test_point_on_an_edge_passes(x1, x2):
    interpolate(*table(CASE, CELL, "Y", "A", "cell_rise"), x1, x2)


@pytest.mark.parametrize("x1, x2, axis", [
    (0.1 - 1e-9, 0.3, "index_1"),
    (1.0 + 1e-9, 0.3, "index_1"),
    (0.5, 0.01 - 1e-9, "index_2"),
    (0.5, 0.5 + 1e-9, "index_2"),
    (math.nan, 0.3, "index_1"),
])
def test_point_just_outside_fails(x1, x2, axis):
    with pytest.raises(LibertyTableError, match=f"{axis} value .* lies outside the table"):
        interpolate(*table(CASE, CELL, "Y", "A", "cell_rise"), x1, x2)


def test_index_that_does_not_rise_fails():
    with pytest.raises(LibertyTableError, match="does not rise strictly"):
        interpolate([0.1, 0.1], INDEX_2, TABLES[("A", "cell_rise")], 0.1, 0.1)


def test_value_that_is_not_a_number_fails():
    with pytest.raises(LibertyTableError, match="not a finite number"):
        interpolate(INDEX_1, INDEX_2, [[0.1, math.nan, 0.6], [0.3, 0.5, 1.1]], 0.5, 0.05)


def test_values_of_another_shape_fail():
    with pytest.raises(LibertyTableError, match="2 rows of values for 2 by 2 indices"):
        interpolate(INDEX_1, [0.01, 0.1], TABLES[("A", "cell_rise")], 0.5, 0.05)


# Missing parts

def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyTableError, match="Liberty file not found"):
        table(tmp_path / "none.lib", CELL, "Y", "A", "cell_rise")


@pytest.mark.parametrize("cell, pin, related, kind, words", [
    ("case_nor2", "Y", "A", "cell_rise", "no cell case_nor2"),
    (CELL, "Z", "A", "cell_rise", "no pin Z in cell case_nand2"),
    (CELL, "Y", "C", "cell_rise", "no timing arc from C to Y"),
    (CELL, "A", "B", "cell_rise", "no timing arc from B to A"),
    (CELL, "Y", "A", "fall_transition", "no fall_transition table from A to Y"),
    (CELL, "Y", "B", "rise_transition", "no rise_transition table from B to Y"),
])
def test_missing_part_fails(cell, pin, related, kind, words):
    with pytest.raises(LibertyTableError, match=words):
        table(CASE, cell, pin, related, kind)


def test_unknown_kind_fails():
    with pytest.raises(LibertyTableError, match="unknown table kind 'cell_delay'"):
        table(CASE, CELL, "Y", "A", "cell_delay")


def test_two_arcs_from_one_pin_fail(tmp_path):
    path = variant(tmp_path, 'related_pin : "B";', 'related_pin : "A";')
    with pytest.raises(LibertyTableError, match="2 groups of timing arc from A to Y"):
        table(path, CELL, "Y", "A", "cell_rise")


def test_table_without_values_fails(tmp_path):
    path = variant(tmp_path, "values ( \\\n            \"0.05", "points ( \\\n            \"0.05")
    with pytest.raises(LibertyTableError, match="cell_fall has no values"):
        table(path, CELL, "Y", "A", "cell_fall")


def test_index_missing_from_table_and_template_fails(tmp_path):
    path = variant(tmp_path, 'index_2 ("0.01, 0.1, 0.5");\n  }', "}")
    with pytest.raises(LibertyTableError, match="cell_rise has no index_2"):
        table(path, CELL, "Y", "B", "cell_rise")


# Garbled text

def test_garbled_values_line_fails_with_its_line(tmp_path):
    path = variant(tmp_path, '"0.30, 0.50, 1.10"', '"0.30, O.50, 1.10"')
    line = line_of(path.read_text(), "O.50")
    with pytest.raises(LibertyTableError, match=f"variant.lib:{line}: values row '0.30, O.50, 1.10'"):
        table(path, CELL, "Y", "A", "cell_rise")


def test_garbled_index_fails(tmp_path):
    path = variant(tmp_path, 'index_1 ("0.1, 1.0");\n          index_2 ("0.01, 0.1, 0.5");\n          values ( \\\n            "0.05',
                   'index_1 ("0.1, 1.0,");\n          index_2 ("0.01, 0.1, 0.5");\n          values ( \\\n            "0.05')
    with pytest.raises(LibertyTableError, match="index_1 '0.1, 1.0,' is not a list of numbers"):
        table(path, CELL, "Y", "A", "cell_fall")


@pytest.mark.parametrize("old, new", [
    ('"0.30, 0.50, 1.10"', '"0.30, 0.50"'),
    ('"0.30, 0.50, 1.10" \\', '"0.30, 0.50, 1.10", "0.40, 0.60, 1.20" \\'),
])
def test_values_that_do_not_match_the_indices_fail(tmp_path, old, new):
    path = variant(tmp_path, old, new)
    with pytest.raises(LibertyTableError, match="for 2 by 3 indices"):
        table(path, CELL, "Y", "A", "cell_rise")


def test_group_never_closed_fails(tmp_path):
    path = tmp_path / "cut.lib"
    text = CASE.read_text()
    path.write_text(text[:text.index("cell_fall (delay_2x3)")])
    with pytest.raises(LibertyTableError, match="cut.lib:.*never closed"):
        table(path, CELL, "Y", "A", "cell_rise")


def test_attribute_without_a_value_fails_with_its_line(tmp_path):
    path = variant(tmp_path, "area : 10;", "area : ;")
    line = line_of(path.read_text(), "area")
    with pytest.raises(LibertyTableError, match=f"variant.lib:{line}: attribute area has no value"):
        table(path, CELL, "Y", "A", "cell_rise")


def test_stray_brace_fails(tmp_path):
    path = tmp_path / "stray.lib"
    path.write_text(CASE.read_text() + "}\n")
    with pytest.raises(LibertyTableError, match="stray.lib:[0-9]+: '}' closes no group"):
        table(path, CELL, "Y", "A", "cell_rise")


def test_string_never_closed_fails_with_its_line(tmp_path):
    path = tmp_path / "cut.lib"
    text = CASE.read_text()
    path.write_text(text[:text.index("0.50, 1.10")])
    line = line_of(text, "0.50, 1.10")
    with pytest.raises(LibertyTableError, match=f"cut.lib:{line}: string never closed"):
        table(path, CELL, "Y", "A", "cell_rise")
