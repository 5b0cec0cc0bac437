# -----------------------------------------------------------------------------
# test_trim_bench.py                   deck of the trim bench
# -----------------------------------------------------------------------------

import pytest

from fujeta import MeasurementError
from fujeta import trim_bench


def test_top_level_leaves_the_blocks_to_the_netlist():
    text = trim_bench.top_level()
    assert ".subckt fujeta " in text and ".subckt sampler " in text
    assert ".include" not in text.lower()


def test_deck_includes_header_netlist_and_top_level_once():
    text = trim_bench.deck("/run/header.spice", "/run/cells.spice")
    lines = [line.strip() for line in text.splitlines()]
    assert lines.index(".include /run/header.spice") < lines.index(".include /run/cells.spice")
    assert lines.count(".include top.spice") == 1
    assert not any(line.endswith("fujeta.spice") for line in lines)
    assert "Vhp  sigp cm 0" in lines and "Vhn  cm sign 0" in lines


def test_harness_without_the_top_level_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "harness.inc").write_text("* no top level here\n")
    monkeypatch.setattr(trim_bench, "ROOT", tmp_path)
    with pytest.raises(MeasurementError, match="harness"):
        trim_bench.deck("header.spice", "cells.spice")


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        trim_bench.main([])
