# =============================================================================
# test_reversal.py    Core pin kick of the pad reversal bench
# =============================================================================

import pytest

from lumen_hyst import reversal
from lumen_hyst.reversal import ReversalError, lane_figures, read_schedule
from lumen_hyst.thresholds import ThresholdError

from test_thresholds import write_wrdata

NS = 1e-9
VCORE = 1.2
LAST = 200

# Windows in ns, around core crossings at 45 and 135 ns
WINDOWS = {"rise": (10, 50, 80), "fall": (100, 140, 170)}

# Slow approaches, 0.125 mV/ns, then 50 mV back from the reversal point
PAD = [(0, 0.0), (10, 1.695), (50, 1.70), (52, 1.65), (80, 1.65), (90, 3.3), (100, 1.105),
       (140, 1.10), (142, 1.15), (170, 1.15), (180, 0.0), (LAST, 0.0)]


def core(rise_kick, fall_kick, vcore=VCORE, inverting=False):
    """Breakpoints (ns, V) of a core pin that kicks back by a fraction of vcore in each hold."""
    points = [(0, 0.0), (40, 0.0), (50, vcore), (60, vcore * (1 - rise_kick)), (70, vcore),
              (130, vcore), (140, 0.0), (150, vcore * fall_kick), (160, 0.0), (LAST, 0.0)]
    if inverting:
        return [(t, vcore - v) for t, v in points]
    return points


def sampled(points):
    """A piecewise-linear wave at every nanosecond."""
    values = []
    for t in range(LAST + 1):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
    return values


def run_folder(tmp_path, lanes, supply=None, windows=None, pad=PAD):
    """reversal.txt and schedule.txt for lanes given as {lane: core breakpoints}."""
    columns = {"time": [t * NS for t in range(LAST + 1)],
               "v(vdd)": sampled(supply or [(0, VCORE), (LAST, VCORE)])}
    for lane, points in lanes.items():
        columns[f"v(pad_{lane})"] = sampled(pad)
        columns[f"v(core_{lane})"] = sampled(points)
    write_wrdata(tmp_path / "reversal.txt", columns)

    lines = []
    for lane in lanes:
        for edge, times in (windows or WINDOWS).items():
            lines.append(f"{lane} {edge} " + " ".join(f"{t * NS:.6e}" for t in times))
    (tmp_path / "schedule.txt").write_text("\n".join(reversed(lines)) + "\n\n")
    return tmp_path


def edit_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")


# Limit

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kick", [0.1005, 0.0995])
def test_kick_either_side_of_the_limit(tmp_path, edge, kick):
    kicks = {"rise": 0.0, "fall": 0.0, edge: kick}
    figures = lane_figures(run_folder(tmp_path, {"st_a": core(kicks["rise"], kicks["fall"])}),
                           ["st_a"])
    assert figures[f"st_a_kick_{edge}"] == pytest.approx(kick, abs=1e-7)
    assert (figures["st_a_kick"] > 0.1) == (kick > 0.1)


def test_pin_that_only_moves_on_reads_zero(tmp_path):
    figures = lane_figures(run_folder(tmp_path, {"st_a": core(0.0, 0.0)}), ["st_a"])
    assert figures == {"st_a_kick_rise": 0.0, "st_a_kick_fall": 0.0, "st_a_kick": 0.0}


def test_dip_before_the_reversal_is_left_out(tmp_path):
    points = [(0, 0.0), (40, 0.0), (46, VCORE), (48, 0.8), (50, VCORE),
              (130, VCORE), (140, 0.0), (LAST, 0.0)]
    figures = lane_figures(run_folder(tmp_path, {"st_a": points}), ["st_a"])
    assert figures["st_a_kick_rise"] == 0.0


def test_kick_against_hand_value(tmp_path):
    # vcore 1.08 V. The pin overshoots to 1.13 V at 48 ns and is back at
    # 1.08 V at the reversal (50 ns); that settling is no kick. In the hold it
    # falls to 1.00 V at 60 ns, while vdd climbs linearly from 1.08 V at 50 ns
    # to 1.12 V at 80 ns (mean 1.10 V over the hold). Kick on the rising edge
    # = (1.08 - 1.00) / 1.10 = 0.0727273.
    points = [(0, 0.0), (40, 0.0), (48, 1.13), (50, 1.08), (60, 1.00), (70, 1.08),
              (130, 1.08), (140, 0.0), (LAST, 0.0)]
    supply = [(0, 1.08), (50, 1.08), (80, 1.12), (90, 1.08), (LAST, 1.08)]
    figures = lane_figures(run_folder(tmp_path, {"st_a": points}, supply), ["st_a"])
    assert figures["st_a_kick_rise"] == pytest.approx(0.08 / 1.10, abs=1e-7)
    assert figures["st_a_kick_fall"] == 0.0


def test_move_after_a_rise_in_the_hold_counts_from_its_top(tmp_path):
    # The pin climbs on from 1.08 to 1.15 V in the hold, then falls to 1.05 V:
    # the move back is 0.10 V, of a mean vcore of 1.2 V.
    points = [(0, 0.0), (40, 0.0), (50, 1.08), (60, 1.15), (70, 1.05), (80, 1.2),
              (130, 1.2), (140, 0.0), (LAST, 0.0)]
    figures = lane_figures(run_folder(tmp_path, {"st_a": points}), ["st_a"])
    assert figures["st_a_kick_rise"] == pytest.approx(0.10 / VCORE, abs=1e-7)


# Worst of two edges and lanes

@pytest.mark.parametrize("rise, fall", [(0.03, 0.12), (0.12, 0.03)])
def test_lane_figure_is_the_larger_edge(tmp_path, rise, fall):
    figures = lane_figures(run_folder(tmp_path, {"st_a": core(rise, fall)}), ["st_a"])
    assert figures["st_a_kick_rise"] == pytest.approx(rise, abs=1e-7)
    assert figures["st_a_kick_fall"] == pytest.approx(fall, abs=1e-7)
    assert figures["st_a_kick"] == pytest.approx(0.12, abs=1e-7)


@pytest.mark.parametrize("first, second", [(0.02, 0.15), (0.15, 0.02)])
def test_each_lane_reports_its_own_kick(tmp_path, first, second):
    folder = run_folder(tmp_path, {"st_a": core(first, 0.0), "st_b": core(0.0, second)})
    figures = lane_figures(folder, ["st_a", "st_b"])
    assert figures["st_a_kick"] == pytest.approx(first, abs=1e-7)
    assert figures["st_b_kick"] == pytest.approx(second, abs=1e-7)
    assert figures["st_a_kick_fall"] == 0.0 and figures["st_b_kick_rise"] == 0.0


def test_inverting_pin_is_measured_towards_its_previous_level(tmp_path):
    # The pin falls while the pad rises, so the rising-edge kick is upwards
    figures = lane_figures(run_folder(tmp_path, {"st_a": core(0.07, 0.04, inverting=True)}),
                           ["st_a"])
    assert figures["st_a_kick_rise"] == pytest.approx(0.07, abs=1e-7)
    assert figures["st_a_kick_fall"] == pytest.approx(0.04, abs=1e-7)


# Schedule

def test_schedule_in_any_order_with_blank_lines(tmp_path):
    path = tmp_path / "schedule.txt"
    path.write_text("\nst_b fall 1e-7 1.4e-7 1.7e-7\n\nst_a rise 1e-8 5e-8 8e-8\n")
    assert read_schedule(path) == {
        ("st_b", "fall"): reversal.Window(1e-7, 1.4e-7, 1.7e-7),
        ("st_a", "rise"): reversal.Window(1e-8, 5e-8, 8e-8)}


@pytest.mark.parametrize("line, words", [
    ("st_a rise 1e-8 5e-8", "schedule.txt:3: unparsed line 'st_a rise 1e-8 5e-8'"),
    ("st_a rise 1e-8 5e-8 8e-8x", "schedule.txt:3: unparsed line"),
    ("st_a rise 1e-8 5e-8 nan", "schedule.txt:3: unparsed line"),
    ("st_a up 1e-8 5e-8 8e-8", "schedule.txt:3: unknown edge 'up'"),
    ("st_a fall 1e-8 5e-8 8e-8", "schedule.txt:3: st_a fall given twice"),
    ("st_c rise 5e-8 1e-8 8e-8", "schedule.txt:3: st_c rise times .* not in the order"),
    ("st_c rise 1e-8 8e-8 8e-8", "not in the order start, reversal, end"),
])
def test_garbled_schedule_fails(tmp_path, line, words):
    folder = run_folder(tmp_path, {"st_a": core(0.0, 0.0)})
    edit_line(folder / "schedule.txt", 3, line)
    with pytest.raises(ReversalError, match=words):
        lane_figures(folder, ["st_a"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_missing_schedule_line_fails(tmp_path, edge):
    folder = run_folder(tmp_path, {"st_a": core(0.0, 0.0)})
    path = folder / "schedule.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if f" {edge} " not in line))
    with pytest.raises(ReversalError, match=f"schedule.txt: no {edge} edge for lane st_a"):
        lane_figures(folder, ["st_a"])


def test_lane_absent_from_the_schedule_fails(tmp_path):
    folder = run_folder(tmp_path, {"st_a": core(0.0, 0.0)})
    with pytest.raises(ReversalError, match="no rise edge for lane st_b"):
        lane_figures(folder, ["st_a", "st_b"])


def test_lane_named_twice_fails(tmp_path):
    folder = run_folder(tmp_path, {"st_a": core(0.0, 0.0)})
    with pytest.raises(ReversalError, match="lane st_a named twice"):
        lane_figures(folder, ["st_a", "st_a"])


# Windows

def test_pin_that_never_crosses_fails(tmp_path):
    points = [(0, 0.0), (LAST, 0.0)]
    with pytest.raises(ReversalError, match="st_a rise: v\\(core_st_a\\) never crosses half "
                                            "of vcore from 1e-08 s before the reversal"):
        lane_figures(run_folder(tmp_path, {"st_a": points}), ["st_a"])


def test_crossing_after_the_reversal_fails(tmp_path):
    windows = {"rise": (10, 42, 80), "fall": WINDOWS["fall"]}
    with pytest.raises(ReversalError, match="st_a rise: .* never crosses .* before the reversal"):
        lane_figures(run_folder(tmp_path, {"st_a": core(0.0, 0.0)}, windows=windows), ["st_a"])


def test_window_past_the_data_fails(tmp_path):
    windows = {"rise": WINDOWS["rise"], "fall": (100, 140, LAST + 1)}
    with pytest.raises(ReversalError, match="st_a fall: window .* reaches past the data"):
        lane_figures(run_folder(tmp_path, {"st_a": core(0.0, 0.0)}, windows=windows), ["st_a"])


def test_hold_without_a_sample_fails(tmp_path):
    windows = {"rise": (10, 50.2, 50.6), "fall": WINDOWS["fall"]}
    with pytest.raises(ReversalError, match="st_a rise: no sample in the hold"):
        lane_figures(run_folder(tmp_path, {"st_a": core(0.0, 0.0)}, windows=windows), ["st_a"])


def test_supply_not_positive_fails(tmp_path):
    supply = [(0, VCORE), (110, VCORE), (120, 0.0), (LAST, 0.0)]
    with pytest.raises(ReversalError, match="st_a fall: v\\(vdd\\) is 0 V at .* not positive"):
        lane_figures(run_folder(tmp_path, {"st_a": core(0.0, 0.0)}, supply), ["st_a"])


# Data file

@pytest.mark.parametrize("number, text, words", [
    (5, "4.0e-09 1.2 0.0 abc", "reversal.txt:5: unparsed line '4.0e-09 1.2 0.0 abc'"),
    (5, "4.0e-09 1.2 0.0", "reversal.txt:5: unparsed line"),
    (1, "time v(vdd) v(pad_st_a) v(core_st_b)", "no column v\\(core_st_a\\) in header"),
    (5, "1.0e-09 1.2 0.0 0.0", "reversal.txt: time steps back from 2e-09 to 1e-09 s"),
])
def test_garbled_data_fails(tmp_path, number, text, words):
    folder = run_folder(tmp_path, {"st_a": core(0.0, 0.0)})
    edit_line(folder / "reversal.txt", number, text)
    with pytest.raises((ReversalError, ThresholdError), match=words):
        lane_figures(folder, ["st_a"])


@pytest.mark.parametrize("name, words", [
    ("reversal.txt", "reversal.txt: sweep file not found"),
    ("schedule.txt", "schedule.txt: schedule not found"),
])
def test_missing_file_fails(tmp_path, name, words):
    folder = run_folder(tmp_path, {"st_a": core(0.0, 0.0)})
    (folder / name).unlink()
    with pytest.raises((ReversalError, ThresholdError), match=words):
        lane_figures(folder, ["st_a"])


# Command line

def test_command_prints_each_lane_in_the_order_given(tmp_path, capsys):
    folder = run_folder(tmp_path, {"st_a": core(0.02, 0.1005), "st_b": core(0.0995, 0.0)})
    assert reversal.main(["--dir", str(folder), "st_b", "st_a"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "st_b_kick_rise = 0.0995", "st_b_kick_fall = 0", "st_b_kick = 0.0995",
        "st_a_kick_rise = 0.02", "st_a_kick_fall = 0.1005", "st_a_kick = 0.1005"]


def test_command_reads_the_signoff_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, {"st_a": core(0.0, 0.0)})))
    assert reversal.main(["st_a"]) == 0
    assert "st_a_kick = 0" in capsys.readouterr().out


def test_command_without_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert reversal.main(["st_a"]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_command_with_an_absent_folder_fails(tmp_path, capsys):
    assert reversal.main(["--dir", str(tmp_path / "absent"), "st_a"]) == 2
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["reversal.txt", "schedule.txt"])
def test_command_fails_on_a_missing_file(tmp_path, capsys, name):
    folder = run_folder(tmp_path, {"st_a": core(0.0, 0.0)})
    (folder / name).unlink()
    assert reversal.main(["--dir", str(folder), "st_a"]) == 1
    err = capsys.readouterr()
    assert f"{name}: " in err.err and err.out == ""


def test_command_prints_nothing_when_a_later_lane_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, {"st_a": core(0.0, 0.0), "st_b": [(0, 0.0), (LAST, 0.0)]})
    assert reversal.main(["--dir", str(folder), "st_a", "st_b"]) == 1
    err = capsys.readouterr()
    assert "st_b rise" in err.err and "never crosses" in err.err and err.out == ""


# Drive during the hold

def pad_with(changes):
    return [changes.get(t, (t, v)) for t, v in PAD]


# The pad stands at 1.70 V (rise, 50 ns) and 1.10 V (fall, 140 ns) at the
# reversals, so the hold belongs at 1.65 and 1.15 V, within 1 mV.
@pytest.mark.parametrize("changes, words", [
    ({80: (80, 1.70)}, r"st_a rise: the pad ends the hold at 1.7000 V, not 50 mV back from 1.7000 V"),
    ({52: (52, 1.68), 80: (80, 1.68)}, r"st_a rise: the pad ends the hold at 1.6800 V"),
    ({52: (52, 1.6511), 80: (80, 1.6511)}, r"st_a rise: the pad ends the hold at 1.6511 V"),
    ({52: (52, 1.6489), 80: (80, 1.6489)}, r"st_a rise: the pad is at 1.6489 V at 5.2e-08 s, outside"),
    ({170: (170, 1.10)}, r"st_a fall: the pad ends the hold at 1.1000 V, not 50 mV back from 1.1000 V"),
    ({142: (142, 1.1511), 170: (170, 1.1511)}, r"st_a fall: the pad is at 1.1511 V at 1.42e-07 s, outside"),
    ({52: (52, 1.55)}, r"st_a rise: the pad is at 1.6250 V at 5.1e-08 s, outside the reversal from 1.7000 V"),
    ({52: (52, 1.75)}, r"st_a rise: the pad is at 1.7250 V at 5.1e-08 s, outside the reversal"),
])
def test_pad_not_held_fails(tmp_path, changes, words):
    folder = run_folder(tmp_path, {"st_a": core(0.0, 0.0)}, pad=pad_with(changes))
    with pytest.raises(ReversalError, match=words):
        lane_figures(folder, ["st_a"])


def test_pad_held_just_inside_the_tolerance_passes(tmp_path):
    folder = run_folder(tmp_path, {"st_a": core(0.0, 0.0)},
                        pad=pad_with({52: (52, 1.6491), 142: (142, 1.1509), 80: (80, 1.6491),
                                      170: (170, 1.1509)}))
    assert lane_figures(folder, ["st_a"])["st_a_kick"] == 0.0
