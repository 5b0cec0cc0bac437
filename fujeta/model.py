# -----------------------------------------------------------------------------
# model.py                             Icarus runs of the real-number model
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from fujeta import MeasurementError, close_process, command_line

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "fujeta.sv"
BENCHES = ROOT / "model" / "tb"
BUILD = ROOT / "build" / "model"

KEYS = ("corner", "vdd_v", "gain", "cubic_per_v2", "offset_mv", "tau_ns", "trim_step_mv",
        "aperture_ns", "wakeup_us")
CODES = 64
APERTURE_NS = 100.0

# The same grammar as the model's own reader, so both reject the same files.
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
WORD = re.compile(r"[A-Za-z0-9_]+")
SAMPLE = re.compile(r"sample (\d+) (\S+) (\S+)")
OFFSET = re.compile(r"offset_mv (\S+)")


# ---- parameter file ---------------------------------------------------------

def _checked(values, source):
    if not values["tau_ns"] > 0.0:
        raise MeasurementError(f"{source}: tau_ns {values['tau_ns']} is not positive")
    if not values["gain"] > 0.0:
        raise MeasurementError(f"{source}: gain {values['gain']} is not positive")
    if not -APERTURE_NS <= values["aperture_ns"] <= APERTURE_NS:
        raise MeasurementError(
            f"{source}: aperture_ns {values['aperture_ns']} lies outside -{APERTURE_NS:g} to {APERTURE_NS:g}")
    if not values["wakeup_us"] >= 0.0:
        raise MeasurementError(f"{source}: wakeup_us {values['wakeup_us']} is negative")
    return {key: values[key] for key in KEYS}


def read_params(path):
    """Parameters of one corner as a dict, corner a string and every other value a float."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read parameter file {path}: {error}") from None

    values = {}
    for number, line in enumerate(text.split("\n"), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path} line {number}"
        if len(fields) != 2:
            raise MeasurementError(f"{where} is not 'key value'")
        key, value = fields
        if key not in KEYS:
            raise MeasurementError(f"{where}: unknown key {key}")
        if key in values:
            raise MeasurementError(f"{where}: {key} given twice")
        if key == "corner":
            if not WORD.fullmatch(value):
                raise MeasurementError(f"{where}: corner {value} is not a word")
            values[key] = value
            continue
        if not NUMBER.fullmatch(value):
            raise MeasurementError(f"{where}: {value} is not a number")
        values[key] = float(value)
        if not math.isfinite(values[key]):
            raise MeasurementError(f"{where}: {value} is not finite")

    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasurementError(f"{path} has no {', '.join(missing)}")
    return _checked(values, path)


def write_params(path, values, comments):
    """Write one corner's parameters, comment lines first, keys in their fixed order."""
    path = Path(path)
    if set(values) != set(KEYS):
        extra = sorted(set(values) - set(KEYS))
        missing = [key for key in KEYS if key not in values]
        raise MeasurementError(f"parameters for {path}: missing {missing}, unknown {extra}")

    checked = {"corner": values["corner"]}
    if not isinstance(checked["corner"], str) or not WORD.fullmatch(checked["corner"]):
        raise MeasurementError(f"parameters for {path}: corner {checked['corner']!r} is not a word")
    for key in KEYS[1:]:
        value = values[key]
        try:
            if isinstance(value, (bool, str)):
                raise TypeError
            checked[key] = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"parameters for {path}: {key} {value!r} is not a number") from None
        if not math.isfinite(checked[key]):
            raise MeasurementError(f"parameters for {path}: {key} is {value}")
    _checked(checked, f"parameters for {path}")

    lines = []
    for comment in comments:
        if not isinstance(comment, str) or "\n" in comment or "\r" in comment:
            raise MeasurementError(f"parameters for {path}: comment {comment!r} is not one line")
        lines.append(f"# {comment}".rstrip())
    width = max(len(key) for key in KEYS) + 2

    # repr gives the shortest text that reads back as the same float.
    for key in KEYS:
        text = checked[key] if key == "corner" else repr(checked[key])
        lines.append(f"{key:<{width}}{text}")
    try:
        path.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasurementError(f"cannot write parameter file {path}: {error.strerror}") from None


# ---- Icarus -----------------------------------------------------------------

def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise MeasurementError(f"{name} is not on PATH; the model runs in Icarus Verilog")
    return found


def build(bench, folder=BUILD):
    """Compile the model with one bench, unless the compiled file is newer than both sources."""
    folder = Path(folder)
    sources = [MODEL, BENCHES / f"{bench}.sv"]
    target = folder / f"{bench}.vvp"
    try:
        newest = max(source.stat().st_mtime for source in sources)
        if target.is_file() and target.stat().st_mtime >= newest:
            return target
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise MeasurementError(f"cannot build {bench}: {error}") from None

    # Compiled under a name of its own and moved, since other runs may share the folder.
    partial = folder / f"{bench}.{os.getpid()}.part"
    command = [_tool("iverilog"), "-g2012", "-o", str(partial)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        partial.unlink(missing_ok=True)
        raise MeasurementError(f"iverilog failed on {bench}: {_tail(result.stdout + result.stderr)}")
    os.replace(partial, target)
    return target


def _tail(text, lines=4):
    return " | ".join(line.strip() for line in text.strip().splitlines()[-lines:]) or "no output"


def _run(bench, params, plusargs, folder):
    read_params(params)
    target = build(bench, folder)
    command = [_tool("vvp"), "-n", str(target), f"+fujeta_params={Path(params).resolve()}"] + plusargs
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(
            f"{bench} exited with code {result.returncode}: {_tail(result.stdout + result.stderr)}")
    if result.stderr.strip():
        raise MeasurementError(f"{bench} wrote to stderr: {_tail(result.stderr)}")
    return result.stdout.splitlines()


def _samples(lines, count, bench):
    inputs, held = [], []
    for line in lines:
        match = SAMPLE.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"{bench}: unparsed line {line!r}")
        if int(match.group(1)) != len(held):
            raise MeasurementError(f"{bench}: sample {match.group(1)} where {len(held)} was due")
        try:
            pair = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise MeasurementError(f"{bench}: unparsed line {line!r}") from None
        if not all(math.isfinite(value) for value in pair):
            raise MeasurementError(f"{bench}: sample {len(held)} is not finite: {line.strip()}")
        inputs.append(pair[0])
        held.append(pair[1])
    if len(held) != count:
        raise MeasurementError(f"{bench} gave {len(held)} of {count} samples")
    return np.array(inputs), np.array(held)


def _settings(samples, code, least=1):
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < least:
        raise MeasurementError(f"sample count must be an integer of at least {least}, got {samples!r}")
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise MeasurementError(f"trim code {code!r} lies outside 0 to {CODES - 1}")


# ---- records ----------------------------------------------------------------

def run_record(params, samples, amplitude_v=1.5, frequency_hz=453125.0, code=32, folder=BUILD):
    """Held differential volts of a sine, read 400 ns after each hold edge as the transistor bench."""
    _settings(samples, code)
    if not (math.isfinite(amplitude_v) and math.isfinite(frequency_hz) and frequency_hz > 0.0):
        raise MeasurementError(
            f"amplitude {amplitude_v} V or frequency {frequency_hz} Hz is not usable")
    lines = _run("tb_record", params, [f"+samples={samples}", f"+amplitude={amplitude_v!r}",
                                       f"+frequency={frequency_hz!r}", f"+code={code}"], folder)
    return _samples(lines, samples, "tb_record")[1]


def run_staircase(params, levels, code=32, folder=BUILD):
    """Input and held differential volts of a staircase from -1.6 V to +1.6 V."""
    _settings(levels, code, least=2)
    lines = _run("tb_record", params, ["+staircase", f"+samples={levels}", f"+code={code}"], folder)
    return _samples(lines, levels, "tb_record")


# ---- trim readings ----------------------------------------------------------

class TrimReader:
    """One vvp process of the trim bench, which reads the held offset of one part at a code."""

    def __init__(self, params, part_offset_mv=0.0, folder=BUILD):
        if not math.isfinite(part_offset_mv):
            raise MeasurementError(f"part offset {part_offset_mv} mV is not finite")
        read_params(params)
        target = build("tb_trim", folder)
        command = [_tool("vvp"), "-n", str(target), f"+fujeta_params={Path(params).resolve()}",
                   f"+part_offset_mv={float(part_offset_mv)!r}"]
        try:
            self.process = subprocess.Popen(command, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            raise MeasurementError(f"cannot start vvp: {error.strerror}") from None

    def read(self, code):
        """Held differential offset in mV 400 ns after the hold edge, at one code."""
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise MeasurementError(f"trim code {code!r} lies outside 0 to {CODES - 1}")
        try:
            self.process.stdin.write(f"code {int(code)}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError, OSError):
            raise MeasurementError(self._died(code)) from None
        line = self.process.stdout.readline()
        if not line:
            raise MeasurementError(self._died(code))
        match = OFFSET.fullmatch(line.strip())
        garbled = f"garbled answer of the trim bench at code {code}: {line.strip()!r}"
        if not match:
            raise MeasurementError(garbled)
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasurementError(garbled) from None
        if not math.isfinite(value):
            raise MeasurementError(f"offset at code {code} is {value}")
        return value

    def _died(self, code):
        rest = self.process.stdout.read()
        status = self.process.wait()
        return f"trim bench exited with code {status} at code {code}: {_tail(rest)}"

    def close(self):
        """Send quit and wait for the process."""
        close_process(getattr(self, "process", None))

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# ---- command line -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fujeta.model",
                                     description="Held samples of the real-number model in Icarus.")
    commands = parser.add_subparsers(dest="command", required=True)
    record = commands.add_parser("record",
                                 help="held samples of a sine, one 'sample k volts' line each")
    record.add_argument("--params", required=True, type=Path, help="parameter file of one corner")
    record.add_argument("--samples", required=True, type=int)
    record.add_argument("--amplitude", type=float, default=1.5, help="peak differential input, V")
    record.add_argument("--frequency", type=float, default=453125.0, help="Hz")
    record.add_argument("--code", type=int, default=32)
    record.add_argument("--folder", type=Path, default=BUILD, help="build folder")
    staircase = commands.add_parser("staircase", help="held samples of a full-scale staircase, "
                                                      "one 'level k input held' line each")
    staircase.add_argument("--params", required=True, type=Path, help="parameter file of one corner")
    staircase.add_argument("--levels", required=True, type=int)
    staircase.add_argument("--code", type=int, default=32)
    staircase.add_argument("--folder", type=Path, default=BUILD, help="build folder")
    args = parser.parse_args(argv)

    if args.command == "record":
        held = run_record(args.params, args.samples, args.amplitude, args.frequency, args.code,
                          args.folder)
        return [f"sample {k} {value:.12e}" for k, value in enumerate(held)]
    inputs, held = run_staircase(args.params, args.levels, args.code, args.folder)
    return [f"level {k} {x:.12e} {value:.12e}" for k, (x, value) in enumerate(zip(inputs, held))]


if __name__ == "__main__":
    sys.exit(command_line(main, program="fujeta.model"))
