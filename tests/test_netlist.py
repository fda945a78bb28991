# =============================================================================
# test_netlist.py    Schematic to CDL netlisting with xschem
# =============================================================================

import shutil
from pathlib import Path

import pytest

from lumen_hyst import ROOT
from lumen_hyst.netlist import (NetlistError, error_lines, netlist_all, netlist_cell,
                                reason_lines, simulation_netlist)

SCHEM = ROOT / "schem"
CASES = Path(__file__).parent / "cases"

MOS = {
    "MM1": ("xn iovss", "A", "sub!", "sg13_hv_nmos", "4u"),
    "MM2": ("Y xn", "A", "sub!", "sg13_hv_nmos", "4u"),
    "MM3": ("iovdd xn", "Y", "sub!", "sg13_hv_nmos", "1.2u"),
    "MM4": ("xp iovdd", "A", "well", "sg13_hv_pmos", "8u"),
    "MM5": ("Y xp", "A", "well", "sg13_hv_pmos", "8u"),
    "MM6": ("iovss xp", "Y", "well", "sg13_hv_pmos", "8u"),
}

TAPS = {
    "RR1": ("iovdd", "well", "ntap1", 1e-6, 1e-6),
    "RR2": ("iovss", "sub!", "ptap1", 1e-6, 1e-6),
    "RR3": ("iovss", "sub!", "ptap1", 2e-6, 75.17e-6),
    "RR4": ("iovss", "sub!", "ptap1", 2e-6, 75.17e-6),
    "RR5": ("vss", "sub!", "ptap1", 2e-6, 0.3e-6),
    "RR6": ("vss", "sub!", "ptap1", 2e-6, 0.3e-6),
}


def device_lines(cdl_text, prefix):
    return {line.split()[0]: line.split() for line in cdl_text.splitlines()
            if line.startswith(prefix)}


@pytest.fixture(scope="module")
def conventional_cdl(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("cdl")
    return netlist_cell(SCHEM / "st_conventional.sch", out_dir).read_text()


# st_conventional

def test_ports_in_order(conventional_cdl):
    assert ".subckt st_conventional A Y iovdd iovss vdd vss" in conventional_cdl.splitlines()


def test_mos_devices_and_sizes(conventional_cdl):
    devices = device_lines(conventional_cdl, "M")
    assert sorted(devices) == sorted(MOS)

    for name, (channel, gate, body, model, width) in MOS.items():
        drain, gate_net, source, body_net, model_name, *sizes = devices[name][1:]
        assert {drain, source} == set(channel.split())
        assert (gate_net, body_net, model_name) == (gate, body, model)
        assert sizes == [f"w={width}", "l=0.45u", "ng=1", "m=1"]


def test_taps_with_exact_area_and_perimeter(conventional_cdl):
    taps = device_lines(conventional_cdl, "R")
    assert sorted(taps) == sorted(TAPS)

    for name, (tie, well, model, width, length) in TAPS.items():
        tie_net, well_net, model_name, area, perimeter = taps[name][1:]
        assert (tie_net, well_net, model_name) == (tie, well, model)
        assert float(area.removeprefix("A=")) == pytest.approx(width * length, rel=1e-9)
        assert float(perimeter.removeprefix("P=")) == pytest.approx(2 * (width + length), rel=1e-9)


# Simulation netlist

def test_simulation_netlist_calls_kit_mos_and_merges_taps(conventional_cdl):
    lines = simulation_netlist(conventional_cdl).splitlines()
    assert "XMM3 iovdd Y xn iovss sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1" in lines
    assert "XMM6 iovss Y xp iovdd sg13_hv_pmos w=8u l=0.45u ng=1 m=1" in lines
    assert not [line for line in lines if "sub!" in line or " well " in line or "tap1" in line]
    assert lines[-2:] == ["Rtie1 iovss vss 1m", ".ends"]


def test_simulation_netlist_keeps_an_inner_net_that_no_tap_joins():
    cdl = (".subckt cell A Y vdd vss\nMM1 Y A vss body sg13_hv_nmos w=1u l=0.45u\n"
           "RR1 vdd well ntap1 A=1e-12 P=4e-06\n.ends\n")
    lines = simulation_netlist(cdl).splitlines()
    assert "XMM1 Y A vss body sg13_hv_nmos w=1u l=0.45u" in lines
    assert not [line for line in lines if line.startswith("R")]


def test_simulation_netlist_refuses_other_devices():
    with pytest.raises(NetlistError, match="no simulation form for device line 'RR1 a b rppd"):
        simulation_netlist(".subckt cell a b\nRR1 a b rppd w=0.5u l=2u\n.ends\n")


# Failures

def test_missing_symbol_names_cell(tmp_path):
    schem_dir = tmp_path / "schem"
    schem_dir.mkdir()
    shutil.copy(SCHEM / "st_conventional.sch", schem_dir)
    shutil.copy(CASES / "st_missing_symbol.sch", schem_dir)

    with pytest.raises(NetlistError, match="st_missing_symbol") as failure:
        netlist_all(schem_dir, tmp_path / "cdl")

    assert "st_conventional" not in str(failure.value)
    assert (tmp_path / "cdl" / "st_conventional.cdl").is_file()
    assert not (tmp_path / "cdl" / "st_missing_symbol.cdl").exists()


@pytest.mark.parametrize("text", ["", "not a schematic\n{{{ garbage\n"], ids=["empty", "garbled"])
def test_unreadable_schematic_names_cell(tmp_path, text):
    sch_path = tmp_path / "st_broken.sch"
    sch_path.write_text(text)

    with pytest.raises(NetlistError, match="st_broken"):
        netlist_cell(sch_path, tmp_path / "cdl")


def test_empty_schem_dir_fails(tmp_path):
    with pytest.raises(NetlistError, match="no schematics"):
        netlist_all(tmp_path, tmp_path / "cdl")


def test_informational_lines_are_not_errors():
    stderr = (
        "Sourcing /tmp/test_missing_error/xschemrc init file\n"
        "MODELS_NGSPICE: /opt/error/models\n"
        "l_s_d(): Symbol not found: sg13g2_pr/absent.sym\n"
    )
    assert error_lines(stderr) == ["l_s_d(): Symbol not found: sg13g2_pr/absent.sym"]


@pytest.mark.parametrize("rc_name, reason", [
    ("xschemrc_unset_env", 'can\'t read "env(LUMEN_HYST_NO_SUCH_DIR)": no such variable'),
    ("xschemrc_exit", "xschem exited with 4\n  lumen_hyst test setup stops here"),
], ids=["tcl-error", "exit"])
def test_failing_xschemrc_gives_xschem_reason(tmp_path, monkeypatch, rc_name, reason):
    monkeypatch.delenv("LUMEN_HYST_NO_SUCH_DIR", raising=False)
    shutil.copy(SCHEM / "st_conventional.sch", tmp_path)
    shutil.copy(CASES / rc_name, tmp_path / "xschemrc")

    with pytest.raises(NetlistError) as failure:
        netlist_cell(tmp_path / "st_conventional.sch", tmp_path / "cdl")

    assert str(failure.value).startswith("st_conventional: xschem ")
    assert reason in str(failure.value)
    assert not (tmp_path / "cdl" / "st_conventional.cdl").exists()


def test_reason_follows_tcl_error_line():
    stderr = (
        "Sourcing schem/xschemrc init file\n"
        "Tcl_AppInit() error: can not execute schem/xschemrc, please fix:\n"
        "can't read \"env(PWD)\": no such variable\n"
        "Line No: 27\n"
        "\n"
        "done\n"
    )
    assert reason_lines(stderr) == [
        "Tcl_AppInit() error: can not execute schem/xschemrc, please fix:",
        "can't read \"env(PWD)\": no such variable",
        "Line No: 27",
    ]


def test_reason_after_tcl_error_line_is_capped():
    stderr = "Tcl_AppInit() error: please fix:\nfirst\nsecond\nthird\nfourth\n"
    assert reason_lines(stderr) == ["Tcl_AppInit() error: please fix:", "first", "second", "third"]


def test_indented_line_continues_error():
    stderr = (
        "tcleval(): evaluation of script: xschem netlistx failed\n"
        "         : xschem netlistx: invalid command.\n"
        "MODELS_XYCE: /opt/models\n"
        "         : indented after a start-up line\n"
    )
    assert reason_lines(stderr) == [
        "tcleval(): evaluation of script: xschem netlistx failed",
        ": xschem netlistx: invalid command.",
    ]


def test_reason_without_error_keyword_is_last_lines():
    stderr = "Sourcing rc init file\none\ntwo\n\nthree\nfour\n"
    assert reason_lines(stderr) == ["two", "three", "four"]


@pytest.mark.parametrize("stderr", ["", "\n\n", "Sourcing rc init file\nMODELS_XYCE: /opt/models\n"],
                         ids=["empty", "blank", "startup-only"])
def test_silent_xschem_still_gives_reason(stderr):
    assert reason_lines(stderr) == ["xschem gave no reason on stderr"]


# Environment

def test_empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))

    cdl_path = netlist_cell(SCHEM / "st_conventional.sch", tmp_path / "cdl")

    assert ".subckt st_conventional" in cdl_path.read_text()
    assert (home / ".xschem").is_dir()


def test_no_pwd_in_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("PWD", raising=False)

    cdl_path = netlist_cell(SCHEM / "st_conventional.sch", tmp_path / "cdl")

    assert ".subckt st_conventional" in cdl_path.read_text()


def test_other_kit_in_environment_is_ignored(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")

    cdl_path = netlist_cell(SCHEM / "st_conventional.sch", tmp_path / "cdl")

    assert "sg13_hv_nmos" in cdl_path.read_text()
