# =============================================================================
# rate.py    Delay, power, crowbar and rate figures from waveforms
# =============================================================================
#
# Every figure takes lists of floats in seconds, volts and amperes. A supply
# current is the current drawn from the supply, which is -i(Vsource) in
# ngspice. An output's 50 % level is half of its own reference supply, never
# the middle of the input's swing.

import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass, field

from .waveform import WaveformError, crossing, integral, read_raw, value_at, vector, within_run


class RateError(Exception):
    pass


@dataclass(frozen=True)
class Delays:
    t_rise: float
    t_fall: float


@dataclass(frozen=True)
class RateCheck:
    """highs and lows are the extremes of each half-period as a share of the supply."""
    passed: bool
    reason: str
    duties: list = field(default_factory=list)
    highs: list = field(default_factory=list)
    lows: list = field(default_factory=list)


@dataclass(frozen=True)
class RateResult:
    rate: float
    failed_at: float | None
    tried: list


# -----------------------------------------------------------------------------
# Series and windows
# -----------------------------------------------------------------------------

def check_series(times, *series):
    if len(times) < 2:
        raise RateError(f"{len(times)} time points, fewer than two")
    for values in series:
        if len(values) != len(times):
            raise RateError(f"a waveform of {len(values)} points against {len(times)} time points")
        if not all(map(math.isfinite, values)):
            raise RateError("a waveform holds a value that is not a finite number")
    if not all(map(math.isfinite, times)) or any(b < a for a, b in zip(times, times[1:])):
        raise RateError("time points are not finite and in order")


def check_window(times, start, stop):
    """The window, with ends a rounding away from the run moved onto it."""
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise RateError(f"window from {start:.4g} to {stop:.4g} s is empty")
    try:
        return within_run(times, start, stop, "window")
    except WaveformError as error:
        raise RateError(str(error)) from None


def level_crossings(times, values, level, start, stop):
    """Crossings of level in [start, stop), as (time, rising), alternating by construction."""
    found = []
    above = values[0] > level
    for i in range(1, len(values)):
        now_above = values[i] > level
        if now_above == above:
            continue
        before, after = values[i - 1] - level, values[i] - level
        time = times[i - 1] + (times[i] - times[i - 1]) * before / (before - after)
        if start <= time < stop:
            found.append((time, now_above))
        above = now_above
    return found


def extreme(times, values, start, stop, pick, default):
    """Largest or least sample strictly inside (start, stop), else default."""
    inside = values[bisect_right(times, start):bisect_left(times, stop)]
    return pick(inside) if inside else default


# -----------------------------------------------------------------------------
# Delays
# -----------------------------------------------------------------------------

def input_edge(found, rising):
    direction = "rising" if rising else "falling"
    edges = [time for time, up in found if up == rising]
    if len(edges) != 1:
        raise RateError(f"{direction} input edge: the window holds {len(edges)}, not one")
    return edges[0]


def edge_delays(times, stimulus, response, input_levels, supply, inverting, start, stop, lead=0.0):
    """50 % of A to 50 % of Y for each output edge, the window holding one input period.

    Each output crossing is searched from lead seconds before its own input
    crossing up to stop. A receiver whose threshold lies low, such as the kit's,
    can switch before the input's midpoint, so compare passes half the input
    edge as lead and the delay may be negative.
    """
    check_series(times, stimulus, response)
    start, stop = check_window(times, start, stop)
    try:
        low, high = input_levels
    except (TypeError, ValueError):
        raise RateError(f"input levels {input_levels!r} are not a low and a high") from None
    if not high > low:
        raise RateError(f"input swing from {low:.4g} to {high:.4g} V does not rise")
    if not supply > 0:
        raise RateError(f"output reference supply {supply:.4g} V is not positive")

    found = level_crossings(times, stimulus, (low + high) / 2, start, stop)
    inputs = {rising: input_edge(found, rising) for rising in (True, False)}

    delays = {}
    for output_rising in (True, False):
        name = "rising output edge" if output_rising else "falling output edge"
        input_rising = output_rising != inverting
        t_in = inputs[input_rising]
        try:
            t_out = crossing(times, response, supply / 2, output_rising, max(t_in - lead, start), stop)
        except WaveformError as error:
            raise RateError(f"{name}: {error} after the input edge at {t_in:.4g} s") from None
        delays[output_rising] = t_out - t_in
    return Delays(t_rise=delays[True], t_fall=delays[False])


# -----------------------------------------------------------------------------
# Power and crowbar current
# -----------------------------------------------------------------------------

def average_power(times, supplies, start, stop):
    """Watts drawn from supplies mapping a name to (volts, drawn current)."""
    if not supplies:
        raise RateError("no supplies to average power over")
    check_series(times, *(currents for _, currents in supplies.values()))
    start, stop = check_window(times, start, stop)

    total = 0.0
    for name, (volts, currents) in supplies.items():
        if not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise RateError(f"supply {name} has no finite voltage")
        total += volts * integral(times, currents, start, stop) / (stop - start)
    return total


def crowbar_peak(times, drawn, load, start, stop):
    """Largest drawn supply current in the window less the current charging the load."""
    check_series(times, drawn, load)
    start, stop = check_window(times, start, stop)

    # a discharging load returns its charge to ground, so only charging is subtracted
    def through(time):
        return value_at(times, drawn, time) - max(value_at(times, load, time), 0.0)

    first, last = bisect_right(times, start), bisect_left(times, stop)
    inner = [drawn[i] - max(load[i], 0.0) for i in range(first, last)]
    return max([through(start), through(stop)] + inner)


# -----------------------------------------------------------------------------
# Rate check
# -----------------------------------------------------------------------------

def count_words(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def rate_failure(found, periods, highs, lows, duties, margin, duty):
    """The first reason the output fails, or an empty string."""
    if not found:
        return "output never toggles"
    for rising in (True, False):
        count = sum(1 for _, up in found if up == rising)
        if count != periods:
            noun = "rising crossing" if rising else "falling crossing"
            return f"{count_words(count, noun)} for {count_words(periods, 'period')}"
    for number, share in enumerate(highs, start=1):
        if share < 1 - margin:
            return f"high half-period {number} reaches {share:.3f} of supply"
    for number, share in enumerate(lows, start=1):
        if share > margin:
            return f"low half-period {number} reaches {share:.3f} of supply"
    for number, value in enumerate(duties, start=1):
        if not duty[0] <= value <= duty[1]:
            return f"duty {value:.3f} in period {number}"
    return ""


def check_rate(times, response, supply, period, start, stop, margin=0.1, duty=(0.4, 0.6)):
    """Whether the output follows a square input of the given period over the window.

    The window spans a whole number of input periods, at least two, so that every
    kind of half-period and one whole output period lie between crossings inside it.
    """
    check_series(times, response)
    start, stop = check_window(times, start, stop)
    if not period > 0:
        raise RateError(f"period {period:.4g} s is not positive")
    if not supply > 0:
        raise RateError(f"output reference supply {supply:.4g} V is not positive")
    if not 0 < margin < 0.5 or not 0 < duty[0] < duty[1] < 1:
        raise RateError(f"margin {margin} or duty window {duty} is not a share inside (0, 1)")
    periods = round((stop - start) / period)
    if periods < 2:
        raise RateError(f"window of {(stop - start) / period:.3g} periods holds fewer than two")

    # half-periods and output periods between crossings inside the window
    found = level_crossings(times, response, supply / 2, start, stop)
    highs, lows = [], []
    for (t0, up), (t1, _) in zip(found, found[1:]):
        pick, shares = (max, highs) if up else (min, lows)
        shares.append(extreme(times, response, t0, t1, pick, supply / 2) / supply)
    duties = [(found[i + 1][0] - found[i][0]) / (found[i + 2][0] - found[i][0])
              for i in range(len(found) - 2) if found[i][1]]

    reason = rate_failure(found, periods, highs, lows, duties, margin, duty)
    return RateCheck(not reason, reason, duties, highs, lows)


def rate_from_raw(path, output_name, supply, period, start, stop, **limits):
    """check_rate on one output of an ngspice ASCII raw file."""
    waves = read_raw(path)
    return check_rate(vector(waves, "time"), vector(waves, output_name),
                      supply, period, start, stop, **limits)


# -----------------------------------------------------------------------------
# Rate search
# -----------------------------------------------------------------------------

def bisect_rate(passes, low, high, runs, unit="Hz"):
    """Highest passing frequency from exactly runs calls of passes, bisected in log space.

    Neither end of (low, high) is run. With the same ends, the first runs of a
    longer search are those of a shorter one, so its rate lies in the shorter bracket.
    """
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise RateError(f"runs {runs!r} is not a whole number of at least 1")
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise RateError(f"bracket from {low:.4g} to {high:.4g} {unit} is not 0 < low < high")

    tried = []
    for _ in range(runs):
        frequency = math.sqrt(low * high)
        result = passes(frequency)
        if isinstance(result, RateCheck):
            result = result.passed
        if not isinstance(result, bool):
            raise RateError(f"rate check at {frequency:.4g} {unit} gave {result!r}, "
                            f"not a bool or a RateCheck")
        tried.append((frequency, result))
        if result:
            low = frequency
        else:
            high = frequency

    passed = [frequency for frequency, result in tried if result]
    failed = [frequency for frequency, result in tried if not result]
    if not passed:
        raise RateError(f"no frequency passed, down to {min(failed):.4g} {unit}")
    return RateResult(rate=max(passed), failed_at=min(failed) if failed else None, tried=tried)
