# -----------------------------------------------------------------------------
# test_trim_bench.py                   deck of the trim bench
# -----------------------------------------------------------------------------

import pytest

from fujeta import MeasurementError, command_line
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


# ---- reading time -----------------------------------------------------------

SUFFIX = {"n": 1e-9, "u": 1e-6}


def nanoseconds(text):
    """A SPICE time with an n or u suffix in ns."""
    number, suffix = text[:-1], text[-1]
    if suffix not in SUFFIX:
        raise ValueError(f"time {text!r} has no n or u suffix")
    return float(number) * SUFFIX[suffix] / 1e-9


def clock():
    """Delay, rise, high time and period of the deck's clock in ns."""
    text = trim_bench.deck("header.spice", "cells.spice")
    line = next(line for line in text.splitlines() if line.startswith("Vclk "))
    low, high, delay, rise, fall, width, period = line.split("PULSE(")[1].rstrip(")").split()
    return nanoseconds(delay), nanoseconds(rise), nanoseconds(width), nanoseconds(period)


def test_nanoseconds_reads_both_suffixes():
    assert nanoseconds("1.0005u") == pytest.approx(1000.5)
    assert nanoseconds("499n") == pytest.approx(499.0)
    with pytest.raises(ValueError):
        nanoseconds("3.05")


def test_reading_is_400_ns_after_the_last_hold_edge():
    delay, rise, width, period = clock()
    hold_edge = delay + rise + width + (trim_bench.PERIODS - 1) * period
    assert nanoseconds(trim_bench.READ_AT) - hold_edge == pytest.approx(400.5)


def test_first_period_reading():
    assert trim_bench.PERIODS == 1
    assert nanoseconds(trim_bench.READ_AT) == pytest.approx(1000.5)


def test_run_ends_in_hold_after_the_reading():
    delay, rise, width, period = clock()
    next_track_edge = delay + trim_bench.PERIODS * period
    assert nanoseconds(trim_bench.READ_AT) < nanoseconds(trim_bench.RUN_TO) < next_track_edge


# ---- search on a stand-in simulator -----------------------------------------

# Linear part, -1.1 mV before trim and 0.8 mV a code: code 33 leaves -0.3 mV,
# code 34 +0.5 mV.
ASKED = [32, 48, 40, 36, 34, 33]


class Part:
    """ngspice stand-in whose held offset shifts with supply and temperature."""

    value = trim_bench.SpiceSession.value

    def __init__(self, shifts, answer=None):
        self.shifts = shifts
        self.answer = answer
        self.asked = []
        self.last_command = ""
        self.last_output = ""

    def __call__(self, deck, cwd=None):
        assert (cwd / deck).is_file()
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass

    def reset(self, parameters, temperature):
        self.code = parameters["code"]
        self.vdd = parameters["vdd"]
        self.temperature = temperature
        self.saved = []
        self.stop = None
        self.pseudo_transient = False

    def command(self, text):
        self.last_command = text
        self.last_output = ""
        if text == trim_bench.PSEUDO_TRANSIENT:
            self.pseudo_transient = True
        elif text.startswith("save "):
            self.saved = text.split()[1:]
        elif text.startswith("tran "):
            assert self.saved == ["outp", "outn"]
            self.stop = text.split()[2]
        elif text.startswith("meas "):
            assert text.endswith(f"at={trim_bench.READ_AT}")
            assert self.stop == trim_bench.RUN_TO
            self.asked.append((self.code, self.vdd, self.temperature))
            offset_mv = -1.1 + 0.8 * (self.code - 32) + self.shifts.get((self.vdd, self.temperature), 0.0)
            self.last_output = self.answer if self.answer is not None else f"held = {offset_mv / 1000:.9e}\n"
        return self.last_output


@pytest.fixture
def signoff(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)

    def run(part):
        monkeypatch.setattr(trim_bench, "SpiceSession", part)
        return dict(line.split(" = ") for line in trim_bench.main([]))

    return run


@pytest.mark.parametrize("shifts, drift", [
    ({(3.0, -40.0): 0.0, (3.0, 125.0): 1.5, (3.6, -40.0): -2.5, (3.6, 125.0): 0.2}, 2.8),
    ({(3.0, -40.0): -1.0, (3.0, 125.0): 3.0, (3.6, -40.0): 0.5, (3.6, 125.0): 0.0}, 2.7),
    ({}, 0.3),
])
def test_known_part(signoff, shifts, drift):
    part = Part(shifts)
    figures = {name: float(value) for name, value in signoff(part).items()}
    assert [code for code, _, _ in part.asked[:len(ASKED)]] == ASKED
    assert part.asked[len(ASKED):] == [(33, vdd, temperature) for vdd, temperature in trim_bench.HELD_CONDITIONS]
    assert figures["code"] == 33 and figures["code_margin"] == 30
    assert figures["offset_before_mv"] == pytest.approx(-1.1)
    assert figures["offset_after_mv"] == pytest.approx(0.3)
    assert figures["offset_drift_mv"] == pytest.approx(drift)
    assert figures["step_mv"] == pytest.approx(0.8)
    assert figures["readings"] == 10
    assert figures["simulated_us"] == 10 * trim_bench.PERIODS


@pytest.mark.parametrize("answer", ["", "held = twelve\n", "held = nan\n"])
def test_missing_or_garbled_reading_fails(signoff, capsys, answer):
    part = Part({}, answer=answer)
    assert command_line(lambda argv: signoff(part), program="trim_bench") == 1
    assert capsys.readouterr().out == ""


# ---- operating point that fails --------------------------------------------

OPERATING_POINT_ERROR = "'tran 1n 1.05u 0 5n' failed: Error: Transient op failed, timestep too small"


class StubbornPart(Part):
    """Part whose operating point fails at some conditions unless the pseudo-transient gives it."""

    def __init__(self, shifts, failing, error=OPERATING_POINT_ERROR, always=False):
        super().__init__(shifts)
        self.failing = failing
        self.error = error
        self.always = always
        self.starts = []

    def command(self, text):
        if text.startswith("tran ") and (self.vdd, self.temperature) in self.failing:
            self.starts.append(self.pseudo_transient)
            if self.always or not self.pseudo_transient:
                raise trim_bench.SpiceError(self.error)
        return super().command(text)


def test_failed_operating_point_is_read_again_from_the_pseudo_transient(signoff, tmp_path):
    part = StubbornPart({(3.6, -40.0): -2.5}, failing={(3.6, -40.0)})
    figures = {name: float(value) for name, value in signoff(part).items()}
    assert part.starts == [False, True]
    assert figures["offset_drift_mv"] == pytest.approx(2.8)
    log = (tmp_path / "trim.log").read_text().splitlines()
    marked = [line for line in log if line.endswith("operating point from the pseudo-transient alone")]
    assert len(log) == 10 and len(marked) == 1 and "3.60 V" in marked[0]


@pytest.mark.parametrize("error, always", [
    ("'tran 1n 1.05u 0 5n' failed: doAnalyses: TRAN:  Timestep too small; trouble with node \"outp\"", False),
    (OPERATING_POINT_ERROR, True),
])
def test_other_failures_and_a_second_failed_operating_point_fail(signoff, capsys, error, always):
    part = StubbornPart({}, failing={(3.0, 125.0)}, error=error, always=always)
    assert command_line(lambda argv: signoff(part), program="trim_bench") == 1
    assert capsys.readouterr().out == ""
    assert part.starts == ([False] if not always else [False, True])
