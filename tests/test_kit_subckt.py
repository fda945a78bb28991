# =============================================================================
# test_kit_subckt.py    Kit subcircuits appended to the CDL
# =============================================================================

import re
from pathlib import Path

import pytest

from lumen_hyst import ROOT, netlist
from lumen_hyst.kit import kit_dir
from lumen_hyst.netlist import NetlistError, kit_subcircuits, netlist_cell

CASES = Path(__file__).parent / "cases"
KIT_CASE = CASES / "nokit_io.spi"
SOURCE = "libs.ref/nokit_io/spice/nokit_io.spi"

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


def test_cell_without_kit_calls_never_reads_the_kit_file(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "io_spice", lambda: kit_dir() / "nokit.spi")

    cdl_text = netlist_cell(ROOT / "schem" / "st_conventional.sch", tmp_path / "cdl").read_text()

    assert "kit_path" not in cdl_text
    assert cdl_text.rstrip().endswith("\n.ends")
