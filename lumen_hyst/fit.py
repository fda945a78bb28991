# =============================================================================
# fit.py    Square-law KP, V_th0 and psi from ngspice
# =============================================================================
#
# The model is that of "Accurate Analysis and Design of Integrated Single
# Input Schmitt Trigger Circuits", Section 2: I_DS = beta (V_GS - V_TH)^2 with
# beta = KP/2 W/L and V_TH = V_th0 + psi V_SB. The PMOS is taken in magnitudes.

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from . import BUILD, layout_module
from . import config as signoff_config
from .cells import RECEIVER_CONFIG
from .kit import KitError
from .ngspice import DIODES, SpiceError, Workers, model_lines
from .thresholds import ThresholdError, read_columns

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
PROCESSES = tuple(DIODES)

# Sweep, with no two terminals more than the rail apart
RAIL       = 3.3
VSB_TOP    = 0.9
VSB_STEP   = 0.3
VGS_TOP    = RAIL - VSB_TOP
VGS_STEP   = 0.01
TABLE      = "fit.txt"
COLUMNS    = ("vsb", "vgs", "id")

# Fit window in overdrive above the first threshold estimate
WINDOW     = (0.2, 1.0)
MIN_POINTS = 10

# V_SB values closer than this belong to one sweep
VSB_TOLERANCE = 1e-6


class FitError(Exception):
    pass


@dataclass(frozen=True)
class SquareLaw:
    device: str
    width: float
    length: float
    process: str
    temp: float
    kp: float
    vth0: float
    psi: float

    def beta(self, width=None, length=None):
        width = self.width if width is None else width
        length = self.length if length is None else length
        return self.kp / 2 * width / length

    def threshold(self, vsb=0.0):
        return self.vth0 + self.psi * vsb

    def current(self, vgs, vsb=0.0, width=None, length=None):
        overdrive = vgs - self.threshold(vsb)
        if overdrive <= 0:
            return 0.0
        return self.beta(width, length) * overdrive ** 2

    def figures(self):
        return {"kp": self.kp, "vth0": self.vth0, "psi": self.psi}


# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------

def check_device(device, width, length):
    if device not in DEVICES:
        raise FitError(f"unknown device '{device}': use {' or '.join(DEVICES)}")
    least_width, most_width, least_length = layout_module("cdl").MOS_LIMITS[device]
    if not least_width - 1e-6 <= width <= most_width + 1e-6:
        raise FitError(f"{device}: width {width:g} um outside {least_width:g} to {most_width:g} um")
    if length < least_length - 1e-6:
        raise FitError(f"{device}: length {length:g} um below {least_length:g} um")


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(device, width, length, process, temp):
    """Diode-connected device, its V_SB and |V_GS| swept together."""
    # drain on gate keeps the device in saturation at every point; the PMOS
    # body sits at the rail and its source and gate are hung below it
    if device == "sg13_hv_nmos":
        terminals = ["Vb b 0 0", "Vs s b 0", "Vg d s 0"]
        vsb = "v(s) - v(b)"
        vgs = "v(d) - v(s)"
    else:
        terminals = [f"Vb b 0 {RAIL!r}", "Vs b s 0", "Vg s d 0"]
        vsb = "v(b) - v(s)"
        vgs = "v(s) - v(d)"
    lines = [
        f"* {device} w={width:g}u l={length:g}u at {process}, {temp:g} C, diode-connected",
        *model_lines(SimpleNamespace(process=process)),
        f".temp {temp:g}",
        *terminals,
        f"Xd d d s b {device} w={width:g}u l={length:g}u",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"dc Vg 0 {VGS_TOP!r} {VGS_STEP!r} Vs 0 {VSB_TOP!r} {VSB_STEP!r}",
        f"let vsb = {vsb}",
        f"let vgs = {vgs}",
        # current leaves the + node of Vg for the drain of either device
        "let id = -i(Vg)",
        f"wrdata {TABLE} {' '.join(COLUMNS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def read_table(path):
    try:
        columns = read_columns(path, COLUMNS)
    except ThresholdError as error:
        raise FitError(str(error).replace("sweep file", "table")) from None
    return list(zip(*(columns[name] for name in COLUMNS)))


def sweeps(rows, source):
    """Rows grouped by V_SB, least V_SB first, each in rising |V_GS|."""
    groups = {}
    for vsb, vgs, current in rows:
        key = round(vsb / VSB_TOLERANCE)
        groups.setdefault(key, (vsb, [], []))
        groups[key][1].append(vgs)
        groups[key][2].append(current)

    found = []
    for vsb, vgs, currents in sorted(groups.values(), key=lambda group: group[0]):
        for i in range(1, len(vgs)):
            if vgs[i] <= vgs[i - 1]:
                raise FitError(f"{source}: V_SB = {vsb:g} V: V_GS does not rise at {vgs[i]:.6g} V")
        found.append((vsb, vgs, currents))
    return found


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def line(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def first_threshold(vgs, roots, label):
    """Tangent of sqrt(I_D) at its steepest step, extended to zero current."""
    slopes = [(roots[i] - roots[i - 1]) / (vgs[i] - vgs[i - 1]) for i in range(1, len(vgs))]
    steepest = max(range(len(slopes)), key=lambda i: slopes[i])
    if slopes[steepest] <= 0:
        raise FitError(f"{label}: the current never rises")
    middle = (vgs[steepest] + vgs[steepest + 1]) / 2
    root = (roots[steepest] + roots[steepest + 1]) / 2
    return middle - root / slopes[steepest]


def fit_sweep(vgs, currents, label):
    """beta and V_TH of one sweep at fixed V_SB."""
    roots = [math.sqrt(max(current, 0.0)) for current in currents]
    estimate = first_threshold(vgs, roots, label)
    low, high = estimate + WINDOW[0], estimate + WINDOW[1]
    if vgs[-1] < high:
        raise FitError(f"{label}: sweep ends at {vgs[-1]:.4g} V, short of the window top {high:.4g} V")

    inside = [i for i in range(len(vgs)) if low <= vgs[i] <= high]
    if len(inside) < MIN_POINTS:
        raise FitError(f"{label}: {len(inside)} points between {low:.4g} and {high:.4g} V, "
                       f"fewer than {MIN_POINTS}")
    slope, intercept = line([vgs[i] for i in inside], [roots[i] for i in inside])
    if slope <= 0:
        raise FitError(f"{label}: sqrt(I_D) does not rise between {low:.4g} and {high:.4g} V")
    return slope ** 2, -intercept / slope


def fit_table(rows, width, length, source="table"):
    """KP in A/V^2, V_th0 and psi of a device of width and length in um."""
    found = sweeps(rows, source)
    if len(found) < 2:
        raise FitError(f"{source}: {len(found)} V_SB value(s), at least two are needed for psi")
    if abs(found[0][0]) > VSB_TOLERANCE:
        raise FitError(f"{source}: no sweep at V_SB = 0 (least is {found[0][0]:g} V)")

    fitted = [(vsb, *fit_sweep(vgs, currents, f"{source}: V_SB = {vsb:g} V"))
              for vsb, vgs, currents in found]

    # KP from the zero-bias sweep alone, as the model keeps beta free of V_SB
    kp = 2 * fitted[0][1] * length / width
    psi, vth0 = line([vsb for vsb, _, _ in fitted], [vth for _, _, vth in fitted])
    return kp, vth0, psi


def fit_device(device, length, process, temp, width=10.0, run_dir=None):
    check_device(device, width, length)
    if process not in PROCESSES:
        raise FitError(f"unknown process '{process}': use {', '.join(PROCESSES)}")
    temp = float(temp)
    if not math.isfinite(temp):
        raise FitError(f"temperature {temp} is not a number")

    if run_dir is None:
        run_dir = BUILD / "fit" / f"{device}_w{width:g}_l{length:g}_{process}_{temp:g}C"
    try:
        text = deck(device, width, length, process, temp)
        workers = Workers(Path(run_dir), 1)
        path = workers.run(text, "fit.sp", lambda folder: folder / TABLE)
    except (SpiceError, KitError) as error:
        raise FitError(str(error)) from None

    kp, vth0, psi = fit_table(read_table(path), width, length, source=path)
    return SquareLaw(device, width, length, process, temp, kp, vth0, psi)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lumen_hyst.fit",
        description="Square-law KP, V_th0 and psi of one device fitted to ngspice")
    parser.add_argument("device", help=" or ".join(DEVICES))
    parser.add_argument("--length", type=float, required=True, help="channel length in um")
    parser.add_argument("--width", type=float, default=10.0, help="channel width in um")
    where = parser.add_mutually_exclusive_group(required=True)
    where.add_argument("--process", help=", ".join(PROCESSES))
    where.add_argument("--corner", help=f"take the process of a corner of {RECEIVER_CONFIG.name}")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--run-dir", type=Path, default=None)
    args = parser.parse_args(argv)

    try:
        process = args.process or signoff_config.corner(RECEIVER_CONFIG, args.corner).process
        law = fit_device(args.device, args.length, process, args.temp, args.width, args.run_dir)
    except (FitError, signoff_config.ConfigError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for name, value in law.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
