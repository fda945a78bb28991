# =============================================================================
# edge_table.py    Table of receiver output edges into out_core
# =============================================================================

import csv
import math
from pathlib import Path

from . import BUILD

OUT = BUILD / "edges"
TABLE = OUT / "edges.csv"
INCLUDE = OUT / "fastest.inc"
FIELDS = ["cell", "corner", "temp", "rise_ns", "fall_ns"]


class EdgeError(Exception):
    pass


def fastest(rows):
    """The fastest edge of the table, rounded down to three significant digits, in ns."""
    if not rows:
        raise EdgeError("no edges in the table")
    least = min(min(row["rise_ns"], row["fall_ns"]) for row in rows)
    if least <= 0:
        raise EdgeError(f"an edge of {least} ns is no edge")
    scale = 10 ** (math.floor(math.log10(least)) - 2)
    return math.floor(least / scale) * scale


def write(rows, table=None, include=None):
    table, include = Path(table or TABLE), Path(include or INCLUDE)
    table.parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "rise_ns": f"{row['rise_ns']:.5f}", "fall_ns": f"{row['fall_ns']:.5f}"})
    edge = fastest(rows)
    include.write_text(f"* Fastest receiver output edge into out_core, written by lumen-hyst edges\n"
                       f".param fastest_transition = {edge:.6g}n\n")
    return edge


def read_table(table=None):
    """Rows of a table that lumen-hyst edges wrote; a missing or garbled table is an error."""
    table = Path(table or TABLE)
    if not table.is_file():
        raise EdgeError(f"{table} not found; run lumen-hyst edges first")
    rows = []
    with open(table, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise EdgeError(f"{table}: header {reader.fieldnames} is not that of lumen-hyst edges")
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({"cell": row["cell"], "corner": row["corner"], "temp": float(row["temp"]),
                             "rise_ns": float(row["rise_ns"]), "fall_ns": float(row["fall_ns"])})
            except (TypeError, ValueError):
                raise EdgeError(f"{table}:{number}: unparsed row {row}") from None
    return rows
