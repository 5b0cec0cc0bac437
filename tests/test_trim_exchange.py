# -----------------------------------------------------------------------------
# test_trim_exchange.py                tester exchange of the trim command
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from fujeta import MeasurementError, command_line
from fujeta import trim, trim_bench

ROOT = Path(__file__).resolve().parent.parent
COMMAND = [sys.executable, "-m", "fujeta.trim", "--tester"]

# Linear part with the macro's slope sign: 5.3 mV before trim, 0.8 mV a code.
# Code 25 leaves -0.3 mV and code 26 leaves +0.5 mV.
ASKED = [32, 16, 24, 28, 26, 25]
RESULT = [
    "trim 25 pins 011001",
    "offset_before_mv = 5.3",
    "offset_after_mv = -0.3",
    "code = 25",
    "step_mv = 0.8",
    "readings = 6",
]


def linear_part(code, offset=5.3, step=0.8, slope_sign=1):
    return offset + slope_sign * step * (code - 32)


def answer(code):
    return f"{linear_part(code):.4f}\n"


class Bench:
    """Tester side: reads `measure code N` lines and answers each with reply(code, index)."""

    def __init__(self, reply):
        self.reply = reply
        self.written = ""
        self.asked = []
        self.answers = []

    def write(self, text):
        self.written += text

    def flush(self):
        *lines, self.written = self.written.split("\n")
        for line in lines:
            measure, word, code = line.split()
            assert (measure, word) == ("measure", "code")
            self.asked.append(int(code))
            self.answers.append(self.reply(int(code), len(self.asked) - 1))

    def readline(self):
        assert self.answers, "command read before it asked"
        return self.answers.pop(0)


def session(reply, limit_mv=trim.LIMIT_MV):
    bench = Bench(reply)
    return bench, trim.exchange(bench, bench, limit_mv)


def interactive(reply):
    """Run the command as a subprocess and answer each request as it comes."""
    process = subprocess.Popen(COMMAND, cwd=ROOT, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    asked = []
    output = []
    for line in process.stdout:
        output.append(line.rstrip("\n"))
        if not line.startswith("measure code ") or process.stdin.closed:
            continue
        code = int(line.split()[2])
        asked.append(code)
        text = reply(code, len(asked) - 1)
        if text:
            process.stdin.write(text)
            process.stdin.flush()
        if not text.endswith("\n"):
            process.stdin.close()
    error = process.stderr.read()
    process.wait(timeout=60)
    return process.returncode, asked, output, error


# ---- good session -----------------------------------------------------------

def test_linear_part_ends_at_code_25():
    bench, lines = session(lambda code, index: answer(code))
    assert bench.asked == ASKED
    assert lines == RESULT


def test_slope_sign_follows_the_trim_bench():
    assert trim.SLOPE_SIGN == trim_bench.SLOPE_SIGN == 1


def test_pin_pattern_is_trim5_to_trim0():
    assert [trim.pins(code) for code in (0, 1, 32, 39, 63)] == [
        "000000", "000001", "100000", "100111", "111111"]


def test_twice_the_step_or_the_other_sign_gives_another_result():
    bench, lines = session(lambda code, index: f"{linear_part(code, step=1.6):.4f}\n")
    assert bench.asked == [32, 16, 24, 28, 30, 29] and lines[0] == "trim 29 pins 011101"
    with pytest.raises(MeasurementError, match="sign"):
        session(lambda code, index: f"{linear_part(code, slope_sign=-1):.4f}\n")


def test_command_runs_a_good_session():
    returncode, asked, output, error = interactive(lambda code, index: answer(code))
    assert returncode == 0, error
    assert asked == ASKED
    assert output == [f"measure code {code}" for code in ASKED] + RESULT
    assert error == ""


# ---- broken exchange --------------------------------------------------------

def nth_answer(index_of_fault, fault):
    """Good answers up to index_of_fault, then the fault text."""
    return lambda code, index: fault if index == index_of_fault else answer(code)


FAULTS = {
    "cut short": (nth_answer(1, "-7.5"), 16, "cut short"),
    "non-numeric": (nth_answer(2, "1.1 mV\n"), 24, "not a number"),
    "empty line": (nth_answer(2, "\n"), 24, "not a number"),
    "nan": (nth_answer(1, "nan\n"), 16, "not a number"),
    "overflow": (nth_answer(3, "1e999\n"), 28, "inf"),
    "out of range": (nth_answer(1, "-150\n"), 16, "100 mV bound"),
    "closed before the first answer": (nth_answer(0, ""), 32, "closed"),
    "closed in the middle": (nth_answer(3, ""), 28, "closed"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_broken_exchange_names_the_code(fault):
    reply, code, message = FAULTS[fault]
    pattern = f"code {code}\\b.*{message}|{message}.*code {code}\\b"
    with pytest.raises(MeasurementError, match=pattern):
        session(reply)


@pytest.mark.parametrize("fault", FAULTS)
def test_broken_exchange_prints_no_result(fault, monkeypatch, capsys):
    reply, code, _ = FAULTS[fault]
    bench = Bench(reply)
    monkeypatch.setattr(sys, "stdin", bench)
    monkeypatch.setattr(sys, "stdout", bench)
    assert command_line(trim.main, ["--tester"], program="fujeta.trim") == 1
    error = capsys.readouterr().err
    assert f"code {code}" in error and "error" in error
    assert bench.written == ""
    assert bench.asked[-1] == code


@pytest.mark.parametrize("fault", ["cut short", "out of range", "closed before the first answer"])
def test_command_fails_on_a_broken_exchange(fault):
    reply, code, message = FAULTS[fault]
    returncode, asked, output, error = interactive(reply)
    assert returncode != 0
    assert asked[-1] == code
    assert output == [f"measure code {asked_code}" for asked_code in asked]
    assert f"code {code}" in error and message in error


def test_bound_is_an_option():
    far = lambda code, index: f"{linear_part(code, offset=12.1):.4f}\n"
    bench, lines = session(far)
    assert lines[0] == "trim 17 pins 010001"
    with pytest.raises(MeasurementError, match="code 32.*10 mV bound"):
        session(far, limit_mv=10.0)
    with pytest.raises(MeasurementError, match="positive"):
        session(far, limit_mv=0.0)


def test_part_offset_goes_with_the_model_only():
    with pytest.raises(SystemExit) as stop:
        trim.main(["--tester", "--part-offset-mv", "1.0"])
    assert stop.value.code != 0
    with pytest.raises(SystemExit):
        trim.main(["--tester", "--model", "params.txt"])


# ---- model reader -----------------------------------------------------------

def test_model_part_ends_at_code_25():
    # The known case adds 1.5 mV of its own, so the part reads about 5.3 mV before trim.
    command = [sys.executable, "-m", "fujeta.trim", "--model",
               str(ROOT / "tests" / "cases" / "model_known.txt"), "--part-offset-mv", "3.8"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == "trim 25 pins 011001"
    figures = dict(line.split(" = ") for line in lines[1:])
    assert float(figures["offset_before_mv"]) == pytest.approx(5.3, abs=0.2)
    assert float(figures["offset_after_mv"]) == pytest.approx(-0.3, abs=0.05)
    assert float(figures["code"]) == 25
    assert float(figures["step_mv"]) == pytest.approx(0.8, rel=0.05)
    assert float(figures["readings"]) == 6


def test_model_part_beyond_the_bound_fails(capsys):
    arguments = ["--model", str(ROOT / "tests" / "cases" / "model_known.txt"),
                 "--part-offset-mv", "40.0", "--limit-mv", "30"]
    assert command_line(trim.main, arguments, program="fujeta.trim") == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "code 32" in captured.err and "30 mV bound" in captured.err
