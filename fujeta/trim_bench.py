# -----------------------------------------------------------------------------
# trim_bench.py                        production trim of one mismatch sample
# -----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from fujeta import MeasurementError, command_line, figure_line
from fujeta.spice_session import SpiceError, SpiceSession
from fujeta.trim import search

ROOT = Path(__file__).resolve().parent.parent
HELD_CONDITIONS = ((3.0, -40.0), (3.0, 125.0), (3.6, -40.0), (3.6, 125.0))

# ---- reading ----------------------------------------------------------------
# One clock period, read 400 ns after the first hold edge. A copy of this
# bench that also read the third period's hold (signoff sim at tt, six
# mismatch samples, 60 readings over the search and the held conditions)
# found the two readings within 5.3 uV of each other, under a hundredth of
# the 0.8 mV trim step.
PERIODS = 1
READ_AT = "1.0005u"
RUN_TO  = "1.05u"

# Codes above 32 inject into foldp, which raises outp - outn.
SLOPE_SIGN = 1

# ---- operating point ----------------------------------------------------------
# ngspice's homotopies and its pseudo-transient at the default step both
# failed for one mismatch sample at 3.6 V and -40 C. Such a reading runs once
# more with the operating point from the pseudo-transient alone in 10 ns
# steps, as the rail_loop bench takes its own, and the log marks it.
OPERATING_POINT_FAILED = "transient op failed"
PSEUDO_TRANSIENT = "optran 0 0 0 10n 20u 0"


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; this bench runs under signoff")
    return value


def top_level():
    """fujeta and sampler without their .include lines: the blocks come from the netlist."""
    text = []
    for name in ("sampler.spice", "fujeta.spice"):
        source = (ROOT / "spice" / name).read_text()
        text.append(re.sub(r"(?im)^\.include\s.*$", "", source))
    return "\n".join(text)


def harness():
    """benches/harness.inc with the macro taken from top.spice."""
    text = (ROOT / "benches" / "harness.inc").read_text()
    text, count = re.subn(r"(?im)^\.include\s+\S*fujeta\.spice\s*$", ".include top.spice", text)
    if count != 1:
        raise MeasurementError("benches/harness.inc no longer includes fujeta.spice once")
    return text


def deck(header, netlist):
    return "\n".join([
        "* trim: held offset of one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        ".param code=32",
        harness(),
        "Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)",
        "Vhp  sigp cm 0",
        "Vhn  cm sign 0",
        ".end",
        "",
    ])


def held_offset_mv(session, code, supply, temperature):
    """Held outp - outn of one period in mV, and whether the pseudo-transient gave its operating point."""
    # Each reading keeps outp and outn alone. A copy of this bench that kept
    # every node, as a tran without a save does, took 61.5 s for sample 1 at
    # tt against 57.6 s, with the same ten readings.
    def simulate(start):
        session.reset({"code": code, "vdd": supply}, temperature)
        if start:
            session.command(start)
        session.command("save outp outn")
        session.command(f"tran 1n {RUN_TO} 0 5n")

    pseudo_transient = False
    try:
        simulate(None)
    except SpiceError as error:
        if OPERATING_POINT_FAILED not in str(error).lower():
            raise
        simulate(PSEUDO_TRANSIENT)
        pseudo_transient = True
    session.command("let diff = v(outp) - v(outn)")
    session.command(f"meas tran held find diff at={READ_AT}")
    return 1000.0 * session.value("held"), pseudo_transient


def main(argv=None):
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    folder = Path(_environment("SIGNOFF_DIR"))
    vdd = float(_environment("SIGNOFF_VDD"))
    temp = float(_environment("SIGNOFF_TEMP"))

    (folder / "top.spice").write_text(top_level())
    (folder / "trim.sp").write_text(deck(header, netlist))
    log = open(folder / "trim.log", "w")

    # One session a sample, so that alterparam and reset keep its mismatch draw.
    with SpiceSession("trim.sp", cwd=folder) as session:
        session.command("set num_threads=1")

        def reading(code, supply=vdd, temperature=temp):
            offset, pseudo_transient = held_offset_mv(session, code, supply, temperature)
            start = "  operating point from the pseudo-transient alone" if pseudo_transient else ""
            log.write(f"code {code:2d}  {supply:.2f} V  {temperature:6.1f} C  {offset:9.4f} mV{start}\n")
            log.flush()
            return offset

        result = search(reading, slope_sign=SLOPE_SIGN)
        held = [abs(reading(result.code, supply, temperature)) for supply, temperature in HELD_CONDITIONS]

    readings = len(result.readings) + len(HELD_CONDITIONS)
    return [
        figure_line("offset_before_mv", result.offset_before_mv),
        figure_line("offset_after_mv", abs(result.offset_mv)),
        figure_line("offset_drift_mv", max(held + [abs(result.offset_mv)])),
        figure_line("code_margin", min(result.code, 63 - result.code)),
        figure_line("code", result.code),
        figure_line("step_mv", result.step_mv),
        figure_line("readings", readings),
        figure_line("simulated_us", readings * PERIODS),
    ]


if __name__ == "__main__":
    sys.exit(command_line(main, program="trim_bench"))
