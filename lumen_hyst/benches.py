# =============================================================================
# benches.py    Figures of a receiver spec bench from its data
# =============================================================================
#
# Runs as the post script of benches/CELL.sp. The deck leaves its sweeps and
# operating points in the run folder, and this prints the figures that
# signoff judges, as "name = value".

import argparse
import os
import re
import sys
from pathlib import Path

from . import stress
from .cells import CellError, cell
from .thresholds import ThresholdError, from_files, read_columns

DC_FILES = ("dc_up.txt", "dc_down.txt")
RAMP_FILE = "ramp.txt"
LEVELS_FILE = "levels.txt"

# Operating points the deck writes, one "name value" a line
LEVELS = ("supply", "voh", "vol", "iq_low", "iq_high")
CORE_LEVELS = ("supply", "voh", "vol")

# Thin-oxide driver of out_core in each drive: stimulus, and the drain, gate,
# source and bulk of its NMOS and PMOS
DRIVES = {
    "pulse.txt": ("v(a)", "v(xdut.tg)", "v(y)"),
    # Edges are parted at the receiver's input ra, because its output ry
    # overshoots iovdd and has no flat top to part them.
    "receiver.txt": ("v(ra)", "v(xrxc.tg)", "v(yr)"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def read_levels(path, required=LEVELS):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: operating points not found")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*([a-z_]+)\s+({NUMBER})\s*", line)
        if not match or match.group(1) not in required:
            raise BenchError(f"{path}:{number}: unparsed line '{line.strip()}'")
        if match.group(1) in values:
            raise BenchError(f"{path}:{number}: {match.group(1)} given twice")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in required if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return values


def swing(voh, vol, supply):
    """(VOH - VOL) / supply with the 10 uA load opposing each state."""
    if supply <= 0:
        raise BenchError(f"reference supply of {supply:g} V")
    value = (voh - vol) / supply
    # An opposing load can only lower the swing, so more than the rail is a fault of the bench
    if value > 1.0:
        raise BenchError(f"swing of {value:.6f} is above 1.0: the load does not oppose the output "
                         f"(VOH {voh:.6f} V, VOL {vol:.6f} V, supply {supply:.6f} V)")
    return value


def quiescent(levels):
    return max(levels["iq_low"], levels["iq_high"])


def receiver_figures(run_dir, supply, rail, sense):
    run_dir = Path(run_dir)
    dc = from_files([run_dir / name for name in DC_FILES], "v(a)", "v(y)", supply, rail, sense)
    ramp = from_files([run_dir / RAMP_FILE], "v(a)", "v(y)", supply, rail, sense)
    levels = read_levels(run_dir / LEVELS_FILE)

    figures = dc.figures()
    figures["dvh_ramp"] = ramp.dvh
    figures["ramp_gap"] = abs(ramp.dvh - dc.dvh)
    figures["swing"] = swing(levels["voh"], levels["vol"], levels["supply"])
    figures["iq"] = quiescent(levels)
    return figures


def thin_devices(gate, drain):
    return {
        "thin NMOS": (drain, gate, "0", "0"),
        "thin PMOS": (drain, gate, "v(vdd)", "v(vdd)"),
    }


def core_figures(run_dir):
    """Swing and thin-oxide stress of out_core."""
    run_dir = Path(run_dir)
    levels = read_levels(run_dir / LEVELS_FILE, CORE_LEVELS)
    figures = {"swing": swing(levels["voh"], levels["vol"], levels["supply"])}

    peaks = {}
    for name, (stimulus, gate, drain) in DRIVES.items():
        names = ["time", stimulus, gate, drain, "v(vdd)"]
        columns = read_columns(run_dir / name, names)
        drive = Path(name).stem
        peaks[drive] = stress.edge_peaks(columns["time"], columns, thin_devices(gate, drain), stimulus)
    for drive, (rising, falling) in peaks.items():
        figures[f"lv_stress_{drive}_rise"] = rising.volts
        figures[f"lv_stress_{drive}_fall"] = falling.volts
    figures["lv_stress"] = max(p.volts for pair in peaks.values() for p in pair)
    return figures


def post_script(name, args, figures_of, errors):
    """Figures of the run folder (--dir or $SIGNOFF_DIR), printed as "name = value"."""
    run_dir = args.dir or os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print(f"{name}: no run folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    if not Path(run_dir).is_dir():
        print(f"{name}: run folder {run_dir} not found", file=sys.stderr)
        return 2
    try:
        figures = figures_of(Path(run_dir))
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lumen_hyst.benches",
        description="Figures of a receiver bench from the data its deck wrote")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--supply", default="v(iovdd)", help="column of the output's reference supply")
    parser.add_argument("--rail", default=None, help="column of the input's top rail")
    parser.add_argument("cell", help="cell on the bench, whose sense the thresholds must show")
    args = parser.parse_args(argv)

    def figures(run_dir):
        info = cell(args.cell)
        if info.driven_by_receivers:
            return core_figures(run_dir)
        return receiver_figures(run_dir, args.supply, args.rail, info.sense)

    return post_script("benches", args, figures, (BenchError, CellError, ThresholdError, stress.StressError))

if __name__ == "__main__":
    sys.exit(main())
