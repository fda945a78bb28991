# =============================================================================
# sweep.py    Al-Sarawi sizing sweep on drawn and extracted layouts
# =============================================================================

import argparse
import csv
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT, layout_module
from . import build as builder
from . import config as signoff_config
from . import equations, fit, magic, netlist
from . import jobs as job_option
from .cells import RECEIVER_CONFIG, CellError, cell as cell_info
from .kit import KitError
from .ngspice import SpiceError, Workers, model_lines
from .progress import Progress, reported
from .thresholds import ThresholdError, from_files

CELL = "st_alsarawi"
OUT_DIR = BUILD / "sweep"
SPEC_BENCH = ROOT / "benches" / f"{CELL}.sp"
DC_BENCH = ROOT / "benches" / "receiver_dc.inc"

# -----------------------------------------------------------------------------
# Sizing rules (um)
# -----------------------------------------------------------------------------

LEAST_REFERENCE = 0.30         # least finger width of the hv PCells
REFERENCE       = 0.50         # keeps M1 within one 10 um finger down to alpha1 = 0.15
FINGER_MOST     = 10.0
GRID            = 0.01         # finger width step, so that every finger lies on the 5 nm grid
LENGTH          = 0.45

MODELS = {
    "M1": "sg13_hv_nmos", "M3": "sg13_hv_nmos", "M5": "sg13_hv_nmos",
    "M2": "sg13_hv_pmos", "M4": "sg13_hv_pmos", "M6": "sg13_hv_pmos",
}

# The generator draws one gate for each device of the two inverters
SINGLE_GATE = ("M1", "M2", "M3", "M4")

COLUMNS = [
    "point", "alpha1", "alpha2", "alpha3", "status", "reason",
    "w_m1_m3", "w_m2_m4", "w_m5", "ng_m5", "w_m6", "ng_m6", "length",
    "vhl", "vlh", "dvh", "vho",
    "vhl_hand", "vlh_hand", "dvh_hand",
    "vhl_error_pct", "vlh_error_pct", "dvh_error_pct",
    "pmos_body",
]
FIGURES = ("vhl", "vlh", "dvh", "vho")
STATUSES = ("drawn", "illegal", "failed")

HAND_BODY = "every body on its source (psi = 0)"


class SweepError(Exception):
    pass


# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Sizing:
    widths: dict
    fingers: dict
    length: float

    def finger(self, name):
        return self.widths[name] / self.fingers[name]


def positive(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SweepError(f"{what} must be a positive number, not {value}")
    return float(value)


def size(alpha1, alpha2, alpha3, kp_ratio, reference=REFERENCE, length=LENGTH):
    """Widths of M1 to M6 with the smallest device at the reference width.

    kp_ratio is KP of the PMOS over KP of the NMOS, at the common length.
    """
    for value, what in ((alpha1, "alpha1"), (alpha2, "alpha2"), (alpha3, "alpha3"),
                        (kp_ratio, "the KP ratio"), (length, "the length")):
        positive(value, what)
    if positive(reference, "the reference width") < LEAST_REFERENCE - 1e-9:
        raise SweepError(f"reference width {reference} um is under {LEAST_REFERENCE} um")

    # beta2/beta1 = alpha1^2, beta5/beta1 = alpha2^2, beta6/beta2 = alpha3^2
    pmos = alpha1 ** 2 / kp_ratio
    shares = {"M1": 1.0, "M3": 1.0, "M2": pmos, "M4": pmos,
              "M5": alpha2 ** 2, "M6": alpha3 ** 2 * pmos}
    scale = reference / min(shares.values())

    widths, fingers = {}, {}
    for name, share in shares.items():
        width = share * scale
        count = 1 if name in SINGLE_GATE else max(1, math.ceil(width / FINGER_MOST - 1e-9))
        finger = round(width / count / GRID) * GRID
        widths[name] = round(finger * count, 6)
        fingers[name] = count
    return Sizing(widths, fingers, length)


def layout_cdl():
    """layout/cdl.py, whose size check the generators apply as they draw."""
    return layout_module("cdl")


def problems(sizing):
    """Sizes the PCells would redraw or the models do not cover, one line each."""
    cdl = layout_cdl()
    found = []
    for name in sorted(sizing.widths):
        device = cdl.Device(name, MODELS[name], [], {
            "w": sizing.widths[name] * 1e-6, "l": sizing.length * 1e-6, "ng": sizing.fingers[name]})
        try:
            cdl.check_mos(device)
        except cdl.CdlError as error:
            found.append(str(error))
    return found


def point_cdl(base_text, sizing):
    """The schematic's CDL with each device's size replaced."""
    replaced = set()
    lines = []
    for line in base_text.splitlines():
        words = line.split()
        name = words[0][1:] if words and words[0][:2].upper() == "MM" else None
        if name in sizing.widths:
            line = re.sub(r"\bw=\S+", f"w={sizing.widths[name]:.6g}u", line)
            line = re.sub(r"\bl=\S+", f"l={sizing.length:.6g}u", line)
            line = re.sub(r"\bng=\S+", f"ng={sizing.fingers[name]}", line)
            replaced.add(name)
        lines.append(line)
    missing = sorted(set(sizing.widths) - replaced)
    if missing:
        raise SweepError(f"no device {', '.join(missing)} in the CDL of {CELL}")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Points
# -----------------------------------------------------------------------------

@dataclass
class Point:
    index: int
    alpha1: float
    alpha2: float
    alpha3: float
    sizing: Sizing = None
    status: str = ""
    reason: str = ""
    measured: object = None
    hand: object = None
    pmos_body: str = ""

    @property
    def label(self):
        return f"point {self.index:02d}"


def alpha_range(text, count):
    """count values evenly from A to B, given as "A:B"."""
    match = re.fullmatch(r"\s*([^:]+):([^:]+)\s*", text)
    if not match:
        raise SweepError(f"alpha1 range '{text}' is not A:B")
    try:
        first, last = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise SweepError(f"alpha1 range '{text}' is not A:B") from None
    positive(first, "alpha1")
    positive(last, "alpha1")
    if count < 1:
        raise SweepError(f"a sweep needs 1 point or more, not {count}")
    if count == 1:
        if first != last:
            raise SweepError(f"one point cannot span {text}; give A:A or more points")
        return [first]
    return [first + (last - first) * i / (count - 1) for i in range(count)]


def bench_connections(cdl_ports):
    """Nets of the spec bench's Xdut line, by the cell's port."""
    for line in SPEC_BENCH.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "xdut" and words[-1] == CELL:
            nets = words[1:-1]
            if len(nets) != len(cdl_ports):
                raise SweepError(f"{SPEC_BENCH}: Xdut has {len(nets)} nets for {len(cdl_ports)} ports")
            return dict(zip(cdl_ports, nets))
    raise SweepError(f"{SPEC_BENCH}: no Xdut line of {CELL}")


def bench_deck(point, corner, temp, netlist_path, instance):
    parameters = " ".join(f"{name}={value!r}" for name, value in {"vdd": corner.vdd, **corner.params}.items())
    lines = [
        f"* {CELL} sweep {point.label}, alpha1 = {point.alpha1:.4g}",
        *model_lines(corner),
        f".temp {temp}",
        f".param {parameters}",
        f".include {netlist_path}",
        instance,
        f".include {DC_BENCH}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def input_pmos_body(text):
    """Body of M2 and M4, the PMOS with a gate on A or on Y, from Magic's netlist.

    Gives the source net where both sit on their source and that net is no
    supply, so in an n-well of their own on vp; otherwise the nets seen.
    """
    bodies = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][:1] in "Xx" and words[5] == "sg13_hv_pmos" and words[2] in ("A", "Y"):
            drain, gate, source, body = words[1:5]
            bodies.append((gate, source, body))
    gates = sorted(gate for gate, _, _ in bodies)
    if gates != ["A", "Y"]:
        raise SweepError(f"expected one PMOS gated by A and one by Y, found {gates or 'none'}")
    if all(body == source and body not in ("iovdd", "iovss") for _, source, body in bodies):
        return "vp"
    return " ".join(f"{gate}:{body}" for gate, _, body in bodies)


def measure(point, corner, temp, extracted, connections, workers):
    text = extracted.read_text()
    point.pmos_body = input_pmos_body(text)
    simulation = extracted.with_name(f"{CELL}.sim.spice")
    simulation.write_text(magic.simulation_netlist(text))
    instance = f"Xdut {' '.join(connections[port] for port in magic.subckt_ports(text, CELL))} {CELL}"
    deck = bench_deck(point, corner, temp, simulation, instance)

    def read(folder):
        files = [folder / "dc_up.txt", folder / "dc_down.txt"]
        return from_files(files, "v(a)", "v(y)", "v(iovdd)", sense=cell_info(CELL).sense)

    return workers.run(deck, f"{CELL}_{point.index:02d}.sp", read)


def hand_values(point, vdd, nmos, pmos):
    try:
        point.hand = equations.alsarawi(vdd, nmos.vth0, pmos.vth0, point.alpha1, point.alpha2, point.alpha3)
    except equations.EquationError as error:
        point.hand = None
        point.reason = "; ".join(filter(None, [point.reason, f"no hand value: {error}"]))


def run_point(point, context, threads):
    folder = context["out"] / "points" / f"{point.index:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    cdl_path = folder / f"{CELL}.cdl"
    cdl_path.write_text(point_cdl(context["base_cdl"], point.sizing))
    progress, label = context["progress"], point.label
    try:
        gds = reported(progress, label, "layout", builder.step_layout, CELL, cdl_path, folder / f"{CELL}.gds", folder)
        reported(progress, label, "drc", builder.step_drc, CELL, gds, threads, folder / "drc", folder)
        reported(progress, label, "lvs", builder.step_lvs, CELL, gds, cdl_path, folder / "lvs", folder)
        extracted = reported(progress, label, "extract", magic.extract, gds, CELL,
                             folder / f"{CELL}.spice", folder / "magic")
        point.measured = reported(progress, label, "bench", measure, point, context["corner"],
                                  context["temp"], extracted, context["connections"], context["workers"])
    except (builder.BuildError, magic.MagicError, KitError, SpiceError, ThresholdError, SweepError) as error:
        point.status = "failed"
        point.reason = str(error)
        return
    point.status = "drawn"


# -----------------------------------------------------------------------------
# Table and plot
# -----------------------------------------------------------------------------

def error_pct(hand, measured):
    return 100.0 * (hand - measured) / measured


def row(point):
    values = {"point": point.index, "alpha1": f"{point.alpha1:.4f}", "alpha2": f"{point.alpha2:.4f}",
              "alpha3": f"{point.alpha3:.4f}", "status": point.status, "reason": point.reason,
              "pmos_body": point.pmos_body}
    if point.sizing:
        sizing = point.sizing
        values.update({"w_m1_m3": f"{sizing.widths['M1']:.2f}", "w_m2_m4": f"{sizing.widths['M2']:.2f}",
                       "w_m5": f"{sizing.widths['M5']:.2f}", "ng_m5": sizing.fingers["M5"],
                       "w_m6": f"{sizing.widths['M6']:.2f}", "ng_m6": sizing.fingers["M6"],
                       "length": f"{sizing.length:.2f}"})
    if point.measured:
        values.update({name: f"{value:.4f}" for name, value in point.measured.figures().items()})
    if point.hand:
        hand = point.hand.figures()
        values.update({f"{name}_hand": f"{hand[name]:.4f}" for name in ("vhl", "vlh", "dvh")})
    if point.hand and point.measured:
        measured = point.measured.figures()
        values.update({f"{name}_error_pct": f"{error_pct(hand[name], measured[name]):.2f}"
                       for name in ("vhl", "vlh", "dvh")})
    return {column: values.get(column, "") for column in COLUMNS}


def write_csv(points, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for point in points:
            writer.writerow(row(point))


def write_plot(points, vdd, nmos, pmos, path, alpha2, alpha3):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawn = [p for p in points if p.measured]
    first, last = points[0].alpha1, points[-1].alpha1
    curve = []
    for i in range(201):
        alpha1 = first + (last - first) * i / 200
        try:
            curve.append((alpha1, equations.alsarawi(vdd, nmos.vth0, pmos.vth0, alpha1, alpha2, alpha3)))
        except equations.EquationError:
            continue

    figure, axes = plt.subplots(figsize=(7, 4.5))
    if curve:
        axes.plot([a for a, _ in curve], [t.vhl for _, t in curve], "-", color="tab:red", label="V_HL, equation (44)")
        axes.plot([a for a, _ in curve], [t.vlh for _, t in curve], "-", color="tab:blue", label="V_LH, equation (48)")
    axes.plot([p.alpha1 for p in drawn], [p.measured.vhl for p in drawn], "o", color="tab:red",
              label="V_HL, extracted")
    axes.plot([p.alpha1 for p in drawn], [p.measured.vlh for p in drawn], "s", color="tab:blue",
              label="V_LH, extracted")
    for point in points:
        if point.status != "drawn":
            axes.axvline(point.alpha1, color="grey", linestyle=":", linewidth=1,
                         label=f"{point.status}, not measured")
    axes.set_xlabel("alpha1 = sqrt(beta2 / beta1)")
    axes.set_ylabel("threshold (V)")
    axes.set_title(f"{CELL}, alpha2 = {alpha2:g}, alpha3 = {alpha3:g}")
    axes.grid(True, alpha=0.3)
    handles, labels = axes.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes.legend(unique.values(), unique.keys(), fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120, metadata={"Software": "lumen-hyst sweep"})
    plt.close(figure)


def summary(points):
    lines = [f"{'point':>5} {'alpha1':>7} {'M1,M3':>6} {'M2,M4':>6} {'M5':>6} {'M6':>6} "
             f"{'V_HL':>7} {'V_LH':>7} {'dV_H':>7} {'V_HO':>7} {'(44)':>7} {'(48)':>7} "
             f"{'err HL':>7} {'err LH':>7}  status"]
    for point in points:
        values = row(point)
        sizes = [values[name] or "-" for name in ("w_m1_m3", "w_m2_m4", "w_m5", "w_m6")]
        figures = [values[name] or "-" for name in ("vhl", "vlh", "dvh", "vho", "vhl_hand", "vlh_hand")]
        errors = [f"{values[name]}%" if values[name] else "-" for name in ("vhl_error_pct", "vlh_error_pct")]
        status = point.status + (f": {point.reason}" if point.reason else "")
        lines.append(f"{point.index:>5} {point.alpha1:>7.4f} " + " ".join(f"{s:>6}" for s in sizes) + " "
                     + " ".join(f"{f:>7}" for f in figures) + " "
                     + " ".join(f"{e:>7}" for e in errors) + f"  {status}")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# CSV check
# -----------------------------------------------------------------------------

def check_csv(path, drawn, illegal):
    """The sweep's CSV holds the expected drawn and illegal rows, and nothing failed."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: sweep table not found")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != COLUMNS:
            raise SweepError(f"{path}:1: header is not the sweep's columns")
        counts = {status: 0 for status in STATUSES}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise SweepError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
            values = dict(zip(COLUMNS, fields))
            status = values["status"]
            if status not in STATUSES:
                raise SweepError(f"{path}:{number}: unknown status '{status}'")
            if status == "failed":
                raise SweepError(f"{path}:{number}: point {values['point']} failed: {values['reason']}")
            if status == "illegal":
                if not values["reason"] or any(values[name] for name in FIGURES):
                    raise SweepError(f"{path}:{number}: an illegal row needs a reason and no figures")
            if status == "drawn":
                try:
                    figures = {name: float(values[name]) for name in FIGURES}
                except ValueError:
                    raise SweepError(f"{path}:{number}: a drawn row with a figure that is not a number") from None
                if not all(map(math.isfinite, figures.values())) or figures["dvh"] <= 0:
                    raise SweepError(f"{path}:{number}: a drawn row without hysteresis")
                if values["pmos_body"] != "vp":
                    raise SweepError(f"{path}:{number}: M2 and M4 not on vp ({values['pmos_body'] or 'unknown'})")
            counts[status] += 1
    if counts["drawn"] != drawn or counts["illegal"] != illegal:
        raise SweepError(f"{path}: {counts['drawn']} drawn and {counts['illegal']} illegal rows, "
                         f"expected {drawn} and {illegal}")
    return counts


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def sweep(args, progress):
    corner = signoff_config.corner(RECEIVER_CONFIG, args.corner)
    alphas = alpha_range(args.alpha1, args.points)
    out = Path(args.out).resolve()
    shutil.rmtree(out / "points", ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)

    # square-law fits at the sweep's length, corner and temperature
    def one_fit(device):
        return fit.fit_device(device, args.length, corner.process, args.temp, run_dir=out / "fit" / device)

    fits = {}
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        fits[device] = reported(progress, "fit", device, one_fit, device,
                                detail=lambda law: f"KP {law.kp * 1e6:.1f} uA/V2, V_th0 {law.vth0:.3f} V, "
                                                   f"psi {law.psi:.3f}")
    nmos, pmos = fits["sg13_hv_nmos"], fits["sg13_hv_pmos"]
    kp_ratio = pmos.kp / nmos.kp

    # sizes, and the points that may be drawn
    points = [Point(i + 1, alpha1, args.alpha2, args.alpha3) for i, alpha1 in enumerate(alphas)]
    for point in points:
        point.sizing = size(point.alpha1, point.alpha2, point.alpha3, kp_ratio, args.width, args.length)
        found = problems(point.sizing)
        if found:
            point.status, point.reason = "illegal", "; ".join(found)
            progress(point.label, "size", "illegal", point.reason)
        hand_values(point, corner.vdd, nmos, pmos)
    legal = [point for point in points if point.status != "illegal"]

    # schematic netlist that each point resizes
    base = reported(progress, CELL, "netlist", netlist.netlist_cell, ROOT / "schem" / f"{CELL}.sch", out / "cdl")
    base_text = base.read_text()
    connections = bench_connections(layout_cdl().read(base, CELL).ports)

    # points side by side, the kit's DRC of each with its share of the jobs
    parallel = max(1, min(args.jobs, len(legal)))
    threads = max(1, args.jobs // parallel)
    with Workers(out / "runs", parallel) as workers:
        context = {"out": out, "base_cdl": base_text, "corner": corner, "temp": args.temp,
                   "connections": connections, "workers": workers, "progress": progress}
        with ThreadPoolExecutor(max_workers=parallel) as pool:
            for future in [pool.submit(run_point, point, context, threads) for point in legal]:
                future.result()

    table = out / f"{CELL}.csv"
    write_csv(points, table)
    plot = out / f"{CELL}.png"
    write_plot(points, corner.vdd, nmos, pmos, plot, args.alpha2, args.alpha3)
    return points, table, plot, (nmos, pmos, kp_ratio, corner)


def parse(argv):
    parser = argparse.ArgumentParser(prog="lumen-hyst sweep",
                                     description="Al-Sarawi sizing sweep from drawn and extracted layouts; "
                                                 "'lumen-hyst sweep check CSV --drawn N --illegal N' checks a table")
    parser.add_argument("cell", help=f"the cell to sweep ({CELL})")
    parser.add_argument("--alpha1", required=True, help="range A:B of alpha1 = sqrt(beta2/beta1)")
    parser.add_argument("--alpha2", type=float, required=True, help="alpha2 = sqrt(beta5/beta1)")
    parser.add_argument("--alpha3", type=float, required=True, help="alpha3 = sqrt(beta6/beta2)")
    parser.add_argument("--corner", default="typ", help="corner of signoff/receivers.toml")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--points", type=int, default=12, help="points from A to B")
    parser.add_argument("--width", type=float, default=REFERENCE, help="width of the smallest device in um")
    parser.add_argument("--length", type=float, default=LENGTH, help="length of every device in um")
    parser.add_argument("--out", default=str(OUT_DIR), help="output folder")
    job_option.add_argument(parser)
    return parser.parse_args(argv)


def check_main(argv):
    parser = argparse.ArgumentParser(prog="lumen-hyst sweep check")
    parser.add_argument("table", type=Path)
    parser.add_argument("--drawn", type=int, required=True)
    parser.add_argument("--illegal", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        counts = check_csv(args.table, args.drawn, args.illegal)
    except SweepError as error:
        print(f"sweep check: {error}", file=sys.stderr)
        return 1
    print(f"sweep check: {args.table}: {counts['drawn']} drawn and {counts['illegal']} illegal rows")
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["check"]:
        return check_main(argv[1:])
    args = parse(argv)
    if args.cell != CELL:
        print(f"sweep: only {CELL} has a sizing sweep, not '{args.cell}'", file=sys.stderr)
        return 2

    progress = Progress("sweep")
    try:
        points, table, plot, (nmos, pmos, kp_ratio, corner) = sweep(args, progress)
    except (SweepError, fit.FitError, netlist.NetlistError, CellError, KitError, SpiceError,
            signoff_config.ConfigError, layout_cdl().CdlError) as error:
        progress.close()
        print(f"sweep: {error}", file=sys.stderr, flush=True)
        return 1
    progress.close()

    print(f"\n{CELL} at {corner.name} ({corner.process}, {corner.vdd} V), {args.temp:g} C, "
          f"alpha2 = {args.alpha2:g}, alpha3 = {args.alpha3:g}, L = {args.length:g} um")
    print(f"fit: KP_n {nmos.kp * 1e6:.1f} uA/V2, V_thn0 {nmos.vth0:.3f} V, psi_n {nmos.psi:.3f}; "
          f"KP_p {pmos.kp * 1e6:.1f} uA/V2, |V_thp0| {pmos.vth0:.3f} V, psi_p {pmos.psi:.3f}; "
          f"KP_p/KP_n {kp_ratio:.3f}")
    print(summary(points))
    drawn = [point for point in points if point.status == "drawn"]
    on_vp = all(point.pmos_body == "vp" for point in drawn)
    print(f"M2 and M4 of {'every' if on_vp else 'not every'} drawn point sit in an n-well on vp, "
          f"as in the drawn cell (read from each extracted netlist); M1, M3 and M5 sit on the substrate.")
    print(f"hand values (44) and (48) take {HAND_BODY}, so they leave out the body effect of M1 and M3.")
    print(f"wrote {table} and {plot}")
    return 1 if any(point.status == "failed" for point in points) else 0


if __name__ == "__main__":
    sys.exit(main())
