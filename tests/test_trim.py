# -----------------------------------------------------------------------------
# test_trim.py                         trim search on synthetic offsets
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from fujeta import MeasurementError
from fujeta import trim

STEP = 0.8
CODES = np.arange(64)


def linear(offset, step=STEP, slope_sign=-1):
    """Offset in mV at each code for an untrimmed offset and a step a code."""
    return offset + slope_sign * step * (CODES - 32)


class Reader:
    """read(code) over a table of offsets, counting the readings."""

    def __init__(self, table):
        self.table = table
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.table[code]


def best(table):
    return int(np.argmin(np.abs(table)))


# ---- linear offsets ---------------------------------------------------------

def test_known_code_39():
    table = linear(5.3)
    reader = Reader(table)
    result = trim.search(reader)
    assert result.code == 39 == best(table)
    assert result.offset_mv == pytest.approx(-0.3)
    assert result.offset_before_mv == pytest.approx(5.3)
    assert reader.codes == [32, 48, 40, 36, 38, 39]
    assert [code for code, _ in result.readings] == reader.codes
    assert result.step_mv == pytest.approx(STEP)


@pytest.mark.parametrize("slope_sign", [-1, 1])
def test_sweep_of_offsets(slope_sign):
    for offset in np.arange(-25.0, 25.001, 0.25) + 0.0137:
        table = linear(offset, slope_sign=slope_sign)
        reader = Reader(table)
        result = trim.search(reader, slope_sign=slope_sign)
        assert result.code == best(table), offset
        assert len(reader.codes) <= 7
        assert reader.codes[0] == 32
        assert result.offset_before_mv == pytest.approx(offset)
        assert result.step_mv == pytest.approx(STEP)


def test_wrong_slope_sign_fails():
    with pytest.raises(MeasurementError, match="sign"):
        trim.search(Reader(linear(5.3, slope_sign=1)), slope_sign=-1)


# ---- neighbour choice -------------------------------------------------------

def bracket_table(at_38, at_39):
    """Linear far from the sign change, given readings at codes 38 and 39."""
    table = linear(5.3)
    table[38], table[39] = at_38, at_39
    return table


def test_smaller_neighbour_in_both_orders():
    assert trim.search(Reader(bracket_table(0.2, -0.6))).code == 38
    assert trim.search(Reader(bracket_table(0.6, -0.2))).code == 39


def test_seventh_reading_at_the_low_end_in_both_orders():
    near_zero = Reader(linear(-25.3))
    result = trim.search(near_zero)
    assert near_zero.codes == [32, 16, 8, 4, 2, 1, 0]
    assert result.code == 0 and result.offset_mv == pytest.approx(0.3)

    table = linear(-25.3)
    table[0], table[1] = 0.7, -0.2
    assert trim.search(Reader(table)).code == 1


# ---- range ends -------------------------------------------------------------

def test_offsets_beyond_the_range_end_at_the_ends():
    high = Reader(linear(30.0))
    assert trim.search(high).code == 63
    assert len(high.codes) == 6
    low = Reader(linear(-30.0))
    assert trim.search(low).code == 0
    assert low.codes[-1] == 0 and len(low.codes) == 7


def test_never_more_than_the_reading_budget():
    reader = Reader(linear(-30.0))
    result = trim.search(reader, readings=6)
    assert len(reader.codes) == 6
    assert result.code == 1


# ---- failures ---------------------------------------------------------------

@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "garbled"])
def test_missing_or_garbled_reading_fails(bad):
    table = list(linear(5.3))
    table[40] = bad
    with pytest.raises(MeasurementError, match="code 40"):
        trim.search(Reader(table))


def test_bad_search_settings_fail():
    for settings in ({"codes": 48}, {"start": 31}, {"readings": 5}, {"slope_sign": 0}):
        with pytest.raises(MeasurementError):
            trim.search(Reader(linear(5.3)), **settings)


# ---- noisy readings ---------------------------------------------------------

def test_small_noise_ends_within_one_code():
    generator = np.random.default_rng(20240601)
    non_monotonic = 0
    offsets = np.linspace(-24.0, 24.0, 97) + 0.031
    for offset in offsets:
        table = linear(offset)
        noisy = table + generator.normal(0.0, 0.25, table.size)
        non_monotonic += bool(np.any(np.diff(noisy) > 0.0))
        reader = Reader(noisy)
        result = trim.search(reader)
        assert abs(result.code - best(table)) <= 1, offset
        assert len(reader.codes) <= 7
    assert non_monotonic > len(offsets) // 3
