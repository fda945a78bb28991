# =============================================================================
# cells.py    Logic function and sense of every drawn cell
# =============================================================================

from dataclasses import dataclass


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    sense: str
    input: str = "A"
    output: str = "Y"
    power: str = "iovdd"
    ground: str = "iovss"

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
)}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise CellError(f"unknown cell '{name}'; cells: {', '.join(sorted(CELLS))}") from None
