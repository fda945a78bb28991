# =============================================================================
# test_signoff_script.py    Verdict lines last, and the exit status of make signoff
# =============================================================================

import os
import shutil
import subprocess

import pytest

from lumen_hyst import ROOT

FAKE = """#!/usr/bin/env bash
name=$(basename "$2" .toml)
echo "signoff 1.6c: $name (cells, ihp-sg13g2); logs in build/signoff/$name"
echo "PASS  lock         2 of 2 items passed, 0 s"
case "$name" in
  *pass*) echo "SIGNOFF PASS $name: signed off" ;;
  *open*) echo "SIGNOFF OPEN $name (not signed off): 1 failed, all pending" ;;
  *fail*) echo "SIGNOFF FAIL $name (not signed off): 1 failed"; exit 1 ;;
  *crash*) echo "Traceback (most recent call last):"; exit 0 ;;
esac
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "tools").mkdir()
    shutil.copy(ROOT / "tools" / "signoff.sh", tmp_path / "tools" / "signoff.sh")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("# header\n\nlib:cell:st_x   not drawn yet\n")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "signoff").write_text(FAKE)
    (bin_dir / "signoff").chmod(0o755)
    return tmp_path


def run(project, *names):
    env = {**os.environ, "PATH": f"{project / 'bin'}:{os.environ['PATH']}"}
    return subprocess.run(["bash", "tools/signoff.sh", *[f"signoff/{name}.toml" for name in names]],
                          cwd=project, env=env, capture_output=True, text=True)


def test_verdicts_come_last_after_the_pending_rows(project):
    result = run(project, "a_open", "b_pass")
    lines = result.stdout.splitlines()
    assert result.returncode == 0
    assert lines[-2].startswith("SIGNOFF OPEN a_open")
    assert lines[-1].startswith("SIGNOFF PASS b_pass")
    assert lines.index("lib:cell:st_x   not drawn yet") < len(lines) - 2


@pytest.mark.parametrize("names", [("a_fail", "b_pass"), ("a_pass", "b_fail")])
def test_a_failing_configuration_fails_in_either_place(project, names):
    result = run(project, *names)
    assert result.returncode == 1
    assert any(line.startswith("SIGNOFF FAIL") for line in result.stdout.splitlines()[-2:])


def test_a_run_without_a_verdict_line_fails(project):
    result = run(project, "a_crash")
    assert result.returncode == 1
    assert "no verdict line" in result.stdout.splitlines()[-1]


def test_missing_pending_list_fails(project):
    (project / "signoff" / "pending").unlink()
    result = run(project, "a_pass")
    assert result.returncode == 1
    assert "signoff/pending not found" in result.stdout
