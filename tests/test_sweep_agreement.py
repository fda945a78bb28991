# =============================================================================
# test_sweep_agreement.py    Sweep thresholds against the schematic's bench
# =============================================================================
#
# Magic's own netlist lists the ports in layout order, so a wrong join to the
# bench's nets would show here first.

from types import SimpleNamespace

import pytest

from lumen_hyst import ROOT, magic, netlist, sweep
from lumen_hyst import build as builder
from lumen_hyst import config as signoff_config
from lumen_hyst.benches import receiver_figures
from lumen_hyst.cells import RECEIVER_CONFIG
from lumen_hyst.ngspice import Workers

from simulate import run_deck, schematic_folder

CELL = sweep.CELL
HEADER = [".lib cornerMOShv.lib mos_tt", ".temp 27", ".param vdd=3.3 vcore=1.2"]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = schematic_folder(tmp_path_factory.mktemp("schematic"), CELL)
    run_deck(folder, ROOT / "benches" / f"{CELL}.sp", HEADER, cell=CELL)
    return receiver_figures(folder, "v(iovdd)", None, "inverting")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("point")
    cdl = netlist.netlist_cell(ROOT / "schem" / f"{CELL}.sch", folder / "cdl")
    gds = builder.step_layout(CELL, cdl, folder / f"{CELL}.gds", folder)
    spice = magic.extract(gds, CELL, folder / f"{CELL}.spice", folder / "magic")
    connections = sweep.bench_connections(sweep.layout_cdl().read(cdl, CELL).ports)
    corner = signoff_config.corner(RECEIVER_CONFIG, "typ")
    point = SimpleNamespace(index=0, alpha1=0.444, pmos_body="", label="drawn")
    with Workers(folder / "runs", 1) as workers:
        found = sweep.measure(point, corner, 27, spice, connections, workers)
    return found, point


def test_extracted_thresholds_agree_with_the_schematic(schematic, extracted):
    found, _ = extracted
    print(f"extracted {found.vhl:.4f} / {found.vlh:.4f} V, schematic "
          f"{schematic['vhl']:.4f} / {schematic['vlh']:.4f} V")
    # At commit b2a6329 the schematic and signoff's extraction agreed within
    # 0.1 mV; a wrong port or a swapped edge moves a threshold by 0.3 V or more.
    assert found.vhl == pytest.approx(schematic["vhl"], abs=0.005)
    assert found.vlh == pytest.approx(schematic["vlh"], abs=0.005)
    assert found.vhl - found.vlh > 0.55


def test_drawn_cell_keeps_its_input_pmos_on_vp(extracted):
    _, point = extracted
    assert point.pmos_body == "vp"
