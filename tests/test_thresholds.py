# =============================================================================
# test_thresholds.py    Threshold extraction from bidirectional sweeps
# =============================================================================

import pytest

from lumen_hyst import thresholds
from lumen_hyst.thresholds import RAIL_TOLERANCE, ThresholdError, extract, from_files

STEP = 1e-3


def sweep(vhl, vlh, rail=3.3, supply=None, sense="inverting", stop_short=0.0, bottom_short=0.0):
    """Up-and-down sweep of an ideal trigger in 1 mV steps."""
    supply = rail if supply is None else supply
    count = round(rail / STEP)
    top, bottom = rail - stop_short, bottom_short
    up = clipped([min(i * STEP, top) for i in range(count + 1)])
    down = clipped([max(rail - i * STEP, bottom) for i in range(count + 1)])
    down[0] = top

    def level(a, threshold):
        low = a >= threshold
        high = not low if sense == "inverting" else low
        return supply if high else 0.0

    inputs = up + down
    outputs = [level(a, vhl) for a in up] + [level(a, vlh) for a in down]
    return inputs, outputs, supply, rail


def clipped(points):
    """A sweep that stops at its clipped end instead of repeating it."""
    while len(points) > 2 and points[-2] == points[-1]:
        points.pop()
    return points


def write_wrdata(path, columns):
    names = list(columns)
    lines = [" ".join(f"{name:<16}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_files(tmp_path, inputs, outputs, supply):
    half = len(inputs) // 2
    files = []
    for name, part in (("dc_up.txt", slice(0, half)), ("dc_down.txt", slice(half, None))):
        files.append(write_wrdata(tmp_path / name, {
            "v-sweep": inputs[part], "v(a)": inputs[part], "v(y)": outputs[part],
            "v(iovdd)": [supply] * len(inputs[part])}))
    return files


# Unequal thresholds, both orders and both senses

@pytest.mark.parametrize("sense", ["inverting", "non-inverting"])
@pytest.mark.parametrize("vhl, vlh", [(1.9005, 1.2005), (1.2005, 1.9005)])
def test_unequal_thresholds_by_input_direction(sense, vhl, vlh):
    found = extract(*sweep(vhl, vlh, sense=sense), sense=sense)
    assert found.vhl == pytest.approx(vhl, abs=STEP)
    assert found.vlh == pytest.approx(vlh, abs=STEP)
    assert found.dvh == pytest.approx(vhl - vlh, abs=2 * STEP)
    assert found.vho == pytest.approx((vhl + vlh) / 2, abs=2 * STEP)


def test_crossing_is_interpolated():
    # output falls linearly from 3.3 V at 1.0 V to 0 V at 2.0 V, so it is at half at 1.5 V
    inputs = [i * 0.25 for i in range(14)] + [3.25 - i * 0.25 for i in range(14)]
    inputs[13], inputs[-1] = 3.3, 0.0
    ramp = lambda a: min(3.3, max(0.0, 3.3 * (2.0 - a)))
    outputs = [ramp(a) for a in inputs]
    found = extract(inputs, outputs, 3.3, 3.3)
    assert found.vhl == pytest.approx(1.5)
    assert found.vlh == pytest.approx(1.5)


def test_wrong_sense_fails():
    with pytest.raises(ThresholdError, match="output is falling on a rising input, so the cell is not non-inverting"):
        extract(*sweep(1.9, 1.2, sense="inverting"), sense="non-inverting")


# Reference supply apart from the input rail

def test_core_output_refers_to_its_own_supply():
    inputs, outputs, supply, rail = sweep(1.7, 1.3, rail=3.3, supply=1.2)
    found = extract(inputs, outputs, supply, rail)
    assert (found.vhl, found.vlh) == (pytest.approx(1.7, abs=STEP), pytest.approx(1.3, abs=STEP))


def test_core_output_against_the_input_rail_never_crosses():
    inputs, outputs, _, rail = sweep(1.7, 1.3, rail=3.3, supply=1.2)
    with pytest.raises(ThresholdError, match="never crosses"):
        extract(inputs, outputs, 3.3, rail)


# Rails

@pytest.mark.parametrize("short", [0.5 * RAIL_TOLERANCE, 0.0])
def test_sweep_within_tolerance_of_the_rail_passes(short):
    extract(*sweep(1.9, 1.2, stop_short=short))


@pytest.mark.parametrize("where", ["stop_short", "bottom_short"])
@pytest.mark.parametrize("short", [1e-3, 1.5 * RAIL_TOLERANCE])
def test_sweep_short_of_a_rail_fails(where, short):
    with pytest.raises(ThresholdError, match="not from rail"):
        extract(*sweep(1.9, 1.2, **{where: short}))


def test_sweep_without_a_falling_part_fails():
    inputs, outputs, supply, rail = sweep(1.9, 1.2)
    half = len(inputs) // 2
    with pytest.raises(ThresholdError, match="no falling part"):
        extract(inputs[:half], outputs[:half], supply, rail)


def test_input_that_turns_back_fails():
    inputs, outputs, supply, rail = sweep(1.9, 1.2)
    inputs[100] = inputs[98]
    with pytest.raises(ThresholdError, match="turns back"):
        extract(inputs, outputs, supply, rail)


# Crossings

def test_two_crossings_in_one_direction_fail():
    inputs, outputs, supply, rail = sweep(1.9, 1.2)
    # a glitch back above half on the rising input, after the first crossing
    outputs[2500] = supply
    with pytest.raises(ThresholdError, match=r"rising input: output crosses half .* 3 times"):
        extract(inputs, outputs, supply, rail)


def test_no_crossing_fails():
    inputs, _, supply, rail = sweep(1.9, 1.2)
    with pytest.raises(ThresholdError, match="rising input: output never crosses"):
        extract(inputs, [supply] * len(inputs), supply, rail)


# Files

def test_files_give_the_thresholds(tmp_path):
    inputs, outputs, supply, _ = sweep(1.6, 1.1)
    files = sweep_files(tmp_path, inputs, outputs, supply)
    found = from_files(files, "v(a)", "v(y)", "v(iovdd)", sense="inverting")
    assert (found.vhl, found.vlh) == (pytest.approx(1.6, abs=STEP), pytest.approx(1.1, abs=STEP))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ThresholdError, match="dc_up.txt: sweep file not found"):
        from_files([tmp_path / "dc_up.txt"], "v(a)", "v(y)", "v(iovdd)")


def test_unparsed_line_fails(tmp_path):
    inputs, outputs, supply, _ = sweep(1.6, 1.1)
    files = sweep_files(tmp_path, inputs, outputs, supply)
    lines = files[0].read_text().splitlines()
    lines[50] = " 4.90000000e-02  4.90000000e-02  3.30000000e+00  Error: no such vector"
    files[0].write_text("\n".join(lines) + "\n")
    with pytest.raises(ThresholdError, match=r"dc_up.txt:51: unparsed line"):
        from_files(files, "v(a)", "v(y)", "v(iovdd)")


@pytest.mark.parametrize("text", ["", " v-sweep v(a) v(y)\n 0 0 3.3\n 1e-3 1e-3 3.3\n",
                                  " v-sweep v(a) v(y) v(iovdd)\n 0 0 nan 3.3\n 1e-3 1e-3 3.3 3.3\n",
                                  " v-sweep v(a) v(y) v(iovdd)\n 0 0 3.3 3.3\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "dc_up.txt"
    path.write_text(text)
    with pytest.raises(ThresholdError):
        from_files([path], "v(a)", "v(y)", "v(iovdd)")


def test_command_prints_figures(tmp_path, capsys):
    inputs, outputs, supply, _ = sweep(1.6, 1.1)
    files = sweep_files(tmp_path, inputs, outputs, supply)
    assert thresholds.main([str(f) for f in files] + ["--supply", "v(iovdd)", "--sense", "inverting"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == ["dvh", "vhl", "vho", "vlh"]
    assert float(printed["vhl"]) == pytest.approx(1.6, abs=STEP)
    assert float(printed["vlh"]) == pytest.approx(1.1, abs=STEP)


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert thresholds.main([str(tmp_path / "absent.txt"), "--supply", "v(iovdd)"]) == 1
    assert "sweep file not found" in capsys.readouterr().err
