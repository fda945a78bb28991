# =============================================================================
# test_lef.py    Abstract views of synthetic receiver and ring cells
# =============================================================================

import re

import pytest

try:
    import pya as db
except ImportError:
    import klayout.db as db

from lumen_hyst.lef import CUT_MERGE, LefError, layout_template, read_macro, write_lef

CELL = "st_synthetic"
WIRES = {"A": 6.0, "Y": 14.0}
RAILS = {"iovdd": "POWER", "iovss": "GROUND", "vdd": "POWER", "vss": "GROUND"}

CUT = 0.19
CUT_SPACE = 0.22


@pytest.fixture(scope="module")
def template():
    return layout_template().load()


def build_cell(path, template, drop_label=None, drop_rail=None, short_pin=None):
    layers = layout_template().LAYERS
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layers[name])).insert(db.DBox(x0, y0, x1, y1))

    def label(name, text, x, y):
        if text != drop_label:
            cell.shapes(layout.layer(*layers[name])).insert(db.DText(text, x, y))

    # Rails
    for rail in template.rails:
        if (rail.net, rail.layer) == drop_rail:
            continue
        box(rail.layer, 0, rail.y0, template.width, rail.y1)
        box(rail.layer + ".pin", 0, rail.y0, template.width, rail.y1)
        label(rail.layer + ".text", rail.net, template.width / 2, (rail.y0 + rail.y1) / 2)

    # Signal wires with their stubs
    for name, x in WIRES.items():
        top = template.height - (0.005 if name == short_pin else 0)
        box("Metal2", x - 0.15, 150, x + 0.15, top)
        box("Metal2.pin", x - 0.15, 150, x + 0.15, top)
        box("Metal3", x - 0.25, top - 0.3, x + 0.25, top)
        box("Metal3.pin", x - 0.25, top - 0.3, x + 0.25, top)
        label("Metal2.text", name, x, 170)
        label("Metal3.text", name, x, top - 0.15)

    # Internal wiring
    box("Metal1", 2, 140, 18, 141)
    box("Via1", 5.905, 140.405, 6.095, 140.595)
    box("Metal2", 5.85, 140, 6.15, 150)
    box("Metal2", 5.85, 145, 9, 145.3)
    box("Via2", 8.5, 137.0, 8.69, 137.19)
    box("Metal2", 8.4, 136.9, 9, 145.3)
    box("Metal3", 2, 136.5, 10, 137.5)
    box("prBoundary", 0, 0, template.width, template.height)

    layout.write(str(path))
    return path


def parse(text):
    pins, obstructions = {}, []
    for match in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", text, re.M | re.S):
        body = match.group(2)
        pins[match.group(1)] = {
            "direction": re.search(r"DIRECTION (\S+) ;", body).group(1),
            "use": re.search(r"USE (\S+) ;", body).group(1),
            "rects": layer_rects(body),
        }
    block = re.search(r"^  OBS\n(.*?)^  END\n", text, re.M | re.S)
    if block:
        obstructions = layer_rects(block.group(1))
    return pins, obstructions


def layer_rects(body):
    rects, layer = [], None
    for line in body.splitlines():
        if m := re.match(r"\s*LAYER (\S+) ;", line):
            layer = m.group(1)
        elif m := re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line):
            rects.append((layer, tuple(float(v) for v in m.groups())))
    return rects


def rounded(*values):
    return tuple(round(v, 3) for v in values)


@pytest.fixture
def lef_text(tmp_path, template):
    gds = build_cell(tmp_path / "cell.gds", template)
    return write_lef(gds, CELL, template, tmp_path / "cell.lef").read_text()


# -----------------------------------------------------------------------------
# Good cell
# -----------------------------------------------------------------------------

def test_macro_header(lef_text):
    assert "VERSION 5.7 ;" in lef_text
    assert f"MACRO {CELL}\n" in lef_text
    assert "    CLASS PAD ;" in lef_text
    assert "    SIZE 20.000 BY 180.000 ;" in lef_text
    assert "    SITE sg13g2_ioSite ;" in lef_text
    assert "    SYMMETRY X Y R90 ;" in lef_text
    assert f"FOREIGN {CELL} 0.000 0.000 ;" in lef_text


def test_signal_pins(lef_text):
    pins, _ = parse(lef_text)
    assert pins["A"]["direction"] == "INPUT"
    assert pins["Y"]["direction"] == "OUTPUT"
    for name, x in WIRES.items():
        assert pins[name]["use"] == "SIGNAL"
        assert pins[name]["rects"] == [
            ("Metal2", rounded(x - 0.15, 150.0, x + 0.15, 180.0)),
            ("Metal3", rounded(x - 0.25, 179.7, x + 0.25, 180.0)),
        ]


def test_rail_pins(lef_text, template):
    pins, _ = parse(lef_text)
    assert {pins[n]["use"] for n in ("iovdd", "vdd")} == {"POWER"}
    assert {pins[n]["use"] for n in ("iovss", "vss")} == {"GROUND"}
    for rail in template.rails:
        assert (rail.layer, rounded(0.0, rail.y0, 20.0, rail.y1)) in pins[rail.net]["rects"]
    assert sum(len(p["rects"]) for n, p in pins.items() if n not in WIRES) == len(template.rails)


def test_all_metal_under_pin_or_obs(lef_text, tmp_path, template):
    pins, obstructions = parse(lef_text)
    assert {layer for layer, _ in obstructions} >= {"Metal1", "Metal2", "Metal3", "Via1", "Via2"}

    def region(rects, layer):
        return db.Region([db.DBox(*r).to_itype(0.001) for l, r in rects if l == layer])

    pin_rects = [item for pin in pins.values() for item in pin["rects"]]
    for name, x in WIRES.items():
        wire = db.Region(db.DBox(x - 0.15, 150, x + 0.15, 180).to_itype(0.001))
        assert (wire & region(obstructions, "Metal2")).is_empty()

    layout = db.Layout()
    layout.read(str(tmp_path / "cell.gds"))
    cell = layout.cell(CELL)
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        drawn = db.Region(cell.begin_shapes_rec(layout.find_layer(*layout_template().LAYERS[name])))
        covered = region(pin_rects, name) + region(obstructions, name)
        assert (drawn - covered).is_empty(), name


# -----------------------------------------------------------------------------
# Faulty cells
# -----------------------------------------------------------------------------

def test_missing_label_fails(tmp_path, template):
    gds = build_cell(tmp_path / "cell.gds", template, drop_label="Y")
    with pytest.raises(LefError, match=f"{CELL}: pin Y is not labelled"):
        write_lef(gds, CELL, template, tmp_path / "cell.lef")
    assert not (tmp_path / "cell.lef").exists()


@pytest.mark.parametrize("name", list(WIRES))
def test_pin_short_of_the_top_edge_fails(tmp_path, template, name):
    gds = build_cell(tmp_path / "cell.gds", template, short_pin=name)
    with pytest.raises(LefError, match=f"{CELL}: pin {name} does not reach the top edge"):
        write_lef(gds, CELL, template, tmp_path / "cell.lef")
    assert not (tmp_path / "cell.lef").exists()


def test_missing_rail_fails(tmp_path, template):
    gds = build_cell(tmp_path / "cell.gds", template, drop_rail=("vdd", "Metal4"))
    with pytest.raises(LefError, match=r"rail vdd on Metal4 at y 140.000..155.800 is missing"):
        write_lef(gds, CELL, template, tmp_path / "cell.lef")


def test_missing_gds_fails(tmp_path, template):
    with pytest.raises(LefError, match="GDS not found"):
        write_lef(tmp_path / "absent.gds", CELL, template, tmp_path / "cell.lef")


def test_unknown_cell_fails(tmp_path, template):
    gds = build_cell(tmp_path / "cell.gds", template)
    with pytest.raises(LefError, match="no cell st_absent"):
        write_lef(gds, "st_absent", template, tmp_path / "cell.lef")


# -----------------------------------------------------------------------------
# Ring cells and via arrays
# -----------------------------------------------------------------------------

def cut_array(x, y, columns, rows):
    """Via1 cuts from (x, y) at the kit's least pitch, as boxes in um."""
    pitch = CUT + CUT_SPACE
    return [(x + i * pitch, y + j * pitch, x + i * pitch + CUT, y + j * pitch + CUT)
            for i in range(columns) for j in range(rows)]


def build_ring_cell(path, template, name, cuts=()):
    """Rails only, with Metal1 and Metal2 over the given Via1 cuts."""
    layers = layout_template().LAYERS
    width = template.width_of(name)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layers[layer])).insert(db.DBox(x0, y0, x1, y1))

    for rail in template.rails:
        box(rail.layer, 0, rail.y0, width, rail.y1)
        box(rail.layer + ".pin", 0, rail.y0, width, rail.y1)
        cell.shapes(layout.layer(*layers[rail.layer + ".text"])).insert(
            db.DText(rail.net, width / 2, (rail.y0 + rail.y1) / 2))
    for x0, y0, x1, y1 in cuts:
        box("Via1", x0, y0, x1, y1)
        box("Metal1", x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)
        box("Metal2", x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)
    box("prBoundary", 0, 0, width, template.height)

    layout.write(str(path))
    return path


def ring_lef(tmp_path, template, name="ring_filler_10", cuts=()):
    gds = build_ring_cell(tmp_path / f"{name}.gds", template, name, cuts)
    return write_lef(gds, name, template, tmp_path / f"{name}.lef", pins={}).read_text()


def via_obstructions(text):
    return [rect for layer, rect in parse(text)[1] if layer == "Via1"]


@pytest.mark.parametrize("name, width", [("ring_filler_10", 10.0), ("ring_filler_20", 20.0),
                                         ("ring_tap", 10.0)])
def test_ring_cell_is_a_spacer_with_power_pins_only(tmp_path, template, name, width):
    text = ring_lef(tmp_path, template, name)
    assert "    CLASS PAD SPACER ;" in text
    assert f"    SIZE {width:.3f} BY 180.000 ;" in text
    pins, _ = parse(text)
    assert {pin: found["use"] for pin, found in pins.items()} == RAILS
    assert {found["direction"] for found in pins.values()} == {"INOUT"}
    for rail in template.rails:
        assert (rail.layer, rounded(0.0, rail.y0, width, rail.y1)) in pins[rail.net]["rects"]


def test_receiver_stays_a_pad(lef_text):
    assert "    CLASS PAD ;" in lef_text and "SPACER" not in lef_text


def test_via_array_is_one_box_around_its_cuts(tmp_path, template):
    cuts = cut_array(3.0, 62.0, 4, 3)
    assert via_obstructions(ring_lef(tmp_path, template, cuts=cuts)) == [
        rounded(cuts[0][0], cuts[0][1], cuts[-1][2], cuts[-1][3])]


def test_lone_via_is_covered_by_its_own_box(tmp_path, template):
    cut = (5.0, 62.0, 5.0 + CUT, 62.0 + CUT)
    assert via_obstructions(ring_lef(tmp_path, template, cuts=[cut])) == [rounded(*cut)]


@pytest.mark.parametrize("gap, shared", [(2 * CUT_MERGE, True), (2 * CUT_MERGE + 1, False)])
def test_cuts_share_a_box_up_to_twice_the_merge_distance(tmp_path, template, gap, shared):
    left = (3.0, 62.0, 3.0 + CUT, 62.0 + CUT)
    x = left[2] + gap * 0.001
    right = (x, 62.0, x + CUT, 62.0 + CUT)
    found = via_obstructions(ring_lef(tmp_path, template, cuts=[left, right]))
    if shared:
        assert found == [rounded(*left[:2], *right[2:])]
    else:
        assert found == [rounded(*left), rounded(*right)]


def test_ring_cell_written_with_signal_pins_fails(tmp_path, template):
    gds = build_ring_cell(tmp_path / "ring_tap.gds", template, "ring_tap")
    with pytest.raises(LefError, match="ring_tap: pin A is not labelled"):
        write_lef(gds, "ring_tap", template, tmp_path / "ring_tap.lef")


def test_ring_cell_drawn_at_another_width_fails(tmp_path, template):
    gds = build_ring_cell(tmp_path / "ring_filler_20.gds", template, "ring_filler_20")
    layout = db.Layout()
    layout.read(str(gds))
    layout.rename_cell(layout.cell("ring_filler_20").cell_index(), "ring_filler_10")
    layout.write(str(gds))
    with pytest.raises(LefError, match="ring_filler_10: .* outside the 10.000 x 180.000 um outline"):
        write_lef(gds, "ring_filler_10", template, tmp_path / "ring_filler_10.lef", pins={})


# -----------------------------------------------------------------------------
# Reading a macro back
# -----------------------------------------------------------------------------

def test_macro_reads_back_as_written(tmp_path, lef_text):
    macro = read_macro(tmp_path / "cell.lef")
    assert (macro.name, macro.kind, macro.width, macro.height, macro.site) == (
        CELL, "PAD", 20.0, 180.0, "sg13g2_ioSite")
    assert sorted(macro.pins) == ["A", "Y", "iovdd", "iovss", "vdd", "vss"]
    pins, _ = parse(lef_text)
    for name, pin in macro.pins.items():
        assert (pin.direction, pin.use) == (pins[name]["direction"], pins[name]["use"])
        assert sorted((port[0], rounded(*port[1:])) for port in pin.ports) == sorted(
            (layer, rounded(*rect)) for layer, rect in pins[name]["rects"])


@pytest.mark.parametrize("old, new, message", [
    ("    SITE sg13g2_ioSite ;\n", "", "no SITE statement"),
    ("    CLASS PAD ;\n", "    CLASS PAD ;\n    CLASS PAD SPACER ;\n", "2 CLASS statements, not one"),
    ("    SIZE 20.000 BY 180.000 ;", "    SIZE 20.000 BY ;", "no SIZE statement"),
    (f"MACRO {CELL}\n", f"MACRO {CELL}\nMACRO nokit\n", "2 MACRO statements, not one"),
])
def test_garbled_macro_fails(tmp_path, lef_text, old, new, message):
    path = tmp_path / "cell.lef"
    assert old in lef_text
    path.write_text(lef_text.replace(old, new, 1))
    with pytest.raises(LefError, match=message):
        read_macro(path)


def test_rect_outside_a_layer_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO {CELL}\n  CLASS PAD ;\n  SIZE 20 BY 180 ;\n  SITE sg13g2_ioSite ;\n"
                    "  PIN A\n    PORT\n      RECT 0 0 1 1 ;\n    END\n  END A\nEND {CELL}\n")
    with pytest.raises(LefError, match=r"cell.lef:7: RECT before any LAYER"):
        read_macro(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LefError, match="absent.lef not found"):
        read_macro(tmp_path / "absent.lef")
