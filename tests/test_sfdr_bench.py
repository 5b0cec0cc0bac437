# -----------------------------------------------------------------------------
# test_sfdr_bench.py                   held record of the sfdr bench
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from fujeta import MeasurementError
from fujeta import sfdr_bench
from test_rawfile import write_raw

VDD_HALF = 1.65


def transient(path, common_mode_mv=None, spur_dbc=-80.0, swap=False):
    """A staircase of held values as the bench writes it, one flat step a period."""
    samples = sfdr_bench.SAMPLES
    index = np.arange(samples)
    phase = 2.0 * np.pi * sfdr_bench.SIGNAL_BIN * index / sfdr_bench.RECORD
    differential = 1.5 * np.sin(phase + 0.2) + 1.5 * 10 ** (spur_dbc / 20) * np.sin(3 * phase)
    common = VDD_HALF + 1e-3 * (np.zeros(samples) if common_mode_mv is None else np.asarray(common_mode_mv))
    starts = sfdr_bench.FIRST_READ - 0.5e-6 + sfdr_bench.PERIOD * index
    time = np.column_stack([starts, starts + 0.9e-6]).ravel()
    plus = np.repeat(common + differential / 2, 2)
    minus = np.repeat(common - differential / 2, 2)
    if swap:
        plus, minus = minus, plus
    write_raw(path / "sfdr.raw", [("Transient Analysis", {"time": time, "v(outp)": plus, "v(outn)": minus})])
    return path


def figures(folder):
    return dict(line.split(" = ") for line in sfdr_bench.main([str(folder)]))


def test_settled_record_gives_its_spur(tmp_path):
    found = figures(transient(tmp_path, spur_dbc=-80.0))
    assert float(found["sfdr_db"]) == pytest.approx(80.0, abs=0.1)
    assert float(found["fundamental_v"]) == pytest.approx(1.5, rel=1e-6)


def test_swapped_outputs_keep_the_figure(tmp_path):
    found = figures(transient(tmp_path, spur_dbc=-70.0, swap=True))
    assert float(found["sfdr_db"]) == pytest.approx(70.0, abs=0.1)
    assert float(found["fundamental_v"]) == pytest.approx(1.5, rel=1e-6)


def test_record_start_after_the_last_unsettled_sample():
    common = np.zeros(sfdr_bench.SAMPLES)
    common[2] = 1.5
    assert sfdr_bench.record_start(common) == 3
    common[2], common[0] = 0.0, -1.5
    assert sfdr_bench.record_start(common) == 1


def test_late_settling_fails(tmp_path):
    drift = np.zeros(sfdr_bench.SAMPLES)
    drift[sfdr_bench.SAMPLES - sfdr_bench.RECORD] = 3.0
    with pytest.raises(MeasurementError, match="common mode"):
        sfdr_bench.main([str(transient(tmp_path, drift))])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        sfdr_bench.main([str(tmp_path)])
