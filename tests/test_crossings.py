# -----------------------------------------------------------------------------
# test_crossings.py                    crossing-corner table from sim output
# -----------------------------------------------------------------------------

import pytest

from fujeta import MeasurementError
from fujeta import crossings

LOG = """\
stability ff_3v0_hot: pm_dm_deg=81.6, pm_cm_deg=87.6, vin=-1.5995..1.5996
stability ss_bcs_3v0: pm_dm_deg=58.2, pm_cm_deg=88.1
trim_codes ff_3v0_hot: unit_foldp_ua=0.62568, unit_foldn_ua=0.9, mid_leak_na=3.8e-09
trim_codes ss_bcs_3v0: ngspice: Error: RHS "n31 * 1e6" invalid, Error: more
row phase_margin_differential, missed on the schematic: 58.2 deg (at least 60) at ss_bcs_3v0
row phase_margin_common_mode, met on the schematic: 87.6 deg (at least 60) at ff_3v0_hot
Not a sign-off. Schematic of ota_core; runs in /tmp/spec
"""

CONFIG = """\
[[spec]]
name = "phase_margin_differential"
figure = "stability.pm_dm_deg"
min = 60

[[spec]]
name = "offset_after_trim"
figure = "trim.offset_after_mv"
max = 0.6
samples = 20
"""


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    return path


@pytest.fixture
def table(config):
    figures, failures, verdicts = crossings.read_results(LOG)
    limits = crossings.read_limits([config])
    return crossings.rows(figures, failures, verdicts, limits, ["ff_3v0_hot", "ss_bcs_3v0"])


def line(table, figure):
    return next(row for row in table[0] if f"{row[1]}.{row[2]}" == figure)


def test_figures_failures_and_verdicts_are_told_apart():
    figures, failures, verdicts = crossings.read_results(LOG)
    assert figures[("stability", "pm_dm_deg", "ss_bcs_3v0")] == 58.2
    assert figures[("trim_codes", "mid_leak_na", "ff_3v0_hot")] == 3.8e-09
    assert ("trim_codes", "ss_bcs_3v0") in failures
    assert set(verdicts) == {"phase_margin_differential", "phase_margin_common_mode"}
    assert not any(key[0] == "row" for key in figures)


def test_range_keeps_both_ends():
    figures = crossings.read_results(LOG)[0]
    assert figures[("stability", "vin", "ff_3v0_hot")] == (-1.5995, 1.5996)
    assert figures[("stability", "pm_dm_deg", "ff_3v0_hot")] == 81.6


def test_row_figures_are_left_to_signoff(table):
    assert line(table, "stability.pm_dm_deg")[3:] == ["at least 60 (phase_margin_differential)",
                                                       "81.6", "58.2"]


def test_only_rows_that_signoff_missed_are_misses(table):
    rows = [miss for miss in table[1] if miss.startswith("row ")]
    assert rows == ["row phase_margin_differential, as signoff judged it: missed on the schematic:"
                    " 58.2 deg (at least 60) at ss_bcs_3v0"]


def test_case_bounds_hold_both_ends(table):
    assert line(table, "trim_codes.unit_foldp_ua")[3:5] == ["0.5 to 0.8 (case bound)", "0.6257"]
    assert line(table, "trim_codes.unit_foldn_ua")[4] == "**0.9**"
    assert any("unit_foldn_ua at ff_3v0_hot: 0.9 against the case bound" in miss for miss in table[1])


def test_case_range_is_judged_at_both_ends():
    for values, marked in (((0.6, 0.9), True), ((0.4, 0.6), True), ((0.55, 0.7), False)):
        figures = {("trim_codes", "unit_foldp_ua", "tt"): values}
        cell = line(crossings.rows(figures, {}, {}, {}, ["tt"]), "trim_codes.unit_foldp_ua")[4]
        assert cell.startswith("**") == marked


def test_failed_run_and_missing_figure_are_misses(table):
    assert line(table, "trim_codes.mid_leak_na")[5] == "failed"
    assert line(table, "rail.drop_min_v")[4:] == ["failed", "failed"]
    assert any("trim_codes.mid_leak_na at ss_bcs_3v0: the run gave no figure (ngspice" in miss
               for miss in table[1])


def test_sampled_rows_are_not_read(config):
    assert "trim.offset_after_mv" not in crossings.read_limits([config])


def test_unknown_corner_fails(config):
    config.write_text(CONFIG + '[[corner]]\nname = "ff_3v0_hot"\nprocess = "ff"\nvdd = 3.0\ntemp = 125\n')
    assert crossings.read_corners(config, ["ff_3v0_hot"])[0]["vdd"] == 3.0
    with pytest.raises(MeasurementError):
        crossings.read_corners(config, ["ff_3v0_hot", "nocorner"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        crossings.main([str(tmp_path / "none.log"), "--config", str(tmp_path / "c.toml"),
                        "--corners", "tt", "--run", "a run", "--out", str(tmp_path / "out.rst")])


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("Not a sign-off.\n")
    with pytest.raises(MeasurementError):
        crossings.main([str(log), "--config", str(tmp_path / "c.toml"),
                        "--corners", "tt", "--run", "a run", "--out", str(tmp_path / "out.rst")])
