# =============================================================================
# datasheet.py    Cell datasheets from the compare table and sign-off
# =============================================================================

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT, CommitError, plots
from . import head_commit as clone_commit
from .cells import CellError, output_stages, ring_cells

COMPARE = BUILD / "compare" / "compare.csv"
SIGNOFF = BUILD / "signoff"
OUT_DIR = ROOT / "doc" / "datasheets"
RUN_RECORD = "run.json"

COLUMNS = ["row", "kind", "cells", "corner", "process", "iovdd", "vdd", "temp", "reference",
           "vhl", "vlh", "dvh", "vho", "area_um2", "wl_um2", "power_uw", "t_rise_ns", "t_fall_ns",
           "i_peak_ua", "max_rate_mhz", "rate_fail_mhz", "rate_runs", "fom_area", "fom_wl",
           "hand", "hand_vhl", "hand_vlh", "hand_error_vhl_pct", "hand_error_vlh_pct",
           "kit_power_ratio", "kit_delay_ratio", "kit_rate_ratio", "note", "error"]
TEXT_COLUMNS = ("row", "kind", "cells", "corner", "process", "reference", "hand", "note", "error")
KINDS = ("alone", "chain", "kit")
KIT_ROW = "kit_leveldown"
CORNER_ORDER = ("typ", "slow")
CHECK_CORNER, CHECK_TEMP = "typ", 27.0

SOURCES = {
    "paper": "Accurate Analysis and Design of Integrated Single Input Schmitt Trigger Circuits",
    "thesis": "Design of High-Speed Low Voltage CMOS Schmitt Trigger",
}

DESCRIPTIONS = {
    "st_conventional": (
        "st_conventional is the conventional six-transistor trigger of {thesis}, Section 6.1. "
        "Its transistor bodies sit on the rails, and it is inverting. "
        "It is drawn with three sg13_hv_nmos and three sg13_hv_pmos thick-oxide transistors."),
    "st_steyaert": (
        "st_steyaert is the Steyaert trigger of {paper}, Section 2.2. "
        "A feedback NMOS runs from the inner node to iovss, and the cell is non-inverting. "
        "It is drawn with three sg13_hv_nmos and two sg13_hv_pmos thick-oxide transistors."),
    "st_alsarawi": (
        "st_alsarawi is the Al-Sarawi low-power trigger of {paper}, Section 2.4. "
        "Its second inverter is supplied from the inner nodes, and it is inverting. "
        "It is drawn with three sg13_hv_nmos and three sg13_hv_pmos thick-oxide transistors."),
    "out_core": (
        "out_core is the output stage from a receiver into the 1.2 V core. "
        "A thick-oxide inverter on iovdd drives two thick-oxide inverters on vdd and then a "
        "thin-oxide inverter, so the stage is non-inverting. "
        "It is drawn with six thick-oxide transistors, sg13_hv_nmos and sg13_hv_pmos, and two "
        "thin-oxide ones, sg13_lv_nmos and sg13_lv_pmos. "
        "Y is defined only while iovdd and vdd are both up. While vdd is up and iovdd is not, "
        "the first inverter has no supply and Y is high whatever A, so a core that takes a "
        "reset or strobe through out_core must ignore it until iovdd is up."),
}

RECEIVER_PORTS = [
    ("A", "input", "pad-side input, 0 V to iovdd"),
    ("Y", "output", "trigger output, 0 V to iovdd"),
    ("iovdd", "supply", "3.3 V I/O supply of the trigger"),
    ("iovss", "ground", "I/O ground"),
    ("vdd", "supply", "1.2 V core supply, passed through the cell only"),
    ("vss", "ground", "core ground, passed through the cell only"),
]
STAGE_PORTS = [
    ("A", "input", "a receiver's output, 0 V to iovdd"),
    ("Y", "output", "output into the core, 0 V to vdd"),
    ("iovdd", "supply", "3.3 V supply of the first inverter"),
    ("iovss", "ground", "ground of the first inverter"),
    ("vdd", "supply", "1.2 V supply of the three core-side inverters"),
    ("vss", "ground", "ground of the three core-side inverters"),
]


class DatasheetError(Exception):
    pass


# -----------------------------------------------------------------------------
# Table columns, their headings and the check's tolerances
# -----------------------------------------------------------------------------

NOT_APPLICABLE = "n/a"
KEY_HEADINGS = ("Row", "Corner", "Temp (C)")


@dataclass(frozen=True)
class Figure:
    """A column of the datasheet, written to digits decimals or significant digits."""
    column: str
    heading: str
    digits: int
    decimals: bool = False
    tolerance: tuple = None
    scale: float = 1.0
    floor: float = 0.0

    def text(self, value):
        if value is None:
            return NOT_APPLICABLE
        value *= self.scale
        return f"{value:.{self.digits}f}" if self.decimals else significant(value, self.digits)


# Each kit ratio divides two figures of 2 %, so it may move by 4 %. The rate
# ratio is left out of the check, because both of its rates come from
# bisections whose length differs between CI and the datasheet. A delay may
# also move by 1 ps, since the kit's rising delay lies within a few ps of
# zero, and a figure of merit by what 2 mV of hysteresis moves it, since the
# kit's hysteresis is zero within the simulator's noise.
FIGURES = [
    Figure("vhl", "V_HL (V)", 4, True, ("abs", 0.002)),
    Figure("vlh", "V_LH (V)", 4, True, ("abs", 0.002)),
    Figure("dvh", "ΔV_H (V)", 4, True, ("abs", 0.002)),
    Figure("vho", "V_HO (V)", 4, True, ("abs", 0.002)),
    Figure("t_rise_ns", "t_rise (ns)", 4, tolerance=("rel", 0.02), floor=0.001),
    Figure("t_fall_ns", "t_fall (ns)", 4, tolerance=("rel", 0.02), floor=0.001),
    Figure("power_uw", "Power (uW)", 4, tolerance=("rel", 0.02)),
    Figure("i_peak_ua", "I_peak (uA)", 4, tolerance=("rel", 0.02)),
    Figure("max_rate_mhz", "Max rate (MHz)", 6, tolerance=("bracket", None)),
    Figure("area_um2", "Area (um²)", 6, tolerance=("rel", 0.001)),
    Figure("wl_um2", "Sum of W·L (um²)", 6, tolerance=("rel", 0.001)),
    Figure("fom_area", "FOM, area", 4, tolerance=("fom", 0.05)),
    Figure("fom_wl", "FOM, W·L", 4, tolerance=("fom", 0.05)),
    Figure("kit_power_ratio", "Power ratio", 4, tolerance=("rel", 0.04)),
    Figure("kit_delay_ratio", "Delay ratio", 4, tolerance=("rel", 0.04)),
    Figure("kit_rate_ratio", "Rate ratio", 4),
]
BY_COLUMN = {figure.column: figure for figure in FIGURES}
BY_HEADING = {figure.heading: figure for figure in FIGURES}

THRESHOLDS = ["vhl", "vlh", "dvh", "vho"]
TIMING = ["t_rise_ns", "t_fall_ns", "power_uw", "i_peak_ua", "max_rate_mhz"]
AREAS = ["area_um2", "wl_um2", "fom_area", "fom_wl"]
RATIOS = ["kit_power_ratio", "kit_delay_ratio", "kit_rate_ratio"]

# Bench figures of each sign-off configuration
SIGNOFF_FIGURES = {
    "receivers": [Figure("swing", "Swing (of supply)", 4, True), Figure("iq", "I_q (pA)", 4, scale=1e12)],
    "out_core": [Figure("swing", "Swing (of supply)", 4, True),
                 Figure("lv_stress", "Thin-oxide stress (V)", 4, True)],
}
SIGNOFF_HEADINGS = {figure.heading for figures in SIGNOFF_FIGURES.values() for figure in figures}


def significant(value, digits):
    """value to the given significant digits in plain notation, without trailing zeros."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


# -----------------------------------------------------------------------------
# Compare table and its run record
# -----------------------------------------------------------------------------

def read_compare(path):
    """Rows of a compare table, figures as floats (None where empty), with their line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: compare table not found")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        try:
            header = next(reader, None)
            if not header:
                raise DatasheetError(f"{path}: empty compare table")
            missing = [name for name in COLUMNS if name not in header]
            if missing:
                raise DatasheetError(f"{path}:1: no column {', '.join(missing)}")
            if header != COLUMNS:
                raise DatasheetError(f"{path}:1: columns are not the compare table's, in its order")
            rows = []
            seen = {}
            for fields in reader:
                number = reader.line_num
                if not fields:
                    continue
                row = parse_row(fields, f"{path}:{number}")
                row["line"] = f"{path}:{number}"
                key = (row["row"], row["corner"], row["temp"])
                if key in seen:
                    raise DatasheetError(f"{path}:{number}: {row['row']} at {row['corner']} "
                                         f"{row['temp']:g} C again, first at line {seen[key]}")
                seen[key] = number
                rows.append(row)
        except csv.Error as error:
            raise DatasheetError(f"{path}:{reader.line_num}: {error}") from None
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_number(text, where, name):
    """A finite number written in a field, or an error that names the field."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {name} '{text}' is not a number")
    return value


def parse_row(fields, where):
    if len(fields) != len(COLUMNS):
        raise DatasheetError(f"{where}: {len(fields)} fields, not {len(COLUMNS)}")
    row = {}
    for column, text in zip(COLUMNS, fields):
        if column in TEXT_COLUMNS:
            row[column] = text.strip()
            continue
        row[column] = read_number(text, where, column) if text.strip() else None
    for column in ("row", "corner"):
        if not row[column]:
            raise DatasheetError(f"{where}: no {column}")
    if row["kind"] not in KINDS:
        raise DatasheetError(f"{where}: kind '{row['kind']}' is not one of {', '.join(KINDS)}")
    if row["temp"] is None:
        raise DatasheetError(f"{where}: no temp")
    return row


def read_json(path, what):
    if not path.is_file():
        raise DatasheetError(f"{path}: {what} not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_run(path):
    """The run record beside a compare table: its command, commit and points."""
    path = Path(path)
    record = read_json(path, "run record of the compare table")
    if not isinstance(record, dict):
        raise DatasheetError(f"{path}: not a run record")
    wants = {"command": str, "commit": str, "dirty": bool, "corners": list, "temps": list, "runs": int}
    for key, kind in wants.items():
        if not isinstance(record.get(key), kind):
            raise DatasheetError(f"{path}: no {key} of type {kind.__name__}")
    if not re.fullmatch(r"[0-9a-f]{40}", record["commit"]):
        raise DatasheetError(f"{path}: commit '{record['commit']}' is not 40 hex digits")
    if not record["corners"] or not all(isinstance(name, str) for name in record["corners"]):
        raise DatasheetError(f"{path}: corners must be a list of names")
    temps = record["temps"]
    if not temps or not all(isinstance(t, (int, float)) and not isinstance(t, bool) for t in temps):
        raise DatasheetError(f"{path}: temps must be a list of numbers")
    record["temps"] = [float(t) for t in temps]
    return record


def run_path(compare_path):
    return Path(compare_path).with_name(RUN_RECORD)


# -----------------------------------------------------------------------------
# Sign-off report and its per-corner figures
# -----------------------------------------------------------------------------

def configuration(cell):
    """The sign-off configuration that holds a cell."""
    return "out_core" if cell in output_stages() else "receivers"


def read_report(path, name):
    path = Path(path)
    report = read_json(path, "sign-off report")
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path}: no verdict, so not a sign-off report")
    if report.get("name") != name:
        raise DatasheetError(f"{path}: report of '{report.get('name')}', not of {name}")
    return report


def read_figures(path):
    """The "name = value" lines that a bench's post script printed."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: bench figures not found")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: unparsed line '{line.strip()}'")
        figures[match.group(1)] = value
    return figures


def signoff_runs(report_path, cell):
    """Sign-off figures of a cell's spec bench by corner and temperature.

    signoff keeps each run of a bench in spec/BENCH/CORNER_temp_T/ beside its
    report, and the report itself holds only each row's worst value.
    """
    report_path = Path(report_path)
    name = configuration(cell)
    report = read_report(report_path, name)
    folder = report_path.parent / "spec" / cell
    if not folder.is_dir():
        raise DatasheetError(f"{report_path}: no spec runs of {cell} in {folder}")

    runs = {}
    for run in sorted(folder.iterdir()):
        if not run.is_dir():
            continue
        match = re.fullmatch(r"(.+?)_temp_(-?\d+(?:\.\d+)?)", run.name)
        if not match:
            raise DatasheetError(f"{run}: run folder is not CORNER_temp_T")
        figures = read_figures(run / "post.log")
        needed = [figure.column for figure in SIGNOFF_FIGURES[name]]
        missing = [column for column in needed if column not in figures]
        if missing:
            raise DatasheetError(f"{run / 'post.log'}: no {', '.join(missing)}")
        runs[(match.group(1), float(match.group(2)))] = figures
    if not runs:
        raise DatasheetError(f"{folder}: no spec runs of {cell}")
    return report, runs


def head_commit():
    """HEAD, marked when the working tree differs from it."""
    try:
        head, dirty = clone_commit()
    except CommitError as error:
        raise DatasheetError(f"the commit behind the sign-off figures cannot be read ({error})") from None
    return head + (" (working tree changed)" if dirty else "")


# -----------------------------------------------------------------------------
# Rows of a cell
# -----------------------------------------------------------------------------

@dataclass
class Selection:
    thresholds: list
    timing: list
    ratios: list
    kind: str


def ordered_points(run):
    order = {name: i for i, name in enumerate(CORNER_ORDER)}
    corners = sorted(run["corners"], key=lambda name: (order.get(name, len(order)),
                                                       run["corners"].index(name)))
    return [(corner, temp) for corner in corners for temp in sorted(run["temps"])]


def select(rows, cell, run, path):
    """The rows a cell's datasheet needs, each at every corner and temperature of the run."""
    points = ordered_points(run)
    for row in rows:
        if (row["corner"], row["temp"]) not in points:
            raise DatasheetError(f"{row['line']}: {row['row']} at {row['corner']} {row['temp']:g} C "
                                 f"lies outside the run in {run_path(path)}")

    names = list(dict.fromkeys(row["row"] for row in rows))
    kinds = {row["row"]: row["kind"] for row in rows}
    chains = [name for name in names
              if kinds[name] == "chain" and cell in rows_named(rows, name)[0]["cells"].split()]
    if cell in output_stages():
        if not chains:
            raise DatasheetError(f"{path}: no row of {cell}")
        selection = Selection(chains, chains + [KIT_ROW], chains, "stage")
    else:
        if kinds.get(cell) != "alone":
            raise DatasheetError(f"{path}: no row of {cell}")
        if not chains:
            raise DatasheetError(f"{path}: no row of {cell} followed by an output stage")
        selection = Selection([cell], [cell] + chains + [KIT_ROW], chains, "receiver")
    if kinds.get(KIT_ROW) != "kit":
        raise DatasheetError(f"{path}: no row {KIT_ROW}, the kit's receiver")

    by_key = {(row["row"], row["corner"], row["temp"]): row for row in rows}
    table = {}
    for name in selection.timing:
        for corner, temp in points:
            row = by_key.get((name, corner, temp))
            if row is None:
                raise DatasheetError(f"{path}: no row {name} at {corner} {temp:g} C")
            if row["error"]:
                raise DatasheetError(f"{row['line']}: {name} at {corner} {temp:g} C failed: {row['error']}")
            needed = THRESHOLDS + TIMING + AREAS + (RATIOS if row["kind"] == "chain" else [])
            missing = [column for column in needed if row[column] is None]
            if missing:
                raise DatasheetError(f"{row['line']}: {name} at {corner} {temp:g} C has no "
                                     f"{', '.join(missing)}")
            table[(name, corner, temp)] = row
    return selection, table, points


def rows_named(rows, name):
    return [row for row in rows if row["row"] == name]


# -----------------------------------------------------------------------------
# reStructuredText
# -----------------------------------------------------------------------------

def simple_table(headings, lines):
    widths = [max(len(text) for text in column) for column in zip(headings, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def line(fields):
        return "  ".join(text.ljust(width) for text, width in zip(fields, widths)).rstrip()

    return [rule, line(headings), rule, *[line(fields) for fields in lines], rule, ""]


def section(number, title):
    heading = f"{number}. {title}"
    return [heading, "=" * len(heading), ""]


def paragraph(*sentences):
    return [" ".join(sentences), ""]


def figure_table(table, names, points, columns):
    headings = list(KEY_HEADINGS) + [BY_COLUMN[column].heading for column in columns]
    lines = []
    for name in names:
        for corner, temp in points:
            row = table[(name, corner, temp)]
            lines.append([name, corner, f"{temp:g}"] + [BY_COLUMN[c].text(row[c]) for c in columns])
    return simple_table(headings, lines)


def signoff_table(name, runs, points):
    figures = SIGNOFF_FIGURES[name]
    order = {point: i for i, point in enumerate(points)}
    keys = sorted(runs, key=lambda key: (order.get(key, len(order)), key))
    lines = []
    for corner, temp in keys:
        values = runs[(corner, temp)]
        lines.append([corner, f"{temp:g}"] + [figure.text(values[figure.column]) for figure in figures])
    return simple_table(["Corner", "Temp (C)"] + [figure.heading for figure in figures], lines)


def names_text(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


class Sources:
    """Titles of the reference documents, in full the first time they are named."""

    def __init__(self):
        self.named = set()

    def __call__(self, key):
        if key in self.named:
            return f"the {key}"
        self.named.add(key)
        return f'the {key} "{SOURCES[key]}"'

    def fill(self, text):
        return text.format(**{key: self(key) for key in SOURCES if "{" + key + "}" in text})


def corners_text(rows, points):
    parts = []
    for corner in dict.fromkeys(corner for corner, _ in points):
        row = next(row for row in rows if row["corner"] == corner)
        parts.append(f"{corner} is {row['process']} with iovdd at {plots.volts(row['iovdd'])} V "
                     f"and vdd at {plots.volts(row['vdd'])} V")
    return "The corner " + (parts[0] if len(parts) == 1 else ", and ".join(parts)) + "."


def commit_text(commit, dirty):
    return f"commit {commit}" + (" with changes in the working tree" if dirty else "")


def datasheet_text(cell, chosen, rows, run, signoff, signoff_commit, image):
    """The datasheet of a cell from its selected rows and its sign-off report and runs."""
    selection, table, points = chosen
    report, runs = signoff
    config = configuration(cell)
    sources = Sources()
    title = f"{cell} datasheet"
    text = [".. Generated by lumen-hyst datasheet from the compare table and the sign-off report; "
            "do not edit by hand.", "", "=" * len(title), title, "=" * len(title), ""]

    # description and ports
    text += section(1, "Description")
    text += paragraph(sources.fill(DESCRIPTIONS[cell]))
    text += section(2, "Ports")
    if selection.kind == "receiver":
        text += paragraph(f"The ports of {cell} are listed in the next table. The receiver takes vdd and "
                          "vss only to pass the core rails through the pad ring.")
        ports = RECEIVER_PORTS
    else:
        text += paragraph(f"The ports of {cell} are listed in the next table. The first inverter works "
                          "between iovdd and iovss, the others between vdd and vss.")
        ports = STAGE_PORTS
    text += simple_table(["Port", "Direction", "Role"], [list(port) for port in ports])

    # thresholds and sign-off figures
    text += section(3, "Thresholds")
    first = points[0]
    references = names_text(list(dict.fromkeys(table[(name, *first)]["reference"]
                                               for name in selection.thresholds)))
    subject = (f"{cell} alone" if selection.kind == "receiver"
               else f"each receiver followed by {cell}, from pad to core,")
    text += paragraph(
        "V_HL is the input at which the output crosses half of its reference supply while the input "
        "rises, and V_LH the same while it falls.",
        "The hysteresis ΔV_H is V_HL - V_LH, and V_HO lies midway between the two.",
        f"The reference supply of the outputs below is {references}.",
        corners_text(rows, points),
        f"The thresholds of {subject} at each corner and temperature are listed in the next table.")
    text += figure_table(table, selection.thresholds, points, THRESHOLDS)
    if config == "receivers":
        text += paragraph(
            f"The sign-off bench of {cell} gives the output swing, VOH - VOL as a share of iovdd with 100 fF "
            "and a 10 uA load opposing each state, and the quiescent current, the larger of the two with "
            "the input held low and high. Its figures are listed in the next table.")
    else:
        text += paragraph(
            f"The sign-off bench of {cell} drives it alone from 0 V to iovdd. It gives the output swing "
            "into 50 fF as a share of vdd, and the thin-oxide stress, the largest voltage between two "
            "terminals of a thin-oxide device over the bench. Its figures are listed in the next table.")
    text += signoff_table(config, runs, points)

    # timing, power and area
    text += section(4, "Timing, power and area")
    chains = names_text(selection.ratios)
    subjects = (f"{cell} alone, for {chains} from pad to core, and for the kit's receiver {KIT_ROW}, "
                "the four transistors of sg13g2_LevelDown" if selection.kind == "receiver"
                else f"{chains} from pad to core and for the kit's receiver {KIT_ROW}, the four "
                     "transistors of sg13g2_LevelDown")
    text += paragraph(
        "t_rise and t_fall are the delays from the input's crossing of half of iovdd to the output's "
        "crossing of half of its reference supply, on the rising and on the falling output edge, with "
        "1 ns input edges and 100 fF of load.",
        "Power is the average power drawn from both supplies at a 10 MHz square input, and I_peak the "
        "largest crowbar current of a slow input, taken from the DC sweeps.",
        f"The maximum rate is the highest frequency of a full-swing square input at which the output "
        f"reaches within 10 % of each rail with a duty cycle of 40 to 60 %, the highest that passed in "
        f"a bisection of {run['runs']} runs.",
        f"The next table lists them for {subjects}.")
    text += figure_table(table, selection.timing, points, TIMING)
    note = rows_named(rows, KIT_ROW)[0]["note"]
    if note:
        stop = "" if note.endswith(".") else "."
        text += paragraph(f'The compare table notes on the kit\'s receiver that "{note}"{stop}')
    text += paragraph(
        "The next table compares each chain with the kit's receiver at the same corner and temperature.",
        "The power ratio is the chain's power over the kit's, the delay ratio its t_rise plus t_fall over "
        "the kit's, and the rate ratio its maximum rate over the kit's.")
    text += figure_table(table, selection.ratios, points, RATIOS)
    text += paragraph(
        f"The figure of merit is equation (51) of {sources('paper')}, taken once with the circuit area "
        "and once with the sum of W·L over the transistors, and a larger figure is better.",
        "The areas and figures of merit are listed in the next table.")
    text += figure_table(table, selection.timing, points, AREAS)

    # plot and runs
    text += section(5, "Plots")
    text += paragraph(f"The next figure shows the thresholds of {subject.rstrip(',')} against temperature at "
                      "each corner, with the LVCMOS input levels of 0.8 V and 2.0 V.")
    text += [f".. image:: {image}", f"   :alt: thresholds of {cell} against temperature", ""]
    text += section(6, "Runs")
    text += paragraph(
        f"The figures of the compare table come from ``{run['command']}`` at "
        f"{commit_text(run['commit'], run['dirty'])}.",
        f"The sign-off figures come from ``signoff run signoff/{config}.toml`` at commit {signoff_commit}, "
        f"whose verdict was {report['verdict']}.")
    return "\n".join(text).rstrip("\n") + "\n"


def write_datasheets(cells, compare_path, signoff_dir, out_dir, signoff_commit=None):
    """CELL.rst and CELL_thresholds.png in out_dir for each cell, or none when one is refused."""
    compare_path, out_dir = Path(compare_path), Path(out_dir)
    rows = read_compare(compare_path)
    run = read_run(run_path(compare_path))
    commit = signoff_commit or head_commit()

    texts = {}
    for cell in cells:
        if cell in ring_cells():
            raise DatasheetError(f"{cell} is a ring cell with no logic, so its datasheet comes from sign-off "
                                 "alone, not from the compare table")
        chosen = select(rows, cell, run, compare_path)
        if cell not in DESCRIPTIONS:
            raise DatasheetError(f"no description of {cell} in datasheet.py; cells: {', '.join(DESCRIPTIONS)}")
        signoff = signoff_runs(Path(signoff_dir) / configuration(cell) / "report.json", cell)
        texts[cell] = datasheet_text(cell, chosen, rows, run, signoff, commit, f"{cell}_thresholds.png")

    written = []
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        image = out_dir / f"{cell}_thresholds.png"
        try:
            plots.cell_plot(rows, cell, image)
        except plots.PlotError as error:
            raise DatasheetError(f"{compare_path}: {error}") from None
        path = out_dir / f"{cell}.rst"
        path.write_text(text)
        written += [path, image]
    return written


# -----------------------------------------------------------------------------
# Datasheet tables
# -----------------------------------------------------------------------------

@dataclass
class Table:
    line: int
    headings: list
    lines: list


def columns_of(rule):
    return [(match.start(), match.end()) for match in re.finditer(r"=+", rule)]


def split_line(text, spans, where):
    fields = []
    for index, (start, end) in enumerate(spans):
        last = index == len(spans) - 1
        gap_end = spans[index + 1][0] if not last else None
        field = text[start:] if last else text[start:end]
        if not last and text[end:gap_end].strip():
            raise DatasheetError(f"{where}: text across a column gap in '{text.strip()}'")
        fields.append(field.strip())
    if text[:spans[0][0]].strip():
        raise DatasheetError(f"{where}: text left of the table in '{text.strip()}'")
    return fields


def read_tables(path):
    """Simple tables of an RST file, each with one heading line."""
    lines = Path(path).read_text().splitlines()
    rule = re.compile(r"=+(?: +=+)+")
    tables = []
    index = 0
    while index < len(lines):
        if not rule.fullmatch(lines[index].rstrip()):
            index += 1
            continue
        border = lines[index].rstrip()
        spans = columns_of(border)
        start = index + 1
        if index + 2 >= len(lines) or lines[index + 2].rstrip() != border:
            raise DatasheetError(f"{path}:{start}: table without one heading line")
        headings = split_line(lines[index + 1], spans, f"{path}:{index + 2}")
        body = []
        index += 3
        while index < len(lines) and lines[index].rstrip() != border:
            if not lines[index].strip():
                raise DatasheetError(f"{path}:{index + 1}: blank line inside a table")
            body.append((index + 1, split_line(lines[index], spans, f"{path}:{index + 1}")))
            index += 1
        if index == len(lines):
            raise DatasheetError(f"{path}:{start}: table never closed")
        tables.append(Table(start, headings, body))
        index += 1
    return tables


def table_figures(path, table):
    """Figures of a table by row, corner and temperature, or None for a table of no figures."""
    if not all(heading in table.headings for heading in ("Corner", "Temp (C)")):
        return None
    known = set(KEY_HEADINGS) | set(BY_HEADING) | SIGNOFF_HEADINGS
    unknown = [heading for heading in table.headings if heading not in known]
    if unknown:
        raise DatasheetError(f"{path}:{table.line}: unknown column {', '.join(unknown)}")
    if not any(heading in BY_HEADING for heading in table.headings):
        return None
    if table.headings[:3] != list(KEY_HEADINGS):
        raise DatasheetError(f"{path}:{table.line}: a table of figures starts with {', '.join(KEY_HEADINGS)}")

    found = {}
    for number, fields in table.lines:
        where = f"{path}:{number}"
        if any(not field for field in fields):
            raise DatasheetError(f"{where}: empty field")
        name, corner, temp_text = fields[:3]
        try:
            temp = float(temp_text)
        except ValueError:
            raise DatasheetError(f"{where}: temperature '{temp_text}' is not a number") from None
        values = {}
        for heading, text in zip(table.headings[3:], fields[3:]):
            if heading not in BY_HEADING:
                continue
            values[BY_HEADING[heading].column] = None if text == NOT_APPLICABLE else read_number(text, where, heading)
        key = (name, corner, temp)
        if key in found:
            raise DatasheetError(f"{where}: {name} at {corner} {temp:g} C twice in one table")
        found[key] = (number, values)
    return found


# -----------------------------------------------------------------------------
# Check against a CI compare table
# -----------------------------------------------------------------------------

HYSTERESIS_TOLERANCE = 0.002

AREA_OF = {"fom_area": "area_um2", "fom_wl": "wl_um2"}


def tolerance_text(tolerance):
    kind, size = tolerance
    if kind == "abs":
        return f"{size * 1e3:g} mV"
    return f"{size * 100:g} %"


def fom_floor(column, row):
    """What the CI row's figure of merit moves by for 2 mV of hysteresis."""
    figures = [row.get(AREA_OF[column]), row.get("power_uw"), row.get("t_rise_ns"), row.get("t_fall_ns")]
    if any(value is None for value in figures):
        return 0.0
    area, power, rise, fall = figures
    product = area * power * (rise + fall)
    return 1e4 * HYSTERESIS_TOLERANCE / abs(product) if product else 0.0


def compare_figure(column, mine, row):
    """A failure text for one figure against the CI row, or None where it agrees."""
    kind, size = BY_COLUMN[column].tolerance
    theirs = row[column]
    if kind == "bracket":
        ceiling = row["rate_fail_mhz"]
        if mine >= theirs and (ceiling is None or mine < ceiling):
            return None
        upper = f"{ceiling:g})" if ceiling is not None else "no upper bound)"
        return f"datasheet {mine:g}, CI {theirs:g}, tolerance bracket [{theirs:g}, {upper}"
    allowed = size if kind == "abs" else max(size * abs(theirs), BY_COLUMN[column].floor)
    if kind == "fom":
        allowed = max(allowed, fom_floor(column, row))
    if abs(mine - theirs) <= allowed:
        return None
    return f"datasheet {mine:g}, CI {theirs:g}, tolerance {tolerance_text((kind, size))} or {allowed:.3g}"


def check_datasheet(path, ci_rows):
    """Failures of one datasheet against the CI rows, and how many figures were compared."""
    failures = []
    compared = 0
    by_key = {(row["row"], row["corner"], row["temp"]): row for row in ci_rows}
    where_ci = f"{CHECK_CORNER} {CHECK_TEMP:g} C"
    figure_tables = [(table, figures) for table in read_tables(path)
                     if (figures := table_figures(path, table)) is not None]
    if not figure_tables:
        return [f"{path}: no table of figures"], 0

    for table, figures in figure_tables:
        lines = {key: value for key, value in figures.items() if key[1:] == (CHECK_CORNER, CHECK_TEMP)}
        if not lines:
            failures.append(f"{path}:{table.line}: table has no {where_ci} line")
            continue
        for (name, _, _), (number, values) in lines.items():
            row = by_key.get((name, CHECK_CORNER, CHECK_TEMP))
            if row is None:
                failures.append(f"{path}:{number}: the CI table has no row {name} at {where_ci}")
                continue
            if row["error"]:
                failures.append(f"{path}:{number}: the CI row {name} at {where_ci} failed: {row['error']}")
                continue
            for column, mine in values.items():
                if BY_COLUMN[column].tolerance is None or mine is None:
                    continue
                if row[column] is None:
                    failures.append(f"{path}:{number}: the CI row {name} at {where_ci} has no {column}")
                    continue
                compared += 1
                failure = compare_figure(column, mine, row)
                if failure:
                    failures.append(f"{path}:{number}: {name} {where_ci} {column}: {failure}")
    return failures, compared


def check(ci_path, datasheets, signoff_dir=SIGNOFF):
    """Each datasheet against the CI run: a ring cell's against its sign-off, the rest against compare."""
    # imported here, because ring_datasheet builds on this module's tables
    from . import ring_datasheet

    ci_rows = read_compare(ci_path)
    paths = sorted(Path(datasheets).glob("*.rst"))
    if not paths:
        raise DatasheetError(f"{datasheets}: no datasheets")
    values = None
    failures = []
    compared = 0
    for path in paths:
        try:
            if path.stem in ring_cells():
                values = values or ring_datasheet.signoff_values(signoff_dir)
                found, count = ring_datasheet.check_datasheet(path, path.stem, values)
            else:
                found, count = check_datasheet(path, ci_rows)
        except DatasheetError as error:
            found, count = [str(error)], 0
        failures += found
        compared += count
    return failures, compared, len(paths)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def check_main(argv):
    parser = argparse.ArgumentParser(prog="lumen-hyst datasheet check",
                                     description="the typ and 27 C figures of every datasheet against a "
                                                 "CI compare table, and the ring cells' figures against "
                                                 "the CI sign-off run")
    parser.add_argument("table", type=Path, help="compare table of the CI run")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF,
                        help="folder of the CI sign-off runs, holding receivers/")
    parser.add_argument("--datasheets", type=Path, default=OUT_DIR, help="folder of the datasheets")
    args = parser.parse_args(argv)
    try:
        failures, compared, count = check(args.table, args.datasheets, args.signoff)
    except DatasheetError as error:
        print(f"datasheet check: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(failure)
    if failures:
        print(f"datasheet check: {len(failures)} failures in {count} datasheets", file=sys.stderr)
        return 1
    print(f"datasheet check: {compared} figures of {count} datasheets agree with {args.table} "
          f"and {args.signoff}")
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["check"]:
        return check_main(argv[1:])
    parser = argparse.ArgumentParser(prog="lumen-hyst datasheet",
                                     description="datasheets from the compare table and the sign-off reports, "
                                                 "the ring cells' from sign-off alone; "
                                                 "'lumen-hyst datasheet check CSV' checks them against CI")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--compare", type=Path, default=COMPARE,
                        help=f"compare table, with its {RUN_RECORD} beside it")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF,
                        help="folder of the sign-off runs, holding receivers/ and out_core/")
    parser.add_argument("--signoff-commit", default=None,
                        help="commit behind the sign-off reports (default: HEAD, marked when the "
                             "working tree has changed)")
    parser.add_argument("--build", type=Path, default=BUILD,
                        help="build folder whose netlists and layouts give the ring cells' hand values")
    parser.add_argument("--out", type=Path, default=OUT_DIR)
    args = parser.parse_args(argv)
    from . import ring_datasheet

    ring = [cell for cell in args.cells if cell in ring_cells()]
    logic = [cell for cell in args.cells if cell not in ring]
    try:
        commit = args.signoff_commit or head_commit()
        written = write_datasheets(logic, args.compare, args.signoff, args.out, commit) if logic else []
        written += ring_datasheet.write_datasheets(ring, args.signoff, args.out, commit, args.build) \
            if ring else []
    except (DatasheetError, CellError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
