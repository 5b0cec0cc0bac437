# -----------------------------------------------------------------------------
# test_model.py                        model benches in Icarus, runner, params
# -----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fujeta import MeasurementError
from fujeta import model

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "model_known.txt"
EQUATION = CASES / "model_equation.txt"
LINEAR = CASES / "model_linear.txt"
GARBLED_FILES = ["model_missing_key.txt", "model_not_number.txt", "model_unknown_key.txt",
                 "model_repeated_key.txt"]

# Faults written over the known file: (old line, new line, words of the error)
FAULTS = {
    "infinite gain": ("gain          0.998", "gain 1e999", "not finite"),
    "nan gain": ("gain          0.998", "gain nan", "not a number"),
    "bare point": ("tau_ns        100", "tau_ns .", "not a number"),
    "underscore": ("tau_ns        100", "tau_ns 1_00", "not a number"),
    "unit after value": ("tau_ns        100", "tau_ns 100 ns", "not 'key value'"),
    "zero tau": ("tau_ns        100", "tau_ns 0", "tau_ns"),
    "negative gain": ("gain          0.998", "gain -0.998", "gain"),
    "aperture too late": ("aperture_ns   2", "aperture_ns 150", "aperture_ns"),
    "aperture too early": ("aperture_ns   2", "aperture_ns -150", "aperture_ns"),
    "negative wake-up": ("wakeup_us     2.3", "wakeup_us -2.3", "wakeup_us -2.3 is negative"),
    "corner not a word": ("corner        known", "corner tt-3v3", "not a word"),
    "no corner": ("corner        known", "", "corner"),
}


def garbled_cases():
    return [pytest.param(CASES / name, id=name) for name in GARBLED_FILES]


def fault_file(folder, name):
    old, new, _ = FAULTS[name]
    text = KNOWN.read_text()
    assert text.count(old + "\n") == 1
    path = folder / (name.replace(" ", "_") + ".txt")
    path.write_text(text.replace(old + "\n", new + "\n"))
    return path


@pytest.fixture(scope="session")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model_build")


def vvp(folder, bench, *plusargs):
    command = [shutil.which("vvp") or "vvp", "-n", str(model.build(bench, folder))] + list(plusargs)
    return subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)


# ---- self-checking benches --------------------------------------------------

def test_check_bench_passes_with_known_parameters(folder):
    result = vvp(folder, "tb_check", f"+fujeta_params={KNOWN}")
    assert result.returncode == 0, result.stdout
    assert "PASS all 9 checks" in result.stdout
    assert "FAIL" not in result.stdout


def test_check_bench_fails_on_a_gain_off_by_a_thousandth(folder, tmp_path):
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(KNOWN.read_text().replace("0.998", "0.999"))
    result = vvp(folder, "tb_check", f"+fujeta_params={wrong}")
    assert result.returncode != 0
    assert "FAIL held value at code 40" in result.stdout


@pytest.mark.parametrize("path", garbled_cases())
def test_check_bench_fails_on_garbled_file(folder, path):
    result = vvp(folder, "tb_check", f"+fujeta_params={path}")
    assert result.returncode != 0
    assert "FATAL" in result.stdout and "PASS" not in result.stdout


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_model_rejects_what_python_rejects(folder, tmp_path, name):
    path = fault_file(tmp_path, name)
    result = vvp(folder, "tb_check", f"+fujeta_params={path}")
    assert result.returncode != 0
    assert "FATAL" in result.stdout and FAULTS[name][2] in result.stdout
    with pytest.raises(MeasurementError, match=FAULTS[name][2]):
        model.read_params(path)


def test_check_bench_fails_without_a_parameter_file(folder, tmp_path):
    assert vvp(folder, "tb_check").returncode != 0
    assert vvp(folder, "tb_check", f"+fujeta_params={tmp_path / 'absent.txt'}").returncode != 0


def test_reset_bench_passes(folder):
    result = vvp(folder, "tb_reset", f"+fujeta_params={KNOWN}")
    assert result.returncode == 0, result.stdout
    assert "PASS 5000 checks" in result.stdout


# An open trim bit spoils every sample from the first. An unknown clock at
# 2500 ns spoils the outputs until the next good sample at 3502 ns.
@pytest.mark.parametrize("unknown, first_failure, failures", [("+trim_z", 503, 4497),
                                                             ("+clock_x", 2501, 1002)])
def test_reset_bench_fails_on_an_unknown(folder, unknown, first_failure, failures):
    result = vvp(folder, "tb_reset", f"+fujeta_params={KNOWN}", unknown)
    assert result.returncode != 0
    assert "WARNING" in result.stdout
    assert f"FAIL at {first_failure} ns: output unknown" in result.stdout
    assert f"tb_reset: {failures} of 5000 checks failed" in result.stdout


# pd high in hold and in track, x, z, and three wake-ups of 2.3 us
def test_power_down_bench_passes(folder):
    result = vvp(folder, "tb_power_down", f"+fujeta_params={KNOWN}")
    assert result.returncode == 0, result.stdout
    assert "PASS 16509 checks" in result.stdout
    assert "FAIL" not in result.stdout
    assert result.stdout.count("WARNING") == 2
    assert "fujeta: pd is x, outputs unknown" in result.stdout
    assert "fujeta: pd is z, outputs unknown" in result.stdout


# A wake-up of whole periods, or one period off, takes another hold edge.
@pytest.mark.parametrize("wakeup_us, first_failure", [
    ("1.3", "FAIL at 4603.000 ns: outputs away from the common mode"),
    ("2", "FAIL at 9603.000 ns: outputs away from the common mode"),
    ("3", "FAIL at 6000.500 ns: held value after the wake-up in hold"),
    ("3.3", "FAIL at 6000.500 ns: held value after the wake-up in hold"),
])
def test_power_down_bench_fails_on_another_wake_up(folder, tmp_path, wakeup_us, first_failure):
    wrong = tmp_path / "wrong.txt"
    text = KNOWN.read_text()
    assert text.count("wakeup_us     2.3\n") == 1
    wrong.write_text(text.replace("wakeup_us     2.3\n", f"wakeup_us     {wakeup_us}\n"))
    result = vvp(folder, "tb_power_down", f"+fujeta_params={wrong}")
    assert result.returncode != 0
    failures = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    assert failures and failures[0].startswith(first_failure), result.stdout


# ---- records ----------------------------------------------------------------

def sampling_instants(count, aperture_ns):
    return (600.5 + 1000.0 * np.arange(count) + aperture_ns) * 1e-9


def test_record_is_the_equation_at_each_sampling_instant(folder):
    count = 80
    held = model.run_record(EQUATION, count, folder=folder)
    x = 1.5 * np.sin(2 * np.pi * 453125.0 * sampling_instants(count, 2.0))
    expected = 0.999 * x - 0.002 * x ** 3 + 0.3e-3
    assert held.shape == (count,)
    assert np.max(np.abs(held - expected)) < 1e-5

    # Two nanoseconds of aperture move a sample by up to 8.5 mV
    late = 1.5 * np.sin(2 * np.pi * 453125.0 * sampling_instants(count, 0.0))
    assert np.max(np.abs(held - (0.999 * late - 0.002 * late ** 3 + 0.3e-3))) > 5e-3


def test_record_samples_before_the_edge_with_a_negative_aperture(folder, tmp_path):
    early = tmp_path / "early.txt"
    early.write_text(EQUATION.read_text().replace("aperture_ns   2\n", "aperture_ns   -0.7\n"))
    count = 20
    held = model.run_record(early, count, folder=folder)
    x = 1.5 * np.sin(2 * np.pi * 453125.0 * sampling_instants(count, -0.7))
    assert np.max(np.abs(held - (0.999 * x - 0.002 * x ** 3 + 0.3e-3))) < 1e-5

    # The sign matters: 1.4 ns apart is up to 6 mV
    late = 1.5 * np.sin(2 * np.pi * 453125.0 * sampling_instants(count, 0.7))
    assert np.max(np.abs(held - (0.999 * late - 0.002 * late ** 3 + 0.3e-3))) > 3e-3


def test_record_bench_prints_the_sampled_input(folder):
    lines = model._run("tb_record", EQUATION, ["+samples=16", "+amplitude=1.5",
                                               "+frequency=453125.0", "+code=32"], folder)
    inputs, _ = model._samples(lines, 16, "tb_record")
    exact = 1.5 * np.sin(2 * np.pi * 453125.0 * sampling_instants(16, 2.0))
    assert np.max(np.abs(inputs - exact)) < 1e-9


def test_record_follows_the_exponential_between_samples(folder):
    count = 40
    held = model.run_record(KNOWN, count, code=40, folder=folder)
    expected, start = [], 0.0
    for k, instant in enumerate(sampling_instants(count, 2.0) * 1e9):
        x = 1.5 * math.sin(2 * math.pi * 453125.0 * instant * 1e-9)
        target = 0.998 * x - 0.004 * x ** 3 + 1.5e-3 + 8 * 0.8e-3
        expected.append(target + (start - target) * math.exp(-398.0 / 100.0))
        rising = 1100.5 + 1000.0 * k
        at_rise = target + (start - target) * math.exp(-(rising - instant) / 100.0)
        start = at_rise * math.exp(-(instant + 1000.0 - rising) / 100.0)
    assert np.max(np.abs(held - np.array(expected))) < 1e-9


def test_record_gain_and_sign(folder):
    held = model.run_record(LINEAR, 16, amplitude_v=1.2, frequency_hz=62500.0, folder=folder)
    x = 1.2 * np.sin(2 * np.pi * 62500.0 * sampling_instants(16, 0.0))
    assert np.max(np.abs(held - (0.5 * x + 2e-3))) < 1e-9
    negative = model.run_record(LINEAR, 16, amplitude_v=-1.2, frequency_hz=62500.0, folder=folder)
    assert np.max(np.abs(negative - (-0.5 * x + 2e-3))) < 1e-9


def test_record_trim_code_moves_the_output_up(folder):
    high = model.run_record(LINEAR, 4, code=40, folder=folder)
    low = model.run_record(LINEAR, 4, code=24, folder=folder)
    assert np.allclose(high - low, 16 * 0.8e-3, atol=1e-9)


def test_staircase_levels_and_held_values(folder):
    inputs, held = model.run_staircase(EQUATION, 9, folder=folder)
    assert np.allclose(inputs, np.linspace(-1.6, 1.6, 9), atol=1e-12)
    assert np.max(np.abs(held - (0.999 * inputs - 0.002 * inputs ** 3 + 0.3e-3))) < 1e-9


def test_bad_record_settings_fail(folder):
    for settings in ({"samples": 0}, {"samples": 2.5}, {"samples": 4, "code": 64},
                     {"samples": 4, "code": -1}, {"samples": 4, "frequency_hz": 0.0},
                     {"samples": 4, "amplitude_v": float("nan")}):
        with pytest.raises(MeasurementError):
            model.run_record(EQUATION, folder=folder, **settings)
    with pytest.raises(MeasurementError, match="is not 'key value'|not a number|has no"):
        model.run_record(CASES / "model_not_number.txt", 4, folder=folder)


# ---- runner faults ----------------------------------------------------------

def fake_vvp(tmp_path, monkeypatch, output, status=0):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "vvp"
    script.write_text(f"#!/bin/sh\nread -r line\ncat <<'END'\n{output}END\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_folder) + os.pathsep + os.environ["PATH"])


@pytest.mark.parametrize("output, status, count, words", [
    ("sample 0 1.0 0.5\nWARNING: odd\nsample 1 1.0 0.5\n", 0, 2, "unparsed line"),
    ("sample 0 1.0 0.5\n", 0, 2, "1 of 2 samples"),
    ("sample 1 1.0 0.5\nsample 0 1.0 0.5\n", 0, 2, "sample 1 where 0 was due"),
    ("sample 0 1.0 nan\n", 0, 1, "not finite"),
    ("sample 0 1.0 0.5\n", 1, 1, "exited with code 1"),
])
def test_garbled_bench_output_fails(folder, tmp_path, monkeypatch, output, status, count, words):
    model.build("tb_record", folder)
    fake_vvp(tmp_path, monkeypatch, output, status)
    with pytest.raises(MeasurementError, match=words):
        model.run_record(EQUATION, count, folder=folder)


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="iverilog is not on PATH"):
        model.run_record(EQUATION, 4, folder=tmp_path / "build")


def test_missing_vvp_fails(folder, tmp_path, monkeypatch):
    model.build("tb_record", folder)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="vvp is not on PATH"):
        model.run_record(EQUATION, 4, folder=folder)


# ---- trim readings ----------------------------------------------------------

def test_trim_reader_offsets_in_both_orders(folder):
    with model.TrimReader(EQUATION, part_offset_mv=-2.5, folder=folder) as reader:
        readings = {code: reader.read(code) for code in (40, 24, 32, 0, 63, 33, 31)}
    for code, value in readings.items():
        assert value == pytest.approx(-2.5 + 0.3 + (code - 32) * 0.8, abs=1e-9), code
    assert readings[40] > readings[24] and readings[33] > readings[31]


def test_trim_reader_part_offset_sign(folder):
    with model.TrimReader(EQUATION, part_offset_mv=4.0, folder=folder) as reader:
        assert reader.read(32) == pytest.approx(4.3, abs=1e-9)


@pytest.mark.parametrize("code", [64, -1, 3.0, True, "32"])
def test_trim_reader_bad_code_fails(folder, code):
    with model.TrimReader(EQUATION, folder=folder) as reader:
        with pytest.raises(MeasurementError, match=f"code {code!r}"):
            reader.read(code)
        assert reader.read(32) == pytest.approx(0.3, abs=1e-9)


def test_trim_reader_dead_process_names_the_code(folder):
    with model.TrimReader(EQUATION, folder=folder) as reader:
        reader.process.kill()
        reader.process.wait()
        with pytest.raises(MeasurementError, match="at code 17"):
            reader.read(17)


def test_trim_reader_garbled_answer_names_the_code(folder, tmp_path, monkeypatch):
    model.build("tb_trim", folder)
    fake_vvp(tmp_path, monkeypatch, "offset_mv twelve\n")
    with model.TrimReader(EQUATION, folder=folder) as reader:
        with pytest.raises(MeasurementError, match="garbled answer .* at code 5"):
            reader.read(5)


def test_trim_bench_stops_on_a_garbled_command(folder):
    target = model.build("tb_trim", folder)
    result = subprocess.run([shutil.which("vvp"), "-n", str(target), f"+fujeta_params={EQUATION}"],
                            input="code 12\ncode twelve\n", capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.startswith("offset_mv ")
    assert "expected 'code N'" in result.stdout


def test_trim_reader_on_garbled_parameters_fails(folder):
    with pytest.raises(MeasurementError, match="has no tau_ns"):
        model.TrimReader(CASES / "model_missing_key.txt", folder=folder)


# ---- parameter files --------------------------------------------------------

def test_known_file_reads_as_written():
    assert model.read_params(KNOWN) == {
        "corner": "known", "vdd_v": 3.3, "gain": 0.998, "cubic_per_v2": -0.004, "offset_mv": 1.5,
        "tau_ns": 100.0, "trim_step_mv": 0.8, "aperture_ns": 2.0, "wakeup_us": 2.3}


def test_write_read_round_trip(tmp_path):
    values = {"corner": "ss_bcs_3v0", "vdd_v": 3.0, "gain": 0.1 + 0.2,
              "cubic_per_v2": -1.234567890123e-3, "offset_mv": -0.0, "tau_ns": 31.25, "trim_step_mv": 0.8127, "aperture_ns": 1e-5,
              "wakeup_us": 0.0}
    path = tmp_path / "ss.txt"
    shuffled = dict(reversed(list(values.items())))
    model.write_params(path, shuffled, ["from the function bench", "ss, 3.0 V"])
    assert model.read_params(path) == values
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# from the function bench", "# ss, 3.0 V"]
    assert [line.split()[0] for line in lines[2:]] == list(model.KEYS)
    assert len({line.index(line.split()[1]) for line in lines[2:]}) == 1
    assert "gain          0.30000000000000004" in lines


def test_model_reads_what_python_writes(folder, tmp_path):
    values = model.read_params(KNOWN)
    path = tmp_path / "known.txt"
    model.write_params(path, values, ["rewritten"])
    result = vvp(folder, "tb_check", f"+fujeta_params={path}")
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("path, words", [
    (CASES / "model_missing_key.txt", "has no tau_ns"),
    (CASES / "model_not_number.txt", "1o0 is not a number"),
    (CASES / "model_unknown_key.txt", "unknown key gian"),
    (CASES / "model_repeated_key.txt", "offset_mv given twice"),
    (CASES / "absent.txt", "cannot read"),
])
def test_garbled_file_fails(path, words):
    with pytest.raises(MeasurementError, match=words):
        model.read_params(path)


def test_bad_values_are_not_written(tmp_path):
    values = model.read_params(KNOWN)
    faults = [({**values, "extra": 1.0}, "unknown"),
              ({key: value for key, value in values.items() if key != "gain"}, "missing"),
              ({**values, "gain": float("inf")}, "gain"),
              ({**values, "gain": "0.998"}, "not a number"),
              ({**values, "tau_ns": 0.0}, "tau_ns"),
              ({**values, "aperture_ns": -101.0}, "aperture_ns"),
              ({**values, "wakeup_us": -0.5}, "wakeup_us"),
              ({**values, "corner": "tt 3v3"}, "not a word")]
    for bad, words in faults:
        with pytest.raises(MeasurementError, match=words):
            model.write_params(tmp_path / "bad.txt", bad, [])
    with pytest.raises(MeasurementError, match="one line"):
        model.write_params(tmp_path / "bad.txt", values, ["two\nlines"])
    assert not (tmp_path / "bad.txt").exists()


# ---- command line -----------------------------------------------------------

def test_main_prints_one_line_a_sample(folder):
    lines = model.main(["record", "--params", str(EQUATION), "--samples", "3", "--folder", str(folder)])
    assert [line.split()[:2] for line in lines] == [["sample", "0"], ["sample", "1"], ["sample", "2"]]
    held = model.run_record(EQUATION, 3, folder=folder)
    assert [float(line.split()[2]) for line in lines] == pytest.approx(held, abs=1e-12)
