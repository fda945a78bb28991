# =============================================================================
# thresholds.py    Hysteresis thresholds from bidirectional sweeps
# =============================================================================
#
# V_HL is the input at which the output crosses half of its reference supply
# while the input rises, V_LH the same while it falls, whatever the sense of
# the output. A sweep runs from ground up to the input rail and back down.

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# A sweep end must lie within a tenth of the 1 mV bench step of its rail
RAIL_TOLERANCE = 1e-4

SENSES = ("inverting", "non-inverting")


class ThresholdError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    vhl: float
    vlh: float

    @property
    def dvh(self):
        return self.vhl - self.vlh

    @property
    def vho(self):
        return self.vlh + self.dvh / 2

    def figures(self):
        return {"vhl": self.vhl, "vlh": self.vlh, "dvh": self.dvh, "vho": self.vho}


# -----------------------------------------------------------------------------
# Data files
# -----------------------------------------------------------------------------

def read_columns(path, names):
    """Named columns of an ngspice wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ThresholdError(f"{path}: sweep file not found")

    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].split():
        raise ThresholdError(f"{path}: empty sweep file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ThresholdError(f"{path}: no column {', '.join(missing)} in header '{lines[0].strip()}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = None
        if values is None or len(values) != len(header) or not all(map(math.isfinite, values)):
            raise ThresholdError(f"{path}:{number}: unparsed line '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise ThresholdError(f"{path}: fewer than two data lines")

    return {name: [row[header.index(name)] for row in rows] for name in names}


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

def split_at_peak(inputs):
    """Index of the input's maximum, where the rising part ends."""
    return max(range(len(inputs)), key=lambda i: inputs[i])


def check_monotonic(inputs, rising, label):
    for i in range(1, len(inputs)):
        step = inputs[i] - inputs[i - 1]
        if (step < 0) if rising else (step > 0):
            raise ThresholdError(f"{label}: input turns back at {inputs[i]:.6g} V")


def check_rails(inputs, low, high, label):
    if abs(inputs[0] - low) > RAIL_TOLERANCE or abs(inputs[-1] - high) > RAIL_TOLERANCE:
        raise ThresholdError(
            f"{label}: sweep runs from {inputs[0]:.6g} to {inputs[-1]:.6g} V, "
            f"not from rail {low:.6g} to rail {high:.6g} V")


def crossings(inputs, outputs, levels):
    """Input values where the output passes its level, with the output's direction."""
    found = []
    above = outputs[0] > levels[0]
    for i in range(1, len(inputs)):
        now_above = outputs[i] > levels[i]
        if now_above == above:
            continue
        before = outputs[i - 1] - levels[i - 1]
        after = outputs[i] - levels[i]
        share = before / (before - after)
        found.append((inputs[i - 1] + share * (inputs[i] - inputs[i - 1]),
                      "rising" if now_above else "falling"))
        above = now_above
    return found


def one_crossing(inputs, outputs, levels, label):
    found = crossings(inputs, outputs, levels)
    if not found:
        raise ThresholdError(f"{label}: output never crosses half of its reference supply")
    if len(found) > 1:
        places = ", ".join(f"{value:.4f} V" for value, _ in found)
        raise ThresholdError(f"{label}: output crosses half of its reference supply "
                             f"{len(found)} times (input at {places})")
    return found[0]


def extract(inputs, outputs, supply, input_rail, sense=None):
    """Thresholds of one bidirectional sweep.

    supply is the output's reference supply and input_rail the top of the input
    sweep, each a value or a list with one value a point.
    """
    count = len(inputs)
    if count != len(outputs):
        raise ThresholdError("input and output have different lengths")
    supplies = supply if isinstance(supply, list) else [supply] * count
    rails = input_rail if isinstance(input_rail, list) else [input_rail] * count
    if len(supplies) != count or len(rails) != count:
        raise ThresholdError("supply or input rail has a different length from the input")
    if sense is not None and sense not in SENSES:
        raise ThresholdError(f"unknown sense '{sense}': use {' or '.join(SENSES)}")

    peak = split_at_peak(inputs)
    levels = [value / 2 for value in supplies]
    parts = {
        "rising input": slice(0, peak + 1),
        "falling input": slice(peak, count),
    }
    found = {}
    for label, part in parts.items():
        up = label == "rising input"
        part_inputs = inputs[part]
        if len(part_inputs) < 2:
            raise ThresholdError(f"{label}: the sweep has no {'rising' if up else 'falling'} part")
        check_monotonic(part_inputs, up, label)
        ends = (0.0, rails[part][-1]) if up else (rails[part][0], 0.0)
        check_rails(part_inputs, *ends, label)
        found[label] = one_crossing(part_inputs, outputs[part], levels[part], label)

    if sense is not None:
        expected = "falling" if sense == "inverting" else "rising"
        seen = found["rising input"][1]
        if seen != expected:
            raise ThresholdError(f"output is {seen} on a rising input, "
                                 f"so the cell is not {sense}")

    return Thresholds(vhl=found["rising input"][0], vlh=found["falling input"][0])


def from_files(paths, input_name, output_name, supply_name, rail_name=None, sense=None):
    """Thresholds from wrdata files that together hold one up-and-down sweep."""
    rail_name = rail_name or supply_name
    names = list(dict.fromkeys([input_name, output_name, supply_name, rail_name]))
    columns = {name: [] for name in names}
    for path in paths:
        for name, values in read_columns(path, names).items():
            columns[name].extend(values)
    label = " + ".join(Path(path).name for path in paths)
    try:
        return extract(columns[input_name], columns[output_name], columns[supply_name],
                       columns[rail_name], sense)
    except ThresholdError as error:
        raise ThresholdError(f"{label}: {error}") from None


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lumen_hyst.thresholds",
        description="V_HL, V_LH, dV_H and V_HO from wrdata files holding one up-and-down sweep")
    parser.add_argument("files", nargs="+", type=Path)
    parser.add_argument("--input", default="v(a)", help="input column")
    parser.add_argument("--output", default="v(y)", help="output column")
    parser.add_argument("--supply", required=True,
                        help="column of the output's reference supply, such as v(iovdd)")
    parser.add_argument("--rail", default=None,
                        help="column of the input's top rail (default: the supply)")
    parser.add_argument("--sense", choices=SENSES, default=None)
    args = parser.parse_args(argv)

    try:
        found = from_files(args.files, args.input, args.output, args.supply, args.rail, args.sense)
    except ThresholdError as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    for name, value in found.figures().items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
