# =============================================================================
# test_rate.py    Delay, power, crowbar and rate figures
# =============================================================================

import math

import pytest

from lumen_hyst.rate import (Delays, RateCheck, RateError, average_power, bisect_rate, check_rate,
                             crowbar_peak, edge_delays, rate_from_raw)
from lumen_hyst.waveform import WaveformError

from test_waveform import raw_text

NS = 1e-9
PERIOD = 10 * NS
FIRST = 5 * NS
START = FIRST - PERIOD / 4
CYCLES = 4


def square(duties=0.5, highs=1.0, lows=0.0, supply=1.2, period=PERIOD, cycles=CYCLES, edge=0.2 * NS):
    """Output rising at 5 ns plus whole periods, with each edge passing half the supply at its middle.

    duties, highs and lows are shares, one for all cycles or one a cycle. Low half-period k
    follows the fall of cycle k.
    """
    duties, highs, lows = (value if isinstance(value, list) else [value] * cycles
                           for value in (duties, highs, lows))
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = FIRST + k * period
        fall = rise + duties[k] * period
        before = 0.0 if k == 0 else lows[k - 1]
        points += [(rise - edge / 2, before), (rise, 0.5), (rise + edge / 2, highs[k]),
                   (fall - edge / 2, highs[k]), (fall, 0.5), (fall + edge / 2, lows[k])]
    points.append((FIRST + cycles * period, lows[-1]))
    return [time for time, _ in points], [share * supply for _, share in points]


def window(periods=CYCLES - 1):
    return START, START + periods * PERIOD


def trapezoid(edges, high, stop, ramp=1 * NS):
    """Waveform starting at 0 V whose ramps of the given length are centred on each edge time."""
    points, value = [(0.0, 0.0)], 0.0
    for time in edges:
        points += [(time - ramp / 2, value), (time + ramp / 2, high - value)]
        value = high - value
    points.append((stop, value))
    return [time for time, _ in points], [volts for _, volts in points]


def resample(times, values, grid):
    out = []
    for time in grid:
        i = next(i for i in range(1, len(times)) if times[i] >= time)
        share = (time - times[i - 1]) / (times[i] - times[i - 1]) if times[i] > times[i - 1] else 1.0
        out.append(values[i - 1] + share * (values[i] - values[i - 1]))
    return out


# -----------------------------------------------------------------------------
# Duty window
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("duty, passed", [(0.399, False), (0.401, True), (0.599, True), (0.601, False)])
def test_duty_at_each_limit(duty, passed):
    found = check_rate(*square(duties=duty), 1.2, PERIOD, *window())
    assert found.passed is passed
    assert found.duties == pytest.approx([duty] * (CYCLES - 2))
    if not passed:
        assert found.reason == f"duty {duty:.3f} in period 1"


@pytest.mark.parametrize("duties, period", [([0.5, 0.5, 0.612, 0.5], 3), ([0.5, 0.612, 0.5, 0.5], 2)])
def test_duty_failure_names_its_period(duties, period):
    found = check_rate(*square(duties=duties, cycles=4), 1.2, PERIOD, *window(periods=4))
    assert not found.passed
    assert found.reason == f"duty 0.612 in period {period}"


def test_narrower_duty_window_is_taken():
    assert not check_rate(*square(duties=0.44), 1.2, PERIOD, *window(), duty=(0.45, 0.55)).passed


# -----------------------------------------------------------------------------
# Rail margins
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("high, passed", [(0.899, False), (0.901, True)])
def test_high_half_period_at_the_margin(high, passed):
    found = check_rate(*square(highs=[1.0, high, 1.0, 1.0]), 1.2, PERIOD, *window())
    assert found.passed is passed
    assert found.highs == pytest.approx([1.0, high, 1.0])
    if not passed:
        assert found.reason == "high half-period 2 reaches 0.899 of supply"


@pytest.mark.parametrize("low, passed", [(0.101, False), (0.099, True)])
def test_low_half_period_at_the_margin(low, passed):
    found = check_rate(*square(lows=[0.0, low, 0.0, 0.0]), 1.2, PERIOD, *window())
    assert found.passed is passed
    assert found.lows == pytest.approx([0.0, low])
    if not passed:
        assert found.reason == "low half-period 2 reaches 0.101 of supply"


@pytest.mark.parametrize("first, second", [(0.95, 0.85), (0.85, 0.95)])
def test_half_period_takes_its_extreme_in_either_order(first, second):
    times, values = square(highs=[1.0, 0.8, 1.0, 1.0], lows=[0.0, 0.2, 0.0, 0.0])
    bumps = [(16 * NS, first), (18 * NS, second), (21 * NS, 1 - first), (23 * NS, 1 - second)]
    points = sorted(list(zip(times, values)) + [(time, share * 1.2) for time, share in bumps])
    found = check_rate([time for time, _ in points], [volts for _, volts in points], 1.2, PERIOD, *window())
    assert found.highs[1] == pytest.approx(0.95)
    assert found.lows[1] == pytest.approx(0.05)
    assert found.passed


def test_wider_margin_is_taken():
    assert check_rate(*square(highs=0.85), 1.2, PERIOD, *window(), margin=0.2).passed


# -----------------------------------------------------------------------------
# Outputs that do not follow
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [0.0, 1.2])
def test_flat_output_never_toggles(level):
    times = [0.0, 50 * NS]
    found = check_rate(times, [level, level], 1.2, PERIOD, *window())
    assert found == RateCheck(False, "output never toggles")


def test_output_at_half_the_input_rate_fails():
    times, values = square(period=2 * PERIOD, cycles=3)
    found = check_rate(times, values, 1.2, PERIOD, *window(periods=4))
    assert not found.passed
    assert found.reason == "2 rising crossings for 4 periods"


def test_output_at_twice_the_input_rate_fails():
    times, values = square(period=PERIOD / 2, cycles=8)
    found = check_rate(times, values, 1.2, PERIOD, *window())
    assert found.reason == "6 rising crossings for 3 periods"


def test_output_with_a_missing_fall_fails():
    # the second high half-period never comes down, so one fall and one rise are lost
    times, values = square()
    kept = [i for i, time in enumerate(times) if not 19 * NS < time < 26 * NS]
    found = check_rate([times[i] for i in kept], [values[i] for i in kept], 1.2, PERIOD, *window())
    assert found.reason == "2 rising crossings for 3 periods"


def test_output_that_stops_late_in_the_window_fails():
    # the output rises a third time and stays high
    times, values = square()
    kept = [i for i, time in enumerate(times) if time <= 26 * NS]
    times = [times[i] for i in kept] + [FIRST + CYCLES * PERIOD]
    values = [values[i] for i in kept] + [1.2]
    found = check_rate(times, values, 1.2, PERIOD, *window())
    assert found.reason == "2 falling crossings for 3 periods"


# -----------------------------------------------------------------------------
# Input that cannot be judged
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("change, words", [
    (lambda t, v: ([], []), "fewer than two"),
    (lambda t, v: (t, v[:-1]), "points against"),
    (lambda t, v: (t, v[:3] + [math.nan] + v[4:]), "not a finite number"),
    (lambda t, v: (t[:3] + [t[5]] + t[4:], v), "not finite and in order"),
])
def test_garbled_waveform_fails(change, words):
    with pytest.raises(RateError, match=words):
        check_rate(*change(*square()), 1.2, PERIOD, *window())


@pytest.mark.parametrize("arguments, words", [
    ((1.2, PERIOD, START, START + 5 * PERIOD), "outside the run"),
    ((1.2, PERIOD, -1 * NS, 20 * NS), "outside the run"),
    ((1.2, PERIOD, 20 * NS, 20 * NS), "is empty"),
    ((1.2, 0.0, *window()), "period 0 s is not positive"),
    ((1.2, -PERIOD, *window()), "not positive"),
    ((0.0, PERIOD, *window()), "supply 0 V is not positive"),
    ((1.2, PERIOD, START, START + 1.4 * PERIOD), "fewer than two"),
])
def test_unjudgeable_rate_check_raises(arguments, words):
    with pytest.raises(RateError, match=words):
        check_rate(*square(), *arguments)


def test_window_end_a_rounding_past_the_run_is_taken():
    times, values = square()
    end = times[-1]
    assert check_rate(times, values, 1.2, PERIOD, START, end * (1 + 1e-12)) == \
        check_rate(times, values, 1.2, PERIOD, START, end)
    with pytest.raises(RateError, match="outside the run"):
        check_rate(times, values, 1.2, PERIOD, START, times[-1] * (1 + 1e-6))


# -----------------------------------------------------------------------------
# Edge delays
# -----------------------------------------------------------------------------

def delay_case(t_rise, t_fall, inverting, out_high=1.2, in_high=3.3):
    """Input rising at 5 ns and falling at 25 ns with 1 ns edges, output from the given delays."""
    stop = 40 * NS
    in_times, in_values = trapezoid([5 * NS, 25 * NS], in_high, stop)
    first, second = (5 * NS + t_fall, 25 * NS + t_rise) if inverting else \
                    (5 * NS + t_rise, 25 * NS + t_fall)
    out_times, out_values = trapezoid([first, second], out_high, stop, ramp=0.1 * NS)
    if inverting:
        out_values = [out_high - volts for volts in out_values]
    grid = sorted(set(in_times + out_times))
    return grid, resample(in_times, in_values, grid), resample(out_times, out_values, grid)


@pytest.mark.parametrize("inverting", [True, False])
@pytest.mark.parametrize("t_rise, t_fall", [(1.2 * NS, 0.4 * NS), (0.4 * NS, 1.2 * NS)])
def test_delays_go_to_their_own_output_edge(inverting, t_rise, t_fall):
    times, stimulus, response = delay_case(t_rise, t_fall, inverting)
    found = edge_delays(times, stimulus, response, (0.0, 3.3), 1.2, inverting, 0.0, 40 * NS)
    assert found == Delays(t_rise=pytest.approx(t_rise, abs=1e-15), t_fall=pytest.approx(t_fall, abs=1e-15))


def test_core_output_from_an_io_input_uses_both_levels():
    # the input passes 1.65 V half a ramp into its edge, but 0.6 V earlier, so only the right levels give 0.7 ns
    times, stimulus, response = delay_case(0.7 * NS, 0.7 * NS, inverting=False)
    found = edge_delays(times, stimulus, response, (0.0, 3.3), 1.2, False, 0.0, 40 * NS)
    assert found.t_rise == pytest.approx(0.7 * NS, abs=1e-15)
    assert found.t_fall == pytest.approx(0.7 * NS, abs=1e-15)

    with pytest.raises(RateError, match="rising output edge: waveform never rises through 1.65"):
        edge_delays(times, stimulus, response, (0.0, 3.3), 3.3, False, 0.0, 40 * NS)
    wrong = edge_delays(times, stimulus, response, (0.0, 1.2), 1.2, False, 0.0, 40 * NS)
    assert wrong.t_rise != pytest.approx(0.7 * NS, abs=1e-12)


def test_output_ahead_of_the_input_midpoint_within_the_lead():
    # a low threshold switches 0.3 ns before the input's midpoint, as the kit's receiver can
    times, stimulus, response = delay_case(-0.3 * NS, 0.7 * NS, inverting=False)
    found = edge_delays(times, stimulus, response, (0.0, 3.3), 1.2, False, 0.0, 40 * NS, lead=0.5 * NS)
    assert found.t_rise == pytest.approx(-0.3 * NS, abs=1e-15)
    assert found.t_fall == pytest.approx(0.7 * NS, abs=1e-15)
    with pytest.raises(RateError, match="rising output edge"):
        edge_delays(times, stimulus, response, (0.0, 3.3), 1.2, False, 0.0, 40 * NS, lead=0.2 * NS)


def test_output_edge_that_never_comes_fails():
    times, stimulus, response = delay_case(0.7 * NS, 0.7 * NS, inverting=False)
    stuck = [volts if time < 20 * NS else 1.2 for time, volts in zip(times, response)]
    with pytest.raises(RateError, match="falling output edge"):
        edge_delays(times, stimulus, stuck, (0.0, 3.3), 1.2, False, 0.0, 40 * NS)


def test_output_edge_past_the_window_fails():
    times, stimulus, response = delay_case(0.7 * NS, 0.7 * NS, inverting=True)
    with pytest.raises(RateError, match="rising output edge"):
        edge_delays(times, stimulus, response, (0.0, 3.3), 1.2, True, 0.0, 25.5 * NS)


@pytest.mark.parametrize("start, stop, words", [
    (10 * NS, 40 * NS, "rising input edge: the window holds 0"),
    (0.0, 20 * NS, "falling input edge: the window holds 0"),
])
def test_window_without_one_input_period_fails(start, stop, words):
    times, stimulus, response = delay_case(0.7 * NS, 0.7 * NS, inverting=False)
    with pytest.raises(RateError, match=words):
        edge_delays(times, stimulus, response, (0.0, 3.3), 1.2, False, start, stop)


def test_two_input_periods_in_the_window_fail():
    in_times, stimulus = trapezoid([5 * NS, 15 * NS, 25 * NS, 35 * NS], 3.3, 50 * NS)
    with pytest.raises(RateError, match="rising input edge: the window holds 2"):
        edge_delays(in_times, stimulus, stimulus, (0.0, 3.3), 3.3, False, 0.0, 50 * NS)


@pytest.mark.parametrize("levels", [(3.3, 0.0), (1.65,), None])
def test_garbled_input_levels_fail(levels):
    times, stimulus, response = delay_case(0.7 * NS, 0.7 * NS, inverting=False)
    with pytest.raises(RateError, match="input"):
        edge_delays(times, stimulus, response, levels, 1.2, False, 0.0, 40 * NS)


# -----------------------------------------------------------------------------
# Power and crowbar current
# -----------------------------------------------------------------------------

def test_average_power_of_constant_currents():
    times = [0.0, 50 * NS, 100 * NS, 200 * NS]
    supplies = {"iovdd": (3.3, [2e-3] * 4), "vdd": (1.2, [0.5e-3] * 4)}
    assert average_power(times, supplies, 0.0, 200 * NS) == pytest.approx(3.3 * 2e-3 + 1.2 * 0.5e-3)


def test_average_power_over_whole_periods_of_a_square_current():
    times, currents = trapezoid([10 * NS, 60 * NS, 110 * NS, 160 * NS], 1e-3, 200 * NS, ramp=2 * NS)
    assert average_power(times, {"iovdd": (3.3, currents)}, 0.0, 200 * NS) == pytest.approx(3.3 * 0.5e-3)


def test_supply_returning_current_lowers_power():
    times = [0.0, 100 * NS]
    supplies = {"iovdd": (3.3, [1e-3, 1e-3]), "vdd": (1.2, [-1e-3, -1e-3])}
    assert average_power(times, supplies, 0.0, 100 * NS) == pytest.approx(2.1e-3)


@pytest.mark.parametrize("supplies, start, stop, words", [
    ({}, 0.0, 100 * NS, "no supplies"),
    ({"iovdd": (3.3, [1e-3, 1e-3])}, 0.0, 150 * NS, "outside the run"),
    ({"iovdd": (3.3, [1e-3, 1e-3])}, -10 * NS, 50 * NS, "outside the run"),
    ({"iovdd": (3.3, [1e-3])}, 0.0, 100 * NS, "points against"),
    ({"iovdd": (math.nan, [1e-3, 1e-3])}, 0.0, 100 * NS, "no finite voltage"),
    ({"iovdd": ([3.3, 3.3], [1e-3, 1e-3])}, 0.0, 100 * NS, "no finite voltage"),
])
def test_unjudgeable_power_raises(supplies, start, stop, words):
    with pytest.raises(RateError, match=words):
        average_power([0.0, 100 * NS], supplies, start, stop)


@pytest.mark.parametrize("peak_at", [20 * NS, 80 * NS])
def test_crowbar_peak_in_either_half(peak_at):
    times = [i * NS for i in range(101)]
    drawn = [1e-6 + (50e-6 if abs(time - peak_at) < 0.5 * NS else 0.0) for time in times]
    other = 100 * NS - peak_at
    drawn[round(other / NS)] = 30e-6
    assert crowbar_peak(times, drawn, [0.0] * 101, 0.0, 100 * NS) == pytest.approx(51e-6)


def test_charging_load_is_subtracted():
    times = [0.0, 10 * NS, 20 * NS, 30 * NS]
    drawn = [0.0, 80e-6, 20e-6, 0.0]
    load = [0.0, 70e-6, 0.0, 0.0]
    assert crowbar_peak(times, drawn, load, 0.0, 30 * NS) == pytest.approx(20e-6)


def test_discharging_load_is_not_added():
    times = [0.0, 10 * NS, 20 * NS, 30 * NS]
    drawn = [0.0, 15e-6, 20e-6, 0.0]
    load = [0.0, -70e-6, 0.0, 0.0]
    assert crowbar_peak(times, drawn, load, 0.0, 30 * NS) == pytest.approx(20e-6)


@pytest.mark.parametrize("load, peak", [([0.0, 0.0, -80e-6], 20e-6), ([0.0, 0.0, 20e-6], 10e-6)])
def test_crowbar_peak_between_samples_at_the_window_end(load, peak):
    times = [0.0, 10 * NS, 20 * NS]
    assert crowbar_peak(times, [0.0, 0.0, 40e-6], load, 0.0, 15 * NS) == pytest.approx(peak)


def test_crowbar_peak_outside_the_window_is_not_taken():
    times = [i * NS for i in range(101)]
    drawn = [90e-6 if i == 5 else 10e-6 for i in range(101)]
    assert crowbar_peak(times, drawn, [0.0] * 101, 10 * NS, 100 * NS) == pytest.approx(10e-6)


@pytest.mark.parametrize("drawn, load, start, stop, words", [
    ([1e-6] * 3, [0.0] * 2, 0.0, 20 * NS, "points against"),
    ([1e-6] * 3, [0.0] * 3, 0.0, 30 * NS, "outside the run"),
    ([1e-6, math.inf, 1e-6], [0.0] * 3, 0.0, 20 * NS, "not a finite number"),
])
def test_unjudgeable_crowbar_raises(drawn, load, start, stop, words):
    with pytest.raises(RateError, match=words):
        crowbar_peak([0.0, 10 * NS, 20 * NS], drawn, load, start, stop)


# -----------------------------------------------------------------------------
# Rate search
# -----------------------------------------------------------------------------

def step(limit):
    calls = []

    def passes(frequency):
        calls.append(frequency)
        return frequency <= limit

    return passes, calls


@pytest.mark.parametrize("runs", [1, 6, 10])
def test_bisection_brackets_a_known_limit(runs):
    passes, calls = step(300e6)
    found = bisect_rate(passes, 10e6, 3e9, runs)
    assert len(calls) == runs
    assert [frequency for frequency, _ in found.tried] == calls
    assert 10e6 not in calls and 3e9 not in calls
    assert found.rate <= 300e6
    if found.failed_at is not None:
        assert found.failed_at > 300e6
        assert found.failed_at / found.rate == pytest.approx((3e9 / 10e6) ** (0.5 ** runs))


def test_first_run_is_the_geometric_middle():
    passes, calls = step(300e6)
    bisect_rate(passes, 10e6, 1e9, 1)
    assert calls == [pytest.approx(100e6)]


def test_ten_runs_lie_inside_the_six_run_bracket():
    six = bisect_rate(step(123e6)[0], 1e6, 1e9, 6)
    ten = bisect_rate(step(123e6)[0], 1e6, 1e9, 10)
    assert ten.tried[:6] == six.tried
    assert six.rate <= ten.rate < six.failed_at
    assert six.rate < ten.failed_at <= six.failed_at


def test_all_passing_has_no_failure():
    found = bisect_rate(lambda frequency: True, 1e6, 1e9, 4)
    assert found.failed_at is None
    assert found.rate == max(frequency for frequency, _ in found.tried)


def test_rate_checks_are_taken_as_results():
    checks = {True: RateCheck(True, ""), False: RateCheck(False, "output never toggles")}
    found = bisect_rate(lambda frequency: checks[frequency <= 50e6], 1e6, 1e9, 6)
    assert found.rate <= 50e6 < found.failed_at


def test_nothing_passing_names_the_lowest_tried():
    # three failures halve the log bracket three times from its top
    passes, calls = step(1e3)
    with pytest.raises(RateError, match="no frequency passed, down to 2.371e\\+06 Hz"):
        bisect_rate(passes, 1e6, 1e9, 3)
    assert min(calls) == pytest.approx(1e6 * 1e3 ** (1 / 8))


def test_unit_is_named_in_the_message():
    with pytest.raises(RateError, match="down to 2.371 MHz"):
        bisect_rate(lambda frequency: False, 1.0, 1e3, 3, unit="MHz")


@pytest.mark.parametrize("low, high, runs, words", [
    (1e6, 1e9, 0, "whole number of at least 1"),
    (1e6, 1e9, 2.0, "whole number"),
    (1e6, 1e9, True, "whole number"),
    (1e9, 1e6, 3, "not 0 < low < high"),
    (1e6, 1e6, 3, "not 0 < low < high"),
    (0.0, 1e9, 3, "not 0 < low < high"),
    (math.nan, 1e9, 3, "not 0 < low < high"),
])
def test_bad_search_arguments_raise(low, high, runs, words):
    with pytest.raises(RateError, match=words):
        bisect_rate(lambda frequency: True, low, high, runs)


def test_check_giving_no_verdict_raises():
    with pytest.raises(RateError, match="gave None, not a bool or a RateCheck"):
        bisect_rate(lambda frequency: None, 1e6, 1e9, 3)


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

def write_square(path, **shape):
    times, values = square(**shape)
    path.write_text(raw_text({"time": times, "v(y)": values}))
    return path


def test_rate_from_a_raw_file(tmp_path):
    path = write_square(tmp_path / "rate.raw")
    assert rate_from_raw(path, "v(y)", 1.2, PERIOD, *window()).passed
    path = write_square(tmp_path / "slow.raw", highs=0.85)
    found = rate_from_raw(path, "V(Y)", 1.2, PERIOD, *window())
    assert found.reason == "high half-period 1 reaches 0.850 of supply"
    assert rate_from_raw(path, "v(y)", 1.2, PERIOD, *window(), margin=0.2).passed


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(WaveformError, match="raw file not found"):
        rate_from_raw(tmp_path / "absent.raw", "v(y)", 1.2, PERIOD, *window())


def test_garbled_value_line_raises(tmp_path):
    path = write_square(tmp_path / "rate.raw")
    lines = path.read_text().splitlines()
    index = lines.index("Values:") + 6
    lines[index] = "\t1.2e+0O"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="unparsed value"):
        rate_from_raw(path, "v(y)", 1.2, PERIOD, *window())


def test_raw_file_without_the_output_raises(tmp_path):
    path = write_square(tmp_path / "rate.raw")
    with pytest.raises(WaveformError, match="no vector v\\(z\\)"):
        rate_from_raw(path, "v(z)", 1.2, PERIOD, *window())
