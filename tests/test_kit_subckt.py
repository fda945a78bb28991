# =============================================================================
# test_kit_subckt.py    Kit subcircuits appended to the CDL
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from lumen_hyst import ROOT, cells, netlist
from lumen_hyst.kit import io_spice, kit_dir
from lumen_hyst.netlist import NetlistError, kit_subcircuits, netlist_cell

CASES = Path(__file__).parent / "cases"
KIT_CASE = CASES / "nokit_io.spi"
SOURCE = "libs.ref/nokit_io/spice/nokit_io.spi"
RING = ROOT / "schem" / "ring_segment.sch"

RING_PORTS = ["pad_st_conventional", "core_st_conventional", "pad_st_steyaert", "core_st_steyaert",
              "pad_st_alsarawi", "core_st_alsarawi", "iovdd", "iovss", "vdd", "vss"]
PAD_CELLS = ["sg13g2_IOPadAnalog", "sg13g2_SecondaryProtection", "sg13g2_Clamp_N20N0D",
             "sg13g2_Clamp_P20N0D", "sg13g2_DCNDiode", "sg13g2_DCPDiode"]

CDL = """\
** sch_path: lane.sch
.subckt lane pad core vss
xtop pad core vss nokit_top
XD1 vss pad dpantenna l=0.64u w=4.98u
.ends
"""


def subckt_block(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if re.match(rf"\.subckt {name}\b", line)))
    end = lines.index(f".ends {name}", start)
    return lines[start:end + 1]


def subckt_names(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]


# Closure on a made-up kit file

def test_closure_copies_three_levels_in_file_order():
    full = kit_subcircuits(CDL, KIT_CASE, SOURCE)

    assert full.startswith(CDL)
    assert subckt_names(full) == ["lane", "nokit_leaf", "nokit_mid", "nokit_top"]

    kit_text = KIT_CASE.read_text()
    added = full[len(CDL):]
    for name in ("nokit_leaf", "nokit_mid", "nokit_top"):
        block = subckt_block(kit_text, name)
        assert "\n".join([f"** kit_path: {SOURCE}"] + block) in added


def test_closure_leaves_unused_subcircuits_and_devices():
    full = kit_subcircuits(CDL, KIT_CASE, SOURCE)

    assert "nokit_unused" not in full
    assert "nokit_broken" not in full
    assert not re.search(r"^\.subckt (rppd|dantenna|dpantenna|sg13_hv_nmos)\b", full, re.MULTILINE)
    assert "XD1 vss pad dpantenna l=0.64u w=4.98u" in full.splitlines()


def test_netlist_without_calls_is_untouched(tmp_path):
    text = ".subckt cell A Y vss\nMM1 Y A vss vss sg13_hv_nmos w=1u l=0.45u\n.ends\n"
    assert kit_subcircuits(text, tmp_path / "nokit.spi", SOURCE) is text


def test_subcircuit_defined_in_the_netlist_is_not_copied():
    text = CDL + ".subckt nokit_top pad core vss\n.ends\n"
    assert kit_subcircuits(text, KIT_CASE, SOURCE) == text


# Failures

def test_missing_kit_file_is_named(tmp_path):
    missing = tmp_path / "nokit.spi"
    with pytest.raises(NetlistError, match=f"kit SPICE netlist {re.escape(str(missing))} cannot be read"):
        kit_subcircuits(CDL, missing, SOURCE)


def test_subcircuit_nobody_defines_is_named():
    text = CDL.replace("nokit_top\n", "nokit_top\nxother pad vss nokit_nowhere\n")
    with pytest.raises(NetlistError, match="subcircuit nokit_nowhere is defined neither in the netlist "
                                           f"nor in {re.escape(SOURCE)}"):
        kit_subcircuits(text, KIT_CASE, SOURCE)


def test_kit_subcircuit_calling_an_absent_one_is_named():
    text = CDL.replace("nokit_top\n", "nokit_broken\n")
    with pytest.raises(NetlistError, match=r"subcircuit nokit_absent \(called in nokit_broken\)"):
        kit_subcircuits(text, KIT_CASE, SOURCE)


@pytest.mark.parametrize("kit_text, words", [
    (".subckt nokit_top pad core vss\nXmid pad core vss nokit_mid\n", "nokit_top has no .ends"),
    (".subckt\n.ends\n", ":1: .subckt without a name"),
], ids=["no-ends", "no-name"])
def test_garbled_kit_file_fails(tmp_path, kit_text, words):
    path = tmp_path / "nokit.spi"
    path.write_text(kit_text)
    with pytest.raises(NetlistError, match=re.escape(words)):
        kit_subcircuits(CDL, path, SOURCE)


def test_ring_segment_without_kit_file_names_it(tmp_path, monkeypatch):
    missing = kit_dir() / "libs.ref" / "sg13g2_io" / "spice" / "nokit.spi"
    monkeypatch.setattr(netlist, "io_spice", lambda: missing)

    with pytest.raises(NetlistError, match=f"ring_segment: kit SPICE netlist {re.escape(str(missing))}"):
        netlist_cell(RING, tmp_path / "cdl")
    assert not (tmp_path / "cdl" / "ring_segment.cdl").exists()


def test_cell_without_kit_calls_never_reads_the_kit_file(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "io_spice", lambda: kit_dir() / "nokit.spi")

    cdl_text = netlist_cell(ROOT / "schem" / "st_conventional.sch", tmp_path / "cdl").read_text()

    assert "kit_path" not in cdl_text
    assert cdl_text.rstrip().endswith("\n.ends")


# Ring segment

@pytest.fixture(scope="module")
def ring_cdl():
    cdl_path = ROOT / "build" / "cdl" / "ring_segment.cdl"
    cdl_path.unlink(missing_ok=True)
    result = subprocess.run([sys.executable, "-m", "lumen_hyst.cli", "netlist", "schem/ring_segment.sch"],
                            cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    return cdl_path.read_text()


def test_ring_segment_ports_in_order(ring_cdl):
    header = netlist.logical_lines(ring_cdl)[1].split()
    assert header[:2] == [".subckt", "ring_segment"]
    assert header[2:] == RING_PORTS


def test_ring_segment_lanes(ring_cdl):
    lines = netlist.logical_lines(ring_cdl)
    pads = [line for line in lines if line.startswith("xpad_")]
    assert len(pads) == 3

    for receiver in cells.receivers():
        assert (f"xpad_{receiver} vss vdd vss iovdd pad_{receiver} padres_{receiver} "
                "sg13g2_IOPadAnalog") in lines
        assert f"xrx_{receiver} padres_{receiver} y_{receiver} iovdd iovss vdd vss {receiver}" in lines
        assert f"xout_{receiver} y_{receiver} core_{receiver} iovdd iovss vdd vss out_core" in lines


def test_ring_segment_holds_the_pad_from_the_kit_spice(ring_cdl):
    names = subckt_names(ring_cdl)
    for name in PAD_CELLS + list(cells.receivers()) + ["out_core"]:
        assert names.count(name) == 1, name

    kit_text = io_spice().read_text()
    for name in PAD_CELLS:
        assert "\n".join(subckt_block(kit_text, name)) in ring_cdl
    assert "** kit_path: libs.ref/sg13g2_io/spice/sg13g2_io.spi" in ring_cdl.splitlines()
    assert str(kit_dir()) not in ring_cdl


def test_schematic_lanes_are_the_receivers():
    instances = re.findall(r"^C \{([^}]+)\.sym\} \S+ \S+ \S+ \S+ \{name=xrx_(\S+)\}",
                           RING.read_text(), re.MULTILINE)
    assert [symbol for symbol, _ in instances] == list(cells.receivers())
    assert [lane for _, lane in instances] == list(cells.receivers())
