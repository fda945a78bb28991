# =============================================================================
# test_characterise_agreement.py    Liberty figures against a second measurement
# =============================================================================
#
# The characteriser's own decks and measurements run here on st_conventional's
# schematic at the slow CI corner, at one grid point, and the figures that
# signoff only compares within a factor (pin capacitance, leakage and energy)
# are compared with ngspice's own measure in a deck of a different timing.

import pytest

from lumen_hyst import config
from lumen_hyst.cells import cell
from lumen_hyst.characterise import (CONFIG, RAMP_PER_SLEW, Job, Workers, leakage_deck,
                                     measure_point, read_leakage, transient_deck)
from lumen_hyst.waveform import read_raw

from simulate import CASES, CELL, printed, run_deck, schematic_folder

SLEW = 0.562
LOAD = 0.05


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    return schematic_folder(tmp_path_factory.mktemp("characterise"))


@pytest.fixture(scope="module")
def job(run_dir):
    loaded = config.load(CONFIG)
    corner = [corner for corner in loaded.corners if corner.name == "slow"][0]
    entry = [entry for entry in loaded.cells if entry.name == CELL][0]
    made = Job(cell(CELL), entry, corner, run_dir / f"{CELL}.spice")
    workers = Workers(run_dir / "workers", 1)
    made.leakage = workers.run(leakage_deck(made), "leakage.sp", lambda folder: read_leakage(made, folder))
    made.points[(SLEW, LOAD)] = workers.run(
        transient_deck(made, SLEW, [LOAD], ["load0.raw"]), "point.sp",
        lambda folder: measure_point(made, read_raw(folder / "load0.raw"), SLEW, LOAD))
    return made


@pytest.fixture(scope="module")
def measured(run_dir, job):
    corner = job.corner
    header = [".lib cornerMOShv.lib mos_ss", f".temp {corner.temp}",
              f".param vdd={corner.vdd} vcore={corner.params['vcore']} "
              f"ramp={SLEW * RAMP_PER_SLEW}n cload={LOAD}p"]
    output = run_deck(run_dir, CASES / f"{CELL}_char_measure.sp", header)
    names = ("leakage_low", "leakage_high", "charge_rise", "charge_fall", "energy_rise", "energy_fall")
    return {name: printed(output, name) for name in names}


def test_pin_capacitance_is_charge_over_swing(job, measured):
    point = job.points[(SLEW, LOAD)]
    swing = job.corner.vdd
    assert point["in_rise"]["capacitance"] == pytest.approx(-measured["charge_rise"] / swing, rel=0.02)
    assert point["in_fall"]["capacitance"] == pytest.approx(measured["charge_fall"] / swing, rel=0.02)


@pytest.mark.parametrize("state", ["low", "high"])
def test_leakage_of_each_state(job, measured, state):
    assert job.leakage[state]["total"] == pytest.approx(measured[f"leakage_{state}"], rel=0.02)


def test_energy_of_each_edge(job, measured):
    # A rising makes Y fall, with no charge for the load; A falling makes Y rise,
    # and the supply charges the load with C V^2 on top of the internal energy
    point = job.points[(SLEW, LOAD)]
    load_energy = LOAD * 1e-12 * job.corner.vdd ** 2
    assert point["in_rise"]["energy"] == pytest.approx(measured["energy_rise"], rel=0.02)
    assert point["in_fall"]["energy"] + load_energy == pytest.approx(measured["energy_fall"], rel=0.02)
    assert point["in_fall"]["energy"] > 0
