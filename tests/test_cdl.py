# =============================================================================
# test_cdl.py    Device sizes read from small CDL netlists
# =============================================================================

import sys

import pytest

from lumen_hyst import ROOT

sys.path.insert(0, str(ROOT / "layout"))

import cdl  # noqa: E402

CELL = "st_small"

NETLIST = """\
* small receiver in xschem's LVS format
.subckt st_other A Y
MM1 Y A vss vss sg13_hv_nmos w=9u l=9u ng=1 m=1
.ends
.subckt st_small A Y iovdd iovss
MM1 xn A iovss sub! sg13_hv_nmos w=4u l=0.45u
+ ng=1 m=1
MM4 xp A iovdd well sg13_hv_pmos
+ w=8u
+ l=0.45u ng=2 m=1
RR3 iovss sub! ptap1 A=150.34p P=154.34u
RR4 iovss sub! ptap1 A=1.5034e-10 P=1.5434e-4
RR5 vss sub! ptap1 w=2u l=0.3u
XC1 A iovss cap_cmim w=1meg
.ends
"""


def write(tmp_path, text, name="cell.cdl"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture
def small(tmp_path):
    return cdl.read(write(tmp_path, NETLIST), CELL)


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def test_subckt_ports(small):
    assert small.name == CELL
    assert small.ports == ["A", "Y", "iovdd", "iovss"]
    assert sorted(small.devices) == ["MM1", "MM4", "RR3", "RR4", "RR5", "XC1"]


def test_continuation_lines(small):
    nmos = small.devices["MM1"]
    assert nmos.nets == ["xn", "A", "iovss", "sub!"]
    assert nmos.model == "sg13_hv_nmos"
    assert nmos.params == pytest.approx({"w": 4e-6, "l": 0.45e-6, "ng": 1, "m": 1})

    pmos = small.devices["MM4"]
    assert pmos.nets == ["xp", "A", "iovdd", "well"]
    assert pmos.params == pytest.approx({"w": 8e-6, "l": 0.45e-6, "ng": 2, "m": 1})


def test_other_subckt_ignored(small):
    assert small.devices["MM1"].um("w") == pytest.approx(4.0)


@pytest.mark.parametrize("text, value", [
    ("4u", 4e-6),
    ("0.45u", 0.45e-6),
    ("1e-12", 1e-12),
    ("150.34p", 150.34e-12),
    ("1.5034e-10", 1.5034e-10),
    ("2", 2.0),
    ("3n", 3e-9),
    ("5f", 5e-15),
    ("1meg", 1e6),
    ("2k", 2e3),
    ("7m", 7e-3),
    ("4U", 4e-6),
])
def test_unit_suffixes(text, value):
    assert cdl.number(text) == pytest.approx(value, rel=1e-12)


def test_parameters_in_metres(small):
    assert small.devices["RR3"].params["a"] == pytest.approx(150.34e-12)
    assert small.devices["RR3"].params["p"] == pytest.approx(154.34e-6)
    assert small.devices["XC1"].params["w"] == pytest.approx(1e6)
    assert small.devices["MM4"].um("l") == pytest.approx(0.45)


def test_find_with_doubled_prefix(small):
    assert cdl.find(small, "M1") is small.devices["MM1"]
    assert cdl.find(small, "MM1") is small.devices["MM1"]
    assert cdl.find(small, "R3") is small.devices["RR3"]
    assert cdl.find(small, "C1") is small.devices["XC1"]


def test_find_missing_device_fails(small):
    with pytest.raises(cdl.CdlError, match=f"{CELL}: no device M9"):
        cdl.find(small, "M9")


# -----------------------------------------------------------------------------
# Tap sizes
# -----------------------------------------------------------------------------

def tap(**params):
    return cdl.Device("RR1", "ptap1", ["iovss", "sub!"], params)


def test_tap_size_from_area_and_perimeter(small):
    assert cdl.tap_size(small.devices["RR3"]) == pytest.approx((2.0, 75.17))
    assert cdl.tap_size(small.devices["RR4"]) == pytest.approx((2.0, 75.17))


@pytest.mark.parametrize("width, length", [(2.0, 75.17), (75.17, 2.0), (1.0, 1.0), (0.3, 2.0)])
def test_tap_size_either_side_first(width, length):
    expected = pytest.approx(tuple(sorted((width, length))))
    area = width * length * 1e-12
    perimeter = 2 * (width + length) * 1e-6
    assert cdl.tap_size(tap(a=area, p=perimeter)) == expected
    assert cdl.tap_size(tap(w=width * 1e-6, l=length * 1e-6)) == expected


def test_tap_size_from_width_and_length(small):
    assert cdl.tap_size(small.devices["RR5"]) == pytest.approx((0.3, 2.0))


def test_tap_size_without_rectangle_fails():
    with pytest.raises(cdl.CdlError, match="A and P fit no rectangle"):
        cdl.tap_size(tap(a=100e-12, p=10e-6))


def test_tap_size_without_sizes_fails():
    with pytest.raises(cdl.CdlError, match="neither w and l nor A and P"):
        cdl.tap_size(tap(a=4e-12))


# -----------------------------------------------------------------------------
# Broken netlists
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match=f"{CELL}: CDL not found"):
        cdl.read(tmp_path / "absent.cdl", CELL)


def test_missing_subckt_fails(tmp_path):
    path = write(tmp_path, NETLIST)
    with pytest.raises(cdl.CdlError, match="no .subckt st_absent"):
        cdl.read(path, "st_absent")


def test_unterminated_subckt_fails(tmp_path):
    path = write(tmp_path, NETLIST.rsplit(".ends", 1)[0])
    with pytest.raises(cdl.CdlError, match=f"no .subckt {CELL}"):
        cdl.read(path, CELL)


def test_device_with_one_node_fails(tmp_path):
    path = write(tmp_path, f".subckt {CELL} A Y\nMM1 xn\n.ends\n")
    with pytest.raises(cdl.CdlError, match=f"{CELL}: unparsed line 'MM1 xn'"):
        cdl.read(path, CELL)


def test_device_named_twice_fails(tmp_path):
    text = (f".subckt {CELL} A Y\nMM1 Y A vss vss sg13_hv_nmos w=4u l=0.45u\n"
            "MM1 Y A vdd vdd sg13_hv_pmos w=8u l=0.45u\n.ends\n")
    with pytest.raises(cdl.CdlError, match=f"{CELL}: device MM1 is named twice"):
        cdl.read(write(tmp_path, text), CELL)


@pytest.mark.parametrize("value", [
    "4x",
    "u",
    "4..5u",
    "1.2.3",
])
def test_garbled_number_fails(tmp_path, value):
    path = write(tmp_path, f".subckt {CELL} A Y\nMM1 Y A vss vss sg13_hv_nmos w={value} l=0.45u\n.ends\n")
    with pytest.raises(cdl.CdlError, match=f"not a number: '{value}'"):
        cdl.read(path, CELL)
