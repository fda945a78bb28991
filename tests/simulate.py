# =============================================================================
# simulate.py    ngspice runs of the schematic for the agreement tests
# =============================================================================

import os
import re
import subprocess

from lumen_hyst import ROOT
from lumen_hyst.kit import tech_dir
from lumen_hyst.netlist import netlist_cell, simulation_netlist

CELL = "st_conventional"
CASES = ROOT / "tests" / "cases"


def schematic_folder(folder, cell=CELL):
    """A run folder with the kit's ngspice set-up and the cell's schematic netlist."""
    spiceinit = (tech_dir("ngspice") / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.replace("$PDK/", "ihp-sg13g2/"))
    cdl = netlist_cell(ROOT / "schem" / f"{cell}.sch", folder / "cdl")
    (folder / f"{cell}.spice").write_text(simulation_netlist(cdl.read_text()))
    return folder


def run_deck(run_dir, deck_path, header, cell=CELL, project=ROOT):
    """A deck with the corner's models and parameters put after its title line.

    Decks include shared parts and built files through $ROOT, as signoff runs
    them, and project stands in for the project's root there.
    """
    title, *body = deck_path.read_text().splitlines()
    lines = [title, *header, f".include {cell}.spice", *body]
    (run_dir / deck_path.name).write_text("\n".join(lines) + "\n")
    env = {**os.environ, "ROOT": str(project)}
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, env=env)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^Error|aborted|too small", output, re.M), output
    return output


def printed(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert match, f"{name} not printed:\n{output}"
    return float(match.group(1))
