# -----------------------------------------------------------------------------
# test_trim_population.py              trim search over many parts
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from fujeta import MeasurementError, command_line
from fujeta import trim_population

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STEP = 0.8


class LinearReader:
    """Stands in for the model reader with a linear part of the macro's slope sign."""

    opened = []

    def __init__(self, params, part_offset_mv=0.0, folder=None):
        self.part_offset_mv = part_offset_mv
        LinearReader.opened.append(part_offset_mv)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def read(self, code):
        return self.part_offset_mv + STEP * (code - 32)


def linear_population(offsets):
    LinearReader.opened = []
    return trim_population.trim_population("params.txt", offsets, reader=LinearReader)


# ---- part offsets -----------------------------------------------------------

def test_transistor_offsets_file():
    offsets = trim_population.read_offsets(CASES / "trim_transistor_offsets.txt")
    assert offsets.size == 20
    assert offsets[0] == pytest.approx(-0.4729478) and offsets[-1] == pytest.approx(5.652628)
    assert offsets.mean() == pytest.approx(0.3297, abs=1e-4)
    assert offsets.std(ddof=1) == pytest.approx(2.2685, abs=1e-4)


@pytest.mark.parametrize("text, message", [
    ("# offsets\n1.0\n2.O\n", ":3: not an offset"),
    ("1.0\n2.0 mV\n", ":2: not an offset"),
    ("1.0\nnan\n", ":2: offset is nan"),
    ("# one offset\n1.0\n", "1 offsets"),
    ("", "0 offsets"),
])
def test_garbled_offsets_file_fails(tmp_path, text, message):
    path = tmp_path / "offsets.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        trim_population.read_offsets(path)


def test_draw_is_fixed_by_the_seed():
    first = trim_population.draw(1000, 1.0, 2.5, seed=1)
    assert np.array_equal(first, trim_population.draw(1000, 1.0, 2.5, seed=1))
    assert not np.array_equal(first, trim_population.draw(1000, 1.0, 2.5, seed=2))
    assert first.mean() == pytest.approx(1.0, abs=0.25)
    assert first.std(ddof=1) == pytest.approx(2.5, rel=0.1)
    assert np.all(trim_population.draw(5, -3.0, 0.0, seed=1) == -3.0)


@pytest.mark.parametrize("parts, mean, sigma", [
    (1, 0.0, 1.0), (10, 0.0, -1.0), (10, float("nan"), 1.0),
])
def test_bad_distribution_fails(parts, mean, sigma):
    with pytest.raises(MeasurementError):
        trim_population.draw(parts, mean, sigma, seed=1)


# ---- figures on linear parts ------------------------------------------------

# Before trim and the code and offset after trim of a linear part
KNOWN = [(5.3, 25, -0.3), (0.35, 32, 0.35), (-0.38, 32, -0.38),
         (30.0, 0, 4.4), (-30.0, 63, -5.2)]


def test_one_reader_a_part_and_known_codes():
    offsets = [offset for offset, _, _ in KNOWN]
    results = linear_population(offsets)
    assert LinearReader.opened == offsets
    assert [result.code for result in results] == [code for _, code, _ in KNOWN]
    assert [result.offset_mv for result in results] == pytest.approx([after for _, _, after in KNOWN])


def test_figures_of_known_parts():
    named = dict(trim_population.figures(linear_population([offset for offset, _, _ in KNOWN])))
    assert named["parts"] == 5
    assert named["offset_after_max_mv"] == pytest.approx(5.2)
    assert named["offset_after_p99_mv"] == pytest.approx(4.4 + 0.96 * 0.8)
    assert named["offset_after_mean_mv"] == pytest.approx(-1.13 / 5)
    assert named["offset_after_sigma_mv"] == pytest.approx(
        np.std([after for _, _, after in KNOWN], ddof=1))
    assert named["parts_above_spec"] == 2
    assert named["parts_at_code_end"] == 2
    assert named["codes_used"] == 4
    assert named["readings_max"] == 7


@pytest.mark.parametrize("offsets, largest", [
    ([0.35, -0.38], 0.38), ([-0.38, 0.35], 0.38),
    ([-0.35, 0.38], 0.38), ([0.38, -0.35], 0.38),
])
def test_largest_offset_after_in_both_orders_and_signs(offsets, largest):
    named = dict(trim_population.figures(linear_population(offsets)))
    assert named["offset_after_max_mv"] == pytest.approx(largest)


def test_spec_limit_counts_beyond_0_6_mv():
    # Steps of 1.6 mV leave parts beyond the limit that 0.8 mV steps trim.
    class Coarse(LinearReader):
        def read(self, code):
            return self.part_offset_mv + 2.0 * STEP * (code - 32)

    offsets = [0.7, -0.7, 0.5, 0.1]
    fine = dict(trim_population.figures(linear_population(offsets)))
    coarse = dict(trim_population.figures(
        trim_population.trim_population("params.txt", offsets, reader=Coarse)))
    assert fine["parts_above_spec"] == 0
    assert coarse["parts_above_spec"] == 2


def test_tables(tmp_path):
    results = linear_population([offset for offset, _, _ in KNOWN])
    counts = trim_population.histogram(results)
    trim_population.write_tables(tmp_path / "out", trim_population.figures(results), counts)
    summary = (tmp_path / "out" / "summary.csv").read_text().splitlines()
    assert summary[0] == "name,value" and "parts_at_code_end,2" in summary
    codes = (tmp_path / "out" / "codes.csv").read_text().splitlines()
    assert codes[0] == "code,pins,parts" and len(codes) == 65
    assert codes[1] == "0,000000,1" and codes[26] == "25,011001,1"
    assert codes[33] == "32,100000,2" and codes[64] == "63,111111,1"
    assert sum(int(row.split(",")[2]) for row in codes[1:]) == 5


def test_failed_part_is_named():
    class Broken(LinearReader):
        def read(self, code):
            return float("nan") if self.part_offset_mv > 2.0 else super().read(code)

    with pytest.raises(MeasurementError, match=r"part 1 \(5\.3 mV before trim\).*code 32"):
        trim_population.trim_population("params.txt", [0.1, 5.3], reader=Broken)


# ---- command line -----------------------------------------------------------

def test_garbled_offsets_file_fails_the_command(tmp_path, capsys):
    path = tmp_path / "offsets.txt"
    path.write_text("1.0\n2.O\n")
    arguments = ["--params", "params.txt", "--parts", "4", "--offsets", str(path),
                 "--out", str(tmp_path / "out")]
    assert command_line(trim_population.main, arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and ":2: not an offset" in captured.err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("arguments", [
    ["--offsets", "x.txt", "--mean-mv", "1.0", "--sigma-mv", "1.0"],
    ["--mean-mv", "1.0"],
    [],
])
def test_distribution_options_must_be_one_of_two(arguments, tmp_path):
    with pytest.raises(SystemExit) as stop:
        trim_population.main(["--params", "params.txt", "--out", str(tmp_path)] + arguments)
    assert stop.value.code != 0


# ---- model parts ------------------------------------------------------------

# The known case adds 1.5 mV of its own to each part's offset.
KNOWN_PARAMS = CASES / "model_known.txt"


def test_model_parts_end_within_half_a_step():
    offsets = trim_population.draw(50, -1.5, 12.0, seed=1)
    results = trim_population.trim_population(KNOWN_PARAMS, offsets)
    inside = [result for result in results if abs(result.offset_before_mv) < 25.0]
    assert 40 <= len(inside) < 50
    for result in inside:
        assert abs(result.offset_mv) <= 0.5 * result.step_mv + 0.05, result
        assert result.step_mv == pytest.approx(STEP, rel=0.05)
        assert result.code == 32 - round(result.offset_before_mv / result.step_mv)
    for offset, result in zip(offsets, results):
        assert result.offset_before_mv == pytest.approx(offset + 1.5, rel=0.05, abs=0.05)
        if abs(result.offset_before_mv) > 26.0:
            assert result.code == (0 if result.offset_before_mv > 0.0 else 63)
        assert len(result.readings) <= 7


def test_zero_sigma_population_uses_one_code(tmp_path, capsys):
    arguments = ["--params", str(KNOWN_PARAMS), "--parts", "10", "--seed", "1",
                 "--mean-mv", "3.8", "--sigma-mv", "0", "--out", str(tmp_path / "out")]
    assert command_line(trim_population.main, arguments) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["parts"]) == 10 and float(lines["codes_used"]) == 1
    assert float(lines["offset_after_max_mv"]) == pytest.approx(0.3, abs=0.05)
    assert float(lines["offset_after_sigma_mv"]) == pytest.approx(0.0, abs=1e-9)
    assert float(lines["parts_above_spec"]) == 0 and float(lines["parts_at_code_end"]) == 0
    assert float(lines["wall_s"]) > 0.0
    codes = (tmp_path / "out" / "codes.csv").read_text().splitlines()
    assert [row for row in codes[1:] if not row.endswith(",0")] == ["25,011001,10"]


def test_offsets_file_sets_the_distribution(tmp_path, capsys):
    arguments = ["--params", str(KNOWN_PARAMS), "--parts", "20", "--seed", "1",
                 "--offsets", str(CASES / "trim_transistor_offsets.txt"),
                 "--out", str(tmp_path / "out")]
    assert command_line(trim_population.main, arguments) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["mean_before_mv"]) == pytest.approx(0.3297, abs=1e-4)
    assert float(lines["sigma_before_mv"]) == pytest.approx(2.2685, abs=1e-4)
    summary = (tmp_path / "out" / "summary.csv").read_text().splitlines()
    assert len(summary) == 1 + len(lines)
