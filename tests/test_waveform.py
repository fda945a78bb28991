# =============================================================================
# test_waveform.py    Raw files and edge measurements
# =============================================================================

import pytest

from lumen_hyst.waveform import WaveformError, crossing, delay, integral, read_raw, transition, vector

NS = 1e-9


def raw_text(columns, points=None, flags="real"):
    names = list(columns)
    count = len(next(iter(columns.values())))
    lines = [
        "Title: * test",
        "Date: Sat Dec 19 00:00:00  2026",
        "Command: ngspice-45",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {count if points is None else points}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        values = [columns[name][point] for name in names]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def edge(t_start, t_stop, v_start, v_stop, points=101):
    times = [t_start + (t_stop - t_start) * i / (points - 1) for i in range(points)]
    values = [v_start + (v_stop - v_start) * i / (points - 1) for i in range(points)]
    return times, values


def pulse(rise_at, rise_time, fall_at, fall_time, high=3.3, stop=40 * NS, step=0.01 * NS):
    """A trapezoid sampled every step, with its own rise and fall times."""
    times = [i * step for i in range(round(stop / step) + 1)]

    def at(t):
        if t <= rise_at:
            return 0.0
        if t <= rise_at + rise_time:
            return high * (t - rise_at) / rise_time
        if t <= fall_at:
            return high
        if t <= fall_at + fall_time:
            return high * (1 - (t - fall_at) / fall_time)
        return 0.0

    return times, [at(t) for t in times]


# Raw files

def test_raw_file_is_read(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(raw_text({"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, 1.65, 3.3], "i(va)": [0.0, -1e-6, 0.0]}))
    waves = read_raw(path)
    assert waves["time"] == [0.0, 1e-9, 2e-9]
    assert vector(waves, "V(A)") == [0.0, 1.65, 3.3]
    assert waves["i(va)"][1] == -1e-6


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "point.raw"
    text = raw_text({"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, 1.65, 3.3]})
    path.write_text(text[:text.rindex("\t")])
    with pytest.raises(WaveformError, match="5 values for 3 points of 2 variables, so the file is cut short"):
        read_raw(path)


def test_raw_file_with_more_points_than_declared_fails(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(raw_text({"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, 1.65, 3.3]}, points=2))
    with pytest.raises(WaveformError, match="cut short"):
        read_raw(path)


@pytest.mark.parametrize("old, new, words", [
    ("\t1.650000000000000e+00", "\t1.65e+00V", "unparsed value '1.65e"),
    ("\t1.650000000000000e+00", "\tnan", "unparsed value 'nan'"),
    (" 1\t1.000000000000000e-09", " 7\t1.000000000000000e-09", "unparsed point line"),
    ("Variables:\n\t0\ttime", "Variables:\n\ttime", "unparsed variable line"),
    ("Flags: real", "Flags: complex", "not an ASCII real plot"),
    ("No. Points: 3\n", "", "no number of variables or points"),
    ("Values:\n", "", "no Values section"),
])
def test_garbled_raw_file_fails(tmp_path, old, new, words):
    path = tmp_path / "point.raw"
    text = raw_text({"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, 1.65, 3.3]})
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(WaveformError, match=words):
        read_raw(path)


def test_binary_raw_file_fails(tmp_path):
    path = tmp_path / "point.raw"
    path.write_bytes(b"Title: * test\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nBinary:\n\x00\x01")
    with pytest.raises(WaveformError, match="no Variables section"):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="raw file not found"):
        read_raw(tmp_path / "absent.raw")


def test_missing_vector_fails():
    with pytest.raises(WaveformError, match="no vector v\\(y\\)"):
        vector({"time": [0.0], "v(a)": [0.0]}, "v(y)")


# Crossings and delays

def test_crossing_is_interpolated():
    times, values = edge(0.0, 1 * NS, 0.0, 3.3)
    assert crossing(times, values, 1.65, rising=True) == pytest.approx(0.5 * NS)


def test_crossing_in_the_wrong_direction_is_not_taken():
    times, values = edge(0.0, 1 * NS, 3.3, 0.0)
    with pytest.raises(WaveformError, match="never rises through 1.65"):
        crossing(times, values, 1.65, rising=True)


def test_waveform_that_never_reaches_its_threshold_fails():
    times, values = edge(0.0, 1 * NS, 0.0, 1.6)
    with pytest.raises(WaveformError, match="never rises through 1.65 between"):
        crossing(times, values, 1.65, rising=True, start=0.0, stop=1 * NS)


def test_crossing_outside_the_window_is_not_taken():
    times, values = pulse(5 * NS, 1 * NS, 20 * NS, 1 * NS)
    with pytest.raises(WaveformError, match="never rises"):
        crossing(times, values, 1.65, rising=True, start=10 * NS, stop=40 * NS)


@pytest.mark.parametrize("rise_time, fall_time", [(0.2 * NS, 0.6 * NS), (0.6 * NS, 0.2 * NS)])
def test_rise_and_fall_transitions_that_differ(rise_time, fall_time):
    times, values = pulse(5 * NS, rise_time, 20 * NS, fall_time)
    assert transition(times, values, 3.3, True, 0.0, 15 * NS) == pytest.approx(0.8 * rise_time, rel=1e-6)
    assert transition(times, values, 3.3, False, 15 * NS, 40 * NS) == pytest.approx(0.8 * fall_time, rel=1e-6)


@pytest.mark.parametrize("rise_delay, fall_delay", [(0.3 * NS, 0.9 * NS), (0.9 * NS, 0.3 * NS)])
def test_rise_and_fall_delays_that_differ(rise_delay, fall_delay):
    # inverting: the output falls rise_delay after the input's rise, rises fall_delay after its fall
    times, stimulus = pulse(5 * NS, 1 * NS, 20 * NS, 1 * NS)
    _, inverted = pulse(5.5 * NS + rise_delay - 0.25 * NS, 0.5 * NS, 20.5 * NS + fall_delay - 0.25 * NS, 0.5 * NS)
    response = [3.3 - value for value in inverted]
    assert delay(times, stimulus, response, (1.65, 1.65), True, False, 0.0, 15 * NS) == \
        pytest.approx(rise_delay, abs=1e-15)
    assert delay(times, stimulus, response, (1.65, 1.65), False, True, 15 * NS, 40 * NS) == \
        pytest.approx(fall_delay, abs=1e-15)


def test_delay_of_an_early_threshold_is_negative():
    times, stimulus = pulse(5 * NS, 10 * NS, 30 * NS, 1 * NS)
    _, response = pulse(9 * NS, 0.1 * NS, 31 * NS, 0.1 * NS)
    assert delay(times, stimulus, response, (1.65, 1.65), True, True, 0.0, 25 * NS) < 0


def test_delay_against_a_core_output_uses_its_own_level():
    times, stimulus = pulse(5 * NS, 1 * NS, 20 * NS, 1 * NS)
    _, response = pulse(6 * NS, 0.2 * NS, 21 * NS, 0.2 * NS, high=1.2)
    assert delay(times, stimulus, response, (1.65, 0.6), True, True, 0.0, 15 * NS) == \
        pytest.approx(0.6 * NS, abs=1e-15)
    with pytest.raises(WaveformError, match="never rises"):
        delay(times, stimulus, response, (1.65, 1.65), True, True, 0.0, 15 * NS)


# Integrals

def test_integral_of_a_trapezoid():
    times, values = pulse(5 * NS, 1 * NS, 20 * NS, 1 * NS, high=1e-3)
    assert integral(times, values, 0.0, 40 * NS) == pytest.approx(1e-3 * 16 * NS, rel=1e-9)
    assert integral(times, values, 5.5 * NS, 6 * NS) == pytest.approx(1e-3 * 0.375 * NS, rel=1e-9)


def test_integral_outside_the_run_fails():
    times, values = edge(0.0, 1 * NS, 0.0, 1.0)
    with pytest.raises(WaveformError, match="outside the run"):
        integral(times, values, 0.0, 1.1 * NS)
