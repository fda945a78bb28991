# =============================================================================
# ring_datasheet.py    Ring-cell datasheets from the sign-off run
# =============================================================================

import csv
import re
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT, decap, plots, ties
from .cells import ring_cells
from .config import ConfigError, load, read_toml
from .datasheet import (DatasheetError, paragraph, read_number, read_report, read_tables, section, significant,
                        simple_table)
from .kit import KitError
from .lef import METALS, LefError, read_macro

CONFIG = ROOT / "signoff" / "receivers.toml"
LEF_DIR = ROOT / "lef"
VALUES = Path("spec") / "values.csv"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
DIGITS = 4

# The check allows a share of the CI figure or a floor in its unit, whichever
# is larger. i_leak is round-off far below ngspice's current tolerance
# (abstol, 1 pA), so it may move by that much.
TOLERANCES = {"pF": (0.02, 0.0), "nA": (0.02, 0.001), "ohm": (0.02, 0.001)}

DESCRIPTIONS = {
    "ring_filler_10": (
        "ring_filler_10 is a pad-ring filler, 10 um wide, that decouples iovdd from iovss. "
        "Four thick-oxide NMOS capacitors lie under the iovdd rails with their gates on iovdd and their "
        "channels on iovss, and four thick-oxide PMOS capacitors lie in the n-well band under the iovss "
        "rails with their gates on iovss and their channels and well on iovdd. "
        "It carries the rails, guard bands and wells of the ring across its width and has no logic."),
    "ring_filler_20": (
        "ring_filler_20 is the 20 um wide form of ring_filler_10, with longer and wider capacitors of "
        "three fingers each in the same places. "
        "It carries the rails, guard bands and wells of the ring across its width and has no logic."),
    "ring_tap": (
        "ring_tap is a pad-ring tie cell, 10 um wide. "
        "It ties iovss and vss to the substrate through p+ taps and iovdd and vdd to their n-wells "
        "through n+ taps, each tap under contact, Via1 and Via2 arrays up to the Metal3 rail of its net. "
        "It carries the rails, guard bands and wells of the ring across its width and has no logic."),
}

RAIL_ROLES = {
    "iovdd": "3.3 V I/O supply",
    "iovss": "I/O ground",
    "vdd": "1.2 V core supply",
    "vss": "core ground",
}

BENCH_TEXT = {
    "c_decap": "c_decap is the capacitance from iovdd to iovss from an AC analysis at 1 MHz, with iovdd at "
               "the corner's supply",
    "i_leak": "i_leak is the current drawn from iovdd at 3.6 V, the top of the 3.3 V range, at every corner",
    "r_": "each r figure is the resistance from the net's Metal3 rail to its tap diffusion, through the "
          "contacts, vias and metal that KLayout's resistance extractor finds with the sheet and cut "
          "resistances of the kit's ITF file, simulated as the kit's Rparasitic with its temperature "
          "coefficient",
}

LEFT_OUT = {
    "filler": (
        "The kit's thick-oxide model cards carry no gate tunnelling, and the extracted netlist holds no "
        "n-well diode, so i_leak is round-off of either sign, below ngspice's 1 pA current tolerance. "
        "It shows that no capacitor conducts across the rails, and it does not contain the leakage of "
        "the n-well junction, which the kit does not model. "
        "The gates of the capacitors sit on the rails, and their stress during an ESD event is not "
        "checked."),
    "tap": (
        "The figures are the wiring from each rail to its tap diffusion and leave out the substrate's "
        "own spreading resistance under the tap. "
        "The iovss tap reaches far below its rail, and its hand value takes every contact as if it stood "
        "under the rail, so the hand value lies below the bench. "
        "The kit's resistor models take the same value at every process corner (res_rpara is 1.0 in "
        "every section of cornerRES.lib), so the two corners give the same figures and differ only "
        "with temperature."),
}


# -----------------------------------------------------------------------------
# Stated rows of a ring cell
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    reason: str
    temps: tuple
    least: float = None
    most: float = None

    @property
    def heading(self):
        return f"{self.figure} ({self.unit})"

    def limit_text(self):
        parts = []
        if self.least is not None:
            parts.append(f"at least {self.least:g} {self.unit}")
        if self.most is not None:
            parts.append(f"at most {self.most:g} {self.unit}")
        return " and ".join(parts)


def bench_of(data, cell, path):
    for entry in data.get("cell", []):
        if isinstance(entry, dict) and entry.get("name") == cell:
            bench = entry.get("bench")
            if not isinstance(bench, str) or not bench:
                raise DatasheetError(f"{path}: {cell} names no bench")
            return bench
    raise DatasheetError(f"{path}: no [[cell]] entry of {cell}")


def spec_rows(cell, path=CONFIG):
    """The [[spec]] rows on the bench of a ring cell, in the order of the file."""
    try:
        data = read_toml(path)
    except ConfigError as error:
        raise DatasheetError(str(error)) from None
    bench = bench_of(data, cell, path)

    rows = []
    for entry in data.get("spec", []):
        owner, _, figure = str(entry.get("figure", "")).partition(".")
        if owner != bench:
            continue
        name = entry.get("name")
        unit, reason = entry.get("unit"), entry.get("reason")
        if unit not in TOLERANCES:
            raise DatasheetError(f"{path}: row {name} has unit '{unit}', not one of {', '.join(TOLERANCES)}")
        if not isinstance(reason, str) or not reason.strip():
            raise DatasheetError(f"{path}: row {name} gives no reason")
        if "min" not in entry and "max" not in entry:
            raise DatasheetError(f"{path}: row {name} has no min or max")
        temps = entry.get("at", {}).get("temp")
        if not isinstance(temps, list) or not temps:
            raise DatasheetError(f"{path}: row {name} names no temperatures in its at")
        rows.append(Row(name, figure, unit, reason.strip(), tuple(float(temp) for temp in temps),
                        entry.get("min"), entry.get("max")))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row on the bench of {cell}")
    if len({row.temps for row in rows}) > 1:
        raise DatasheetError(f"{path}: the rows of {cell} are judged at different temperatures")
    return rows


def kind_of(cell, rows):
    """filler for a bench of c_decap, tap for one of tie resistances."""
    figures = {row.figure for row in rows}
    if "c_decap" in figures:
        return "filler"
    if all(figure.startswith("r_") for figure in figures):
        return "tap"
    raise DatasheetError(f"{cell}: no datasheet for a bench of {', '.join(sorted(figures))}")


def corners(path=CONFIG):
    try:
        return load(path).corners
    except ConfigError as error:
        raise DatasheetError(str(error)) from None


# -----------------------------------------------------------------------------
# Sign-off figures
# -----------------------------------------------------------------------------

def read_values(path):
    """Every spec row's figure by row, corner and temperature, from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: sign-off figures not found")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        try:
            if next(reader, None) != VALUE_COLUMNS:
                raise DatasheetError(f"{path}:1: columns are not {','.join(VALUE_COLUMNS)}")
            for fields in reader:
                where = f"{path}:{reader.line_num}"
                if len(fields) != len(VALUE_COLUMNS):
                    raise DatasheetError(f"{where}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
                row, place, text, unit, _ = fields
                match = re.fullmatch(r"(\S+) temp=(-?\d+(?:\.\d+)?)", place)
                if not match:
                    raise DatasheetError(f"{where}: '{place}' is not 'CORNER temp=T'")
                value = read_number(text, where, row)
                key = (row, match.group(1), float(match.group(2)))
                if key in values:
                    raise DatasheetError(f"{where}: {row} at {place} again")
                values[key] = (value, unit)
        except csv.Error as error:
            raise DatasheetError(f"{path}:{reader.line_num}: {error}") from None
    return values


def cell_figures(rows, values, points, where):
    """{(figure, corner, temp): value} of a cell's rows at every point."""
    found = {}
    for row in rows:
        for corner, temp in points:
            entry = values.get((row.name, corner, temp))
            if entry is None:
                raise DatasheetError(f"{where}: no {row.name} at {corner} {temp:g} C")
            if entry[1] != row.unit:
                raise DatasheetError(f"{where}: {row.name} in {entry[1]}, not {row.unit}")
            found[(row.figure, corner, temp)] = entry[0]
    return found


def worst(row, figures, points):
    """The least figure of a row with a lower limit, else the greatest, and where it lies."""
    chosen = None
    for corner, temp in points:
        value = figures[(row.figure, corner, temp)]
        if chosen is None or (value < chosen[0] if row.least is not None else value > chosen[0]):
            chosen = (value, corner, temp)
    return chosen


def statuses(report, path):
    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list):
        raise DatasheetError(f"{path}: no spec check with its items")
    return {item.get("name"): item.get("status") for item in items if isinstance(item, dict)}


# -----------------------------------------------------------------------------
# Hand values
# -----------------------------------------------------------------------------

def filler_hand(cell, build, corner_list):
    """Drawn gate area in um² and oxide capacitance in pF at each corner's process."""
    cdl = Path(build) / "cdl" / f"{cell}.cdl"
    try:
        parts = {corner.name: decap.capacitors(cdl, cell, corner.process) for corner in corner_list}
    except (decap.DecapError, KitError) as error:
        raise DatasheetError(str(error)) from None
    area = sum(part.width * part.length for part in parts[corner_list[0].name]) * 1e12
    hand = {name: sum(part.capacitance for part in found) * 1e12 for name, found in parts.items()}
    return area, hand


def tap_hand(cell, build):
    """Hand value of each rail net from the drawn layout, with its cut counts."""
    gds = Path(build) / "gds" / f"{cell}.gds"
    try:
        itf = ties.read_itf()
        _, nets = ties.read_nets(gds, cell)
        return {name: ties.net_hand(net, itf) for name, net in nets.items()}
    except (ties.TieError, KitError) as error:
        raise DatasheetError(str(error)) from None


def hand_section(cell, rows, figures, corner_list, build):
    by_name = {corner.name: corner for corner in corner_list}
    if kind_of(cell, rows) == "filler":
        area, hand = filler_hand(cell, build, corner_list)
        text = paragraph(
            f"The capacitors of {cell} hold {significant(area, DIGITS)} um² of gate. "
            "The hand value sums eps_ox W L / t_ox over them, with the oxide thickness of the kit's model "
            "card at the corner's process, and leaves out the overlap and junction capacitance that the "
            "bench contains.",
            "The next table sets it beside the bench at 27 C.")
        lines = []
        for name, value in hand.items():
            bench = figures[("c_decap", name, 27.0)]
            lines.append([name, by_name[name].process, significant(area, DIGITS), significant(value, DIGITS),
                          significant(bench, DIGITS), f"{100 * (value - bench) / bench:+.1f}"])
        return text + simple_table(["Corner", "Process", "Gate (um²)", "Hand (pF)", "Bench at 27 C (pF)",
                                    "Hand off bench (%)"], lines)

    hands = tap_hand(cell, build)
    corner = corner_list[0].name
    text = paragraph(
        "The hand value of each net adds the contact, Via1 and Via2 resistances of the ITF file over "
        "their counts and, where the tap lies under no rail of its net, the metal run along the tap and "
        "on to the rail.",
        f"The next table sets it beside the bench at {corner} and 27 C.")
    lines = []
    for row in rows:
        net = row.figure.removeprefix("r_")
        if net not in hands:
            raise DatasheetError(f"{cell}: the layout has no net {net} for row {row.name}")
        hand = hands[net]
        bench = figures[(row.figure, corner, 27.0)]
        lines.append([net, str(hand.counts["Cont"]), str(hand.counts["Via1"]), str(hand.counts["Via2"]),
                      f"{hand.along:.2f}", f"{hand.gap:.2f}", significant(hand.value, DIGITS),
                      significant(bench, DIGITS), f"{100 * (hand.value - bench) / bench:+.1f}"])
    return text + simple_table(["Net", "Contacts", "Via1", "Via2", "Along (um)", "Gap (um)", "Hand (ohm)",
                                "Bench (ohm)", "Hand off bench (%)"], lines)


# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

def points_of(corner_list, rows):
    return [(corner.name, temp) for corner in corner_list for temp in sorted(rows[0].temps)]


def metal_range(pin):
    layers = [layer for layer in METALS if any(port[0] == layer for port in pin.ports)]
    if not layers:
        raise DatasheetError("a rail pin has no port on any metal")
    return layers[0] if len(layers) == 1 else f"{layers[0]} to {layers[-1]}"


def bands(pin):
    spans = sorted({(port[2], port[4]) for port in pin.ports if port[0] == "Metal3"})
    return ", ".join(f"{low:g} to {high:g}" for low, high in spans)


def ports_section(cell, macro):
    lines = []
    for name in ("iovdd", "iovss", "vdd", "vss"):
        pin = macro.pins.get(name)
        if pin is None:
            raise DatasheetError(f"{cell}.lef: no pin {name}")
        lines.append([name, pin.use.lower(), metal_range(pin), bands(pin), RAIL_ROLES[name]])
    text = paragraph(f"The ports of {cell} are its four rails, which run across the cell from edge to edge "
                     "and join the neighbours by abutment. They are listed in the next table, with the "
                     "vertical extent of each rail band on Metal3.")
    text += simple_table(["Port", "Use", "Layers", "Metal3 bands, y (um)", "Role"], lines)
    text += paragraph("The outline and placement of the cell are listed in the next table.")
    text += simple_table(["Property", "Value"], [
        ["Width", f"{macro.width:g} um"], ["Height", f"{macro.height:g} um"],
        ["LEF class", macro.kind], ["Site", macro.site]])
    return text


def bench_table(rows, figures, points):
    lines = [[corner, f"{temp:g}"] + [significant(figures[(row.figure, corner, temp)], DIGITS) for row in rows]
             for corner, temp in points]
    return simple_table(["Corner", "Temp (C)"] + [row.heading for row in rows], lines)


def limits_table(rows, figures, points, states):
    lines = []
    for row in rows:
        value, corner, temp = worst(row, figures, points)
        status = states.get(row.name)
        if not status:
            raise DatasheetError(f"the sign-off report has no spec item {row.name}")
        lines.append([row.name, row.limit_text(), f"{significant(value, DIGITS)} {row.unit}",
                      f"{corner}, {temp:g} C", status])
    return simple_table(["Row", "Limit", "Worst", "Where", "Status"], lines)


def reasons(rows):
    """A definition list of the reasons, rows that share one named together."""
    shared = {}
    for row in rows:
        shared.setdefault(row.reason, []).append(row.name)
    text = []
    for reason, names in shared.items():
        stop = "" if reason.endswith(".") else "."
        text += [", ".join(names), f"   {reason}{stop}", ""]
    return text


def datasheet_text(cell, rows, figures, points, corner_list, report, states, macro, hand, signoff_commit, image):
    kind = kind_of(cell, rows)
    title = f"{cell} datasheet"
    text = [".. Generated by lumen-hyst datasheet from the sign-off report; do not edit by hand.", "",
            "=" * len(title), title, "=" * len(title), ""]

    text += section(1, "Description")
    text += paragraph(DESCRIPTIONS[cell])
    text += section(2, "Ports and outline")
    text += ports_section(cell, macro)

    # bench figures and their rows
    text += section(3, "Bench figures")
    explained = [text for key, text in BENCH_TEXT.items() if any(row.figure.startswith(key) for row in rows)]
    supplies = ", and ".join(f"{corner.name} is {corner.process} with iovdd at {plots.volts(corner.vdd)} V"
                             for corner in corner_list)
    text += paragraph(
        f"{cell} has no logic, so a bench of the project's stands in for signoff's logic and arc runs.",
        ". ".join(explained) + ".",
        f"The corner {supplies}.",
        "The figures on the netlist of ``signoff extract`` at each corner and temperature are listed in "
        "the next table.")
    text += bench_table(rows, figures, points)
    text += paragraph("The project states a limit for each figure, and the worst value of each over the "
                      "table above is listed in the next table with the status that signoff gave it.")
    text += limits_table(rows, figures, points, states)
    text += paragraph("The reasons for the limits are as follows.")
    text += reasons(rows)

    text += section(4, "Hand values")
    text += hand

    text += section(5, "Plots")
    subject = "c_decap" if kind == "filler" else "each tie resistance"
    text += paragraph(f"The next figure shows {subject} against temperature at both corners, with the "
                      "project's limit.")
    text += [f".. image:: {image}", f"   :alt: {subject} of {cell} against temperature", ""]

    text += section(6, "What the figures leave out")
    text += paragraph(LEFT_OUT[kind])

    text += section(7, "Runs")
    text += paragraph(
        f"The bench figures and statuses come from ``signoff run signoff/receivers.toml`` at commit "
        f"{signoff_commit}, whose verdict was {report['verdict']} (spec/values.csv and report.json of "
        "that run).",
        "The hand values come from the netlist and layout of the same build "
        + ("(``lumen-hyst decap build/cdl/CELL.cdl CELL --process P``)." if kind == "filler"
           else "(``lumen-hyst ties ring_tap --hand``)."))
    return "\n".join(text).rstrip("\n") + "\n"


def plot(cell, rows, figures, points, path):
    series = []
    for row in rows:
        if row.figure == "i_leak":
            continue
        for index, corner in enumerate(dict.fromkeys(corner for corner, _ in points)):
            temps = [temp for name, temp in points if name == corner]
            values = [figures[(row.figure, corner, temp)] for temp in temps]
            series.append((f"{row.figure}, {corner}", temps, values, "o-" if index == 0 else "s--"))
    shown = [row for row in rows if row.figure != "i_leak"]
    levels = dict.fromkeys(row.least if row.least is not None else row.most for row in shown)
    unit = shown[0].unit
    limits = [(level, f"limit, {level:g} {unit}") for level in levels]
    label = "capacitance (pF)" if unit == "pF" else "resistance (ohm)"
    try:
        return plots.temperature_plot(series, limits, label, f"{cell}: typ solid, slow dashed", path)
    except plots.PlotError as error:
        raise DatasheetError(f"{cell}: {error}") from None


def write_datasheets(cells, signoff_dir, out_dir, signoff_commit, build=BUILD, lef_dir=LEF_DIR, config=CONFIG):
    """CELL.rst and CELL_figures.png in out_dir for each ring cell, or none when one is refused."""
    report_path = Path(signoff_dir) / "receivers" / "report.json"
    report = read_report(report_path, "receivers")
    states = statuses(report, report_path)
    values = read_values(report_path.parent / VALUES)
    corner_list = corners(config)

    texts = {}
    for cell in cells:
        if cell not in ring_cells():
            raise DatasheetError(f"{cell} is not a ring cell; ring cells: {', '.join(ring_cells())}")
        if cell not in DESCRIPTIONS:
            raise DatasheetError(f"no description of {cell} in ring_datasheet.py")
        rows = spec_rows(cell, config)
        points = points_of(corner_list, rows)
        figures = cell_figures(rows, values, points, report_path.parent / VALUES)
        try:
            macro = read_macro(Path(lef_dir) / f"{cell}.lef")
        except LefError as error:
            raise DatasheetError(str(error)) from None
        hand = hand_section(cell, rows, figures, corner_list, build)
        texts[cell] = (rows, figures, points, datasheet_text(cell, rows, figures, points, corner_list, report, states,
                                                     macro, hand, signoff_commit, f"{cell}_figures.png"))

    written = []
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell, (rows, figures, points, text) in texts.items():
        image = plot(cell, rows, figures, points, out_dir / f"{cell}_figures.png")
        path = out_dir / f"{cell}.rst"
        path.write_text(text)
        written += [path, image]
    return written


# -----------------------------------------------------------------------------
# Check against the CI sign-off run
# -----------------------------------------------------------------------------

def compare_value(row, mine, theirs):
    """A failure text for one figure against the CI run, or None where it agrees."""
    share, floor = TOLERANCES[row.unit]
    allowed = max(share * abs(theirs), floor)
    if abs(mine - theirs) <= allowed:
        return None
    return (f"datasheet {mine:g}, CI {theirs:g}, tolerance {share * 100:g} % or {floor:g} {row.unit}, "
            f"here {allowed:.3g}")


def check_datasheet(path, cell, values, config=CONFIG):
    """Failures of one ring-cell datasheet against the CI sign-off figures, and the count compared."""
    rows = spec_rows(cell, config)
    by_heading = {row.heading: row for row in rows}
    tables = [table for table in read_tables(path) if table.headings[:2] == ["Corner", "Temp (C)"]]
    if not tables:
        return [f"{path}: no table of bench figures"], 0

    failures = []
    compared = 0
    seen = set()
    for table in tables:
        unknown = [heading for heading in table.headings[2:] if heading not in by_heading]
        if unknown:
            failures.append(f"{path}:{table.line}: unknown column {', '.join(unknown)}")
            continue
        for line, fields in table.lines:
            where = f"{path}:{line}"
            try:
                temp = read_number(fields[1], where, "temperature")
                mines = [read_number(text, where, heading) for heading, text in zip(table.headings[2:], fields[2:])]
            except DatasheetError as error:
                failures.append(str(error))
                continue
            corner = fields[0]
            for heading, mine in zip(table.headings[2:], mines):
                row = by_heading[heading]
                entry = values.get((row.name, corner, temp))
                if entry is None:
                    failures.append(f"{where}: the CI run has no {row.name} at {corner} {temp:g} C")
                    continue
                seen.add((row.name, corner, temp))
                compared += 1
                failure = compare_value(row, mine, entry[0])
                if failure:
                    failures.append(f"{where}: {cell} {corner} {temp:g} C {row.figure}: {failure}")

    # every CI point of the cell's rows must stand in the datasheet
    names = {row.name for row in rows}
    missing = sorted(key for key in values if key[0] in names and key not in seen)
    failures += [f"{path}: no line for {name} at {corner} {temp:g} C of the CI run"
                 for name, corner, temp in missing]
    return failures, compared


def signoff_values(signoff_dir):
    """The CI run's figures, after its report is read as a sign-off report of receivers."""
    report_path = Path(signoff_dir) / "receivers" / "report.json"
    read_report(report_path, "receivers")
    return read_values(report_path.parent / VALUES)
