# =============================================================================
# edges.py    Fastest receiver output edge into out_core
# =============================================================================
#
# Every drawn receiver, extracted, drives an extracted out_core from the
# fastest input of its own Liberty, at both CI corners and three temperatures.
# The fastest 10 to 90 % edge at out_core's input bounds the first transition
# of out_core's Liberty and sets the pulse of its stress bench.

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BUILD, ROOT
from . import config as signoff_config
from .cells import RECEIVERS
from .characterise import (BASE_SLEWS, RAMP_PER_SLEW, RUNS, SLEW_HIGH, SLEW_LOW, CharacteriseError,
                           Workers, model_lines, worker_count)
from .kit import KitError
from .waveform import WaveformError, read_raw, transition, vector

RECEIVER_CONFIG = ROOT / "signoff" / "receivers.toml"
LOAD_CONFIG = ROOT / "signoff" / "out_core.toml"
EXTRACTED = BUILD / "extracted"
OUT = BUILD / "edges"
TABLE = OUT / "edges.csv"
INCLUDE = OUT / "fastest.inc"
LOAD = "out_core"
TEMPS = (-40, 27, 125)
FALL_AT = 11e-9

# the receivers' own fastest Liberty input, in ns
DRIVE = BASE_SLEWS[0]


class EdgeError(Exception):
    pass


def deck(entry, load_ports, corner, temp):
    supplies = {port: signoff_config.evaluate(value, corner.names()) for port, value in entry.bias.items()}
    ramp = DRIVE * RAMP_PER_SLEW
    rail = supplies["iovdd"]
    rx_ports = " ".join("a" if p == "A" else "y" if p == "Y" else p for p in entry.ports)
    load = " ".join("y" if p == "A" else "z" if p == "Y" else p for p in load_ports)
    lines = [
        f"* {entry.name} into {LOAD} at {corner.name}, {temp} C",
        *model_lines(corner),
        f".temp {temp}",
        ".options reltol=1e-4 trtol=1",
        f".include {EXTRACTED / (entry.name + '.spice')}",
        f".include {EXTRACTED / (LOAD + '.spice')}",
        *[f"V{port} {port} 0 {value!r}" for port, value in supplies.items()],
        f"Va a 0 pwl(0 0 1n 0 {1 + ramp:.6g}n {rail!r} 11n {rail!r} {11 + ramp:.6g}n 0)",
        f"Xrx {rx_ports} {entry.name}",
        f"Xload {load} {LOAD}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "tran 3p 22n 0 20p",
        "write edge.raw v(y)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", rail


def measure(folder, rail):
    """10 to 90 % time of the receiver's output on each edge of its input."""
    waves = read_raw(folder / "edge.raw")
    times, y = vector(waves, "time"), vector(waves, "v(y)")

    # the receiver's sense decides which way its output goes first
    starts_low = y[0] < rail / 2
    first = transition(times, y, rail, starts_low, 0.0, FALL_AT, SLEW_LOW, SLEW_HIGH)
    second = transition(times, y, rail, not starts_low, FALL_AT, times[-1], SLEW_LOW, SLEW_HIGH)
    return {"rise": first, "fall": second} if starts_low else {"rise": second, "fall": first}


def run(workers=None, progress=print):
    loaded = signoff_config.load(RECEIVER_CONFIG)
    receivers = [entry for entry in loaded.cells if entry.name in RECEIVERS]
    if not receivers:
        raise EdgeError(f"no receivers in {RECEIVER_CONFIG}")
    for name in [entry.name for entry in receivers] + [LOAD]:
        if not (EXTRACTED / f"{name}.spice").is_file():
            raise EdgeError(f"{EXTRACTED / (name + '.spice')} not found; run signoff extract first")
    load_ports = [entry for entry in signoff_config.load(LOAD_CONFIG).cells if entry.name == LOAD][0].ports

    workers = workers or Workers(RUNS / "edges", worker_count())
    jobs = [(entry, corner, temp) for entry in receivers for corner in loaded.corners for temp in TEMPS]
    rows = []
    with ThreadPoolExecutor(max_workers=worker_count()) as pool:
        futures = []
        for entry, corner, temp in jobs:
            text, rail = deck(entry, load_ports, corner, temp)
            read = lambda folder, rail=rail: measure(folder, rail)
            futures.append(((entry, corner, temp), pool.submit(workers.run, text, "edge.sp", read)))
        for (entry, corner, temp), future in futures:
            edges = future.result()
            rows.append({"cell": entry.name, "corner": corner.name, "temp": temp,
                         "rise_ns": edges["rise"] * 1e9, "fall_ns": edges["fall"] * 1e9})
            progress(f"[{entry.name} {corner.name} {temp} C] rise {edges['rise'] * 1e12:.1f} ps, "
                     f"fall {edges['fall'] * 1e12:.1f} ps")
    return rows


def fastest(rows):
    """The fastest edge of the table, rounded down to three significant digits, in ns."""
    if not rows:
        raise EdgeError("no edges in the table")
    least = min(min(row["rise_ns"], row["fall_ns"]) for row in rows)
    if least <= 0:
        raise EdgeError(f"an edge of {least} ns is no edge")
    scale = 10 ** (math.floor(math.log10(least)) - 2)
    return math.floor(least / scale) * scale


def write(rows, table=TABLE, include=INCLUDE):
    table.parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=["cell", "corner", "temp", "rise_ns", "fall_ns"])
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "rise_ns": f"{row['rise_ns']:.5f}", "fall_ns": f"{row['fall_ns']:.5f}"})
    edge = fastest(rows)
    include.write_text(f"* Fastest receiver output edge into out_core, written by lumen-hyst edges\n"
                       f".param fastest_transition = {edge:.6g}n\n")
    return edge


def read_table(table=TABLE):
    """Rows of a table that this command wrote; a missing or garbled table is an error."""
    table = Path(table)
    if not table.is_file():
        raise EdgeError(f"{table} not found; run lumen-hyst edges first")
    rows = []
    with open(table, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["cell", "corner", "temp", "rise_ns", "fall_ns"]:
            raise EdgeError(f"{table}: header {reader.fieldnames} is not this command's")
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({"cell": row["cell"], "corner": row["corner"], "temp": float(row["temp"]),
                             "rise_ns": float(row["rise_ns"]), "fall_ns": float(row["fall_ns"])})
            except (TypeError, ValueError):
                raise EdgeError(f"{table}:{number}: unparsed row {row}") from None
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lumen-hyst edges",
                                     description="Fastest receiver output edge into out_core")
    parser.parse_args(argv)
    try:
        rows = run()
        edge = write(rows)
    except (EdgeError, CharacteriseError, signoff_config.ConfigError, WaveformError, KitError) as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1

    print(f"{'cell':<16} {'corner':<6} {'temp':>5} {'rise ps':>8} {'fall ps':>8}")
    for row in rows:
        print(f"{row['cell']:<16} {row['corner']:<6} {row['temp']:>5} "
              f"{row['rise_ns'] * 1e3:>8.1f} {row['fall_ns'] * 1e3:>8.1f}")
    print(f"fastest edge {edge * 1e3:.3g} ps, in {INCLUDE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
