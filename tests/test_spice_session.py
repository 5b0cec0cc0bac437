# -----------------------------------------------------------------------------
# test_spice_session.py                ngspice pipe session on a resistor divider
# -----------------------------------------------------------------------------

import pytest

from fujeta import spice_session
from fujeta.spice_session import SpiceError, SpiceSession

DIVIDER = """* resistor divider
.param rtop=1k
V1 in 0 3.3
R1 in mid {rtop} tc1=0.01
R2 mid 0 2k
.end
"""


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    return tmp_path


def operating_point(session):
    session.command("op\nprint v(mid)")
    return session.value("v(mid)")


# ---- values -----------------------------------------------------------------

def test_divider_value(deck):
    with SpiceSession("divider.sp", cwd=deck) as session:
        assert "Circuit: * resistor divider" in session.startup_output
        assert operating_point(session) == pytest.approx(2.2, abs=1e-9)


def test_alterparam_and_reset(deck):
    with SpiceSession("divider.sp", cwd=deck) as session:
        session.reset({"rtop": "2k"})
        assert operating_point(session) == pytest.approx(1.65, abs=1e-9)
        session.reset({"rtop": "500"})
        assert operating_point(session) == pytest.approx(2.64, abs=1e-9)


def test_temperature_must_follow_reset(deck):
    with SpiceSession("divider.sp", cwd=deck) as session:
        # R1 doubles at 127 C through tc1, so v(mid) falls from 2.2 V to 1.65 V.
        session.reset(temperature=127)
        assert operating_point(session) == pytest.approx(1.65, abs=1e-9)
        session.command("option temp=127\nreset")
        assert operating_point(session) == pytest.approx(2.2, abs=1e-9)


def test_value_missing_from_output(deck):
    with SpiceSession("divider.sp", cwd=deck) as session:
        session.command("op\nprint v(in)")
        assert session.value("v(in)") == pytest.approx(3.3)
        with pytest.raises(SpiceError, match="v\\(mid\\)"):
            session.value("v(mid)")


# ---- failures ---------------------------------------------------------------

def test_failing_command_raises_and_session_continues(deck):
    with SpiceSession("divider.sp", cwd=deck) as session:
        with pytest.raises(SpiceError, match="r9"):
            session.command("alter r9 5k")
        with pytest.raises(SpiceError, match="no such command"):
            session.command("opp")
        with pytest.raises(SpiceError, match="nothere"):
            session.command("op\nprint v(nothere)")
        session.command("tran 1n 1u\nmeas tran held find v(mid) at=0.5u")
        assert session.value("held") == pytest.approx(2.2, abs=1e-9)
        # A failed measure keeps its old value, so the failure itself must raise.
        with pytest.raises(SpiceError, match="out of interval"):
            session.command("meas tran held find v(mid) at=5u")
        assert operating_point(session) == pytest.approx(2.2, abs=1e-9)


def test_exit_of_ngspice_is_an_error(deck):
    session = SpiceSession("divider.sp", cwd=deck)
    with pytest.raises(SpiceError, match="exited"):
        session.command("quit")
    with pytest.raises(SpiceError, match="exited"):
        session.command("op")
    session.close()


def test_missing_deck_fails(deck):
    with pytest.raises(SpiceError, match="not found"):
        SpiceSession("absent.sp", cwd=deck)


def test_line_bound(deck):
    with pytest.raises(SpiceError, match="more than 2 lines"):
        SpiceSession("divider.sp", cwd=deck, max_lines=2)
    with SpiceSession("divider.sp", cwd=deck) as session:
        session.max_lines = 3
        with pytest.raises(SpiceError, match="more than 3 lines"):
            session.command("op\nprint v(mid)\nprint v(in)\nshow r1")


@pytest.mark.parametrize("line, failed", [
    ("Error: no such device or model name r9", True),
    ("ngspice 12 -> Error on line 4 :", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble", True),
    ("run simulation(s) aborted", True),
    ("Command 'source' failed:", True),
    ("v(mid) = 2.200000e+00", False),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", False),
])
def test_error_lines(line, failed):
    assert spice_session.error_line(line) == failed


# ---- environment and start-up file --------------------------------------------

STARTUP = "setcs probe = ( startup $FUJETA_PROBE )\necho $probe\n"


def test_environment_reaches_the_startup_file(deck, monkeypatch):
    (deck / ".spiceinit").write_text(STARTUP)
    monkeypatch.setenv("FUJETA_PROBE", "ihp-sg13g2")
    with SpiceSession("divider.sp", cwd=deck) as session:
        assert "startup ihp-sg13g2" in session.startup_output
    monkeypatch.delenv("FUJETA_PROBE")
    with SpiceSession("divider.sp", cwd=deck, env={"FUJETA_PROBE": "given"}) as session:
        assert "startup given" in session.startup_output
    with pytest.raises(SpiceError, match="FUJETA_PROBE"):
        SpiceSession("divider.sp", cwd=deck)
