# =============================================================================
# test_stress.py    Thin-oxide stress over both edges of a drive
# =============================================================================

import pytest

from lumen_hyst.stress import StressError, edge_peaks, peak, plateau_middle

from test_waveform import NS, pulse

VDD = 1.2


def driver(rise_kick, fall_kick):
    """A thin inverter's gate and drain with a kick on each edge of the stimulus.

    The gate overshoots vdd by rise_kick as the stimulus rises and undershoots
    ground by fall_kick as it falls.
    """
    times, stimulus = pulse(5 * NS, 0.1 * NS, 20 * NS, 0.1 * NS, high=3.3)
    gate, drain = [], []
    for t, a in zip(times, stimulus):
        g = VDD if a > 1.65 else 0.0
        if 5.2 * NS <= t <= 5.4 * NS:
            g = VDD + rise_kick
        if 20.2 * NS <= t <= 20.4 * NS:
            g = -fall_kick
        gate.append(g)
        drain.append(VDD - g if 0 <= g <= VDD else (0.0 if g > VDD else VDD))
    columns = {"time": times, "v(a)": stimulus, "v(tg)": gate, "v(y)": drain, "v(vdd)": [VDD] * len(times)}
    devices = {"thin NMOS": ("v(y)", "v(tg)", "0", "0"),
               "thin PMOS": ("v(y)", "v(tg)", "v(vdd)", "v(vdd)")}
    return times, columns, devices


@pytest.mark.parametrize("rise_kick, fall_kick", [(0.05, 0.2), (0.2, 0.05)])
def test_each_edge_has_its_own_peak(rise_kick, fall_kick):
    times, columns, devices = driver(rise_kick, fall_kick)
    rising, falling = edge_peaks(times, columns, devices, "v(a)")
    assert rising.volts == pytest.approx(VDD + rise_kick)
    assert falling.volts == pytest.approx(VDD + fall_kick)
    assert peak(times, columns, devices).volts == pytest.approx(VDD + max(rise_kick, fall_kick))


def test_rising_only_reading_misses_the_falling_peak():
    times, columns, devices = driver(0.05, 0.2)
    middle = plateau_middle(times, columns["v(a)"])
    rising_only = peak(times, columns, devices, stop=middle)
    assert rising_only.volts == pytest.approx(1.25)
    assert max(p.volts for p in edge_peaks(times, columns, devices, "v(a)")) == pytest.approx(1.40)


def test_falling_peak_names_the_gate_and_its_time():
    times, columns, devices = driver(0.05, 0.2)
    _, falling = edge_peaks(times, columns, devices, "v(a)")
    assert "v(tg)" in falling.pair
    assert 20.2 * NS <= falling.time <= 20.4 * NS


def test_missing_column_fails():
    times, columns, devices = driver(0.05, 0.2)
    del columns["v(tg)"]
    with pytest.raises(StressError, match="no column v\\(tg\\)"):
        peak(times, columns, devices)


def test_empty_window_fails():
    times, columns, devices = driver(0.05, 0.2)
    with pytest.raises(StressError, match="no time point"):
        peak(times, columns, devices, start=1.0, stop=2.0)


def test_stimulus_that_never_falls_fails():
    times, stimulus = pulse(5 * NS, 0.1 * NS, 50 * NS, 0.1 * NS)
    with pytest.raises(StressError, match="does not rise and fall"):
        plateau_middle(times, stimulus)
