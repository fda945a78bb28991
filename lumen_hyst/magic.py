# =============================================================================
# magic.py    Parasitic extraction of a cell with Magic
# =============================================================================

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from lumen_hyst import BUILD
from lumen_hyst.kit import KitError, tech_dir
from lumen_hyst.netlist import logical_lines

MAGIC = "magic"
RC_FILE = "ihp-sg13g2.magicrc"

ERROR_LINE = re.compile(r"^\s*(Error\b|ERROR\b|Error parsing)|Cannot open|couldn't be read")

SCRIPT = """\
# =============================================================================
# extract.tcl    Parasitic extraction of one cell from GDS
# =============================================================================

set gds_path   {@GDS@}
set cell_name  {@CELL@}
set spice_path {@SPICE@}

proc fail {message} {
    puts "Error: $message"
    exit 2
}

if {[catch {
    # Read the cell
    gds read $gds_path
    if {[lsearch -exact [cellname list allcells] $cell_name] < 0} {
        fail "cell $cell_name not found in $gds_path"
    }
    load $cell_name

    # A cell without pin shapes, like the kit's, has text labels only: make them ports.
    select top cell
    if {[port last] <= 0} {
        port makeall
    }

    # Devices and capacitance
    extract style ngspice()
    extract path .
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # Netlist
    # Magic joins iovss and vss through the one substrate node, as in the kit's own pad
    # cells. Short resistor keeps both ports and ties them with a zero-ohm resistor.
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice short resistor
    ext2spice -o $spice_path
} message]} {
    fail $message
}

quit -noprompt
"""


class MagicError(Exception):
    pass


def tcl_word(value, what):
    value = str(value)
    if any(c in value for c in "{}\\\n"):
        raise MagicError(f"{what} '{value}' cannot be passed to Magic")
    return value


def script_text(gds_path, cell, out_spice):
    return (SCRIPT.replace("@GDS@", tcl_word(gds_path, "GDS path"))
                  .replace("@CELL@", tcl_word(cell, "cell name"))
                  .replace("@SPICE@", tcl_word(out_spice, "netlist path")))


def extract(gds_path, cell, out_spice=None, run_dir=None):
    gds_path = Path(gds_path).resolve()
    out_spice = Path(out_spice or BUILD / "pex" / f"{cell}.spice").resolve()
    run_dir = Path(run_dir or BUILD / "pex" / "runs" / cell).resolve()

    if not gds_path.is_file():
        raise MagicError(f"{cell}: GDS not found: {gds_path}")
    try:
        rc_file = tech_dir("magic") / RC_FILE
    except KitError as error:
        raise MagicError(f"{cell}: {error}") from None
    if not rc_file.is_file():
        raise MagicError(f"Magic start-up file not found: {rc_file}")
    if shutil.which(MAGIC) is None:
        raise MagicError(f"{MAGIC} not found on PATH")

    # Run folder
    run_dir.mkdir(parents=True, exist_ok=True)
    out_spice.parent.mkdir(parents=True, exist_ok=True)
    if out_spice.exists():
        out_spice.unlink()
    script = run_dir / "extract.tcl"
    script.write_text(script_text(gds_path, cell, out_spice))
    log = run_dir / "magic.log"

    # Batch run
    command = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(rc_file), script.name]
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=run_dir, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT)

    # Verdict
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if ERROR_LINE.search(line)]
    if result.returncode != 0:
        detail = f": {errors[0]}" if errors else ""
        raise MagicError(f"{cell}: Magic exited with {result.returncode}{detail}; see {log}")
    if errors:
        raise MagicError(f"{cell}: Magic reported '{errors[0]}'; see {log}")
    if not out_spice.is_file():
        raise MagicError(f"{cell}: Magic wrote no netlist {out_spice}; see {log}")
    subcircuit = re.compile(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", re.M | re.I)
    if not subcircuit.search(out_spice.read_text(errors="replace")):
        raise MagicError(f"{cell}: {out_spice} has no .subckt {cell}; see {log}")
    return out_spice


# -----------------------------------------------------------------------------
# Simulation form
# -----------------------------------------------------------------------------

FLOATING_NOTE = re.compile(r"\s+\*\*FLOATING\s*$")
ZERO_OHMS = re.compile(r"^(R\S*\s+\S+\s+\S+\s+)0(?:\.0*)?\s*$", re.I)


def simulation_netlist(text):
    """Magic's netlist as ngspice reads it.

    Magic notes a capacitor to a floating node with a trailing **FLOATING,
    which ngspice takes for a parameter and refuses. A zero-ohm tie becomes
    1 mOhm, as in signoff's extraction, because ngspice raises it to 1e-12
    ohm and then stalls on the tiny time constant.
    """
    lines = []
    for line in text.splitlines():
        line = FLOATING_NOTE.sub("", line)
        lines.append(ZERO_OHMS.sub(r"\g<1>1m", line))
    return "\n".join(lines) + "\n"


def subckt_ports(text, cell):
    """Port order of the cell's .subckt, which Magic sets from the layout."""
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise MagicError(f"no .subckt {cell} in the extracted netlist")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m lumen_hyst.magic GDS CELL [OUT]", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        out_spice = extract(*argv)
    except MagicError as error:
        print(f"magic: {error}", file=sys.stderr)
        return 1
    print(f"magic: wrote {out_spice} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
