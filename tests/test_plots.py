# =============================================================================
# test_plots.py    Compare-table plots
# =============================================================================

import csv

import pytest

from lumen_hyst import ROOT
from lumen_hyst.datasheet import read_compare
from lumen_hyst.plots import PlotError, cell_plot, compare_plots, threshold_rows

# An invented compare table of the full run, a test input
FULL = ROOT / "tests" / "cases" / "compare" / "full" / "compare.csv"
LARGEST = 100_000


def text_rows():
    """The table as compare hands it over, every value a string."""
    with open(FULL, newline="") as stream:
        return list(csv.DictReader(stream))


def at(rows, name, corner, temp):
    return next(row for row in rows if (row["row"], row["corner"], row["temp"]) == (name, corner, temp))


def chunks(data):
    """Chunk types of a PNG file."""
    found, index = [], 8
    while index < len(data):
        length = int.from_bytes(data[index:index + 4], "big")
        found.append(data[index + 4:index + 8].decode("ascii"))
        index += 12 + length
    return found


def assert_png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < len(data) < LARGEST


# -----------------------------------------------------------------------------
# Written plots
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rows", [text_rows, lambda: read_compare(FULL)], ids=["text", "parsed"])
def test_compare_plots_are_written_and_small(tmp_path, rows):
    paths = compare_plots(rows(), tmp_path)
    assert [path.name for path in paths] == ["thresholds.png", "fom.png", "ratios.png"]
    for path in paths:
        assert_png(path)


def test_plots_carry_no_date_and_repeat(tmp_path):
    first = compare_plots(text_rows(), tmp_path / "first")
    second = compare_plots(text_rows(), tmp_path / "second")
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()
        kinds = chunks(one.read_bytes())
        assert kinds[0] == "IHDR" and kinds[-1] == "IEND"
        assert not {"tEXt", "zTXt", "iTXt", "tIME"} & set(kinds)


@pytest.mark.parametrize("cell", ["st_conventional", "st_alsarawi", "out_core"])
def test_cell_plot_is_written_and_small(tmp_path, cell):
    path = cell_plot(text_rows(), cell, tmp_path / f"{cell}_thresholds.png")
    assert_png(path)


def test_cell_rows_are_its_own_or_the_chains_through_it():
    rows = text_rows()
    assert {row["row"] for row in threshold_rows(rows, "st_steyaert")} == {"st_steyaert"}
    assert {row["row"] for row in threshold_rows(rows, "out_core")} == {
        "st_conventional+out_core", "st_steyaert+out_core", "st_alsarawi+out_core"}


def test_failed_point_is_left_out(tmp_path):
    rows = text_rows()
    row = at(rows, "st_steyaert", "slow", "125")
    for column in ("vhl", "vlh", "dvh", "fom_area", "fom_wl"):
        row[column] = ""
    row["error"] = "dc: output never crosses half of its reference supply"
    for path in compare_plots(rows, tmp_path):
        assert_png(path)


def test_run_without_chains_still_writes_every_plot(tmp_path):
    rows = [row for row in text_rows() if row["kind"] != "chain"]
    for path in compare_plots(rows, tmp_path):
        assert_png(path)


# -----------------------------------------------------------------------------
# Refused input
# -----------------------------------------------------------------------------

def test_no_rows_fail(tmp_path):
    with pytest.raises(PlotError, match="no compare rows"):
        compare_plots([], tmp_path)


@pytest.mark.parametrize("column, value, message", [
    ("vhl", "1.6x", r"st_conventional at typ 27 C: vhl '1.6x' is not a number"),
    ("vlh", "", r"st_conventional at typ 27 C has no vlh"),
    ("fom_wl", "inf", r"fom_wl 'inf' is not a number"),
    ("temp", "warm", r"temp 'warm' is not a number"),
    ("kind", "single", r"unknown kind 'single'"),
])
def test_garbled_value_fails(tmp_path, column, value, message):
    rows = text_rows()
    at(rows, "st_conventional", "typ", "27")[column] = value
    with pytest.raises(PlotError, match=message):
        compare_plots(rows, tmp_path)


def test_missing_column_fails(tmp_path):
    rows = text_rows()
    for row in rows:
        del row["kit_delay_ratio"]
    with pytest.raises(PlotError, match="has no column kit_delay_ratio"):
        compare_plots(rows, tmp_path)


def test_cell_without_rows_fails(tmp_path):
    with pytest.raises(PlotError, match="no measured compare row of st_dokic_n"):
        cell_plot(text_rows(), "st_dokic_n", tmp_path / "st_dokic_n_thresholds.png")
