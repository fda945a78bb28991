# =============================================================================
# test_jobs.py    Job count of the parallel commands and of make
# =============================================================================

import argparse
import subprocess

import pytest

from lumen_hyst import ROOT, build, characterise, edges
from lumen_hyst.jobs import default_jobs, job_count


@pytest.mark.parametrize("text, count", [("1", 1), ("2", 2), (" 16 ", 16)])
def test_whole_counts_are_taken(text, count):
    assert job_count(text) == count


@pytest.mark.parametrize("text, words", [("0", "1 or more"), ("-2", "1 or more"), ("two", "whole number"),
                                         ("1.5", "whole number"), ("", "whole number")])
def test_bad_counts_are_refused(text, words):
    with pytest.raises(argparse.ArgumentTypeError, match=words):
        job_count(text)


def test_default_is_at_least_one():
    assert default_jobs() >= 1


@pytest.mark.parametrize("command", [build.main, characterise.main, edges.main])
@pytest.mark.parametrize("text", ["0", "-1", "many"])
def test_commands_refuse_bad_counts(command, text, capsys):
    with pytest.raises(SystemExit) as stop:
        command(["--jobs", text])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["0", "-3", "four", "2x"])
def test_make_refuses_bad_counts(text):
    result = subprocess.run(["make", "-n", f"JOBS={text}", "characterise"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert f"JOBS must be a whole number of 1 or more, not '{text}'" in result.stderr


def test_make_passes_the_count_on():
    result = subprocess.run(["make", "-n", "JOBS=3", "ci-cells", "characterise"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    runs = [line for line in result.stdout.splitlines() if "lumen_hyst.cli" in line
            and any(word in line for word in (" build", " characterise", " edges"))]
    assert len(runs) == 4
    assert all("--jobs 3" in line for line in runs)
