# =============================================================================
# reversal.py    Core pin kick of the pad reversal bench
# =============================================================================
#
# Runs as the post script of benches/ring_segment.sp. Each lane's pad is
# reversed by 50 mV just after its core pin crosses half of vcore, and the
# kick is how far the pin then moves back, as a fraction of vcore.

import argparse
import bisect
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .benches import post_script
from .thresholds import ThresholdError, read_columns

DATA_FILE = "reversal.txt"
SCHEDULE_FILE = "schedule.txt"

EDGES = ("rise", "fall")
SUPPLY = "v(vdd)"

# The bench takes the pad back by REVERSE and holds it there; a hold that
# strays further than HELD from that level is a fault of the bench.
REVERSE = 0.05
HELD = 1e-3


class ReversalError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    start: float
    reverse: float
    end: float


def core_column(lane):
    return f"v(core_{lane})"


def pad_column(lane):
    return f"v(pad_{lane})"


# -----------------------------------------------------------------------------
# Data files
# -----------------------------------------------------------------------------

def read_schedule(path):
    """Window of each lane and pad edge, keyed by (lane, edge)."""
    path = Path(path)
    if not path.is_file():
        raise ReversalError(f"{path}: schedule not found")

    windows = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        try:
            times = [float(field) for field in fields[2:]]
        except ValueError:
            times = []
        if len(fields) != 5 or len(times) != 3 or not all(map(math.isfinite, times)):
            raise ReversalError(f"{where}: unparsed line '{line.strip()}'")

        lane, edge = fields[:2]
        if edge not in EDGES:
            raise ReversalError(f"{where}: unknown edge '{edge}', use {' or '.join(EDGES)}")
        if (lane, edge) in windows:
            raise ReversalError(f"{where}: {lane} {edge} given twice")
        start, reverse, end = times
        if not start < reverse < end:
            raise ReversalError(f"{where}: {lane} {edge} times {start:g}, {reverse:g}, {end:g} s "
                                f"are not in the order start, reversal, end")
        windows[(lane, edge)] = Window(start, reverse, end)
    return windows


def read_data(path, lanes):
    names = ["time", SUPPLY] + [name for lane in lanes for name in (pad_column(lane), core_column(lane))]
    columns = read_columns(path, names)
    times = columns["time"]
    for i in range(1, len(times)):
        if times[i] < times[i - 1]:
            raise ReversalError(f"{path}: time steps back from {times[i - 1]:g} to {times[i]:g} s")
    return columns


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def value_at(times, values, t):
    """Linear interpolation at t, which lies within the data."""
    i = bisect.bisect_left(times, t)
    if times[i] == t:
        return values[i]
    share = (t - times[i - 1]) / (times[i] - times[i - 1])
    return values[i - 1] + share * (values[i] - values[i - 1])


def trace(times, columns, names, start, stop):
    """Points (time, then a value of each name) within [start, stop], both ends interpolated."""
    inside = range(bisect.bisect_right(times, start), bisect.bisect_left(times, stop))
    points = [(start, *(value_at(times, columns[name], start) for name in names))]
    points += [(times[i], *(columns[name][i] for name in names)) for i in inside]
    points.append((stop, *(value_at(times, columns[name], stop) for name in names)))
    return points


def crossing(points):
    """Time of the first pass through half of the supply, and whether the pin rose."""
    above = points[0][1] > points[0][2] / 2
    for (t0, core0, supply0), (t1, core1, supply1) in zip(points, points[1:]):
        if (core1 > supply1 / 2) == above:
            continue
        before = core0 - supply0 / 2
        after = core1 - supply1 / 2
        return t0 + before / (before - after) * (t1 - t0), not above
    return None


def mean(points):
    """Time average of a piecewise-linear trace of (time, value)."""
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def edge_kick(columns, lane, edge, window):
    label = f"{lane} {edge}"
    times = columns["time"]
    core = core_column(lane)
    if window.start < times[0] or window.end > times[-1]:
        raise ReversalError(f"{label}: window {window.start:g} to {window.end:g} s reaches past "
                            f"the data ({times[0]:g} to {times[-1]:g} s)")

    points = trace(times, columns, (core, SUPPLY), window.start, window.end)
    for t, _, supply in points:
        if supply <= 0:
            raise ReversalError(f"{label}: {SUPPLY} is {supply:g} V at {t:g} s, not positive")

    approach = trace(times, columns, (core, SUPPLY), window.start, window.reverse)
    found = crossing(approach)
    if found is None:
        raise ReversalError(f"{label}: {core} never crosses half of vcore from {window.start:g} s "
                            f"before the reversal at {window.reverse:g} s")
    _, rose = found

    # Signed so that the previous level lies below and the pin moves on upwards.
    # The moves are taken from the level at the reversal, so that an overshoot
    # of the transition itself settling back is not read as a kick.
    sign = 1.0 if rose else -1.0
    before = bisect.bisect_right(times, window.reverse) - 1
    inside = range(before + 1, bisect.bisect_right(times, window.end))
    if not inside:
        raise ReversalError(f"{label}: no sample in the hold from {window.reverse:g} "
                            f"to {window.end:g} s")
    check_hold(columns, lane, edge, before, inside)

    extreme = sign * columns[core][before]
    drops = []
    for i in inside:
        level = sign * columns[core][i]
        extreme = max(extreme, level)
        drops.append(extreme - level)

    hold = trace(times, columns, (SUPPLY,), window.reverse, window.end)
    return max(drops) / mean(hold)


def check_hold(columns, lane, edge, before, inside):
    """The pad goes back by REVERSE from the last sample before the reversal, and stays.

    Only samples are judged: the reversal's corners are set during the run,
    so ngspice need not land a time step on them.
    """
    times = columns["time"]
    pad = columns[pad_column(lane)]
    back = -1.0 if edge == "rise" else 1.0
    start = pad[before]
    for i in inside:
        moved = back * (pad[i] - start)
        if not -HELD <= moved <= REVERSE + HELD:
            raise ReversalError(f"{lane} {edge}: the pad is at {pad[i]:.4f} V at {times[i]:g} s, "
                                f"outside the reversal from {start:.4f} V")
    final = pad[inside[-1]]
    if abs(back * (final - start) - REVERSE) > HELD:
        raise ReversalError(f"{lane} {edge}: the pad ends the hold at {final:.4f} V, not "
                            f"{REVERSE * 1e3:g} mV back from {start:.4f} V")


def lane_figures(run_dir, lanes):
    run_dir = Path(run_dir)
    repeated = sorted({lane for lane in lanes if lanes.count(lane) > 1})
    if repeated:
        raise ReversalError(f"lane {', '.join(repeated)} named twice")

    schedule = read_schedule(run_dir / SCHEDULE_FILE)
    for lane in lanes:
        for edge in EDGES:
            if (lane, edge) not in schedule:
                raise ReversalError(f"{run_dir / SCHEDULE_FILE}: no {edge} edge for lane {lane}")
    columns = read_data(run_dir / DATA_FILE, lanes)

    figures = {}
    for lane in lanes:
        kicks = [edge_kick(columns, lane, edge, schedule[(lane, edge)]) for edge in EDGES]
        for edge, kick in zip(EDGES, kicks):
            figures[f"{lane}_kick_{edge}"] = kick
        figures[f"{lane}_kick"] = max(kicks)
    return figures


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lumen_hyst.reversal",
        description="Kick of each lane's core pin while its pad is reversed by 50 mV")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("lanes", nargs="+", metavar="LANE", help="receiver of the lane")
    args = parser.parse_args(argv)

    return post_script("reversal", args, lambda run_dir: lane_figures(run_dir, args.lanes),
                       (ReversalError, ThresholdError))


if __name__ == "__main__":
    sys.exit(main())
