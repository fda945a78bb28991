# =============================================================================
# cells.py    Logic function and sense of every drawn cell
# =============================================================================

from dataclasses import dataclass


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

    @property
    def inverting(self):
        return self.sense == "inverting"

    @property
    def function(self):
        return f"!{self.input}" if self.inverting else self.input

    @property
    def timing_sense(self):
        return "negative_unate" if self.inverting else "positive_unate"


CELLS = {cell.name: cell for cell in (
    Cell("st_conventional", "inverting"),
    Cell("st_steyaert", "non-inverting"),
    Cell("st_alsarawi", "inverting"),
    Cell("out_core", "non-inverting", power="vdd", ground="vss", driven_by_receivers=True),
)}

RECEIVERS = [name for name in CELLS if name.startswith("st_")]


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise CellError(f"unknown cell '{name}'; cells: {', '.join(sorted(CELLS))}") from None
