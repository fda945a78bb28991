# =============================================================================
# test_area.py    Circuit area and summed W times L
# =============================================================================

from pathlib import Path

import pytest

try:
    import pya as db
except ImportError:
    import klayout.db as db

from lumen_hyst import ROOT, layout_module, magic, netlist
from lumen_hyst import build as builder
from lumen_hyst.area import (AreaError, circuit_area, circuit_box, kit_area, kit_box,
                             wl_sum)
from lumen_hyst.kit import io_gds, io_spice

CASES = Path(__file__).parent / "cases"
CELL = "st_synthetic"
WIDTH, HEIGHT = 20.0, 180.0

ACTIV = (1, 0)
GATE_POLY = (5, 0)
METAL1 = (8, 0)
P_IMPLANT = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
BOUNDARY = (189, 4)

# template-like bands, x span at the left edge, mirrored at the right
BANDS = {ACTIV: (0.25, 2.75), NWELL: (-0.6, 3.0), METAL1: (0.0, 2.5)}


def pad_cell(path, devices, shapes=(), cell=CELL):
    """A pad-ring cell with edge bands, device child cells and top-cell shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0, 0, WIDTH, HEIGHT))
    for layer, (x0, x1) in BANDS.items():
        for left, right in ((x0, x1), (WIDTH - x1, WIDTH - x0)):
            top.shapes(layout.layer(*layer)).insert(db.DBox(left, 10, right, 170))

    for name, (width, height), (x, y) in devices:
        child = layout.create_cell(name)
        if width and height:
            child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, width, height))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def area_of(box):
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0)


# -----------------------------------------------------------------------------
# Circuit box of synthetic cells
# -----------------------------------------------------------------------------

NARROW = [("nmosHV", (1.6, 4.0), (5.0, 120.0)),
          ("pmosHV$1", (2.4, 8.0), (5.0, 100.0)),
          ("ntap1", (1.0, 1.0), (12.0, 104.0))]
NARROW_OXIDE = (THICK_OXIDE, (4.3, 99.3, 13.5, 124.7))
WIDE = [("nmosHV", (3.0, 6.0), (6.0, 130.0)),
        ("pmosHV$1", (4.0, 10.0), (6.0, 110.0)),
        ("ntap1", (1.5, 1.5), (14.0, 112.0))]


def test_bands_stay_out_and_areas_follow_the_devices(tmp_path):
    # with the bands inside, every cell had about the same area
    narrow = pad_cell(tmp_path / "narrow.gds", NARROW, [NARROW_OXIDE])
    wide = pad_cell(tmp_path / "wide.gds", WIDE)
    narrow_box = circuit_box(narrow, CELL)
    wide_box = circuit_box(wide, CELL)

    assert narrow_box == pytest.approx((4.3, 99.3, 13.5, 124.7))
    assert wide_box == pytest.approx((6.0, 110.0, 15.5, 136.0))
    assert circuit_area(narrow, CELL) == pytest.approx(9.2 * 25.4)
    assert circuit_area(wide, CELL) == pytest.approx(9.5 * 26.0)
    for x0, y0, x1, y1 in (narrow_box, wide_box):
        assert x0 > 3.0 and x1 < WIDTH - 3.0
        assert y1 - y0 < 30.0


@pytest.mark.parametrize("gap, right", [(-0.5, 15.0), (0.0, 15.0), (0.005, 13.0)])
def test_nwell_joins_only_when_it_touches_a_device(tmp_path, gap, right):
    # the ntap's right edge is at x = 13.0
    well = (NWELL, (13.0 + gap, 104.0, 15.0, 105.0))
    path = pad_cell(tmp_path / "well.gds", NARROW, [well])
    assert circuit_box(path, CELL) == pytest.approx((5.0, 100.0, right, 124.0))


def test_far_nwell_and_oxide_stay_out(tmp_path):
    shapes = [(NWELL, (8.0, 140.0, 12.0, 150.0)), (THICK_OXIDE, (8.0, 60.0, 12.0, 70.0))]
    path = pad_cell(tmp_path / "far.gds", NARROW, shapes)
    assert circuit_box(path, CELL) == pytest.approx((5.0, 100.0, 13.0, 124.0))


def test_missing_file_fails(tmp_path):
    with pytest.raises(AreaError, match="absent.gds: GDS file not found"):
        circuit_box(tmp_path / "absent.gds", CELL)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a GDS stream\n")
    with pytest.raises(AreaError, match="garbled.gds: unreadable GDS"):
        circuit_box(path, CELL)


def test_missing_cell_fails(tmp_path):
    path = pad_cell(tmp_path / "cell.gds", NARROW)
    with pytest.raises(AreaError, match="no cell st_other"):
        circuit_area(path, "st_other")


def test_cell_without_devices_fails(tmp_path):
    path = pad_cell(tmp_path / "empty.gds", [("via_stack", (1.0, 1.0), (8.0, 100.0)),
                                              ("nmosHV_shadow", (1.0, 1.0), (8.0, 110.0))])
    with pytest.raises(AreaError, match="holds no device instance"):
        circuit_box(path, CELL)


def test_empty_device_instance_fails(tmp_path):
    path = pad_cell(tmp_path / "hollow.gds", NARROW + [("pmos", (0, 0), (9.0, 100.0))])
    with pytest.raises(AreaError, match="device instance pmos in st_synthetic is empty"):
        circuit_box(path, CELL)


# -----------------------------------------------------------------------------
# Summed W times L
# -----------------------------------------------------------------------------

def subckt(*devices, cell="st_small"):
    return "\n".join([f".subckt {cell} A Y iovdd iovss", *devices, f".ends {cell}"]) + "\n"


SMALL = "XM1 Y A iovss iovss sg13_hv_nmos w=2u l=0.45u"
LARGE = "XM2 Y A iovdd iovdd sg13_hv_pmos w=8u l=1u"


@pytest.mark.parametrize("devices", [(SMALL, LARGE), (LARGE, SMALL)])
def test_unequal_devices_in_both_orders(devices):
    assert wl_sum(subckt(*devices), "st_small") == pytest.approx(2 * 0.45 + 8 * 1)


@pytest.mark.parametrize("width, length", [("8u", "0.45u"), ("8um", "0.45um"), ("8000n", "450n"),
                                           ("8e-6", "4.5e-7"), ("8U", "0.45UM")])
def test_suffixes_read_as_metres(width, length):
    text = subckt(f"MM1 Y A iovdd iovdd sg13_hv_pmos w={width} l={length}")
    assert wl_sum(text, "st_small") == pytest.approx(3.6)


def test_continuation_lines_multiplier_and_other_devices():
    text = (CASES / "area_receiver.spice").read_text()
    # m=2 doubles MM3; ng=2 splits XM4's width and does not multiply it
    expected = 4 * 0.45 + 2 * 0.45 + 2 * 0.45 + 2 * 8 * 0.45 + 2.75 * 0.13
    assert wl_sum(text, "st_pair") == pytest.approx(expected)
    assert wl_sum(text, "ST_OTHER") == pytest.approx(10.0)


def test_dollar_net_is_no_comment():
    text = subckt("XM1 $5 A iovss iovss sg13_hv_nmos w=2u l=0.45u ; $ comment l=9u")
    assert wl_sum(text, "st_small") == pytest.approx(0.9)


def test_missing_subckt_fails():
    with pytest.raises(AreaError, match="no .subckt st_absent"):
        wl_sum(subckt(SMALL), "st_absent")


def test_subckt_without_mos_fails():
    text = subckt("RR1 iovdd well ntap1 A=1e-12 P=4e-06",
                  "Xprot iovdd iovss A xa sg13g2_SecondaryProtection")
    with pytest.raises(AreaError, match="no MOS device"):
        wl_sum(text, "st_small")


@pytest.mark.parametrize("line, missing", [("XM1 Y A iovss iovss sg13_hv_nmos l=0.45u", "w"),
                                           ("XM1 Y A iovss iovss sg13_hv_nmos w=2u", "l")])
def test_device_without_size_fails(line, missing):
    with pytest.raises(AreaError, match=f"device XM1 has no {missing}"):
        wl_sum(subckt(line), "st_small")


@pytest.mark.parametrize("value", ["8q", "{wp}", "'wp*2'", "8u5", "0", "-2u", "u"])
def test_garbled_value_fails(value):
    text = subckt(f"XM1 Y A iovss iovss sg13_hv_nmos w={value} l=0.45u")
    with pytest.raises(AreaError, match="unparsed or non-positive w="):
        wl_sum(text, "st_small")


def test_unterminated_subckt_fails():
    with pytest.raises(AreaError, match="has no .ends"):
        wl_sum(subckt(SMALL).replace(".ends st_small", ""), "st_small")


def test_extracted_fingers_sum_to_the_schematic(drawn, tmp_path):
    cdl_path, gds = drawn["st_conventional"]
    extracted = magic.extract(gds, "st_conventional", tmp_path / "st_conventional.spice", tmp_path / "magic")
    assert wl_sum(extracted.read_text(), "st_conventional") == pytest.approx(
        wl_sum(cdl_path.read_text(), "st_conventional"))


# -----------------------------------------------------------------------------
# Kit receiver
# -----------------------------------------------------------------------------

KIT = "sg13g2_LevelDown"
PROTECTION = "sg13g2_SecondaryProtection"


def level_down(path, drop=(), extra=(), oxide=(1.2, 8.9, 2.9, 18.1), protection=True):
    """A LevelDown cell in the kit's arrangement: four gates above a protection."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(KIT)

    def box(cell, layer, corners):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))

    if protection:
        child = layout.create_cell(PROTECTION)
        guard = db.DPolygon(db.DBox(-0.6, -0.2, 7.2, 9.1))
        guard.insert_hole(db.DBox(-0.2, 0.2, 6.8, 8.7))
        child.shapes(layout.layer(*ACTIV)).insert(guard)
        # a poly crossing inside the protection must not count as a gate
        box(child, ACTIV, (2.0, 3.0, 4.0, 5.0))
        box(child, GATE_POLY, (2.8, 2.5, 3.2, 5.5))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0.0, -8.3)))

    shapes = {
        "thin nmos": (ACTIV, (0.1, 9.1, 0.9, 11.9)),
        "thin pmos": (ACTIV, (0.1, 13.1, 0.9, 17.9)),
        "thin poly": (GATE_POLY, (0.45, 8.95, 0.6, 18.05)),
        "thick nmos": (ACTIV, (1.5, 9.2, 2.6, 11.9)),
        "thick pmos": (ACTIV, (1.5, 13.1, 2.6, 17.8)),
        "thick poly": (GATE_POLY, (1.8, 9.0, 2.25, 18.0)),
        "ptap": (ACTIV, (0.0, 8.3, 6.7, 8.6)),
        "ptap implant": (P_IMPLANT, (-0.2, 8.1, 6.9, 8.8)),
        "ntap": (ACTIV, (0.0, 18.3, 6.7, 18.6)),
        "nwell": (NWELL, (-0.6, 12.5, 7.3, 19.3)),
        "rail": (METAL1, (0.0, -0.1, 6.7, 0.1)),
    }
    for name, (layer, corners) in shapes.items():
        if name not in drop:
            box(top, layer, corners)
    if oxide:
        box(top, THICK_OXIDE, oxide)
    for layer, corners in extra:
        box(top, layer, corners)
    layout.write(str(path))
    return path


def test_synthetic_kit_box(tmp_path):
    path = level_down(tmp_path / "kit.gds")
    assert kit_box(path) == pytest.approx((-0.6, 8.1, 7.3, 19.3))
    assert kit_area(path) == pytest.approx(7.9 * 11.2)


def test_kit_box_leaves_out_a_guard_ring_round_the_protection(tmp_path):
    ring = db.DPolygon(db.DBox(-1.2, -9.2, 7.8, 1.5))
    ring.insert_hole(db.DBox(-1.0, -9.0, 7.6, 1.3))
    layout = db.Layout()
    layout.read(str(level_down(tmp_path / "kit.gds")))
    top = layout.cell(KIT)
    top.shapes(layout.layer(*ACTIV)).insert(ring)
    top.shapes(layout.layer(*NWELL)).insert(db.DBox(10.0, 10.0, 12.0, 12.0))
    layout.write(str(tmp_path / "ringed.gds"))
    assert kit_box(tmp_path / "ringed.gds") == pytest.approx((-0.6, 8.1, 7.3, 19.3))


def test_kit_box_leaves_out_the_protection_well_at_an_abutting_tap(tmp_path):
    layout = db.Layout()
    layout.read(str(level_down(tmp_path / "kit.gds")))
    protection = layout.cell(PROTECTION)
    protection.shapes(layout.layer(*NWELL)).insert(db.DBox(-0.6, -0.2, 7.2, 9.1))
    # a tap on the protection's top edge at y = 0.8
    layout.cell(KIT).shapes(layout.layer(*ACTIV)).insert(db.DBox(0.0, 0.8, 6.7, 1.1))
    layout.write(str(tmp_path / "abutting.gds"))
    assert kit_box(tmp_path / "abutting.gds") == pytest.approx((-0.6, 0.8, 7.3, 19.3))


@pytest.mark.parametrize("change", [
    {"drop": ("thin pmos",)},
    {"drop": ("thick nmos",)},
    {"oxide": (-0.3, 8.9, 2.9, 18.1)},
    {"oxide": None},
    {"oxide": (0.5, 8.9, 2.9, 18.1)},
    {"extra": [(ACTIV, (3.5, 13.1, 4.3, 17.9)), (GATE_POLY, (3.8, 12.9, 3.95, 18.1))]},
])
def test_kit_cell_that_is_not_four_gates_fails(tmp_path, change):
    path = level_down(tmp_path / "kit.gds", **change)
    with pytest.raises(AreaError, match="not the receiver's 2 and 2"):
        kit_box(path)


def test_kit_cell_without_protection_fails(tmp_path):
    path = level_down(tmp_path / "kit.gds", protection=False)
    with pytest.raises(AreaError, match="holds no sg13g2_SecondaryProtection"):
        kit_box(path)


def test_kit_file_without_the_cell_fails(tmp_path):
    path = pad_cell(tmp_path / "cell.gds", NARROW)
    with pytest.raises(AreaError, match=f"no cell {KIT}"):
        kit_area(path)


def test_kit_wl_sum_leaves_out_the_protection():
    assert wl_sum(io_spice().read_text(), KIT) == pytest.approx(
        2.65 * 0.45 + 4.65 * 0.45 + 2.75 * 0.13 + 4.75 * 0.13)
    assert wl_sum(io_spice().read_text(), KIT) == pytest.approx(4.26)


def test_kit_box_lies_above_the_protection():
    layout = db.Layout()
    layout.read(str(io_gds()))
    cell = layout.cell(KIT)
    protection = [instance.dbbox() for instance in cell.each_inst()
                  if layout.cell(instance.cell_index).name == PROTECTION]
    assert len(protection) == 1
    cell_box = cell.dbbox()

    x0, y0, x1, y1 = kit_box()
    area = kit_area()
    print(f"kit receiver {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} um, {area:.2f} um^2, "
          f"LevelDown {cell_box.width() * cell_box.height():.2f} um^2")
    assert x1 > x0 and y1 > y0
    assert y0 > protection[0].top
    assert area < 0.5 * cell_box.width() * cell_box.height()


# -----------------------------------------------------------------------------
# Drawn layouts
# -----------------------------------------------------------------------------

DRAWN = ("st_conventional", "st_steyaert", "st_alsarawi", "out_core")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Each cell netlisted and drawn afresh, so that no test leans on build/."""
    found = {}
    for cell in DRAWN:
        folder = tmp_path_factory.mktemp(cell)
        cdl_path = netlist.netlist_cell(ROOT / "schem" / f"{cell}.sch", folder / "cdl")
        found[cell] = (cdl_path, builder.step_layout(cell, cdl_path, folder / f"{cell}.gds", folder))
    return found


def boundary(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*BOUNDARY)
    return db.Region(layout.cell(cell).shapes(index)).bbox().to_dtype(layout.dbu)


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_circuit_lies_clear_of_the_bands(drawn, cell):
    _, path = drawn[cell]
    edge = boundary(path, cell)
    x0, y0, x1, y1 = circuit_box(path, cell)
    area = circuit_area(path, cell)
    print(f"{cell}: {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} um, {area:.2f} um^2")
    assert x0 > edge.left + 3.2 and x1 < edge.right - 3.2
    assert edge.bottom <= y0 < y1 <= edge.top
    assert 50 < area < 3000


def test_drawn_area_matches_the_generator_floorplan(drawn):
    cell = "st_conventional"
    cdl_path, gds = drawn[cell]

    plan = layout_module(cell)
    cdl = layout_module("cdl")
    sub = cdl.read(cdl_path, cell)
    p_top = plan.P_BOTTOM + max(cdl.find(sub, name).um("w") for name in ("M4", "M5", "M6"))
    n_top = plan.N_BOTTOM + max(cdl.find(sub, name).um("w") for name in ("M1", "M2", "M3"))
    tap_width, tap_length = cdl.tap_size(cdl.find(sub, "R1"))
    tap_right = plan.TAP_X + tap_width
    tap_top = plan.P_BOTTOM + 3.5 + tap_length
    left = plan.COLUMNS[0]

    # NWell 0.62 round the PMOS and well tap, the tap being the rightmost Activ
    well = (left - 0.62, plan.P_BOTTOM - 0.62, tap_right + 0.62, max(p_top, tap_top) + 0.62)
    oxide = (left - 0.7, plan.P_BOTTOM - 0.7, tap_right + 1.0, n_top + 1.2)
    expected = area_of((min(well[0], oxide[0]), min(well[1], oxide[1]),
                        max(well[2], oxide[2]), max(well[3], oxide[3])))

    drawn = circuit_area(gds, cell)
    print(f"{cell}: drawn {drawn:.2f} um^2, from the floorplan {expected:.2f} um^2")
    assert drawn == pytest.approx(expected, rel=0.10)
