# =============================================================================
# cdl.py    Device sizes from a cell's CDL netlist
# =============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)

    def um(self, key):
        return self.params[key] * 1e6


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)


def number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise CdlError(f"not a number: '{text}'")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{cell}: CDL not found at {path}")

    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    subckt = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1] == cell:
                subckt = Subckt(cell, words[2:])
            continue
        if head == ".ends":
            if subckt is not None:
                return subckt
            continue
        if subckt is None:
            continue

        params = {}
        nodes = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = number(value)
            elif word != "/":
                nodes.append(word)
        if len(nodes) < 2:
            raise CdlError(f"{cell}: unparsed line '{line}'")
        device = Device(words[0], nodes[-1], nodes[:-1], params)
        if device.name in subckt.devices:
            raise CdlError(f"{cell}: device {device.name} is named twice")
        subckt.devices[device.name] = device

    raise CdlError(f"{cell}: no .subckt {cell} in {path}")


def find(subckt, name):
    # xschem's LVS format prefixes the instance name with the device letter
    for key in (name, "M" + name, "R" + name, "X" + name):
        if key in subckt.devices:
            return subckt.devices[key]
    raise CdlError(f"{subckt.name}: no device {name} in the CDL")


def tap_size(device):
    """Width and length of a ptap1 or ntap1 in um, the shorter side first."""
    if "w" in device.params and "l" in device.params:
        return tuple(sorted((device.um("w"), device.um("l"))))
    if "a" not in device.params or "p" not in device.params:
        raise CdlError(f"tap {device.name} has neither w and l nor A and P")
    area = device.params["a"] * 1e12
    half = device.params["p"] * 1e6 / 2
    root = half * half - 4 * area
    if root < -1e-9:
        raise CdlError(f"tap {device.name}: A and P fit no rectangle")
    root = max(root, 0.0) ** 0.5
    return ((half - root) / 2, (half + root) / 2)


# Legal drawn sizes of the kit's MOS devices (um): finger width range, least length
MOS_LIMITS = {
    "sg13_hv_nmos": (0.30, 10.0, 0.45),
    "sg13_hv_pmos": (0.30, 10.0, 0.40),
    "sg13_lv_nmos": (0.15, 10.0, 0.13),
    "sg13_lv_pmos": (0.15, 10.0, 0.13),
}


def check_mos(device):
    """Refuse a size the PCell would silently redraw or the models do not cover."""
    if device.model not in MOS_LIMITS:
        raise CdlError(f"{device.name}: unknown MOS model {device.model}")
    least_w, most_w, least_l = MOS_LIMITS[device.model]
    fingers = int(device.params.get("ng", 1))
    if fingers < 1:
        raise CdlError(f"{device.name}: ng={fingers}")
    finger = device.um("w") / fingers
    length = device.um("l")
    if not least_w - 1e-6 <= finger <= most_w + 1e-6:
        raise CdlError(f"{device.name}: finger width {finger:.3f} um outside {least_w} to {most_w} um")
    if length < least_l - 1e-6:
        raise CdlError(f"{device.name}: length {length:.3f} um below {least_l} um")
