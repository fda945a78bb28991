# =============================================================================
# test_out_core_agreement.py    out_core stress and delay against ngspice measure
# =============================================================================
#
# out_core's spec bench and the characteriser's own deck run here on the
# schematics of out_core and st_conventional at tt, -40 C and a 60 ps input
# edge, where R12 found the largest stress, and their figures are compared
# with ngspice's own measure in a deck of different timing.

import dataclasses

import pytest

from lumen_hyst import ROOT, config
from lumen_hyst.benches import core_figures
from lumen_hyst.cells import cell
from lumen_hyst.characterise import RAMP_PER_SLEW, Job, Workers, leakage_deck, measure_point, read_leakage, transient_deck
from lumen_hyst.netlist import netlist_cell, simulation_netlist
from lumen_hyst.stress import edge_peaks
from lumen_hyst.waveform import read_raw

from simulate import CASES, printed, run_deck, schematic_folder

EDGE = 0.06
LOAD = 0.05
HEADER = [".lib cornerMOShv.lib mos_tt", ".lib cornerMOSlv.lib mos_tt", ".temp -40", ".param vdd=1.2 vio=3.3"]
PAIRS = ("gate", "drain", "gate_drain", "gate_vdd", "drain_vdd")


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    """A run folder holding out_core, and a project root holding what the bench includes."""
    folder = schematic_folder(tmp_path_factory.mktemp("out_core"), "out_core")
    (folder / "build" / "extracted").mkdir(parents=True)
    (folder / "build" / "edges").mkdir()
    cdl = netlist_cell(ROOT / "schem" / "st_conventional.sch", folder / "cdl")
    (folder / "build" / "extracted" / "st_conventional.spice").write_text(simulation_netlist(cdl.read_text()))
    (folder / "build" / "edges" / "fastest.inc").write_text(f".param fastest_transition = {EDGE}n\n")
    return folder


@pytest.fixture(scope="module")
def bench(root):
    run_deck(root, ROOT / "benches" / "out_core.sp", HEADER, cell="out_core", project=root)
    return core_figures(root)


@pytest.fixture(scope="module")
def measured(root):
    params = [f".param ramp={EDGE * RAMP_PER_SLEW}n cload={LOAD}p"]
    output = run_deck(root, CASES / "out_core_measure.sp", HEADER + params, cell="out_core")
    names = [f"{pair}_{edge}_{end}" for pair in PAIRS for edge in ("rise", "fall") for end in ("max", "min")]
    return output, {name: printed(output, name) for name in names + ["delay_rise", "delay_fall"]}


def stress_of(values, edge):
    """Largest |V| over the terminal pairs, vdd itself across the PMOS's source and the NMOS's included."""
    peaks = [max(values[f"{pair}_{edge}_max"], -values[f"{pair}_{edge}_min"]) for pair in PAIRS]
    return max(peaks)


STRESS_TOLERANCE = 0.004
DELAY_TOLERANCE = 0.02


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_stress_of_each_edge_agrees(bench, measured, edge):
    _, values = measured
    assert bench[f"lv_stress_pulse_{edge}"] == pytest.approx(stress_of(values, edge), abs=STRESS_TOLERANCE)


def test_edges_differ_by_more_than_the_tolerance(measured):
    """So that a reading taken on the other edge cannot pass."""
    _, values = measured
    assert abs(stress_of(values, "rise") - stress_of(values, "fall")) > 2 * STRESS_TOLERANCE
    rise, fall = values["delay_rise"], values["delay_fall"]
    assert abs(rise - fall) > 2 * DELAY_TOLERANCE * max(rise, fall)


def test_stress_peaks_follow_their_own_edge(root):
    from lumen_hyst.thresholds import read_columns

    names = ["time", "v(a)", "v(xdut.tg)", "v(y)", "v(vdd)"]
    columns = read_columns(root / "pulse.txt", names)
    devices = {"thin NMOS": ("v(y)", "v(xdut.tg)", "0", "0"),
               "thin PMOS": ("v(y)", "v(xdut.tg)", "v(vdd)", "v(vdd)")}
    rising, falling = edge_peaks(columns["time"], columns, devices, "v(a)")
    # the bench's pulse rises at 1 ns and falls at 21 ns; each kick follows within 2 ns
    assert 1e-9 < rising.time < 3e-9
    assert 21e-9 < falling.time < 23e-9


def test_receiver_drive_kicks_on_each_ramp(root, bench):
    from lumen_hyst.benches import thin_devices
    from lumen_hyst.thresholds import read_columns

    names = ["time", "v(ra)", "v(xrxc.tg)", "v(yr)", "v(vdd)"]
    columns = read_columns(root / "receiver.txt", names)
    rising, falling = edge_peaks(columns["time"], columns, thin_devices("v(xrxc.tg)", "v(yr)"), "v(ra)")

    # the receiver's input ramps up from 1 to 101 ns and down from 201 to 301 ns
    assert 1e-9 < rising.time < 101e-9
    assert 201e-9 < falling.time < 301e-9

    # out_core's A switches once on each ramp, and each switch kicks tg past a rail
    for edge in ("rise", "fall"):
        assert bench[f"lv_stress_receiver_{edge}"] > 1.2 + 0.02


def test_delay_of_each_edge_agrees(root, measured):
    _, values = measured
    loaded = config.load(ROOT / "signoff" / "out_core.toml")
    typ = dataclasses.replace([c for c in loaded.corners if c.name == "typ"][0], temp=-40.0)
    made = Job(cell("out_core"), loaded.cells[0], typ, root / "out_core.spice")
    workers = Workers(root / "workers", 1)
    made.leakage = workers.run(leakage_deck(made), "leakage.sp", lambda folder: read_leakage(made, folder))
    point = workers.run(transient_deck(made, EDGE, [LOAD], ["load0.raw"]), "point.sp",
                        lambda folder: measure_point(made, read_raw(folder / "load0.raw"), EDGE, LOAD))
    # non-inverting: A rising makes Y rise
    assert point["in_rise"]["delay"] == pytest.approx(values["delay_rise"], rel=DELAY_TOLERANCE)
    assert point["in_fall"]["delay"] == pytest.approx(values["delay_fall"], rel=DELAY_TOLERANCE)
