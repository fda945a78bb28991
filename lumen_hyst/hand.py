# =============================================================================
# hand.py    Hand thresholds of the drawn receivers
# =============================================================================
#
# The equations of "Accurate Analysis and Design of Integrated Single Input
# Schmitt Trigger Circuits" applied to the drawn widths and lengths, with KP and
# V_th0 fitted at the corner and temperature. Thresholds are named by input
# direction, as in thresholds.py.

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from . import equations, layout_module

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# Nets that keep their name in every drawing; the others are internal and are
# matched by how the devices share them
PORTS = ("A", "Y", "iovdd", "iovss")

# Cells the paper has no topology for
WITHOUT_EQUATION = ("out_core", "sg13g2_LevelDown")


class HandError(Exception):
    pass


class NoHandValue(HandError):
    """The equations hold no valid threshold at this corner, which is a result, not a fault."""


class Device(NamedTuple):
    model: str
    width: float
    length: float


# -----------------------------------------------------------------------------
# Dokic CMOS (st_conventional)
# -----------------------------------------------------------------------------

# Drawn name of each device of the paper's Section 2.1.3. The paper's cell has
# the body of its feedback PMOS on V1 and st_conventional has it on iovdd, but
# (23)/(25) hold every device at V_th0, so neither cell sees a body effect here.
DOKIC_CMOS = {
    "M1": "M4",
    "M2": "M5",
    "M3": "M2",
    "M4": "M1",
    "M5": "M3",
    "M6": "M6",
}


def conventional(beta, vthn0, vthp0, vdd):
    paper = {name: beta[drawn] for name, drawn in DOKIC_CMOS.items()}
    alpha1 = equations.alpha(paper["M1"], paper["M6"])
    alpha2 = equations.alpha(equations.series_beta(paper["M3"], paper["M4"]),
                             equations.series_beta(paper["M1"], paper["M2"]))
    alpha3 = equations.alpha(paper["M4"], paper["M5"])
    return equations.dokic_cmos(vdd, vthn0, vthp0, alpha1, alpha2, alpha3)


# -----------------------------------------------------------------------------
# Steyaert and Al-Sarawi, numbered as in the paper
# -----------------------------------------------------------------------------

def steyaert(beta, vthn0, vthp0, vdd):
    alpha1 = equations.alpha(beta["M2"], beta["M1"])
    alpha2 = equations.alpha(beta["M5"], beta["M1"])
    return equations.steyaert(vdd, vthn0, vthp0, alpha1, alpha2)


def alsarawi(beta, vthn0, vthp0, vdd):
    alpha1 = equations.alpha(beta["M2"], beta["M1"])
    alpha2 = equations.alpha(beta["M5"], beta["M1"])
    alpha3 = equations.alpha(beta["M6"], beta["M2"])
    return equations.alsarawi(vdd, vthn0, vthp0, alpha1, alpha2, alpha3)


# -----------------------------------------------------------------------------
# Receivers
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Receiver:
    """devices gives model, gate and channel ends of each drawn device, listed
    so that each one meets a port or a net named by an earlier one. The
    equations take V_th0 of the NMOS and PMOS named in reference."""
    equations: str
    devices: dict
    reference: tuple
    solve: object


RECEIVERS = {
    "st_conventional": Receiver("(23)/(25)", {
        "M1": (NMOS, "A", ("xn", "iovss")),
        "M2": (NMOS, "A", ("Y", "xn")),
        "M3": (NMOS, "Y", ("iovdd", "xn")),
        "M4": (PMOS, "A", ("xp", "iovdd")),
        "M5": (PMOS, "A", ("Y", "xp")),
        "M6": (PMOS, "Y", ("iovss", "xp")),
    }, ("M1", "M4"), conventional),
    "st_steyaert": Receiver("(28)/(30)", {
        "M1": (NMOS, "A", ("v1", "iovss")),
        "M2": (PMOS, "A", ("v1", "iovdd")),
        "M3": (NMOS, "v1", ("Y", "iovss")),
        "M4": (PMOS, "v1", ("Y", "iovdd")),
        "M5": (NMOS, "Y", ("v1", "iovss")),
    }, ("M1", "M2"), steyaert),
    "st_alsarawi": Receiver("(44)/(48)", {
        "M1": (NMOS, "A", ("Y", "vn")),
        "M2": (PMOS, "A", ("Y", "vp")),
        "M5": (NMOS, "vcn", ("vn", "iovss")),
        "M6": (PMOS, "vcn", ("vp", "iovdd")),
        "M3": (NMOS, "Y", ("vcn", "vn")),
        "M4": (PMOS, "Y", ("vcn", "vp")),
    }, ("M1", "M2"), alsarawi),
}


def receiver(cell):
    """The cell's Receiver, or None where the paper has no equation for it."""
    if cell in RECEIVERS:
        return RECEIVERS[cell]
    if cell in WITHOUT_EQUATION:
        return None
    raise HandError(f"{cell}: no hand equations are mapped onto this cell; "
                    f"known are {', '.join([*RECEIVERS, *WITHOUT_EQUATION])}")


def equations_of(cell):
    """Numbers of the equations behind the cell's hand thresholds, or None."""
    found = receiver(cell)
    return found.equations if found else None


# -----------------------------------------------------------------------------
# Thresholds
# -----------------------------------------------------------------------------

def checked_device(cell, name, entry):
    try:
        model, width, length = entry
    except (TypeError, ValueError):
        raise HandError(f"{cell}: {name} is {entry!r}, not a model, width and length") from None
    for what, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value) or value <= 0:
            raise HandError(f"{cell}: {name} {what} {value!r} is not a positive number of um")
    return model, float(width), float(length)


def hand_thresholds(cell, devices, laws, vdd):
    """Thresholds of the cell from the paper's equations, or None where it has none.

    devices maps each drawn device to its model, total width and length in um,
    and laws(model, length) gives the fitted SquareLaw at the corner.
    """
    found = receiver(cell)
    if found is None:
        return None

    betas, thresholds = {}, {}
    for name, (model, _, _) in found.devices.items():
        if name not in devices:
            raise HandError(f"{cell}: no device {name}")
        drawn_model, width, length = checked_device(cell, name, devices[name])
        if drawn_model != model:
            raise HandError(f"{cell}: {name} is {drawn_model}, not {model}")
        law = laws(model, length)
        betas[name] = law.beta(width, length)
        if name in found.reference:
            thresholds[model] = law.vth0

    try:
        return found.solve(betas, thresholds[NMOS], thresholds[PMOS], vdd)
    except equations.EquationError as error:
        raise NoHandValue(f"{cell}: {error}") from None


# -----------------------------------------------------------------------------
# CDL
# -----------------------------------------------------------------------------

def schematic_name(cdl_name):
    """xschem's LVS format puts the device letter before the instance name and
    writes each member of an instance array as name[index]."""
    name = re.sub(r"\[\d+\]$", "", cdl_name)
    return name[1:] if name[:2].upper() == "MM" else name


def check_connections(cell, found, nets, source):
    """Raise unless each device sits where the cell's equations expect it."""
    bound = {port: port for port in PORTS}

    def binds(expected, drawn, trial):
        for want, have in zip(expected, drawn):
            if want in trial:
                if trial[want] != have:
                    return False
            elif have in trial.values():
                return False
            else:
                trial[want] = have
        return True

    for name, (_, gate, ends) in found.devices.items():
        if name not in nets:
            continue
        drawn_gate, drawn_ends = nets[name]
        for order in (ends, ends[::-1]):
            trial = dict(bound)
            if binds((gate, *order), (drawn_gate, *drawn_ends), trial):
                bound = trial
                break
        else:
            raise HandError(f"{source}: {name} of {cell} has gate {drawn_gate} between "
                            f"{drawn_ends[0]} and {drawn_ends[1]}, where the equations expect "
                            f"gate {gate} between {ends[0]} and {ends[1]}")


def cdl_devices(cdl_path, cell):
    """Model, total width and length in um of each MOS device of the cell's CDL.

    Lines of one instance array are summed, and so are m parallel devices; w
    already covers all ng fingers.
    """
    cdl = layout_module("cdl")
    source = Path(cdl_path)
    try:
        subckt = cdl.read(source, cell)
    except cdl.CdlError as error:
        raise HandError(f"{source}: {error}") from None

    devices, nets = {}, {}
    for line in subckt.devices.values():
        if line.name[:1].upper() != "M":
            continue
        name = schematic_name(line.name)
        if len(line.nets) != 4:
            raise HandError(f"{source}: {line.name} has {len(line.nets)} nets, "
                            "not drain, gate, source and body")
        missing = [key for key in ("w", "l") if key not in line.params]
        if missing:
            raise HandError(f"{source}: {line.name} has no {' or '.join(missing)}")
        count = line.params.get("m", 1)
        # to the picometre, so that 0.45u reads back as 0.45 and not 0.44999999999999996
        width, length = round(line.um("w"), 6), round(line.um("l"), 6)
        if not all(math.isfinite(value) and value > 0 for value in (width, length, count)) \
                or count != int(count):
            raise HandError(f"{source}: {line.name} has w = {width:g} um, l = {length:g} um "
                            f"and m = {count:g}")

        drain, gate, channel_source, _ = line.nets
        connection = (gate, (drain, channel_source))
        if name in devices:
            earlier = devices[name]
            if (earlier.model, earlier.length) != (line.model, length) \
                    or nets[name][0] != gate or set(nets[name][1]) != {drain, channel_source}:
                raise HandError(f"{source}: {line.name} differs from the other lines of {name} "
                                f"in model, length or nets")
            devices[name] = earlier._replace(width=round(earlier.width + width * count, 6))
        else:
            devices[name] = Device(line.model, round(width * count, 6), length)
            nets[name] = connection

    found = RECEIVERS.get(cell)
    if found:
        check_connections(cell, found, nets, source)
    return devices
