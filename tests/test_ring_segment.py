# =============================================================================
# test_ring_segment.py    Lanes of the ring segment, its bench and config
# =============================================================================

import re
import sys
import tomllib
from pathlib import Path

import pytest

from lumen_hyst import ROOT, cells

sys.path.insert(0, str(ROOT / "layout"))

import ring_segment  # noqa: E402
import template  # noqa: E402

CASE = ROOT / "tests" / "cases" / "ring_segment_lanes.cdl"


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "ring_segment.cdl"
    path.write_text(text.replace(old, new))
    return path


# -----------------------------------------------------------------------------
# Lanes from the schematic's netlist
# -----------------------------------------------------------------------------

def test_lanes_follow_the_core_pins():
    found = ring_segment.lanes(CASE)
    assert [(lane.receiver, lane.pad_net, lane.core_net) for lane in found] == [
        ("st_b", "pad_b", "core_b"), ("st_a", "pad_a", "core_a")]


def test_lanes_in_the_other_order(tmp_path):
    path = edited(tmp_path, "pad_b core_b pad_a core_a", "pad_a core_a pad_b core_b")
    assert [lane.receiver for lane in ring_segment.lanes(path)] == ["st_a", "st_b"]


@pytest.mark.parametrize("old, new, words", [
    ("xrx_a padres_a", "xrx_a other_a", "xpad_a: padres feeds 0 receivers"),
    ("xout_b y_b", "xout_b other_b", "xrx_b: Y feeds 0 output stages"),
    ("xout_a y_a core_a", "xout_a y_a inner_a", "inner_a, which is no port"),
    ("xpad_a vss vdd vss iovdd pad_a", "xpad_a vss vdd vss pad_a", "xpad_a: 5 nets for the 6 pins"),
])
def test_broken_lane_fails(tmp_path, old, new, words):
    with pytest.raises(ring_segment.SegmentError, match=words):
        ring_segment.lanes(edited(tmp_path, old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(Exception, match="CDL not found"):
        ring_segment.lanes(tmp_path / "ring_segment.cdl")


def test_padres_leaves_the_pad_at_its_lef_place():
    _, macros = template.read_lef(template.load().lef_path)
    assert ring_segment.pin_x(macros, ring_segment.KIT_PAD, "padres") == pytest.approx(57.605)


# -----------------------------------------------------------------------------
# Bench and configuration agree with the drawn receivers
# -----------------------------------------------------------------------------

def schematic_ports():
    text = (ROOT / "schem" / "ring_segment.sch").read_text()
    pins = re.findall(r"\{name=p\d+ lab=(\S+) sim_pinnumber=(\d+)", text)
    return [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))]


def test_bench_lanes_are_the_receivers():
    deck = (ROOT / "benches" / "ring_segment.sp").read_text()
    receivers = list(cells.receivers())
    assert re.search(r"set lanes = \( (.*) \)", deck).group(1).split() == receivers
    assert re.findall(r"^X(\w+)\s+pad_\1\s+core_\1\s+lane_drive", deck, re.M) == receivers


def test_bench_places_the_segment_with_the_schematic_ports():
    deck = (ROOT / "benches" / "ring_segment.sp").read_text()
    line = re.search(r"^Xseg\s+(.*?)\s+ring_segment$", deck.replace("\n+", " "), re.M).group(1)
    ports = schematic_ports()
    assert len(line.split()) == len(ports)
    for net, port in zip(line.split(), ports):
        assert net == {"iovss": "0", "vss": "0"}.get(port, port)


def test_post_script_reads_every_lane():
    config = tomllib.loads((ROOT / "signoff" / "ring_segment.toml").read_text())
    bench = next(b for b in config["bench"] if b["name"] == "reversal")
    assert bench["post"].split()[3:] == list(cells.receivers())
