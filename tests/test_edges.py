# =============================================================================
# test_edges.py    Fastest receiver edge and the transitions it sets
# =============================================================================

import pytest

from lumen_hyst import characterise, edge_table
from lumen_hyst.characterise import BASE_SLEWS, CharacteriseError, slews_from
from lumen_hyst.edge_table import EdgeError, fastest, read_table, write
from lumen_hyst.edges import measure

from test_waveform import NS, pulse, raw_text


def rows(*pairs):
    return [{"cell": f"st_{i}", "corner": "typ", "temp": 27, "rise_ns": rise, "fall_ns": fall}
            for i, (rise, fall) in enumerate(pairs)]


# Fastest edge

@pytest.mark.parametrize("pairs", [[(0.2, 0.06129), (0.1, 0.3)], [(0.06129, 0.2), (0.3, 0.1)]])
def test_fastest_edge_of_either_direction(pairs):
    assert fastest(rows(*pairs)) == pytest.approx(0.0612)


def test_fastest_edge_rounds_down():
    assert fastest(rows((0.09999, 1.0))) == pytest.approx(0.0999)
    assert fastest(rows((0.1, 1.0))) == pytest.approx(0.1)


@pytest.mark.parametrize("table", [[], rows((0.0, 0.1))])
def test_empty_or_zero_table_fails(table):
    with pytest.raises(EdgeError):
        fastest(table)


# Table and include

def test_table_and_include_agree(tmp_path):
    table, include = tmp_path / "edges.csv", tmp_path / "fastest.inc"
    edge = write(rows((0.2, 0.0655), (0.1, 0.3)), table, include)
    assert edge == pytest.approx(0.0655)
    assert read_table(table)[0]["fall_ns"] == pytest.approx(0.0655)
    assert ".param fastest_transition = 0.0655n" in include.read_text()


def test_missing_table_fails(tmp_path):
    with pytest.raises(EdgeError, match="run lumen-hyst edges first"):
        read_table(tmp_path / "edges.csv")


@pytest.mark.parametrize("text, words", [
    ("cell,corner,temp,rise\nst_a,typ,27,0.1\n", "header"),
    ("cell,corner,temp,rise_ns,fall_ns\nst_a,typ,27,0.1,fast\n", "unparsed row"),
    ("cell,corner,temp,rise_ns,fall_ns\nst_a,typ,27,0.1\n", "unparsed row"),
])
def test_garbled_table_fails(tmp_path, text, words):
    table = tmp_path / "edges.csv"
    table.write_text(text)
    with pytest.raises(EdgeError, match=words):
        read_table(table)


# Both edges of one run

@pytest.mark.parametrize("high_first", [False, True])
@pytest.mark.parametrize("rise_time, fall_time", [(0.2 * NS, 0.5 * NS), (0.5 * NS, 0.2 * NS)])
def test_rise_and_fall_of_either_sense(tmp_path, high_first, rise_time, fall_time):
    if high_first:
        # an inverting receiver: the output falls on the first edge and rises on the second
        times, values = pulse(2 * NS, fall_time, 13 * NS, rise_time, high=3.3, stop=22 * NS)
        values = [3.3 - value for value in values]
    else:
        times, values = pulse(2 * NS, rise_time, 13 * NS, fall_time, high=3.3, stop=22 * NS)
    (tmp_path / "edge.raw").write_text(raw_text({"time": times, "v(y)": values}))
    found = measure(tmp_path, 3.3)
    assert found["rise"] == pytest.approx(0.8 * rise_time, rel=1e-6)
    assert found["fall"] == pytest.approx(0.8 * fall_time, rel=1e-6)


# Transitions of out_core's Liberty

def test_receiver_transitions_are_unchanged():
    assert slews_from(BASE_SLEWS[0]) == list(BASE_SLEWS)


def test_first_transition_is_the_fastest_edge():
    slews = slews_from(0.0612)
    assert slews[0] == 0.0612 and slews[-1] == BASE_SLEWS[-1]
    assert slews == sorted(slews) and len(slews) == len(BASE_SLEWS)


@pytest.mark.parametrize("first", [0.0, 100.0, 250.0])
def test_first_transition_outside_the_range_fails(first):
    with pytest.raises(CharacteriseError):
        slews_from(first)


def test_out_core_needs_the_edge_table(tmp_path, monkeypatch):
    monkeypatch.setattr(edge_table, "TABLE", tmp_path / "edges.csv")
    with pytest.raises(CharacteriseError, match="run lumen-hyst edges first"):
        characterise.receiver_edge()


def test_out_core_jobs_start_at_the_fastest_edge(tmp_path, monkeypatch):
    from lumen_hyst import ROOT, config

    table = tmp_path / "edges.csv"
    write(rows((0.2, 0.0655), (0.1, 0.3)), table, tmp_path / "fastest.inc")
    (tmp_path / "out_core.spice").write_text("* stand-in\n")
    monkeypatch.setattr(edge_table, "TABLE", table)
    monkeypatch.setattr(characterise, "EXTRACTED", tmp_path)
    jobs = characterise.make_jobs(config.load(ROOT / "signoff" / "out_core.toml"))
    assert [job.slews[0] for job in jobs] == [0.0655, 0.0655]
    assert all(job.slews[-1] == BASE_SLEWS[-1] for job in jobs)
