# -----------------------------------------------------------------------------
# model_bench.py                       model parameters and agreement at a corner
# -----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fujeta import MeasurementError, command_line, figure_line
from fujeta import model, rawfile
from fujeta.spectrum import held_samples
from fujeta.sfdr_bench import FIRST_READ as RECORD_FIRST
from fujeta.sfdr_bench import PERIOD, RECORD as RECORD_LENGTH, SAMPLES as RECORD_SAMPLES
from fujeta.spice_session import error_line
from fujeta.trim_bench import harness, top_level

ROOT = Path(__file__).resolve().parent.parent
READ_DELAY = 400e-9

# Staircase: nine levels, held sample k read at 3.0005 us + k us
LEVELS_V = np.linspace(-1.6, 1.6, 9)
STAIRCASE_FIRST = 3.0005e-6

# Aperture: ramps of 4 mV/ns through zero at the hold edges 2 and 3
RAMP_SLOPE = 4e6
RAMP_EDGES = (2600.5e-9, 3600.5e-9)

# Step: hold edges and the instants whose output serves as the final value
STEP_EDGES = (1600.5e-9, 4200.5e-9)
STEP_FINALS = (3600.5e-9, 6200.5e-9)
SETTLED_FRACTION = 0.01

# Record: the sfdr bench's own, whose last RECORD_LENGTH samples form it
RECORD_AMPLITUDE_V = 1.5
RECORD_FREQUENCY_HZ = 453125.0

# Decks: (name, bench file, raw file or None); the first runs beside the rest
RECORD_DECK = ("record", "benches/sfdr.sp", "sfdr.raw")
SHORT_DECKS = (("staircase", "benches/model/staircase.sp", "staircase.raw"),
               ("step", "benches/model/step.sp", "step.raw"),
               ("aperture", "benches/model/aperture.sp", "aperture.raw"),
               ("trim_step", "benches/trim_step.sp", None),
               ("wakeup", "benches/wakeup.sp", None))


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; this bench runs under signoff")
    return value


# ---- decks ------------------------------------------------------------------

def deck(header, netlist, bench):
    """A bench deck with the harness inlined and its blocks taken from the netlist."""
    try:
        source = (ROOT / bench).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the bench {bench}: {error.strerror}") from None
    title, _, body = source.partition("\n")
    # The deck runs in its own folder, so the bench's other includes, relative
    # to the bench's folder, are named by their full paths.
    folder = (ROOT / bench).parent

    def located(match):
        name = match.group(1)
        if Path(name).is_absolute() or name.endswith("harness.inc"):
            return match.group(0)
        return f".include {(folder / name).resolve()}"

    body = re.sub(r"(?im)^\.include\s+(\S+)\s*$", located, body)
    body, count = re.subn(r"(?im)^\.include\s+\S*harness\.inc\s*$", lambda _: harness(), body)
    if count != 1:
        raise MeasurementError(f"{bench} does not include harness.inc exactly once")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def start(folder, name):
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT, text=True)
    return process, log


def finish(folder, name, process, log, raw):
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if error_line(line)]
    if code != 0 or failures:
        reason = failures[0] if failures else f"exit code {code}"
        raise MeasurementError(f"ngspice run {name} failed: {reason}")
    if raw is not None and not (folder / raw).is_file():
        raise MeasurementError(f"ngspice run {name} wrote no {raw}")
    return text


def finish_quietly(process, log):
    process.wait()
    log.close()


def printed(text, name, source):
    """The last `name = number` value that ngspice printed."""
    found = re.findall(r"(?m)^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text)
    if not found:
        raise MeasurementError(f"{source} printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"{source} printed {name} = {found[-1]!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{source} printed {name} = {found[-1]}")
    return value


def printed_parameters(logs):
    """Trim step in mV and wake-up time in us, as the trim_step and wakeup runs printed them."""
    return (printed(logs["trim_step"], "step_mv", "trim_step run"),
            printed(logs["wakeup"], "wake_us", "wakeup run"))


def differential(path, times):
    vectors = rawfile.read(path)
    time = rawfile.require(vectors, "time", 2)
    plus = held_samples(time, rawfile.require(vectors, "outp", time.size), times)
    minus = held_samples(time, rawfile.require(vectors, "outn", time.size), times)
    return plus - minus


def waveform(path):
    vectors = rawfile.read(path)
    time = rawfile.require(vectors, "time", 2)
    return time, rawfile.require(vectors, "outp", time.size) - rawfile.require(vectors, "outn", time.size)


# ---- parameters -------------------------------------------------------------

def fit_transfer(inputs_v, held_v):
    """Gain, cubic term and offset of held = gain*x + cubic*x^3 + offset, and the largest residual."""
    inputs_v = np.asarray(inputs_v, dtype=float)
    held_v = np.asarray(held_v, dtype=float)
    if inputs_v.shape != held_v.shape or inputs_v.ndim != 1 or inputs_v.size < 4:
        raise MeasurementError(f"a transfer fit needs at least four levels, got {inputs_v.shape} and {held_v.shape}")
    if not (np.isfinite(inputs_v).all() and np.isfinite(held_v).all()):
        raise MeasurementError("a held level is not a finite number")
    basis = np.column_stack([inputs_v, inputs_v ** 3, np.ones_like(inputs_v)])
    (gain, cubic, offset), *_ = np.linalg.lstsq(basis, held_v, rcond=None)
    residual = float(np.max(np.abs(held_v - basis @ (gain, cubic, offset))))
    if not gain > 0.0:
        raise MeasurementError(f"held output does not follow the input (gain {gain:.4g})")
    return float(gain), float(cubic), float(offset), residual


def aperture_delay(held_rising_v, held_falling_v, slope_v_per_s, gain):
    """Delay from the hold edge to the sampling instant, from ramps of either sign through zero."""
    if not (slope_v_per_s > 0.0 and gain > 0.0):
        raise MeasurementError(f"ramp slope {slope_v_per_s} and gain {gain} must be positive")
    delay = (held_rising_v - held_falling_v) / (2.0 * gain * slope_v_per_s)
    if not math.isfinite(delay):
        raise MeasurementError(f"aperture delay is {delay}")
    return float(delay)


def settling_time(time, value, edge, final_time, fraction=SETTLED_FRACTION):
    """Time after the edge from which the value stays within a fraction of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = (time >= edge) & (time <= final_time)
    if np.count_nonzero(window) < 3:
        raise MeasurementError(f"waveform has no points between {edge:.6g} s and {final_time:.6g} s")
    final = float(np.interp(final_time, time, value))
    band = fraction * abs(final)
    if not band > 0.0:
        raise MeasurementError(f"final value {final:.4g} V gives no settling band")
    inside_time, inside_value = time[window], value[window]
    outside = np.flatnonzero(np.abs(inside_value - final) > band)
    if outside.size == 0:
        raise MeasurementError(f"output already within {fraction:.0%} of its final value at the edge {edge:.6g} s")
    last = int(outside[-1])
    if last + 1 >= inside_time.size:
        raise MeasurementError(f"output is not settled within {fraction:.0%} by {final_time:.6g} s")

    # Crossing of the band edge between the last point outside and the next
    t0, t1 = inside_time[last], inside_time[last + 1]
    e0, e1 = abs(inside_value[last] - final) - band, abs(inside_value[last + 1] - final) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return float(crossing - edge)


def time_constant(settle_s, aperture_s, fraction=SETTLED_FRACTION):
    """Single time constant from the sampling instant that reaches the band at the same time."""
    if not settle_s > aperture_s:
        raise MeasurementError(
            f"settling time {settle_s * 1e9:.3g} ns is not later than the sampling instant "
            f"{aperture_s * 1e9:.3g} ns")
    return (settle_s - aperture_s) / math.log(1.0 / fraction)


# ---- bench ------------------------------------------------------------------

def main(argv=None):
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    folder = Path(_environment("SIGNOFF_DIR"))
    corner = _environment("SIGNOFF_CORNER")
    vdd = float(_environment("SIGNOFF_VDD"))

    (folder / "top.spice").write_text(top_level())
    for name, bench, _ in (RECORD_DECK,) + SHORT_DECKS:
        (folder / f"{name}.sp").write_text(deck(header, netlist, bench))

    # The long record runs beside the short decks, which run one after another.
    record = start(folder, RECORD_DECK[0])
    try:
        logs = {}
        for name, _, raw in SHORT_DECKS:
            logs[name] = finish(folder, name, *start(folder, name), raw)
    except BaseException:
        record[0].kill()
        finish_quietly(*record)
        raise
    finish(folder, RECORD_DECK[0], *record, RECORD_DECK[2])

    # Gain, cubic term and offset
    levels = differential(folder / "staircase.raw", STAIRCASE_FIRST + PERIOD * np.arange(LEVELS_V.size))
    gain, cubic, offset, residual = fit_transfer(LEVELS_V, levels)

    # Aperture delay
    ramps = differential(folder / "aperture.raw", np.array(RAMP_EDGES) + READ_DELAY)
    aperture = aperture_delay(ramps[0], ramps[1], RAMP_SLOPE, gain)

    # Settling time constant, mean of both step directions. The model starts
    # settling at the sampling instant, or at the hold edge when it samples
    # earlier.
    time, value = waveform(folder / "step.raw")
    settle = [settling_time(time, value, edge, final) for edge, final in zip(STEP_EDGES, STEP_FINALS)]
    tau = float(np.mean([time_constant(each, max(aperture, 0.0)) for each in settle]))

    # Trim step from codes 16 and 48, wake-up time after pd falls
    step, wake = printed_parameters(logs)

    values = {"corner": corner, "vdd_v": vdd, "gain": gain, "cubic_per_v2": cubic,
              "offset_mv": 1000.0 * offset, "tau_ns": 1e9 * tau, "trim_step_mv": step,
              "aperture_ns": 1e9 * aperture, "wakeup_us": wake}
    params = folder / "params.txt"
    model.write_params(params, values, [
        f"Fujeta model parameters at corner {corner}, written by fujeta.model_bench",
        "from transistor runs of the netlist that signoff gave for this corner"])

    # Transistor record against the model on the same record
    times = RECORD_FIRST + PERIOD * np.arange(RECORD_SAMPLES)
    transistors = differential(folder / "sfdr.raw", times)[-RECORD_LENGTH:]
    modelled = model.run_record(params, RECORD_SAMPLES, amplitude_v=RECORD_AMPLITUDE_V,
                                frequency_hz=RECORD_FREQUENCY_HZ, folder=folder / "icarus")
    modelled = np.asarray(modelled, dtype=float)[-RECORD_LENGTH:]
    error = 1000.0 * (modelled - transistors)
    np.savetxt(folder / "record.csv", np.column_stack([times[-RECORD_LENGTH:], transistors, modelled]),
               delimiter=",", header="time_s,transistors_v,model_v", comments="")

    return [
        figure_line("error_max_mv", np.max(np.abs(error))),
        figure_line("error_rms_mv", np.sqrt(np.mean(error ** 2))),
        figure_line("gain", gain),
        figure_line("cubic_per_v2", cubic),
        figure_line("offset_mv", 1000.0 * offset),
        figure_line("tau_ns", 1e9 * tau),
        figure_line("trim_step_mv", step),
        figure_line("aperture_ns", 1e9 * aperture),
        figure_line("wakeup_us", wake),
        figure_line("fit_residual_mv", 1000.0 * residual),
        figure_line("settle_1pct_ns", 1e9 * max(settle)),
    ]


if __name__ == "__main__":
    sys.exit(command_line(main, program="model_bench"))
