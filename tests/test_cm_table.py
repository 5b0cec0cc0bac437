# -----------------------------------------------------------------------------
# test_cm_table.py             held error against the input common mode
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from fujeta import MeasurementError
from fujeta import cm_table

LOG = (Path(__file__).parent / "cases" / "cm_function.txt").read_text()


def test_reads_each_mode_corner_and_shift():
    runs, failures = cm_table.read_runs(LOG)
    assert runs[("differential", "tt", -0.3)]["held_error_mv"] == pytest.approx(0.379)
    assert runs[("single", "tt", 0.3)]["cm_in_max_v"] == pytest.approx(2.65)
    assert len(failures) == 1 and "fast_hot" in failures[0]


def test_misses_within_the_stated_conditions_only():
    runs, _ = cm_table.read_runs(LOG)
    lines, misses = cm_table.table(runs, ["tt", "fast_hot"], [-0.3, 0.0, 0.3], "test run")
    text = "\n".join(lines)
    assert "**6.500 (1.50 V)**" in text
    assert "**28.300 (1.25 to 2.65 V)**" in text
    # fast_hot at zero shift failed, the differential -0.3 V cell is over the
    # limit, and the single-ended +0.3 V cell lies outside the stated use.
    assert any("fast_hot at shift -0.30 V: 6.500 mV" in miss for miss in misses)
    assert any("fast_hot at shift +0.00 V: no figure" in miss for miss in misses)
    assert not any("single input, tt at shift +0.30" in miss for miss in misses)


def test_a_log_without_shifts_fails(tmp_path):
    log = tmp_path / "function.log"
    log.write_text("function tt: held_error_mv=0.3, cm_in_min_v=1.65, cm_in_max_v=1.65\n")
    with pytest.raises(MeasurementError):
        cm_table.main([str(log), "--corners", "tt", "--shifts", "0", "--run", "x",
                       "--out", str(tmp_path / "out.rst")])
