# =============================================================================
# test_progress.py    Progress lines and the closing table
# =============================================================================

import io
import re

from lumen_hyst.progress import Progress, reported


def test_each_line_names_cell_step_and_time():
    out = io.StringIO()
    progress = Progress("build", out)
    progress("st_conventional", "layout")
    progress("st_steyaert", "extract", "failed")
    lines = out.getvalue().splitlines()
    assert re.fullmatch(r"build: +\d+\.\d s  st_conventional +layout +done", lines[0])
    assert "st_steyaert" in lines[1] and "extract" in lines[1] and lines[1].endswith("failed")


def test_table_holds_the_last_status_of_each_step():
    out = io.StringIO()
    progress = Progress("characterise", out)
    progress("st_a typ", "grid", "running", "0.1 ns")
    progress("st_a typ", "grid", "done")
    progress("st_b typ", "leakage", "failed")
    assert progress.failed() == [("st_b typ", "leakage")]
    table = progress.table().splitlines()
    assert table[0].split() == ["grid", "leakage"]
    assert table[1].split() == ["st_a", "typ", "done", "-"]
    assert table[2].split() == ["st_b", "typ", "-", "failed"]
    assert table[-1].startswith("characterise took")


def test_lines_are_flushed_as_written():
    class Recorder(io.StringIO):
        flushes = 0

        def flush(self):
            self.flushes += 1

    out = Recorder()
    progress = Progress("edges", out)
    progress("st_a typ", "27 C")
    progress("st_a typ", "125 C")
    assert out.flushes == 2


def test_reported_step_says_done_or_failed():
    out = io.StringIO()
    progress = Progress("build", out)
    assert reported(progress, "st_a", "layout", lambda x: x * 2, 3, detail=lambda value: f"got {value}") == 6

    def crash():
        raise RuntimeError("deck crashed")

    try:
        reported(progress, "st_a", "drc", crash)
    except RuntimeError:
        pass
    else:
        raise AssertionError("the error must pass through")
    lines = out.getvalue().splitlines()
    assert lines[0].endswith("layout     done  got 6")
    assert lines[1].endswith("drc        failed")
