# =============================================================================
# compare.py    Every receiver, chain and the kit's receiver side by side
# =============================================================================

import argparse
import csv
import json
import shlex
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, CommitError, head_commit
from . import area as areas
from . import cells
from . import config as signoff_config
from . import fit
from . import hand
from . import jobs as job_option
from . import plots
from . import rate
from .kit import KitError, io_gds, io_spice
from .netlist import NetlistError, spice_subcircuits
from .ngspice import SpiceError, Workers, model_lines
from .progress import Progress, reported
from .thresholds import ThresholdError, from_files, read_columns
from .waveform import WaveformError, read_raw, vector

EXTRACTED = BUILD / "extracted"
OUT = BUILD / "compare"

LOAD_FF = 100.0
EDGE_NS = 1.0
POWER_MHZ = 10.0

# Bisection of max_rate between these ends, in log frequency; neither end is run.
# Above 500 MHz a 1 ns edge leaves no flat top.
RATE_LOW_MHZ = 1.0
RATE_HIGH_MHZ = 500.0
RATE_PERIODS = 4

KIT_CELL = "sg13g2_LevelDown"
KIT_ROW = "kit_leveldown"
KIT_MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
KIT_PROTECTION = "sg13g2_SecondaryProtection"
KIT_NOTE = ("The kit's secondary protection is left out of the transient benches, because "
            "ngspice stalls on the first input edge with its dantenna and dpantenna diodes "
            "in the circuit. The DC threshold does not depend on it, since its series "
            "resistor carries only diode leakage.")

COLUMNS = ["row", "kind", "cells", "corner", "process", "iovdd", "vdd", "temp", "reference",
           "vhl", "vlh", "dvh", "vho", "area_um2", "wl_um2", "power_uw", "t_rise_ns", "t_fall_ns",
           "i_peak_ua", "max_rate_mhz", "rate_fail_mhz", "rate_runs", "fom_area", "fom_wl",
           "hand", "hand_vhl", "hand_vlh", "hand_error_vhl_pct", "hand_error_vlh_pct",
           "kit_power_ratio", "kit_delay_ratio", "kit_rate_ratio", "note", "error"]


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    """A receiver alone, a receiver followed by the output stage, or the kit's receiver."""
    name: str
    kind: str
    cells: tuple
    sense: str
    reference: str

    @property
    def inverting(self):
        return self.sense == "inverting"


@dataclass(eq=False)
class Point:
    row: Row
    corner: object
    temp: float
    figures: dict = field(default_factory=dict)
    hand: object = None
    note: str = ""
    error: str = ""

    @property
    def iovdd(self):
        return self.corner.vdd

    @property
    def vdd(self):
        return float(self.corner.params["vcore"])

    @property
    def supply(self):
        """The output's reference supply."""
        return self.iovdd if self.row.reference == "iovdd" else self.vdd

    @property
    def label(self):
        return f"{self.row.name} {self.corner.name} {self.temp:g}C"


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def make_rows(receivers, stage):
    """Receivers alone, each followed by the output stage, then the kit's receiver."""
    alone = [Row(name, "alone", (name,), cells.cell(name).sense, "iovdd") for name in receivers]
    stage_sense = cells.cell(stage).sense
    chains = []
    for row in alone:
        # two inverting stages make a non-inverting chain
        inverting = row.inverting != (stage_sense == "inverting")
        chains.append(Row(f"{row.name}+{stage}", "chain", (row.name, stage),
                          "inverting" if inverting else "non-inverting", "vdd"))
    kit = Row(KIT_ROW, "kit", (), "non-inverting", "vdd")
    return alone + chains + [kit]


def kit_subckt(spice_text=None, source=None):
    """The four transistors of the kit's LevelDown as a subcircuit driven at padres.

    The protection's instance is the only other line and is dropped, so that
    padres becomes a port.
    """
    source = source or str(io_spice())
    if spice_text is None:
        try:
            spice_text = Path(source).read_text()
        except OSError as error:
            raise CompareError(f"kit netlist {source} cannot be read ({error.strerror})") from None
    try:
        found = spice_subcircuits(spice_text, source)
    except NetlistError as error:
        raise CompareError(str(error)) from None
    block = found.get(KIT_CELL.lower())
    if block is None:
        raise CompareError(f"{source}: no .subckt {KIT_CELL}")

    devices, dropped = [], []
    for line in block[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        models = [word for word in fields if word in KIT_MOS]
        if models:
            devices.append(line)
        else:
            dropped.append(fields)
    if len(devices) != 4:
        raise CompareError(f"{source}: {KIT_CELL} holds {len(devices)} transistors, not 4")
    if len(dropped) != 1 or dropped[0][-1] != KIT_PROTECTION:
        names = ", ".join(fields[0] for fields in dropped) or "none"
        raise CompareError(f"{source}: {KIT_CELL} must hold one {KIT_PROTECTION} besides its "
                           f"transistors, found {names}")
    nets = {word for line in devices for word in line.split()[1:5]}
    if not {"padres", "core", "vdd", "vss"} <= nets:
        raise CompareError(f"{source}: {KIT_CELL} transistors do not join padres, core, vdd and vss")
    return "\n".join([f".subckt {KIT_ROW} vdd vss padres core", *devices, f".ends {KIT_ROW}"])


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def ports_of(name):
    """Port order of a cell in its signoff configuration."""
    for path in (cells.RECEIVER_CONFIG, cells.OUTPUT_CONFIG):
        for entry in signoff_config.load(path).cells:
            if entry.name == name:
                return entry.ports
    raise CompareError(f"cell {name} is in no configuration")


NETS = {"iovdd": "iovdd", "iovss": "0", "vdd": "vdd", "vss": "0"}


def instance(label, name, input_net, output_net):
    nets = {**NETS, "A": input_net, "Y": output_net}
    return f"X{label} {' '.join(nets[port] for port in ports_of(name))} {name}"


def circuit_lines(row, netlists):
    """Includes and instances that take a to y."""
    if row.kind == "kit":
        return [netlists[KIT_ROW], f"Xkit vdd 0 a y {KIT_ROW}"]
    lines = [f".include {netlists[name]}" for name in row.cells]
    if row.kind == "alone":
        return lines + [instance("dut", row.cells[0], "a", "y")]
    return lines + [instance("rx", row.cells[0], "a", "mid"), instance("core", row.cells[1], "mid", "y")]


def deck_head(point, netlists, what, source):
    return [
        f"* {point.label}, {what}",
        *model_lines(point.corner),
        f".temp {point.temp:g}",
        ".options reltol=1e-4",
        *circuit_lines(point.row, netlists),
        f"Vio iovdd 0 {point.iovdd!r}",
        f"Vcore vdd 0 {point.vdd!r}",
        source,
        "Vload y yl 0",
        f"Cload yl 0 {LOAD_FF:g}f",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "set wr_vecnames",
        "set wr_singlescale",
    ]


def dc_deck(point, netlists):
    top = point.iovdd
    columns = "v(a) v(y) v(iovdd) v(vdd) i(Vio) i(Vcore)"
    lines = deck_head(point, netlists, "DC sweeps", "Va a 0 dc 0") + [
        "* bidirectional DC sweep in 1 mV steps",
        f"dc Va 0 {top!r} 1m",
        f"wrdata dc_up.txt {columns}",
        f"dc Va {top!r} 0 -1m",
        f"wrdata dc_down.txt {columns}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def square_source(point, period_ns):
    width = period_ns / 2 - EDGE_NS
    if width < 0:
        raise CompareError(f"a {period_ns:g} ns period leaves no room for {EDGE_NS:g} ns edges")
    return f"Va a 0 pulse(0 {point.iovdd!r} 0 {EDGE_NS:g}n {EDGE_NS:g}n {width:.9g}n {period_ns:.9g}n)"


def square_deck(point, netlists, period_ns, periods, name):
    step = min(period_ns / 400, 0.02)
    stop = period_ns * periods
    lines = deck_head(point, netlists, f"square input, {period_ns:g} ns period",
                      square_source(point, period_ns)) + [
        f"tran {step:.9g}n {stop:.9g}n 0 {step:.9g}n",
        f"write {name} v(a) v(y) i(Vio) i(Vcore)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def drawn(waves, source):
    """Current drawn from a supply source."""
    return [-value for value in vector(waves, f"i({source})")]


def crowbar_from_sweeps(paths):
    """Largest current drawn from iovdd and vdd together over the sweeps.

    The 100 us ramp is slow enough to follow the DC sweep, so this is its
    crowbar current. The ramp's own supply current adds the charging of inner
    nets at the snap, which ngspice resolves or misses with its time step.
    """
    peak = None
    for path in paths:
        columns = read_columns(path, ["i(Vio)", "i(Vcore)"])
        drawn = [-(io + core) for io, core in zip(columns["i(Vio)"], columns["i(Vcore)"])]
        if not drawn:
            raise CompareError(f"{path}: no supply current")
        peak = max(drawn) if peak is None else max(peak, max(drawn))
    if peak is None:
        raise CompareError("no DC sweep to take the crowbar current from")
    return peak


def measure_dc(point, folder):
    reference = "v(iovdd)" if point.row.reference == "iovdd" else "v(vdd)"
    paths = [folder / "dc_up.txt", folder / "dc_down.txt"]
    found = from_files(paths, "v(a)", "v(y)", reference, "v(iovdd)", point.row.sense)
    return {**found.figures(), "i_peak_ua": crowbar_from_sweeps(paths) * 1e6}


def measure_square(point, folder, period_ns):
    """Delays of the third period and power over the second and third."""
    waves = read_raw(folder / "square.raw")
    times = vector(waves, "time")
    period = period_ns * 1e-9
    delays = rate.edge_delays(times, vector(waves, "v(a)"), vector(waves, "v(y)"),
                              (0.0, point.iovdd), point.supply, point.row.inverting,
                              2 * period, 3 * period, lead=EDGE_NS / 2 * 1e-9)
    supplies = {"iovdd": (point.iovdd, drawn(waves, "Vio")), "vdd": (point.vdd, drawn(waves, "Vcore"))}
    power = rate.average_power(times, supplies, period, 3 * period)
    return {"t_rise_ns": delays.t_rise * 1e9, "t_fall_ns": delays.t_fall * 1e9, "power_uw": power * 1e6}


def rate_passes(point, netlists, workers, frequency):
    period_ns = 1e3 / frequency
    deck = square_deck(point, netlists, period_ns, RATE_PERIODS + 0.5, "rate.raw")
    period = period_ns * 1e-9

    def judge(folder):
        return rate.rate_from_raw(folder / "rate.raw", "v(y)", point.supply, period,
                                  period, RATE_PERIODS * period)
    return workers.run(deck, f"{point.row.name}_rate.sp", judge)


def fom(dvh, area_um2, power_uw, delay_ns):
    """Figure of merit of the paper, equation (51)."""
    if not all(value > 0 for value in (area_um2, power_uw, delay_ns)):
        raise CompareError(f"figure of merit needs a positive area, power and delay, not "
                           f"{area_um2}, {power_uw} and {delay_ns}")
    return 1e4 * dvh / (area_um2 * power_uw * delay_ns)


# -----------------------------------------------------------------------------
# Static figures: area and hand thresholds
# -----------------------------------------------------------------------------

def row_areas(row, netlists, gds_dir=BUILD / "gds"):
    if row.kind == "kit":
        return areas.kit_area(io_gds()), areas.wl_sum(Path(io_spice()).read_text(), KIT_CELL)
    area = sum(areas.circuit_area(gds_dir / f"{name}.gds", name) for name in row.cells)
    wl = sum(areas.wl_sum(Path(netlists[name]).read_text(), name) for name in row.cells)
    return area, wl


class Laws:
    """Square-law fits by device, length, process and temperature, each run once."""

    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.found = {}
        self.locks = {}
        self.lock = threading.Lock()

    def at(self, process, temp):
        def law(device, length):
            key = (device, round(length, 4), process, temp)
            with self.lock:
                lock = self.locks.setdefault(key, threading.Lock())
            with lock:
                if key not in self.found:
                    folder = self.run_dir / f"{device}_l{length:g}_{process}_{temp:g}C"
                    self.found[key] = fit.fit_device(device, length, process, temp, run_dir=folder)
                return self.found[key]
        return law


def hand_values(point, laws, cdl_dir=BUILD / "cdl"):
    """Hand thresholds of a receiver alone, where the paper gives them."""
    if point.row.kind != "alone":
        return None
    name = point.row.cells[0]
    devices = hand.cdl_devices(cdl_dir / f"{name}.cdl", name)
    return hand.hand_thresholds(name, devices, laws.at(point.corner.process, point.temp), point.iovdd)


def hand_errors(name, found, figures):
    return {
        "hand": hand.equations_of(name),
        "hand_vhl": found.vhl,
        "hand_vlh": found.vlh,
        "hand_error_vhl_pct": 100 * (found.vhl - figures["vhl"]) / figures["vhl"],
        "hand_error_vlh_pct": 100 * (found.vlh - figures["vlh"]) / figures["vlh"],
    }


# -----------------------------------------------------------------------------
# One point
# -----------------------------------------------------------------------------

FAILURES = (CompareError, SpiceError, WaveformError, ThresholdError, rate.RateError,
            areas.AreaError, hand.HandError, fit.FitError, KitError, OSError)


def run_hand(point, laws, progress):
    try:
        point.hand = hand_values(point, laws)
    except hand.NoHandValue as error:
        point.note = f"No hand value: {error}."
        progress(point.label, "hand", "none", str(error))
        return
    except FAILURES as error:
        point.error = str(error)
        progress(point.label, "hand", "failed")
        return
    progress(point.label, "hand", "done")


def run_point(point, netlists, workers, runs, progress):
    label = point.label
    try:
        figures = point.figures
        figures.update(reported(progress, label, "dc", workers.run, dc_deck(point, netlists),
                                f"{point.row.name}_dc.sp", lambda folder: measure_dc(point, folder),
                                detail=lambda found: f"dV_H {found['dvh']:.3f} V"))
        period_ns = 1e3 / POWER_MHZ
        deck = square_deck(point, netlists, period_ns, 3, "square.raw")
        figures.update(reported(progress, label, "square", workers.run, deck, f"{point.row.name}_square.sp",
                                lambda folder: measure_square(point, folder, period_ns),
                                detail=lambda found: f"{found['power_uw']:.2f} uW"))

        def search():
            return rate.bisect_rate(lambda frequency: rate_passes(point, netlists, workers, frequency),
                                    RATE_LOW_MHZ, RATE_HIGH_MHZ, runs, unit="MHz")
        found = reported(progress, label, "rate", search, detail=lambda result: f"{result.rate:.4g} MHz")
        figures["max_rate_mhz"] = found.rate
        figures["rate_fail_mhz"] = found.failed_at
        figures["rate_runs"] = runs
    except FAILURES as error:
        point.error = str(error)


def finish(points, row_area):
    """Areas, figures of merit and the ratios against the kit at the same corner."""
    kit = {(point.corner.name, point.temp): point for point in points
           if point.row.kind == "kit" and not point.error}
    for point in points:
        if point.error:
            continue
        figures = point.figures
        if point.hand is not None:
            figures.update(hand_errors(point.row.cells[0], point.hand, figures))
        area, wl = row_area[point.row.name]
        figures["area_um2"], figures["wl_um2"] = area, wl
        delay = figures["t_rise_ns"] + figures["t_fall_ns"]
        try:
            figures["fom_area"] = fom(figures["dvh"], area, figures["power_uw"], delay)
            figures["fom_wl"] = fom(figures["dvh"], wl, figures["power_uw"], delay)
        except CompareError as error:
            point.error = str(error)
            continue
        if point.row.kind != "chain":
            continue
        reference = kit.get((point.corner.name, point.temp))
        if reference is None:
            point.error = "no kit row at this corner and temperature to compare with"
            continue
        theirs = reference.figures
        figures["kit_power_ratio"] = figures["power_uw"] / theirs["power_uw"]
        figures["kit_delay_ratio"] = delay / (theirs["t_rise_ns"] + theirs["t_fall_ns"])
        figures["kit_rate_ratio"] = figures["max_rate_mhz"] / theirs["max_rate_mhz"]


# -----------------------------------------------------------------------------
# Table and run record
# -----------------------------------------------------------------------------

def text(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def table_rows(points):
    rows = []
    for point in points:
        values = {
            "row": point.row.name, "kind": point.row.kind, "cells": " ".join(point.row.cells),
            "corner": point.corner.name, "process": point.corner.process,
            "iovdd": point.iovdd, "vdd": point.vdd, "temp": point.temp,
            "reference": point.row.reference,
            "note": KIT_NOTE if point.row.kind == "kit" else point.note,
            "error": point.error,
            **point.figures,
        }
        rows.append({name: text(values.get(name)) for name in COLUMNS})
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def commit():
    try:
        return head_commit()
    except CommitError as error:
        raise CompareError(f"the commit of this run cannot be read ({error})") from None


def rst_table(rows):
    """The table as reStructuredText, the figures a chip team compares first."""
    names = ["row", "corner", "temp", "vhl", "vlh", "dvh", "area_um2", "wl_um2", "power_uw",
             "t_rise_ns", "t_fall_ns", "i_peak_ua", "max_rate_mhz", "fom_area", "fom_wl",
             "hand_error_vhl_pct", "hand_error_vlh_pct",
             "kit_power_ratio", "kit_delay_ratio", "kit_rate_ratio"]
    body = [[row[name] or "-" for name in names] for row in rows]
    widths = [max(len(name), *(len(line[i]) for line in body)) for i, name in enumerate(names)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{name:<{w}}" for name, w in zip(names, widths)).rstrip(), rule]
    lines += ["  ".join(f"{value:<{w}}" for value, w in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)

    # each note once, under the table
    notes = {}
    for row in rows:
        if row["note"]:
            notes.setdefault(row["note"], []).append(f"{row['row']} {row['corner']} {row['temp']} C")
    for note, points in notes.items():
        lines += ["", f"{', '.join(points)}: {note}"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def number_list(text, what):
    try:
        values = [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{what} must be numbers separated by commas, not '{text}'") from None
    if not values:
        raise argparse.ArgumentTypeError(f"no {what} in '{text}'")
    return values


def netlist_paths(rows, extracted=EXTRACTED):
    netlists = {}
    for row in rows:
        for name in row.cells:
            path = extracted / f"{name}.spice"
            if not path.is_file():
                raise CompareError(f"{path} not found; run signoff extract on its configuration first")
            netlists[name] = path
    netlists[KIT_ROW] = kit_subckt()
    return netlists


def compare(args, progress):
    corners = {corner.name: corner for corner in signoff_config.load(cells.RECEIVER_CONFIG).corners}
    unknown = [name for name in args.corners if name not in corners]
    if unknown:
        raise CompareError(f"unknown corner {', '.join(unknown)}; corners: {', '.join(corners)}")

    rows = make_rows(cells.receivers(), cells.output_stages()[0])
    if args.rows:
        missing = sorted(set(args.rows) - {row.name for row in rows})
        if missing:
            raise CompareError(f"unknown row {', '.join(missing)}; rows: {', '.join(row.name for row in rows)}")
        rows = [row for row in rows if row.name in args.rows]
    netlists = netlist_paths(rows)

    row_area = {}
    for row in rows:
        row_area[row.name] = reported(progress, row.name, "area", row_areas, row, netlists,
                                      detail=lambda found: f"{found[0]:.1f} um2, W*L {found[1]:.2f} um2")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    points = [Point(row, corners[name], temp) for name in args.corners for temp in args.temps for row in rows]
    laws = Laws(out / "fit")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in [pool.submit(run_hand, point, laws, progress) for point in points]:
            future.result()
    with Workers(out / "runs", args.jobs) as workers, ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in [pool.submit(run_point, point, netlists, workers, args.runs, progress)
                       for point in points if not point.error]:
            future.result()
    finish(points, row_area)

    table = table_rows(points)
    write_table(table, out / "compare.csv")
    (out / "compare.rst").write_text(rst_table(table))
    head, dirty = commit()
    record = {"command": args.command, "commit": head, "dirty": dirty, "corners": args.corners,
              "temps": args.temps, "runs": args.runs}
    (out / "run.json").write_text(json.dumps(record, indent=2) + "\n")
    for path in plots.compare_plots(table, out):
        progress("compare", "plot", "done", str(path))
    return points


def parse(argv):
    # argparse takes "-40,27,125" for an option, so the list is joined to its flag
    joined = []
    for word in argv:
        if joined and joined[-1] == "--temps":
            joined[-1] = f"--temps={word}"
        else:
            joined.append(word)

    parser = argparse.ArgumentParser(prog="lumen-hyst compare",
                                     description="every receiver, each followed by out_core, and the "
                                                 "kit's receiver, from extracted netlists")
    parser.add_argument("--corners", type=lambda text: [w for w in text.split(",") if w], default=["typ", "slow"])
    parser.add_argument("--temps", type=lambda text: number_list(text, "temperatures"), default=[-40.0, 27.0, 125.0])
    parser.add_argument("--runs", type=job_option.job_count, default=10, help="bisection runs of max_rate")
    parser.add_argument("--rows", nargs="+", default=None, help="only these rows")
    parser.add_argument("--out", type=Path, default=OUT)
    job_option.add_argument(parser)
    args = parser.parse_args(joined)
    args.command = shlex.join(["lumen-hyst", "compare", *argv])
    return args


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    args = parse(argv)

    progress = Progress("compare")
    try:
        points = compare(args, progress)
    except (CompareError, signoff_config.ConfigError, cells.CellError, KitError, areas.AreaError,
            plots.PlotError, OSError) as error:
        progress.close()
        print(f"compare: {error}", file=sys.stderr, flush=True)
        return 1
    progress.close()
    failed = [point for point in points if point.error]
    for point in failed:
        print(f"compare: {point.label}: {point.error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
