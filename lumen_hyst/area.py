# =============================================================================
# area.py    Circuit area and summed W times L of a cell
# =============================================================================

import re
from pathlib import Path

try:
    import pya as db
except ImportError:
    import klayout.db as db

from .kit import KitError, io_gds
from .netlist import logical_lines

DEVICE_CELLS = ("nmosHV", "pmosHV", "nmos", "pmos", "ntap1", "ptap1")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")

ACTIV = (1, 0)
GATE_POLY = (5, 0)
N_IMPLANT = (7, 0)
P_IMPLANT = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

KIT_CELL = "sg13g2_LevelDown"
KIT_PROTECTION = "sg13g2_SecondaryProtection"
KIT_THICK_GATES = 2
KIT_THIN_GATES = 2

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "mil": 25.4e-6,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?(m)?")


class AreaError(Exception):
    pass


# -----------------------------------------------------------------------------
# Layout reading
# -----------------------------------------------------------------------------

def read_layout(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise AreaError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    return layout


def find_cell(layout, gds_path, name):
    cell = layout.cell(name)
    if cell is None:
        raise AreaError(f"{gds_path}: no cell {name}")
    return cell


def own_shapes(layout, cell, gds_layer):
    """The cell's own shapes on one layer, each kept apart from its neighbours."""
    index = layout.find_layer(*gds_layer)
    region = db.Region() if index is None else db.Region(cell.shapes(index))
    region.merged_semantics = False
    return region


def in_um(layout, box):
    scale = layout.dbu
    return (round(box.left * scale, 6), round(box.bottom * scale, 6),
            round(box.right * scale, 6), round(box.top * scale, 6))


def box_area(box):
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0)


# -----------------------------------------------------------------------------
# Circuit of a pad-ring cell
# -----------------------------------------------------------------------------

def is_device(name):
    return re.sub(r"\$\d+$", "", name) in DEVICE_CELLS


def circuit_box(gds_path, cell):
    """Bounding box (um) of a cell's device instances and the wells and oxide on them.

    The template's bands touch no device, so they fall out.
    """
    layout = read_layout(gds_path)
    top = find_cell(layout, gds_path, cell)

    devices = db.Region()
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        if not is_device(name):
            continue
        if instance.bbox().empty():
            raise AreaError(f"{gds_path}: device instance {name} in {cell} is empty")
        devices.insert(instance.bbox())
    if devices.is_empty():
        raise AreaError(f"{gds_path}: cell {cell} holds no device instance "
                        f"({', '.join(DEVICE_CELLS)})")

    box = devices.bbox()
    for layer in (NWELL, THICK_OXIDE):
        box += own_shapes(layout, top, layer).interacting(devices).bbox()
    return in_um(layout, box)


def circuit_area(gds_path, cell):
    return box_area(circuit_box(gds_path, cell))


# -----------------------------------------------------------------------------
# Summed W times L
# -----------------------------------------------------------------------------

def spice_value(text):
    """A SPICE number with its scale suffix and an optional metre unit, or None."""
    match = VALUE.fullmatch(text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def subckt_body(lines, cell):
    bodies = []
    body = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            if body is not None:
                raise AreaError(f"{cell}: a .subckt opens inside .subckt {cell}")
            if len(fields) > 1 and fields[1].lower() == cell.lower():
                body = []
        elif keyword == ".ends" and body is not None:
            bodies.append(body)
            body = None
        elif body is not None:
            body.append(line)
    if body is not None:
        raise AreaError(f"{cell}: .subckt {cell} has no .ends")
    if not bodies:
        raise AreaError(f"{cell}: no .subckt {cell} in the netlist")
    if len(bodies) > 1:
        raise AreaError(f"{cell}: .subckt {cell} is defined {len(bodies)} times")
    return bodies[0]


def device_value(cell, name, params, key, default=None):
    if key not in params:
        if default is None:
            raise AreaError(f"{cell}: device {name} has no {key}")
        return default
    value = spice_value(params[key])
    if value is None or value <= 0:
        raise AreaError(f"{cell}: device {name} has unparsed or non-positive {key}={params[key]}")
    return value


def wl_sum(netlist_text, cell):
    """Sum of W times L (um^2) over the MOS devices of one subcircuit.

    m multiplies a device. ng and nf do not, since the kit's models take w as
    the width of all fingers together.
    """
    total = 0.0
    count = 0
    for line in subckt_body(logical_lines(netlist_text), cell):
        line = re.split(r"\s[$;](?=\s|$)", line, maxsplit=1)[0]
        fields = re.sub(r"\s*=\s*", "=", line).split()
        if not fields or fields[0][0] not in "MmXx":
            continue
        names = [field for field in fields if "=" not in field]
        if len(names) < 2 or names[-1].lower() not in MOS_MODELS:
            continue

        params = {}
        for field in fields:
            if "=" in field:
                key, value = field.split("=", 1)
                params[key.lower()] = value
        name = fields[0]
        width = device_value(cell, name, params, "w")
        length = device_value(cell, name, params, "l")
        multiplier = device_value(cell, name, params, "m", default=1.0)
        total += width * length * multiplier
        count += 1

    if count == 0:
        raise AreaError(f"{cell}: no MOS device ({', '.join(MOS_MODELS)}) in .subckt {cell}")
    return total * 1e12


# -----------------------------------------------------------------------------
# Kit receiver
# -----------------------------------------------------------------------------

def kit_box(gds_path=None):
    """Bounding box (um) of the kit receiver's four transistors, their taps and wells.

    The receiver is the Activ of the LevelDown cell outside its secondary
    protection, with the wells, implants and thick oxide that touch it. Activ
    over the protection's bounding box, such as a guard ring round it, is left out.
    """
    if gds_path is None:
        try:
            gds_path = io_gds()
        except KitError as error:
            raise AreaError(f"kit GDS: {error}") from None
    layout = read_layout(gds_path)
    cell = find_cell(layout, gds_path, KIT_CELL)

    protection = db.Box()
    for instance in cell.each_inst():
        if layout.cell(instance.cell_index).name == KIT_PROTECTION:
            protection += instance.bbox()
    if protection.empty():
        raise AreaError(f"{gds_path}: {KIT_CELL} holds no {KIT_PROTECTION}")

    def shapes(gds_layer):
        index = layout.find_layer(*gds_layer)
        if index is None:
            return db.Region()
        found = cell.begin_shapes_rec(index)
        found.unselect_cells(KIT_PROTECTION)
        return db.Region(found)

    activ = db.Region()
    for polygon in shapes(ACTIV).merged().each():
        if not polygon.bbox().overlaps(protection):
            activ.insert(polygon)

    # four gates, two on thick oxide
    gates = (shapes(GATE_POLY) & activ).merged()
    oxide = shapes(THICK_OXIDE)
    thick = gates.inside(oxide).count()
    thin = gates.outside(oxide).count()
    if (thick, thin) != (KIT_THICK_GATES, KIT_THIN_GATES) or thick + thin != gates.count():
        raise AreaError(
            f"{gds_path}: {KIT_CELL} shows {gates.count()} gates, {thick} on thick and "
            f"{thin} on thin oxide, not the receiver's {KIT_THICK_GATES} and {KIT_THIN_GATES}")

    box = activ.bbox()
    for layer in (NWELL, THICK_OXIDE, P_IMPLANT, N_IMPLANT):
        around = shapes(layer)
        around.merged_semantics = False
        box += around.interacting(activ).bbox()
    return in_um(layout, box)


def kit_area(gds_path=None):
    return box_area(kit_box(gds_path))
