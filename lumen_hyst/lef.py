# =============================================================================
# lef.py    Abstract view from the layout and the template
# =============================================================================

import re
import sys
from dataclasses import dataclass
from pathlib import Path

try:
    import pya as db
except ImportError:
    import klayout.db as db

from lumen_hyst import layout_module

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2")
CUT_MERGE = 150     # dbu; cuts of one array closer than twice this share an obstruction
LABEL_KINDS = (".text", ".pin")

RAIL_USE = {"iovdd": "POWER", "iovss": "GROUND", "vdd": "POWER", "vss": "GROUND"}
SIGNAL_PINS = {"A": "INPUT", "Y": "OUTPUT"}


class LefError(Exception):
    pass


@dataclass
class Label:
    text: str
    layer: str
    x: int
    y: int


def layout_template():
    return layout_module("template")


# -----------------------------------------------------------------------------
# Layout reading
# -----------------------------------------------------------------------------

def read_cell(gds_path, cell_name):
    module = layout_template()
    try:
        return module.read_cell(gds_path, cell_name)
    except module.TemplateError as error:
        raise LefError(str(error)) from None


def layer_region(layout, cell, gds_layer):
    index = layout.find_layer(*gds_layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def read_labels(layout, cell, layers):
    labels = []
    for metal in METALS:
        for kind in LABEL_KINDS:
            gds_layer = layers.get(metal + kind)
            index = layout.find_layer(*gds_layer) if gds_layer else None
            if index is None:
                continue
            for text in db.Texts(cell.begin_shapes_rec(index)).each():
                labels.append(Label(text.string.strip(), metal, text.x, text.y))
    return labels


def shapes_at(layout, cell, gds_layer, x, y):
    index = layout.find_layer(*gds_layer)
    if index is None:
        return []
    point = db.Point(x, y)
    found = []
    iterator = cell.begin_shapes_rec_touching(index, db.Box(point, point))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            polygon = shape.polygon.transformed(iterator.trans())
            if polygon.inside(point):
                found.append(polygon)
        iterator.next()
    return found


def rectangles(polygon, what):
    if polygon.is_box():
        return [polygon.bbox()]
    boxes = []
    for piece in polygon.decompose_trapezoids(db.TrapezoidDecompositionMode.TD_htrapezoids):
        if not piece.is_box():
            raise LefError(f"{what} is not Manhattan")
        boxes.append(piece.bbox())
    return boxes


def region_rectangles(region, what):
    boxes = []
    for polygon in region.merged().each():
        boxes.extend(rectangles(polygon, what))
    return boxes


def bounding_cover(region):
    cover = db.Region([p.bbox() for p in region.merged().each()]).merged()
    while True:
        grown = db.Region([p.bbox() for p in cover.each()]).merged()
        if grown.count() == cover.count():
            return grown
        cover = grown


# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------

def rail_pins(cell_name, template, metal, labels, signals, dbu):
    width = round(template.width_of(cell_name) / dbu)
    pins = {}
    for rail in template.rails:
        if rail.net not in RAIL_USE:
            raise LefError(f"template rail net {rail.net} has no power or ground use")
        if rail.layer not in metal:
            raise LefError(f"template rail layer {rail.layer} is not a metal of the cell")
        y0, y1 = round(rail.y0 / dbu), round(rail.y1 / dbu)
        box = db.Box(0, y0, width, y1)
        drawn = metal[rail.layer]
        where = f"rail {rail.net} on {rail.layer} at y {rail.y0:.3f}..{rail.y1:.3f}"

        if not (db.Region(box) - drawn).is_empty():
            raise LefError(f"{cell_name}: {where} is missing or not drawn across the cell")
        for edge in (db.Box(0, y1, width, y1 + 1), db.Box(0, y0 - 1, width, y0)):
            if (db.Region(edge) - drawn).is_empty():
                raise LefError(f"{cell_name}: {where} is wider than the template")

        for label in labels:
            if label.layer == rail.layer and box.contains(db.Point(label.x, label.y)):
                if label.text != rail.net and is_port(label.text, template, signals):
                    raise LefError(f"{cell_name}: label {label.text} lies on the {where}")
        pins.setdefault(rail.net, []).append((rail.layer, box))

    for net, boxes in pins.items():
        if not any(label.text == net and label.layer == layer
                   and box.contains(db.Point(label.x, label.y))
                   for layer, box in boxes for label in labels):
            raise LefError(f"{cell_name}: rail net {net} carries no label on its rails")
    return pins


def signal_pins(cell_name, layout, cell, layers, labels, signals, height):
    pins = {}
    for name in signals:
        ours = [label for label in labels if label.text == name]
        if not ours:
            raise LefError(f"{cell_name}: pin {name} is not labelled in the layout")
        boxes = []
        for label in ours:
            polygons = shapes_at(layout, cell, layers[label.layer], label.x, label.y)
            for polygon in polygons:
                for box in rectangles(polygon, f"pin {name} on {label.layer}"):
                    if (label.layer, box) not in boxes:
                        boxes.append((label.layer, box))
        if not any(box.top == height for _, box in boxes):
            raise LefError(f"{cell_name}: pin {name} does not reach the top edge of the cell")
        pins[name] = boxes
    return pins


def is_port(text, template, signals):
    return text in signals or any(rail.net == text for rail in template.rails)


def check_labels(cell_name, template, metal, labels, signals, dbu):
    owners = {}
    for label in labels:
        if not is_port(label.text, template, signals):
            continue
        probe = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
        hit = list(metal[label.layer].interacting(probe).each())
        if not hit:
            raise LefError(f"{cell_name}: label {label.text} on {label.layer} at "
                           f"({label.x * dbu:.3f}, {label.y * dbu:.3f}) is not on metal")
        for polygon in hit:
            key = (label.layer, str(polygon))
            owners.setdefault(key, set()).add(label.text)
    for (layer, _), names in owners.items():
        if len(names) > 1:
            raise LefError(f"{cell_name}: {' and '.join(sorted(names))} are shorted on {layer}")


# -----------------------------------------------------------------------------
# LEF text
# -----------------------------------------------------------------------------

def um(value, dbu):
    return f"{value * dbu:.3f}"


def rect_line(box, dbu):
    return (f"RECT {um(box.left, dbu)} {um(box.bottom, dbu)} "
            f"{um(box.right, dbu)} {um(box.top, dbu)} ;")


def macro_text(cell_name, template, rails, signals, directions, obstructions, dbu):
    rule = "# " + "=" * 77
    # a cell with no signal pin is a spacer, as the kit's fillers are
    kind = "PAD" if signals else "PAD SPACER"
    lines = [
        rule,
        f"# {cell_name}.lef    Written by lumen_hyst/lef.py from the layout; do not edit",
        rule,
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        f"    CLASS {kind} ;",
        "    ORIGIN 0.000 0.000 ;",
        f"    FOREIGN {cell_name} 0.000 0.000 ;",
        f"    SIZE {template.width_of(cell_name):.3f} BY {template.height:.3f} ;",
        "    SYMMETRY X Y R90 ;",
        f"    SITE {template.site} ;",
    ]

    for name in sorted(set(rails) | set(signals)):
        lines.append(f"  PIN {name}")
        if name in signals:
            lines.append(f"    DIRECTION {directions[name]} ;")
            lines.append("    USE SIGNAL ;")
            lines.append("    PORT")
            for metal in METALS:
                boxes = [box for layer, box in signals[name] if layer == metal]
                if boxes:
                    lines.append(f"      LAYER {metal} ;")
                    lines.extend(f"        {rect_line(box, dbu)}" for box in boxes)
            lines.append("    END")
        else:
            lines.append("    DIRECTION INOUT ;")
            lines.append(f"    USE {RAIL_USE[name]} ;")
            ordered = sorted(rails[name], key=lambda item: (METALS.index(item[0]), item[1].bottom))
            for layer, box in ordered:
                lines.append("    PORT")
                lines.append(f"      LAYER {layer} ;")
                lines.append(f"        {rect_line(box, dbu)}")
                lines.append("    END")
        lines.append(f"  END {name}")

    lines.append("  OBS")
    for layer in METALS + CUTS:
        if obstructions.get(layer):
            lines.append(f"    LAYER {layer} ;")
            ordered = sorted(obstructions[layer], key=lambda box: (box.bottom, box.left))
            lines.extend(f"      {rect_line(box, dbu)}" for box in ordered)
    lines.append("  END")
    lines.append(f"END {cell_name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

@dataclass
class Pin:
    direction: str
    use: str
    ports: list         # (layer, x0, y0, x1, y1) in um


@dataclass
class Macro:
    name: str
    kind: str
    width: float
    height: float
    site: str
    pins: dict          # name -> Pin


MACRO_LINE = re.compile(r"\s*MACRO\s+(\S+)\s*$")
STATEMENTS = {
    "SIZE": re.compile(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;\s*$"),
    "CLASS": re.compile(r"\s*CLASS\s+([A-Z ]+?)\s*;\s*$"),
    "SITE": re.compile(r"\s*SITE\s+(\S+)\s*;\s*$"),
}
PIN_LINE = re.compile(r"\s*PIN\s+(\S+)\s*$")
LAYER_LINE = re.compile(r"\s*LAYER\s+(\S+)\s*;\s*$")
RECT_LINE = re.compile(r"\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;\s*$")


def read_macro(path):
    """Class, size, site and pins of the one macro of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path} not found")
    lines = path.read_text(errors="replace").splitlines()
    found = {}
    for key, pattern in [("MACRO", MACRO_LINE), *STATEMENTS.items()]:
        matches = [match for line in lines if (match := pattern.match(line))]
        if not matches:
            raise LefError(f"{path}: no {key} statement")
        if len(matches) > 1:
            raise LefError(f"{path}: {len(matches)} {key} statements, not one")
        found[key] = matches[0]

    # pins with their port rectangles
    pins = {}
    pin = layer = None
    for number, line in enumerate(lines, start=1):
        if match := PIN_LINE.match(line):
            pin = pins.setdefault(match.group(1), Pin("", "", []))
            layer = None
        elif pin is not None and re.match(r"\s*END\s+\S+\s*$", line):
            pin = None
        elif pin is not None and (match := re.match(r"\s*(DIRECTION|USE)\s+(\S+)\s*;", line)):
            setattr(pin, match.group(1).lower(), match.group(2))
        elif pin is not None and (match := LAYER_LINE.match(line)):
            layer = match.group(1)
        elif pin is not None and (match := RECT_LINE.match(line)):
            if layer is None:
                raise LefError(f"{path}:{number}: RECT before any LAYER of its port")
            pin.ports.append((layer, *(float(value) for value in match.groups())))

    width, height = (float(value) for value in found["SIZE"].groups())
    return Macro(found["MACRO"].group(1), found["CLASS"].group(1), width, height, found["SITE"].group(1), pins)


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def write_lef(gds_path, cell, template, out_path, pins=SIGNAL_PINS):
    layers = layout_template().LAYERS
    layout, top = read_cell(gds_path, cell)
    dbu = layout.dbu
    width_um = template.width_of(cell)
    width, height = round(width_um / dbu), round(template.height / dbu)
    outline = db.Box(0, 0, width, height)

    # Drawn layers
    drawn = {name: layer_region(layout, top, layers[name]) for name in METALS + CUTS}
    for name, region in drawn.items():
        if not region.is_empty() and not region.bbox().inside(outline):
            raise LefError(f"{cell}: {name} extends outside the "
                           f"{width_um:.3f} x {template.height:.3f} um outline")
    boundary = layer_region(layout, top, layers["prBoundary"])
    if not boundary.is_empty() and boundary.bbox() != outline:
        raise LefError(f"{cell}: prBoundary {boundary.bbox().to_dtype(dbu)} differs from the "
                       f"template outline {width_um:.3f} x {template.height:.3f} um")

    # Pins
    labels = read_labels(layout, top, layers)
    check_labels(cell, template, drawn, labels, pins, dbu)
    rails = rail_pins(cell, template, drawn, labels, pins, dbu)
    signals = signal_pins(cell, layout, top, layers, labels, pins, height)

    # Obstructions
    obstructions = {}
    for name, region in drawn.items():
        pin_metal = db.Region()
        for boxes in list(rails.values()) + list(signals.values()):
            for layer, box in boxes:
                if layer == name:
                    pin_metal.insert(box)
        rest = region - pin_metal
        if rest.is_empty():
            continue

        # a via array is blocked as one box around its own cuts, not cut by cut
        blocked = rest
        if name in CUTS:
            arrays = rest.sized(CUT_MERGE).merged()
            blocked = db.Region([rest.interacting(db.Region(array)).bbox() for array in arrays.each()])
        cover = bounding_cover(blocked) - pin_metal
        if not (rest - cover).is_empty():
            raise LefError(f"{cell}: {name} metal left outside PIN and OBS")
        obstructions[name] = region_rectangles(cover, f"{name} obstruction")

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(macro_text(cell, template, rails, signals, pins, obstructions, dbu))
    return out_path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m lumen_hyst.lef GDS CELL OUT", file=sys.stderr)
        return 2
    gds_path, cell, out_path = argv
    module = layout_template()
    try:
        write_lef(gds_path, cell, module.load(), out_path)
    except (LefError, module.TemplateError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {out_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
