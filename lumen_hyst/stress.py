# =============================================================================
# stress.py    Largest voltage across thin-oxide device terminals
# =============================================================================

from dataclasses import dataclass
from itertools import combinations


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Peak:
    volts: float
    time: float
    device: str
    pair: tuple


def level(columns, terminal, index):
    """A terminal is a column name or a fixed voltage such as "0"."""
    if terminal in columns:
        return columns[terminal][index]
    try:
        return float(terminal)
    except ValueError:
        raise StressError(f"no column {terminal}; columns: {', '.join(columns)}") from None


def peak(times, columns, devices, start=None, stop=None):
    """Largest |V| between any two terminals of any device within [start, stop].

    devices maps a name to its terminals (drain, gate, source, bulk), each a
    column name or a fixed voltage.
    """
    inside = [i for i, t in enumerate(times)
              if (start is None or t >= start) and (stop is None or t <= stop)]
    if not inside:
        raise StressError(f"no time point between {start} and {stop} s")
    if not devices:
        raise StressError("no devices to judge")

    best = None
    for name, terminals in devices.items():
        for first, second in combinations(terminals, 2):
            for i in inside:
                volts = abs(level(columns, first, i) - level(columns, second, i))
                if best is None or volts > best.volts:
                    best = Peak(volts, times[i], name, (first, second))
    return best


def plateau_middle(times, stimulus):
    """Middle of the stimulus's top plateau, which parts its rising edge from its falling one."""
    top = max(stimulus)
    near = [i for i, value in enumerate(stimulus) if value >= top - 1e-6 * max(abs(top), 1.0)]
    first, last = near[0], near[-1]
    if first == 0 or last == len(stimulus) - 1:
        raise StressError("the stimulus does not rise and fall again within the run")
    return (times[first] + times[last]) / 2


def edge_peaks(times, columns, devices, stimulus):
    """Peak on the stimulus's rising edge and on its falling edge."""
    middle = plateau_middle(times, columns[stimulus])
    return peak(times, columns, devices, stop=middle), peak(times, columns, devices, start=middle)
