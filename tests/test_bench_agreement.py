# =============================================================================
# test_bench_agreement.py    Bench figures against a second measurement
# =============================================================================
#
# st_conventional's spec bench runs here on the schematic netlist at the slow
# CI point (ss, 3.0 V, 125 C), where the swing is least and the leakage is
# well above round-off, and its figures are compared with ngspice's own
# measure on a ramp and with hand calculations from single devices.

import pytest

from lumen_hyst import ROOT
from lumen_hyst.benches import read_levels, receiver_figures

from simulate import CASES, CELL, printed, run_deck, schematic_folder

VDD = 3.0
HEADER = [".lib cornerMOShv.lib mos_ss", ".temp 125", f".param vdd={VDD} vcore=1.08"]


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    return schematic_folder(tmp_path_factory.mktemp("agreement"))


@pytest.fixture(scope="module")
def bench(run_dir):
    bench_dir = run_dir / "bench"
    bench_dir.mkdir()
    (bench_dir / ".spiceinit").write_text((run_dir / ".spiceinit").read_text())
    (bench_dir / f"{CELL}.spice").write_text((run_dir / f"{CELL}.spice").read_text())
    run_deck(bench_dir, ROOT / "benches" / f"{CELL}.sp", HEADER)
    figures = receiver_figures(bench_dir, "v(iovdd)", None, "inverting")
    return figures, read_levels(bench_dir / "levels.txt")


@pytest.fixture(scope="module")
def devices(run_dir):
    sizes = {}
    for line in (run_dir / "cdl" / f"{CELL}.cdl").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("MM1", "MM2", "MM4", "MM5"):
            sizes[fields[0]] = {key: value for key, value in
                                (field.split("=") for field in fields[6:])}
    # the hand calculation takes both devices of each series pair as equal
    assert sizes["MM1"] == sizes["MM2"] and sizes["MM4"] == sizes["MM5"]
    assert sizes["MM1"]["l"] == sizes["MM4"]["l"]
    params = [f".param wn={sizes['MM1']['w']} wp={sizes['MM4']['w']} l={sizes['MM1']['l']}"]
    output = run_deck(run_dir, CASES / f"{CELL}_hand.sp", HEADER + params)
    return {name: printed(output, name) for name in ("vds_n", "vds_p", "ioff")}


def test_dc_thresholds_agree_with_the_measured_ramp(run_dir, bench):
    figures, _ = bench
    output = run_deck(run_dir, CASES / f"{CELL}_ramp_measure.sp", HEADER)
    # The 100 us ramp lags the DC sweep by a few millivolts; an edge taken from the
    # wrong direction would be off by the whole hysteresis, about 0.5 V.
    assert figures["vhl"] == pytest.approx(printed(output, "vhl_measured"), abs=0.005)
    assert figures["vlh"] == pytest.approx(printed(output, "vlh_measured"), abs=0.005)
    assert figures["dvh"] > 0.25


def test_swing_agrees_with_the_on_resistance(bench, devices):
    figures, levels = bench
    # VOL across M1 and M2 in series, VOH below the rail across M4 and M5
    vol = 2 * devices["vds_n"]
    voh = VDD - 2 * devices["vds_p"]
    hand = (voh - vol) / VDD
    assert levels["vol"] == pytest.approx(vol, rel=0.05)
    assert levels["voh"] == pytest.approx(voh, abs=0.05 * (VDD - voh))
    assert 1 - figures["swing"] == pytest.approx(1 - hand, rel=0.05)


def test_quiescent_current_agrees_with_the_off_devices(bench, devices):
    _, levels = bench
    assert levels["iq_low"] == pytest.approx(devices["ioff"], rel=0.05)
