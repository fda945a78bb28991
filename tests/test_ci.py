# =============================================================================
# test_ci.py    The CI step keeps the status of its command
# =============================================================================

import subprocess

import pytest

from lumen_hyst import ROOT


def step(command):
    script = f"set -euo pipefail\nsource .ci/step.sh\nstatus=0\nstep probe {command} || status=$?\necho status=$status\n"
    return subprocess.run(["bash", "-c", script], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("command, status", [("true", 0), ("false", 1), ("bash -c 'exit 3'", 3)])
def test_step_returns_the_status_of_its_command(command, status):
    result = step(command)
    assert result.stdout.splitlines()[-1] == f"status={status}"
    assert "== probe took" in result.stdout


def test_failing_step_stops_a_strict_script():
    script = "set -euo pipefail\nsource .ci/step.sh\nstep probe false\necho after\n"
    result = subprocess.run(["bash", "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "after" not in result.stdout
