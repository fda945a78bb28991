# =============================================================================
# test_cli.py    The lumen-hyst command and its list of commands
# =============================================================================

import importlib

import pytest

from lumen_hyst import cli


def listed(text):
    """Command names and help lines of the usage text."""
    lines = text.split("commands:\n", 1)[1].split("\n\n", 1)[0].splitlines()
    return dict(line.split(None, 1) for line in lines)


@pytest.mark.parametrize("argv, status", [(["--help"], 0), (["-h"], 0), ([], 2)])
def test_help_lists_each_command_with_a_line(capsys, argv, status):
    assert cli.main(argv) == status
    found = listed(capsys.readouterr().out)
    assert list(found) == list(cli.COMMANDS)
    assert all(text.strip() and "\n" not in text for text in found.values())


def test_every_command_has_a_main():
    for module, _ in cli.COMMANDS.values():
        assert callable(importlib.import_module(module).main)


def test_unknown_command_fails(capsys):
    assert cli.main(["nokit"]) == 2
    err = capsys.readouterr().err
    assert "unknown command 'nokit'" in err and "commands:" in err
