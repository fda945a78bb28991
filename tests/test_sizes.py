# =============================================================================
# test_sizes.py    Legal MOS sizes before drawing
# =============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import cdl  # noqa: E402


def mos(model, w, l, ng=1):
    return cdl.Device("M1", model, ["d", "g", "s", "b"], {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})


def test_legal_sizes_pass():
    cdl.check_mos(mos("sg13_hv_nmos", 4.0, 0.45))
    cdl.check_mos(mos("sg13_hv_pmos", 0.30, 0.40))
    cdl.check_mos(mos("sg13_hv_nmos", 20.0, 0.45, ng=2))


@pytest.mark.parametrize("model, w, l, ng, words", [
    ("sg13_hv_pmos", 0.29, 0.45, 1, "finger width 0.290"),
    ("sg13_hv_nmos", 10.01, 0.45, 1, "finger width 10.010"),
    ("sg13_hv_nmos", 0.58, 0.45, 2, "finger width 0.290"),
    ("sg13_hv_nmos", 2.0, 0.44, 1, "length 0.440"),
    ("sg13_hv_pmos", 2.0, 0.39, 1, "length 0.390"),
])
def test_sizes_just_past_each_limit_fail(model, w, l, ng, words):
    with pytest.raises(cdl.CdlError, match=words):
        cdl.check_mos(mos(model, w, l, ng))


def test_unknown_model_fails():
    with pytest.raises(cdl.CdlError, match="unknown MOS model"):
        cdl.check_mos(mos("nokit_nmos", 1.0, 0.5))


# Fingers that the floorplans allow

import draw  # noqa: E402


def subckt(fingers):
    devices = {"MM5": mos("sg13_hv_nmos", 1.2 * fingers, 0.45, ng=fingers)}
    return cdl.Subckt("st_steyaert", ["A", "Y"], devices)


@pytest.mark.parametrize("fingers", [1, 2])
def test_feedback_nmos_with_one_drain_passes(fingers):
    draw.check_fingers(subckt(fingers), ("M5",), 2, "so that it has one drain")


def test_feedback_nmos_with_two_drains_fails():
    with pytest.raises(cdl.CdlError, match="st_steyaert: M5 has ng=3 but must have at most 2 fingers"):
        draw.check_fingers(subckt(3), ("M5",), 2, "so that it has one drain")


def test_second_finger_on_a_one_gate_column_fails():
    with pytest.raises(cdl.CdlError, match="M5 has ng=2 but must have one finger"):
        draw.check_fingers(subckt(2), ("M5",), 1, "the floorplan has one gate per column")


# Fingers of st_alsarawi

import st_alsarawi  # noqa: E402

ALSARAWI = {"MM1": "sg13_hv_nmos", "MM2": "sg13_hv_pmos", "MM3": "sg13_hv_nmos",
            "MM4": "sg13_hv_pmos", "MM5": "sg13_hv_nmos", "MM6": "sg13_hv_pmos"}


def alsarawi(length=0.45, **fingers):
    devices = {}
    for name, model in ALSARAWI.items():
        ng = fingers.get(name[1:], 1)
        devices[name] = mos(model, 8.0 * ng, length, ng=ng)
    return cdl.Subckt("st_alsarawi", ["A", "Y"], devices)


@pytest.mark.parametrize("length, fingers", [(0.45, 1), (0.45, 8), (0.5, 7)])
def test_feedback_pair_within_the_floorplan_passes(length, fingers):
    st_alsarawi.check(alsarawi(length, M5=fingers, M6=fingers))


@pytest.mark.parametrize("name", ["M5", "M6"])
def test_ninth_feedback_finger_fails(name):
    with pytest.raises(cdl.CdlError, match=f"st_alsarawi: {name} has ng=9 but must have at most 8 fingers"):
        st_alsarawi.check(alsarawi(**{name: 9}))


def test_eighth_feedback_finger_at_a_longer_gate_fails():
    with pytest.raises(cdl.CdlError, match="M5 has ng=8 but must have at most 7 fingers, .* at l=0.50 um"):
        st_alsarawi.check(alsarawi(0.5, M5=8))


@pytest.mark.parametrize("name", ["M2", "M3"])
def test_second_finger_in_an_alsarawi_column_fails(name):
    with pytest.raises(cdl.CdlError, match=f"st_alsarawi: {name} has ng=2 but must have one finger"):
        st_alsarawi.check(alsarawi(**{name: 2}))


# Floorplan of out_core

import out_core  # noqa: E402
import template as tpl  # noqa: E402

OUT_CORE = {"MM1": ("sg13_hv_nmos", 1.0, 0.45), "MM2": ("sg13_hv_pmos", 3.5, 0.45),
            "MM3": ("sg13_hv_nmos", 0.3, 0.45), "MM4": ("sg13_hv_pmos", 1.0, 0.45),
            "MM5": ("sg13_hv_nmos", 0.3, 0.45), "MM6": ("sg13_hv_pmos", 0.6, 0.45),
            "MM7": ("sg13_lv_nmos", 2.0, 0.13), "MM8": ("sg13_lv_pmos", 4.0, 0.13)}


@pytest.fixture(scope="module")
def pad_ring():
    return tpl.load()


def out_core_cell(**changes):
    devices = {}
    for name, (model, w, l) in OUT_CORE.items():
        w, l, ng = changes.get(name[1:], (w, l, 1))
        devices[name] = mos(model, w, l, ng)
    for name in ("RR7", "RR8"):
        model = "ntap1" if name == "RR7" else "ptap1"
        devices[name] = cdl.Device(name, model, ["a", "b"], {"a": 1e-12, "p": 4e-6})
    return cdl.Subckt("out_core", ["A", "Y"], devices)


def test_out_core_as_drawn_passes(pad_ring):
    plan = out_core.floorplan(out_core_cell(), pad_ring)
    assert plan.vdd_y < plan.p_bottom < plan.gate_y < plan.n_bottom < plan.vss_y


def test_second_finger_in_out_core_fails(pad_ring):
    with pytest.raises(cdl.CdlError, match="out_core: M8 has ng=2 but must have one finger"):
        out_core.floorplan(out_core_cell(M8=(4.0, 0.13, 2)), pad_ring)


def test_thin_gates_up_to_the_core_width_pass(pad_ring):
    out_core.floorplan(out_core_cell(M7=(2.0, 0.82, 1), M8=(4.0, 0.82, 1)), pad_ring)


def test_thin_gates_just_past_the_core_width_fail(pad_ring):
    with pytest.raises(cdl.CdlError, match=r"reach x = 15\.005 um, past 15\.000 um"):
        out_core.floorplan(out_core_cell(M7=(2.0, 0.825, 1), M8=(4.0, 0.825, 1)), pad_ring)


def test_rows_up_to_the_vss_bar_pass(pad_ring):
    out_core.floorplan(out_core_cell(M8=(10.0, 0.13, 1), M7=(6.0, 0.13, 1)), pad_ring)


def test_nmos_row_just_past_the_vss_bar_fails(pad_ring):
    with pytest.raises(cdl.CdlError, match=r"NMOS row reaches y = 157\.005 um, past 157\.000 um"):
        out_core.floorplan(out_core_cell(M8=(10.0, 0.13, 1), M7=(6.005, 0.13, 1)), pad_ring)


def test_model_without_pcell_fails():
    sub = cdl.Subckt("out_core", ["A"], {"MM1": mos("nokit_nmos", 1.0, 0.5)})
    with pytest.raises(cdl.CdlError, match="M1 is a nokit_nmos, which has no PCell"):
        draw.mos(None, sub, "M1", 0.0, 0.0)


# Metal3 gaps under the core rails

def rails(*spans):
    return SimpleNamespace(rails=[tpl.Rail("net", "Metal3", y0, y1) for y0, y1 in spans])


def test_gap_below_finds_the_nearest_gap():
    ring = rails((126.0, 134.0), (140.0, 158.0), (160.0, 178.0))
    assert draw.gap_below(ring, "Metal3", 140.0) == (134.0, 140.0)
    assert draw.gap_below(ring, "Metal3", 162.2) == (158.0, 160.0)


def test_no_gap_below_fails():
    with pytest.raises(tpl.TemplateError, match="no gap between Metal3 rails below y = 5.000 um"):
        draw.gap_below(rails((0.0, 7.0), (8.0, 9.0)), "Metal3", 5.0)
