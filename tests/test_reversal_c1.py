# =============================================================================
# test_reversal_c1.py    The reversal bench fails review case C1
# =============================================================================

import os
import subprocess
from types import SimpleNamespace

import pytest

from lumen_hyst import ROOT, reversal
from lumen_hyst.kit import tech_dir
from lumen_hyst.ngspice import model_lines

DECK = ROOT / "tests" / "cases" / "reversal_c1.sp"
LANES = ["c1", "c1_buffered"]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reversal_c1")
    spiceinit = (tech_dir("ngspice") / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.replace("$PDK/", "ihp-sg13g2/"))

    title, *body = DECK.read_text().splitlines()
    header = model_lines(SimpleNamespace(process="tt")) + [".temp 27", ".param vdd=3.3", ".param vcore=1.2"]
    (folder / DECK.name).write_text("\n".join([title, *header, *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env={**os.environ, "ROOT": str(ROOT)})
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in output, output
    found = reversal.lane_figures(folder, LANES)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return found


def test_stage_on_vdd_behind_dokic_n_flips_back(figures):
    assert figures["c1_kick"] > 0.1


def test_stage_behind_an_inverter_on_iovdd_holds(figures):
    assert figures["c1_buffered_kick"] < 0.1
