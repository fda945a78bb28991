# =============================================================================
# test_benches.py    Receiver bench figures from the data a deck writes
# =============================================================================

import pytest

from lumen_hyst import benches
from lumen_hyst.benches import BenchError, quiescent, read_levels, receiver_figures, swing
from lumen_hyst.thresholds import ThresholdError

from test_thresholds import STEP, sweep, sweep_files, write_wrdata

LEVELS = "supply 3.3\niq_low 1.2e-12\nvoh 3.28\niq_high 4.5e-12\nvol 0.015\n"


def ramp_file(tmp_path, vhl, vlh):
    inputs, outputs, supply, _ = sweep(vhl, vlh)
    times = [i * 1e-8 for i in range(len(inputs))]
    return write_wrdata(tmp_path / "ramp.txt", {
        "time": times, "v(a)": inputs, "v(y)": outputs, "v(iovdd)": [supply] * len(inputs)})


def run_folder(tmp_path, dc=(1.6505, 1.1005), ramp=(1.6525, 1.1005), levels=LEVELS):
    inputs, outputs, supply, _ = sweep(*dc)
    sweep_files(tmp_path, inputs, outputs, supply)
    ramp_file(tmp_path, *ramp)
    (tmp_path / "levels.txt").write_text(levels)
    return tmp_path


# Swing

def test_swing_of_the_levels():
    assert swing(3.28, 0.015, 3.3) == pytest.approx((3.28 - 0.015) / 3.3)


def test_swing_at_the_rails_passes():
    assert swing(3.0, 0.0, 3.0) == 1.0


def test_swing_just_above_one_fails():
    with pytest.raises(BenchError, match="above 1.0: the load does not oppose the output"):
        swing(3.0005, 0.0, 3.0)


def test_swing_with_an_output_below_ground_fails():
    # a load drawn out of a low output pulls it below ground
    with pytest.raises(BenchError, match="above 1.0"):
        swing(2.999, -0.01, 3.0)


def test_swing_without_supply_fails():
    with pytest.raises(BenchError, match="reference supply"):
        swing(3.0, 0.0, 0.0)


# Quiescent current

@pytest.mark.parametrize("low, high", [(1e-12, 3e-10), (3e-10, 1e-12)])
def test_quiescent_current_is_the_larger(low, high):
    assert quiescent({"iq_low": low, "iq_high": high}) == 3e-10


# Operating points

def test_levels_are_read(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(LEVELS)
    assert read_levels(path) == {"supply": 3.3, "iq_low": 1.2e-12, "voh": 3.28,
                                 "iq_high": 4.5e-12, "vol": 0.015}


@pytest.mark.parametrize("text, words", [
    (LEVELS.replace("vol 0.015\n", ""), "no vol"),
    (LEVELS.replace("voh 3.28", "voh 3.28V"), "unparsed line 'voh 3.28V'"),
    (LEVELS.replace("voh 3.28", "voh"), "unparsed line 'voh'"),
    (LEVELS + "vol 0.02\n", "vol given twice"),
    (LEVELS + "vmid 1.6\n", "unparsed line 'vmid 1.6'"),
])
def test_garbled_levels_fail(tmp_path, text, words):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=words):
        read_levels(path)


def test_missing_levels_fail(tmp_path):
    with pytest.raises(BenchError, match="operating points not found"):
        read_levels(tmp_path / "levels.txt")


# Whole run folder

@pytest.mark.parametrize("ramp", [(1.6525, 1.1005), (1.6505, 1.1025)])
def test_ramp_gap_is_unsigned_in_both_orders(tmp_path, ramp):
    figures = receiver_figures(run_folder(tmp_path, ramp=ramp), "v(iovdd)", None, "inverting")
    assert figures["dvh"] == pytest.approx(0.55, abs=STEP)
    assert figures["dvh_ramp"] == pytest.approx(ramp[0] - ramp[1], abs=STEP)
    assert figures["ramp_gap"] == pytest.approx(0.002, abs=STEP / 10)


def test_run_folder_figures(tmp_path):
    figures = receiver_figures(run_folder(tmp_path), "v(iovdd)", None, "inverting")
    assert list(figures) == ["vhl", "vlh", "dvh", "vho", "dvh_ramp", "ramp_gap", "swing", "iq"]
    assert figures["vhl"] == pytest.approx(1.6505, abs=STEP)
    assert figures["vlh"] == pytest.approx(1.1005, abs=STEP)
    assert figures["swing"] == pytest.approx((3.28 - 0.015) / 3.3)
    assert figures["iq"] == 4.5e-12


def test_missing_ramp_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "ramp.txt").unlink()
    with pytest.raises(ThresholdError, match="ramp.txt: sweep file not found"):
        receiver_figures(tmp_path, "v(iovdd)", None, "inverting")


def test_command_prints_every_figure(tmp_path, capsys):
    assert benches.main(["--dir", str(run_folder(tmp_path)), "st_conventional"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["vhl", "vlh", "dvh", "vho", "dvh_ramp", "ramp_gap", "swing", "iq"]


def test_command_reads_the_signoff_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert benches.main(["st_conventional"]) == 0
    assert "swing = " in capsys.readouterr().out


def test_command_without_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert benches.main(["st_conventional"]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_command_refuses_an_unknown_cell(tmp_path, capsys):
    assert benches.main(["--dir", str(run_folder(tmp_path)), "st_absent"]) == 1
    assert "unknown cell 'st_absent'" in capsys.readouterr().err


def test_command_fails_on_a_bench_error(tmp_path, capsys):
    run_folder(tmp_path, levels=LEVELS.replace("vol 0.015", "vol -0.05"))
    assert benches.main(["--dir", str(tmp_path), "st_conventional"]) == 1
    err = capsys.readouterr()
    assert "above 1.0" in err.err and err.out == ""
