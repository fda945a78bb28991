# =============================================================================
# test_datasheet.py    Datasheets from compare tables and their CI check
# =============================================================================
#
# tests/cases/compare/ holds invented compare tables, a full one and one of
# typ and 27 C as CI writes it, each with its run.json. tests/cases/signoff/
# holds a trimmed copy of a sign-off run of receivers and of out_core: each
# report.json keeps only the spec check of its cells and leaves out the hashes
# of its inputs, and spec/CELL/CORNER_temp_T/post.log are the bench figures.

import csv
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lumen_hyst import ROOT, cli, datasheet
from lumen_hyst.datasheet import COLUMNS, DatasheetError, read_compare, read_tables, write_datasheets

CASES = ROOT / "tests" / "cases"
FULL = CASES / "compare" / "full" / "compare.csv"
CI = CASES / "compare" / "ci" / "compare.csv"
SIGNOFF = CASES / "signoff"
CELLS = ("st_conventional", "out_core")

PAPER = "Accurate Analysis and Design of Integrated Single Input Schmitt Trigger Circuits"
THESIS = "Design of High-Speed Low Voltage CMOS Schmitt Trigger"


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def read_rows(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def write_rows(path, rows, header=COLUMNS, source=FULL):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=header, lineterminator="\n", extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    shutil.copy(source.with_name("run.json"), path.with_name("run.json"))
    return path


def edited(tmp_path, change, source=FULL, name="compare"):
    """A copy of a fixture table with change applied to its rows."""
    rows = read_rows(source)
    rows = change(rows) or rows
    return write_rows(tmp_path / name / "compare.csv", rows, source=source)


def at(rows, name, corner="typ", temp="27"):
    return next(row for row in rows if (row["row"], row["corner"], row["temp"]) == (name, corner, temp))


def generate(tmp_path, compare=FULL, cells=CELLS, signoff=SIGNOFF):
    out = tmp_path / "datasheets"
    write_datasheets(cells, compare, signoff, out, signoff_commit="f" * 40)
    return out


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    return generate(tmp_path_factory.mktemp("generated"))


@pytest.fixture
def datasheets(tmp_path, generated):
    """A copy of the datasheets of the fixture tables, free to edit."""
    return Path(shutil.copytree(generated, tmp_path / "datasheets"))


def ci_check(tmp_path, datasheets, change=None):
    """Failures and compared count of the datasheets against an edited CI table."""
    table = edited(tmp_path, change or (lambda rows: None), source=CI, name="ci")
    failures, compared, count = datasheet.check(table, datasheets)
    return failures, compared


# -----------------------------------------------------------------------------
# Compare table
# -----------------------------------------------------------------------------

def test_full_table_is_read():
    rows = read_compare(FULL)
    assert len(rows) == 42
    row = next(r for r in rows if (r["row"], r["corner"], r["temp"]) == ("st_conventional", "typ", 27.0))
    assert (row["vhl"], row["vlh"], row["kind"], row["reference"]) == (1.644, 1.113, "alone", "iovdd")
    assert row["kit_power_ratio"] is None and row["error"] == ""
    kit = next(r for r in rows if r["row"] == "kit_leveldown")
    assert kit["cells"] == "" and "secondary protection" in kit["note"] and "," in kit["note"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(DatasheetError, match="compare.csv: compare table not found"):
        read_compare(tmp_path / "compare.csv")


@pytest.mark.parametrize("column, text, message", [
    ("vhl", "1.6x", r"compare.csv:3: vhl '1.6x' is not a number"),
    ("t_rise_ns", "nan", r"compare.csv:3: t_rise_ns 'nan' is not a number"),
    ("temp", "", r"compare.csv:3: no temp"),
    ("kind", "single", r"compare.csv:3: kind 'single'"),
])
def test_garbled_line_fails(tmp_path, column, text, message):
    def change(rows):
        rows[1][column] = text
    with pytest.raises(DatasheetError, match=message):
        read_compare(edited(tmp_path, change))


def test_short_line_fails(tmp_path):
    path = edited(tmp_path, lambda rows: None)
    lines = path.read_text().splitlines()
    lines[4] = lines[4].rsplit(",", 3)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=rf"compare.csv:5: 31 fields, not {len(COLUMNS)}"):
        read_compare(path)


def test_missing_column_fails(tmp_path):
    header = [column for column in COLUMNS if column != "i_peak_ua"]
    path = write_rows(tmp_path / "compare.csv", read_rows(FULL), header=header)
    with pytest.raises(DatasheetError, match=r"compare.csv:1: no column i_peak_ua"):
        read_compare(path)


def test_repeated_row_fails(tmp_path):
    with pytest.raises(DatasheetError, match="st_conventional at typ -40 C again, first at line 2"):
        read_compare(edited(tmp_path, lambda rows: rows + [rows[0]]))


def test_empty_table_fails(tmp_path):
    path = tmp_path / "compare.csv"
    path.write_text("")
    with pytest.raises(DatasheetError, match="empty compare table"):
        read_compare(path)


# -----------------------------------------------------------------------------
# Refused datasheets
# -----------------------------------------------------------------------------

def failed(rows):
    row = at(rows, "st_conventional+out_core", "slow", "125")
    for column in ("vhl", "vlh", "dvh", "vho", "t_rise_ns", "t_fall_ns", "power_uw"):
        row[column] = ""
    row["error"] = "rate: output never rises"


def without(name):
    return lambda rows: [row for row in rows if row["row"] != name]


def without_point(name, corner, temp):
    return lambda rows: [row for row in rows if (row["row"], row["corner"], row["temp"]) != (name, corner, temp)]


def emptied(name, column):
    def change(rows):
        at(rows, name, "slow", "-40")[column] = ""
    return change


@pytest.mark.parametrize("cell, change, message", [
    ("st_conventional", failed,
     r"compare.csv:\d+: st_conventional\+out_core at slow 125 C failed: rate: output never rises"),
    ("out_core", failed, r"st_conventional\+out_core at slow 125 C failed"),
    ("st_conventional", without("st_conventional"), r"compare.csv: no row of st_conventional$"),
    ("st_conventional", without("st_conventional+out_core"),
     "no row of st_conventional followed by an output stage"),
    ("out_core", lambda rows: [row for row in rows if row["kind"] != "chain"], r"compare.csv: no row of out_core$"),
    ("st_conventional", without("kit_leveldown"), "no row kit_leveldown"),
    ("out_core", without_point("st_steyaert+out_core", "slow", "27"),
     "compare.csv: no row st_steyaert\\+out_core at slow 27 C"),
    ("st_conventional", emptied("st_conventional", "t_fall_ns"),
     r"compare.csv:\d+: st_conventional at slow -40 C has no t_fall_ns"),
    ("st_conventional", emptied("st_conventional+out_core", "kit_delay_ratio"), "has no kit_delay_ratio"),
])
def test_datasheet_is_refused(tmp_path, cell, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(DatasheetError, match=message):
        generate(tmp_path, compare=path, cells=(cell,))
    assert not (tmp_path / "datasheets" / f"{cell}.rst").exists()


def test_row_outside_the_run_is_refused(tmp_path):
    def change(rows):
        rows[0]["temp"] = "85"
    with pytest.raises(DatasheetError, match="st_conventional at typ 85 C lies outside the run"):
        generate(tmp_path, compare=edited(tmp_path, change))


def test_cell_without_rows_is_refused(tmp_path):
    with pytest.raises(DatasheetError, match=r"compare.csv: no row of st_dokic_n$"):
        generate(tmp_path, cells=("st_conventional", "st_dokic_n"))
    assert not (tmp_path / "datasheets" / "st_conventional.rst").exists()


def test_ring_cell_is_refused(tmp_path):
    with pytest.raises(DatasheetError, match="ring_filler_20 is a ring cell with no logic, so its datasheet comes "
                                             "from sign-off alone"):
        generate(tmp_path, cells=("st_conventional", "ring_filler_20"))
    assert not (tmp_path / "datasheets").exists()


def test_cell_without_a_description_is_refused(tmp_path, monkeypatch):
    monkeypatch.delitem(datasheet.DESCRIPTIONS, "st_conventional")
    with pytest.raises(DatasheetError, match="no description of st_conventional"):
        generate(tmp_path, cells=("st_conventional",))


@pytest.mark.parametrize("text, message", [
    (None, "run.json: run record of the compare table not found"),
    ("{", "run.json: Expecting property name"),
    ('{"command": "lumen-hyst compare", "commit": "abc", "dirty": false, "corners": ["typ"], '
     '"temps": [27], "runs": 4}', "commit 'abc' is not 40 hex digits"),
    ('{"command": "lumen-hyst compare", "dirty": false}', "run.json: no commit"),
])
def test_garbled_run_record_is_refused(tmp_path, text, message):
    path = edited(tmp_path, lambda rows: None)
    record = path.with_name("run.json")
    record.unlink()
    if text is not None:
        record.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        generate(tmp_path, compare=path)


def signoff_copy(tmp_path):
    copy = tmp_path / "signoff"
    shutil.copytree(SIGNOFF, copy)
    return copy


@pytest.mark.parametrize("damage, message", [
    (lambda s: (s / "receivers" / "report.json").unlink(), "receivers/report.json: sign-off report not found"),
    (lambda s: (s / "receivers" / "report.json").write_text("{\"name\": "), "receivers/report.json: Expecting value"),
    (lambda s: (s / "receivers" / "report.json").write_text('{"name": "out_core", "verdict": "PASS"}'),
     "report of 'out_core', not of receivers"),
    (lambda s: (s / "receivers" / "spec" / "st_conventional" / "slow_temp_27" / "post.log").unlink(),
     "slow_temp_27/post.log: bench figures not found"),
    (lambda s: (s / "receivers" / "spec" / "st_conventional" / "typ_temp_27" / "post.log").write_text(
        "vhl = 1.64443\nswing = 0.99x\niq = 1e-12\n"), r"typ_temp_27/post.log:2: unparsed line 'swing = 0.99x'"),
    (lambda s: (s / "receivers" / "spec" / "st_conventional" / "typ_temp_27" / "post.log").write_text(
        "swing = 0.99\n"), "typ_temp_27/post.log: no iq"),
    (lambda s: shutil.rmtree(s / "receivers" / "spec" / "st_conventional"), "no spec runs of st_conventional"),
])
def test_garbled_signoff_is_refused(tmp_path, damage, message):
    copy = signoff_copy(tmp_path)
    damage(copy)
    with pytest.raises(DatasheetError, match=message):
        generate(tmp_path, signoff=copy, cells=("st_conventional",))


def test_command_refuses_with_the_file_named(tmp_path, capsys):
    missing = tmp_path / "compare.csv"
    assert cli.main(["datasheet", "st_conventional", "--compare", str(missing), "--out", str(tmp_path)]) == 1
    assert f"datasheet: {missing}: compare table not found" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Datasheet text
# -----------------------------------------------------------------------------

def test_datasheet_opens_with_the_generated_comment(generated):
    text = (generated / "st_conventional.rst").read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by lumen-hyst datasheet from the compare table and the sign-off report")
    assert "do not edit by hand" in first


def test_datasheet_names_its_runs(generated):
    for cell, config in (("st_conventional", "receivers"), ("out_core", "out_core")):
        text = (generated / f"{cell}.rst").read_text()
        runs = text.split("6. Runs")[1]
        assert "``lumen-hyst compare --corners typ,slow --temps -40,27,125 --runs 10``" in runs
        assert "commit 0123456789abcdef0123456789abcdef01234567" in runs
        assert f"``signoff run signoff/{config}.toml`` at commit {'f' * 40}" in runs


def test_dirty_compare_run_is_said(tmp_path):
    path = edited(tmp_path, lambda rows: None)
    record = json.loads(path.with_name("run.json").read_text())
    record["dirty"] = True
    path.with_name("run.json").write_text(json.dumps(record))
    text = (generate(tmp_path, compare=path) / "st_conventional.rst").read_text()
    assert "with changes in the working tree" in text


def test_signoff_commit_defaults_to_head():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    expected = head + (" (working tree changed)" if dirty.strip() else "")
    assert re.fullmatch(r"[0-9a-f]{40}", head)
    assert datasheet.head_commit() == expected


def test_sources_are_named_in_full_once(generated):
    conventional = (generated / "st_conventional.rst").read_text()
    stage = (generated / "out_core.rst").read_text()
    assert conventional.count(THESIS) == 1 and conventional.count(PAPER) == 1
    assert stage.count(THESIS) == 0 and stage.count(PAPER) == 1


def test_sections_are_numbered(generated):
    text = (generated / "out_core.rst").read_text()
    titles = re.findall(r"^(\d)\. ", text, re.MULTILINE)
    assert titles == ["1", "2", "3", "4", "5", "6"]


def test_tables_hold_a_line_per_corner_and_temperature(generated):
    tables = read_tables(generated / "st_conventional.rst")
    thresholds = next(t for t in tables if "V_HL (V)" in t.headings)
    assert [fields[:3] for _, fields in thresholds.lines] == [
        ["st_conventional", corner, temp] for corner in ("typ", "slow") for temp in ("-40", "27", "125")]
    timing = next(t for t in tables if "t_rise (ns)" in t.headings)
    assert sorted({fields[0] for _, fields in timing.lines}) == [
        "kit_leveldown", "st_conventional", "st_conventional+out_core"]
    signoff = next(t for t in tables if "I_q (pA)" in t.headings)
    assert [fields[:2] for _, fields in signoff.lines][1] == ["typ", "27"]
    # iq of the trimmed report at typ and 27 C is 1.21857e-12 A
    assert signoff.lines[1][1][3] == "1.219"


def test_figures_are_written_as_the_table_holds_them(generated):
    tables = read_tables(generated / "out_core.rst")
    thresholds = next(t for t in tables if "V_HL (V)" in t.headings)
    line = next(fields for _, fields in thresholds.lines if fields[:3] == ["st_steyaert+out_core", "slow", "125"])
    row = at(read_rows(FULL), "st_steyaert+out_core", "slow", "125")
    assert [float(value) for value in line[3:]] == [float(row[c]) for c in ("vhl", "vlh", "dvh", "vho")]
    stress = next(t for t in tables if "Thin-oxide stress (V)" in t.headings)
    assert stress.lines[0][1] == ["typ", "-40", "0.9936", "1.2619"]


def test_plot_sits_beside_the_datasheet(generated):
    for cell in CELLS:
        assert f".. image:: {cell}_thresholds.png" in (generated / f"{cell}.rst").read_text()
        assert (generated / f"{cell}_thresholds.png").read_bytes()[:4] == b"\x89PNG"


def test_command_writes_every_cell(tmp_path, capsys):
    out = tmp_path / "out"
    argv = ["datasheet", *CELLS, "--compare", str(FULL), "--signoff", str(SIGNOFF), "--out", str(out),
            "--signoff-commit", "1234567"]
    assert cli.main(argv) == 0
    assert sorted(path.name for path in out.iterdir()) == [
        "out_core.rst", "out_core_thresholds.png", "st_conventional.rst", "st_conventional_thresholds.png"]
    assert "wrote" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Check against CI
# -----------------------------------------------------------------------------

def shifted(name, column, offset=0.0, scale=1.0):
    def change(rows):
        row = at(rows, name)
        row[column] = repr(float(row[column]) * scale + offset)
    return change


def test_generated_datasheets_agree_with_ci(tmp_path, datasheets):
    failures, compared = ci_check(tmp_path, datasheets)
    assert failures == []
    # four thresholds on each row whose thresholds are listed, nine timing and area figures on
    # each row, and two ratios on each chain; st_conventional lists three rows, out_core four
    assert compared == (4 + 9 * 3 + 2) + (4 * 3 + 9 * 4 + 2 * 3)


def test_check_command_prints_the_count(tmp_path, datasheets, capsys):
    assert cli.main(["datasheet", "check", str(CI), "--datasheets", str(datasheets)]) == 0
    assert "datasheet check: 87 figures of 2 datasheets agree" in capsys.readouterr().out


@pytest.mark.parametrize("column", ["vhl", "dvh"])
@pytest.mark.parametrize("offset", [0.0021, -0.0021])
def test_threshold_past_2_mv_fails(tmp_path, datasheets, column, offset):
    failures, _ = ci_check(tmp_path, datasheets, shifted("st_conventional", column, offset=offset))
    assert len(failures) == 1
    assert re.search(rf"st_conventional.rst:\d+: st_conventional typ 27 C {column}: .* tolerance 2 mV", failures[0])


@pytest.mark.parametrize("offset", [0.0019, -0.0019])
def test_threshold_within_2_mv_passes(tmp_path, datasheets, offset):
    failures, _ = ci_check(tmp_path, datasheets, shifted("st_conventional", "vlh", offset=offset))
    assert failures == []


@pytest.mark.parametrize("column", ["t_rise_ns", "power_uw", "i_peak_ua"])
@pytest.mark.parametrize("share", [0.021, -0.021])
def test_delay_past_2_percent_fails(tmp_path, datasheets, column, share):
    # the datasheet's figure lies 2.1 % above or below the CI figure
    failures, _ = ci_check(tmp_path, datasheets, shifted("st_conventional", column, scale=1 / (1 + share)))
    assert len(failures) == 1 and f"{column}: " in failures[0] and "tolerance 2 %" in failures[0]


@pytest.mark.parametrize("share", [0.019, -0.019])
def test_delay_within_2_percent_passes(tmp_path, datasheets, share):
    failures, _ = ci_check(tmp_path, datasheets, shifted("st_conventional", "t_fall_ns", scale=1 / (1 + share)))
    assert failures == []


@pytest.mark.parametrize("column, share, fails", [
    ("area_um2", 0.0011, True), ("area_um2", -0.0011, True), ("area_um2", 0.0009, False),
    ("wl_um2", -0.0011, True), ("wl_um2", -0.0009, False),
    ("fom_area", 0.051, True), ("fom_wl", -0.051, True), ("fom_wl", 0.049, False),
    ("kit_delay_ratio", 0.041, True), ("kit_power_ratio", -0.039, False),
])
def test_area_and_figure_of_merit_tolerances(tmp_path, datasheets, column, share, fails):
    name = "st_conventional+out_core" if column.startswith("kit") else "st_conventional"
    failures, _ = ci_check(tmp_path, datasheets, shifted(name, column, scale=1 / (1 + share)))
    assert bool(failures) == fails
    assert all(f"{name} typ 27 C {column}" in failure for failure in failures)


# The datasheet's st_conventional holds 412.3 MHz at typ and 27 C
@pytest.mark.parametrize("low, high, fails", [
    ("412.4", "430", True),
    ("400", "412.3", True),
    ("400", "412.2", True),
    ("412.3", "412.4", False),
    ("400", "", False),
    ("413", "", True),
])
def test_max_rate_lies_in_the_ci_bracket(tmp_path, datasheets, low, high, fails):
    def change(rows):
        row = at(rows, "st_conventional")
        row["max_rate_mhz"], row["rate_fail_mhz"] = low, high
    failures, _ = ci_check(tmp_path, datasheets, change)
    assert bool(failures) == fails
    if fails:
        assert "max_rate_mhz: datasheet 412.3" in failures[0] and "bracket" in failures[0]


def test_datasheet_without_its_typ_27_line_fails(tmp_path, datasheets):
    path = datasheets / "st_conventional.rst"
    lines = path.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if re.match(r"st_conventional +typ +27 ", line))
    del lines[first]
    path.write_text("\n".join(lines) + "\n")
    failures, _ = ci_check(tmp_path, datasheets)
    assert len(failures) == 1 and re.search(r"st_conventional.rst:\d+: table has no typ 27 C line", failures[0])


def test_ci_table_without_the_cell_fails(tmp_path, datasheets):
    failures, _ = ci_check(tmp_path, datasheets, without("st_conventional"))
    assert failures and all("the CI table has no row st_conventional at typ 27 C" in f for f in failures)


def test_ci_row_with_an_error_fails(tmp_path, datasheets):
    def change(rows):
        at(rows, "kit_leveldown")["error"] = "dc: output never crosses"
    failures, _ = ci_check(tmp_path, datasheets, change)
    assert failures and all("the CI row kit_leveldown at typ 27 C failed" in f for f in failures)


def test_ci_row_without_a_figure_fails(tmp_path, datasheets):
    def change(rows):
        at(rows, "st_conventional")["t_rise_ns"] = ""
    failures, _ = ci_check(tmp_path, datasheets, change)
    assert failures == [f for f in failures if "the CI row st_conventional at typ 27 C has no t_rise_ns" in f]
    assert len(failures) == 1


@pytest.mark.parametrize("old, new, message", [
    ("1.6440", "1.64x0", r"V_HL \(V\) '1.64x0' is not a number"),
    ("st_conventional  typ     27        1.6440", "st_conventional  typ     27        1.6440 0.1",
     "text across a column gap"),
    ("V_LH (V)", "V_LO (V)", r"unknown column V_LO \(V\)"),
    ("I_q (pA)", "I_q (fA)", r"unknown column I_q \(fA\)"),
])
def test_garbled_datasheet_fails(tmp_path, datasheets, old, new, message):
    path = datasheets / "st_conventional.rst"
    path.write_text(path.read_text().replace(old, new, 1))
    failures, _ = ci_check(tmp_path, datasheets)
    assert len(failures) == 1 and re.search(rf"st_conventional.rst:\d+: {message}", failures[0])


def test_check_command_fails_on_a_difference(tmp_path, datasheets, capsys):
    table = edited(tmp_path, shifted("st_conventional", "vhl", offset=0.01), source=CI, name="ci")
    assert cli.main(["datasheet", "check", str(table), "--datasheets", str(datasheets)]) == 1
    printed = capsys.readouterr()
    assert "st_conventional typ 27 C vhl: datasheet 1.644, CI 1.654, tolerance 2 mV" in printed.out


@pytest.mark.parametrize("missing", ["table", "datasheets"])
def test_check_command_fails_on_missing_input(tmp_path, datasheets, capsys, missing):
    out = datasheets if missing == "table" else tmp_path / "empty"
    out.mkdir(exist_ok=True)
    table = tmp_path / "absent.csv" if missing == "table" else CI
    assert cli.main(["datasheet", "check", str(table), "--datasheets", str(out)]) == 1
    assert ("compare table not found" if missing == "table" else "no datasheets") in capsys.readouterr().err


# Floors for figures near zero, as the kit row's rising delay and figure of merit

def kit_row(**changes):
    row = {"dvh": -6.9e-11, "area_um2": 88.467, "wl_um2": 4.26, "power_uw": 1.888,
           "t_rise_ns": 0.0028, "t_fall_ns": 0.8199, "fom_area": -5.04e-9, "fom_wl": -1.05e-7}
    row.update(changes)
    return row


@pytest.mark.parametrize("mine, fails", [(0.0037, False), (0.0019, False), (0.0039, True), (0.0017, True)])
def test_delay_near_zero_may_move_by_1_ps(mine, fails):
    assert bool(datasheet.compare_figure("t_rise_ns", mine, kit_row())) == fails


def test_long_delay_keeps_its_2_percent():
    assert datasheet.compare_figure("t_fall_ns", 0.8199 * 1.021, kit_row())
    assert datasheet.compare_figure("t_fall_ns", 0.8199 * 1.019, kit_row()) is None


@pytest.mark.parametrize("column", ["fom_area", "fom_wl"])
def test_figure_of_merit_of_zero_hysteresis_may_move_by_2_mv(column):
    # 2 mV of hysteresis moves the kit's figure by 1e4 * 0.002 / (area power delay)
    area = kit_row()["area_um2" if column == "fom_area" else "wl_um2"]
    step = 1e4 * 0.002 / (area * 1.888 * (0.0028 + 0.8199))
    assert datasheet.compare_figure(column, 0.99 * step, kit_row()) is None
    assert datasheet.compare_figure(column, 1.01 * step, kit_row())
    assert datasheet.compare_figure(column, -1.01 * step, kit_row())


def test_figure_of_merit_of_a_receiver_keeps_its_5_percent():
    row = kit_row(dvh=0.5319, fom_area=0.5779, area_um2=277.13, power_uw=30.11, t_rise_ns=0.6865,
                  t_fall_ns=0.4163)
    assert datasheet.compare_figure("fom_area", 0.5779 * 1.049, row) is None
    assert datasheet.compare_figure("fom_area", 0.5779 * 1.051, row)
