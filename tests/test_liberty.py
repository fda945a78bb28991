# =============================================================================
# test_liberty.py    Liberty and Verilog writers on made-up tables
# =============================================================================

import re

import pytest

from lumen_hyst.cells import Cell
from lumen_hyst.characterise import Job
from lumen_hyst.config import CellEntry, Corner
from lumen_hyst.liberty import (GENERATED, LibertyError, cell_area, library_name, ring_model, write_library,
                                write_ring_verilog, write_verilog)

SLEWS = [0.1, 1.0, 10.0]
LOADS = [0.005, 0.05, 0.5]
PORTS = ["A", "Y", "iovdd", "iovss", "vdd", "vss"]
BIAS = {"iovdd": "vdd", "iovss": "0", "vdd": "vcore", "vss": "0"}
RAILS = ["iovdd", "iovss", "vdd", "vss"]


def job(sense="inverting", rise_in=None, fall_in=None, name="st_made_up", process="tt"):
    """Every point of one input edge gets the same figures."""
    rise_in = rise_in or {"delay": 1e-10, "transition": 2e-10, "energy": 3e-13, "capacitance": 5e-14}
    fall_in = fall_in or {"delay": 4e-10, "transition": 5e-10, "energy": 6e-13, "capacitance": 6e-14}
    corner = Corner("typ", process, 3.3, 27.0, {"vcore": 1.2}, ["build/lib/receivers/typ/*.lib"])
    made = Job(Cell(name, sense), CellEntry(name, PORTS, BIAS), corner, None,
               slews=list(SLEWS), loads=list(LOADS))
    def edge(figures):
        # the energy splits nine to one between iovdd and vdd
        energy = figures["energy"]
        return {**figures, "energies": {"iovdd": 0.9 * energy, "vdd": 0.1 * energy}}

    made.points = {(s, l): {"in_rise": edge(rise_in), "in_fall": edge(fall_in)} for s in SLEWS for l in LOADS}
    made.leakage = {"low": {"iovdd": 4e-12, "vdd": 0.0, "total": 4e-12},
                    "high": {"iovdd": 2e-12, "vdd": 0.0, "total": 2e-12}}
    return made


@pytest.fixture
def lef_dir(tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    for name in ("st_made_up", "st_other", "out_core"):
        (folder / f"{name}.lef").write_text(f"MACRO {name}\n  CLASS PAD ;\n  SIZE 20.000 BY 180.000 ;\n"
                                              f"  SITE sg13g2_ioSite ;\nEND {name}\n")
    return folder


def first_value(text, group):
    match = re.search(rf"{group} \(\w+\) {{.*?values \( \\\n\s+\"([-\d.e]+),", text, re.S)
    assert match, f"no {group} table"
    return float(match.group(1))


def written(tmp_path, lef_dir, jobs):
    return write_library("receivers", jobs[0].corner, jobs, tmp_path / "lib", lef_dir).read_text()


# Edges into tables

@pytest.mark.parametrize("sense, rise_from, fall_from", [
    ("inverting", "in_fall", "in_rise"),
    ("non-inverting", "in_rise", "in_fall"),
])
def test_output_edges_come_from_the_right_input_edge(tmp_path, lef_dir, sense, rise_from, fall_from):
    made = job(sense)
    text = written(tmp_path, lef_dir, [made])
    edge = made.points[(0.1, 0.005)]
    assert first_value(text, "cell_rise") == pytest.approx(edge[rise_from]["delay"] * 1e9)
    assert first_value(text, "cell_fall") == pytest.approx(edge[fall_from]["delay"] * 1e9)
    assert first_value(text, "rise_transition") == pytest.approx(edge[rise_from]["transition"] * 1e9)
    assert first_value(text, "fall_transition") == pytest.approx(edge[fall_from]["transition"] * 1e9)
    assert first_value(text, "rise_power") == pytest.approx(0.9 * edge[rise_from]["energy"] * 1e12)
    assert first_value(text, "fall_power") == pytest.approx(0.9 * edge[fall_from]["energy"] * 1e12)
    function = '"!A"' if sense == "inverting" else '"A"'
    assert f"function : {function};" in text
    unate = "negative_unate" if sense == "inverting" else "positive_unate"
    assert f"timing_sense : {unate};" in text


@pytest.mark.parametrize("rise_delay, fall_delay", [(1e-10, 4e-10), (4e-10, 1e-10)])
def test_unequal_delays_in_both_orders(tmp_path, lef_dir, rise_delay, fall_delay):
    made = job(rise_in={"delay": rise_delay, "transition": 1e-10, "energy": 1e-13, "capacitance": 5e-14},
               fall_in={"delay": fall_delay, "transition": 1e-10, "energy": 1e-13, "capacitance": 5e-14})
    text = written(tmp_path, lef_dir, [made])
    assert first_value(text, "cell_fall") == pytest.approx(rise_delay * 1e9)
    assert first_value(text, "cell_rise") == pytest.approx(fall_delay * 1e9)


def test_tables_run_along_transition_then_load(tmp_path, lef_dir):
    made = job()
    for (slew, load), point in made.points.items():
        point["in_rise"]["delay"] = slew * 1e-9 + load * 1e-9
    text = written(tmp_path, lef_dir, [made])
    rows = re.search(r"cell_fall \(\w+\) {.*?values \( \\\n(.*?)\);", text, re.S).group(1)
    first_row = [float(value) for value in re.findall(r"[\d.e-]+", rows.splitlines()[0])]
    assert first_row == pytest.approx([0.1 + load for load in LOADS])


# Units and pins

def test_energy_of_each_supply_in_its_own_group(tmp_path, lef_dir):
    text = written(tmp_path, lef_dir, [job()])
    groups = re.findall(r"internal_power \(\) {\s+related_pin : \"A\";\s+related_pg_pin : (\w+);"
                        r"\s+rise_power \(\w+\) {.*?values \( \\\n\s+\"([-\d.e]+),", text, re.S)
    assert [(port, float(value)) for port, value in groups] == [
        ("iovdd", pytest.approx(0.9 * 0.6)), ("vdd", pytest.approx(0.1 * 0.6))]


def test_input_and_output_pins_name_their_own_supplies(tmp_path, lef_dir):
    made = job(name="out_core")
    made.cell = Cell("out_core", "non-inverting", power="vdd", ground="vss")
    text = written(tmp_path, lef_dir, [made])
    pin_a = re.search(r"pin \(A\) {(.*?)}", text, re.S).group(1)
    pin_y = re.search(r"pin \(Y\) {(.*?)timing", text, re.S).group(1)
    assert "related_power_pin : iovdd;" in pin_a and "related_ground_pin : iovss;" in pin_a
    assert "related_power_pin : vdd;" in pin_y and "related_ground_pin : vss;" in pin_y

def test_units_leakage_and_capacitance(tmp_path, lef_dir):
    text = written(tmp_path, lef_dir, [job()])
    assert "cell_leakage_power : 3;" in text
    assert re.search(r'value : 4;\s+when : "!A";\s+related_pg_pin : iovdd;', text)
    assert re.search(r'value : 2;\s+when : "A";\s+related_pg_pin : iovdd;', text)
    assert "rise_capacitance : 0.05;" in text and "fall_capacitance : 0.06;" in text
    assert "capacitance : 0.055;" in text
    assert "voltage_map (vdd, 1.2);" in text and "voltage_map (iovdd, 3.3);" in text
    assert "area : 3600;" in text


def test_library_is_named_by_corner_and_both_supplies(tmp_path, lef_dir):
    made = job()
    path = write_library("receivers", made.corner, [made], tmp_path / "lib", lef_dir)
    assert path.name == "lumen_hyst_receivers_typ_1p2V_3p3V_27C.lib"
    assert "library (lumen_hyst_receivers_typ_1p2V_3p3V_27C) {" in path.read_text()


@pytest.mark.parametrize("vdd, iovdd, temp, name", [
    (1.08, 3.0, 125, "lumen_hyst_out_core_slow_1p08V_3p0V_125C"),
    (1.32, 3.6, -40, "lumen_hyst_out_core_slow_1p32V_3p6V_m40C"),
    (1.0, 3.3, 0, "lumen_hyst_out_core_slow_1p0V_3p3V_0C"),
])
def test_supplies_are_named_as_the_kit_names_them(vdd, iovdd, temp, name):
    corner = Corner("slow", "ss", vdd, temp, {}, [])
    assert library_name("out_core", corner, {"vdd": vdd, "iovdd": iovdd, "vss": 0}) == name


def test_core_and_io_supplies_are_not_swapped():
    corner = Corner("typ", "tt", 3.3, 27, {}, [])
    name = library_name("receivers", corner, {"iovdd": 3.3, "vdd": 1.2})
    assert name.endswith("_1p2V_3p3V_27C")


@pytest.mark.parametrize("supplies", [{"vdd": 1.2}, {"iovdd": 3.3}, {}])
def test_library_without_both_supplies_fails(supplies):
    with pytest.raises(LibertyError, match="supply to name the library by"):
        library_name("receivers", Corner("typ", "tt", 3.3, 27, {}, []), supplies)


def test_receivers_share_a_footprint_apart_from_out_core(tmp_path, lef_dir):
    made, other = job(), job(sense="non-inverting", name="st_other")
    text = written(tmp_path, lef_dir, [made, other])
    assert text.count('cell_footprint : "receiver";') == 2
    stage = job(name="out_core")
    stage.cell = Cell("out_core", "non-inverting", power="vdd", ground="vss", footprint="out_core")
    assert 'cell_footprint : "out_core";' in written(tmp_path, lef_dir, [stage])


def test_cells_with_different_supplies_fail(tmp_path, lef_dir):
    other = job(name="st_other")
    other.entry = CellEntry("st_other", PORTS, {**BIAS, "vdd": "vdd"})
    with pytest.raises(LibertyError, match="vdd is 1.2 V in one cell and 3.3 V in another"):
        written(tmp_path, lef_dir, [job(), other])


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LibertyError, match="st_made_up.lef not found"):
        cell_area("st_made_up", tmp_path)


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "st_made_up.lef").write_text("MACRO st_made_up\nEND st_made_up\n")
    with pytest.raises(LibertyError, match="no SIZE"):
        cell_area("st_made_up", tmp_path)


# Verilog

@pytest.mark.parametrize("sense, gate, delays", [
    ("inverting", "not (Y, A);", "(A => Y) = (0.400, 0.100);"),
    ("non-inverting", "buf (Y, A);", "(A => Y) = (0.100, 0.400);"),
])
def test_verilog_delays_come_from_the_tables(tmp_path, sense, gate, delays):
    text = write_verilog([job(sense)], tmp_path)[0].read_text()
    assert gate in text and delays in text
    assert "module st_made_up (A, Y, iovdd, iovss, vdd, vss);" in text


def test_verilog_needs_a_typical_corner(tmp_path):
    with pytest.raises(LibertyError, match="no typical corner"):
        write_verilog([job(process="ss")], tmp_path)


def test_negative_verilog_delay_fails(tmp_path):
    made = job(rise_in={"delay": -1e-10, "transition": 1e-10, "energy": 1e-13, "capacitance": 5e-14})
    with pytest.raises(LibertyError, match="negative delay"):
        write_verilog([made], tmp_path)


def test_ring_cell_model_has_its_rails_and_no_body(tmp_path):
    entries = [CellEntry("ring_tap", RAILS, BIAS), CellEntry("ring_filler_10", RAILS, BIAS)]
    paths = write_ring_verilog(entries, tmp_path)
    assert [path.name for path in paths] == ["ring_filler_10.v", "ring_tap.v"]
    text = paths[1].read_text()
    assert f"// {GENERATED}." in text
    body = text[text.index("module"):]
    assert body == ("module ring_tap (iovdd, iovss, vdd, vss);\n"
                    "    inout iovdd;\n    inout iovss;\n    inout vdd;\n    inout vss;\n"
                    "endmodule\n`endcelldefine\n")


@pytest.mark.parametrize("ports, words", [(["A", "iovdd"], "no port A"), (RAILS + ["Y"], "no port Y"),
                                          ([], "with no ports")])
def test_ring_cell_model_with_signal_or_no_ports_fails(ports, words):
    with pytest.raises(LibertyError, match=f"ring_tap: .*{words}"):
        ring_model("ring_tap", ports)
