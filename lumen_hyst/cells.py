# =============================================================================
# cells.py    Cells of the configurations and their logic function
# =============================================================================

import re
import sys
import tomllib
from dataclasses import dataclass
from functools import lru_cache

from . import ROOT

RECEIVER_CONFIG = ROOT / "signoff" / "receivers.toml"
OUTPUT_CONFIG = ROOT / "signoff" / "out_core.toml"
SEGMENT_CONFIG = ROOT / "signoff" / "ring_segment.toml"
SCHEM_DIR = ROOT / "schem"

FUNCTIONS = {"A": "non-inverting", "!A": "inverting"}


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    """power and ground are the output's supplies, input_power and input_ground the input's."""
    name: str
    sense: str
    input: str = "A"
    output: str = "Y"
    power: str = "iovdd"
    ground: str = "iovss"
    input_power: str = "iovdd"
    input_ground: str = "iovss"
    driven_by_receivers: bool = False
    footprint: str = "receiver"

    @property
    def inverting(self):
        return self.sense == "inverting"

    @property
    def function(self):
        return f"!{self.input}" if self.inverting else self.input

    @property
    def timing_sense(self):
        return "negative_unate" if self.inverting else "positive_unate"


# -----------------------------------------------------------------------------
# Cell lists and schematic functions
# -----------------------------------------------------------------------------

def configured(path):
    """The cell list of a configuration's [library]."""
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"{path}: configuration not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
    names = data.get("library", {}).get("cells")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise CellError(f"{path}: [library] cells must be a list of cell names")
    return names


@lru_cache(maxsize=None)
def receivers():
    return tuple(configured(RECEIVER_CONFIG))


@lru_cache(maxsize=None)
def output_stages():
    return tuple(configured(OUTPUT_CONFIG))


@lru_cache(maxsize=None)
def segments():
    return tuple(configured(SEGMENT_CONFIG))


def drawn():
    """Every cell of the library, receivers first."""
    return list(receivers()) + list(output_stages())


def built():
    """Every layout the build draws, the segments last because they place the cells."""
    return drawn() + list(segments())


def schematic_function(name, schem_dir=None):
    """The function attribute in the K block of the cell's schematic, such as "!A"."""
    path = (schem_dir or SCHEM_DIR) / f"{name}.sch"
    if not path.is_file():
        raise CellError(f"{path} not found; the cell's function is stated in its schematic")
    block = re.search(r"^K \{(.*?)\}\s*$", path.read_text(errors="replace"), re.MULTILINE | re.DOTALL)
    function = re.search(r'\bfunction="([^"]*)"', block.group(1)) if block else None
    if not function:
        raise CellError(f'{path}: no function="..." in the K block')
    if function.group(1) not in FUNCTIONS:
        raise CellError(f"{path}: function \"{function.group(1)}\" is not one of "
                        f"{', '.join(FUNCTIONS)}")
    return function.group(1)


@lru_cache(maxsize=None)
def cell(name):
    # an output stage drives the 1.2 V core from a receiver's 3.3 V output
    if name in output_stages():
        return Cell(name, FUNCTIONS[schematic_function(name)], power="vdd", ground="vss",
                    driven_by_receivers=True, footprint=name)
    if name in receivers():
        return Cell(name, FUNCTIONS[schematic_function(name)])
    raise CellError(f"unknown cell '{name}'; cells: {', '.join(drawn())}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        print(" ".join(drawn() if argv == ["--drawn"] else built()))
    except CellError as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
