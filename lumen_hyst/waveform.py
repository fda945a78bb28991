# =============================================================================
# waveform.py    ngspice raw files and edge measurements
# =============================================================================

import math
from bisect import bisect_left
from pathlib import Path


class WaveformError(Exception):
    pass


# -----------------------------------------------------------------------------
# ASCII raw files
# -----------------------------------------------------------------------------

HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points")


def read_raw(path):
    """Vectors of the one plot in an ngspice ASCII raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: raw file not found")
    lines = path.read_text(errors="replace").splitlines()

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        if key in HEADER_KEYS:
            header[key] = value.strip()
        index += 1
    if index == len(lines):
        raise WaveformError(f"{path}: no Variables section")
    if header.get("Flags") != "real":
        raise WaveformError(f"{path}: flags '{header.get('Flags')}', not an ASCII real plot")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no number of variables or points") from None

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise WaveformError(f"{path}: unparsed variable line '{line.strip()}'")
        names.append(fields[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index] != "Values:":
        raise WaveformError(f"{path}: no Values section after {count} variables")

    values = lines[index + 1:]
    expected = points * count
    numbers = []
    for number, line in enumerate(values, start=index + 2):
        fields = line.split()
        if not fields:
            continue
        if len(numbers) % count == 0:
            if len(fields) != 2 or fields[0] != str(len(numbers) // count):
                raise WaveformError(f"{path}:{number}: unparsed point line '{line.strip()}'")
            fields = fields[1:]
        if len(fields) != 1:
            raise WaveformError(f"{path}:{number}: unparsed value line '{line.strip()}'")
        try:
            value = float(fields[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise WaveformError(f"{path}:{number}: unparsed value '{fields[0]}'")
        numbers.append(value)
    if len(numbers) != expected:
        raise WaveformError(f"{path}: {len(numbers)} values for {points} points of "
                            f"{count} variables, so the file is cut short")

    return {name: numbers[i::count] for i, name in enumerate(names)}


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"no vector {name}; the file has {', '.join(waves)}") from None


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossing(times, values, level, rising, start=None, stop=None):
    """First time in [start, stop] at which the waveform passes level in one direction."""
    first = 0 if start is None else max(0, bisect_left(times, start) - 1)
    for i in range(first + 1, len(times)):
        if stop is not None and times[i - 1] > stop:
            break
        before, after = values[i - 1] - level, values[i] - level
        passed = (before < 0 <= after) if rising else (before > 0 >= after)
        if not passed:
            continue
        time = times[i - 1] + (times[i] - times[i - 1]) * before / (before - after)
        if (start is None or time >= start) and (stop is None or time <= stop):
            return time
    direction = "rises" if rising else "falls"
    where = f" between {start:.4g} and {stop:.4g} s" if start is not None and stop is not None else ""
    raise WaveformError(f"waveform never {direction} through {level:.4g}{where}")


def delay(times, stimulus, response, levels, rising_in, rising_out, start, stop):
    """Input crossing to output crossing, both searched from the start of the edge.

    A trigger whose threshold lies before the input's midpoint switches before
    that midpoint, so the delay of a slow edge may be negative.
    """
    t_in = crossing(times, stimulus, levels[0], rising_in, start, stop)
    t_out = crossing(times, response, levels[1], rising_out, start, stop)
    return t_out - t_in


def transition(times, response, supply, rising, start, stop, low=0.1, high=0.9):
    """Time between the 10 % and 90 % crossings of one output edge."""
    first, second = (low, high) if rising else (high, low)
    t_first = crossing(times, response, first * supply, rising, start, stop)
    t_second = crossing(times, response, second * supply, rising, t_first, stop)
    return t_second - t_first


def within_run(times, start, stop, what="integral"):
    """The window [start, stop], with ends a rounding away from the run moved onto it."""
    # ends given in other units round differently from the simulator's own time points
    slack = 1e-9 * (stop - start)
    if times[0] - slack <= start < times[0]:
        start = times[0]
    if times[-1] < stop <= times[-1] + slack:
        stop = times[-1]
    if not times[0] <= start < stop <= times[-1]:
        raise WaveformError(f"{what} from {start:.4g} to {stop:.4g} s lies outside "
                            f"the run, {times[0]:.4g} to {times[-1]:.4g} s")
    return start, stop


def value_at(times, values, time):
    """values interpolated at a time inside the run."""
    i = bisect_left(times, time)
    if times[i] == time:
        return values[i]
    share = (time - times[i - 1]) / (times[i] - times[i - 1])
    return values[i - 1] + share * (values[i] - values[i - 1])


def integral(times, values, start, stop):
    """Trapezoidal integral over [start, stop], with the ends interpolated."""
    start, stop = within_run(times, start, stop)
    inner = [i for i in range(len(times)) if start < times[i] < stop]
    points = ([(start, value_at(times, values, start))] + [(times[i], values[i]) for i in inner]
              + [(stop, value_at(times, values, stop))])
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
