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
row phase_margin_differential, met on the schematic: 81.6 deg (at least 60) at ff_3v0_hot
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
def table(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    figures, failures = crossings.read_results(LOG)
    limits = crossings.read_limits([config])
    return crossings.rows(figures, failures, limits, ["ff_3v0_hot", "ss_bcs_3v0"])


def line(table, figure):
    return next(row for row in table[0] if f"{row[1]}.{row[2]}" == figure)


def test_figures_and_failures_are_told_apart():
    figures, failures = crossings.read_results(LOG)
    assert figures[("stability", "pm_dm_deg", "ss_bcs_3v0")] == 58.2
    assert figures[("trim_codes", "mid_leak_na", "ff_3v0_hot")] == 3.8e-09
    assert ("trim_codes", "ss_bcs_3v0") in failures
    assert not any(key[0] == "row" for key in figures)


def test_range_keeps_both_ends():
    figures = crossings.read_results(LOG)[0]
    assert figures[("stability", "vin", "ff_3v0_hot")] == (-1.5995, 1.5996)
    assert figures[("stability", "pm_dm_deg", "ff_3v0_hot")] == 81.6


def test_range_is_judged_at_both_ends(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    limits = crossings.read_limits([config])
    for values, marked in (((61.0, 58.0), True), ((58.0, 61.0), True), ((61.0, 70.0), False)):
        figures = {("stability", "pm_dm_deg", "tt"): values}
        cell = line(crossings.rows(figures, {}, limits, ["tt"]), "stability.pm_dm_deg")[4]
        assert cell.startswith("**") == marked


def test_row_below_its_minimum_is_a_miss(table):
    assert line(table, "stability.pm_dm_deg")[4:] == ["81.6", "**58.2**"]
    assert any("pm_dm_deg at ss_bcs_3v0: 58.2 against at least 60" in miss for miss in table[1])


def test_case_bounds_hold_both_ends(table):
    assert line(table, "trim_codes.unit_foldp_ua")[4] == "0.6257"
    assert line(table, "trim_codes.unit_foldn_ua")[4] == "**0.9**"


def test_failed_run_and_missing_figure_are_misses(table):
    assert line(table, "trim_codes.mid_leak_na")[5] == "failed"
    assert line(table, "rail.drop_min_v")[4:] == ["failed", "failed"]
    assert any("trim_codes.mid_leak_na at ss_bcs_3v0: the run gave no figure (ngspice" in miss
               for miss in table[1])


def test_sampled_rows_are_not_read(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    assert "trim.offset_after_mv" not in crossings.read_limits([config])


def test_unknown_corner_fails(tmp_path):
    config = tmp_path / "config.toml"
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
