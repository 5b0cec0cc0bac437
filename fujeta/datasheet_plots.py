# -----------------------------------------------------------------------------
# datasheet_plots.py                   datasheet curves from a signoff run
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from fujeta import MeasurementError, command_line
from fujeta.model_bench import (RECORD_FIRST, RECORD_LENGTH, RECORD_SAMPLES, PERIOD, STEP_EDGES,
                                STEP_FINALS, differential, waveform)
from fujeta.sfdr_bench import SIGNAL_BIN
from fujeta.spectrum import analyse

TRIM_STEP_CODES = (0, 16, 48, 63)
SIZE = (5.0, 3.0)
DPI = 100


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _file(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path


def _figures(text, source):
    """Every `name = number` line of a command bench's output."""
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    if not found:
        raise MeasurementError(f"{source} holds no figures")
    return {name: float(value) for name, value in found.items()}


def _save(figure, axes, out, name, run, view):
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, f"fujeta.datasheet_plots, {run}; {view}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = Path(out) / name
    figure.savefig(path, dpi=DPI)
    return str(path)


# ---- curves -----------------------------------------------------------------

def spectrum(spec, out, run, pyplot):
    times = RECORD_FIRST + PERIOD * np.arange(RECORD_SAMPLES)
    record = differential(_file(spec / "sfdr" / "tt" / "sfdr.raw"), times)[-RECORD_LENGTH:]
    result = analyse(record, SIGNAL_BIN)
    amplitude = np.abs(np.fft.rfft(record - record.mean())) * 2.0 / record.size
    amplitude[-1] /= 2.0
    level = 20.0 * np.log10(np.maximum(amplitude[1:], 1e-12) / result.fundamental_v)
    frequency = np.arange(1, amplitude.size) * 1e3 / record.size

    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.vlines(frequency, -160.0, level, linewidth=1.2)
    axes.set_ylim(-160.0, 5.0)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dB relative to the fundamental")
    axes.set_title(f"Held output, 3.0 Vpp at 453.125 kHz, tt: SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    return _save(figure, axes, out, "spectrum_tt.png", run, "sfdr bench, 64 samples, extracted core")


def settling(spec, out, run, pyplot):
    time, value = waveform(_file(spec / "model" / "tt" / "step.raw"))

    figure, axes = pyplot.subplots(figsize=SIZE)
    for edge, final, label in zip(STEP_EDGES, STEP_FINALS, ("-1.6 V to +1.6 V", "+1.6 V to -1.6 V")):
        window = (time >= edge) & (time <= edge + 500e-9)
        settled = float(np.interp(final, time, value))
        error = np.abs(value[window] - settled) * 1e3
        axes.semilogy((time[window] - edge) * 1e9, np.maximum(error, 1e-4), label=label, linewidth=1.0)
    axes.axhline(0.5, color="k", linewidth=0.6, linestyle="--")
    axes.axvline(400.0, color="k", linewidth=0.6, linestyle=":")
    axes.set_ylim(1e-4, 3e3)
    axes.set_xlabel("time after the hold edge (ns)")
    axes.set_ylabel("error from the final value (mV)")
    axes.set_title("Settling of a 3.2 Vpp differential step, tt", fontsize=9)
    axes.legend(fontsize=7)
    return _save(figure, axes, out, "settling_tt.png", run, "model bench step run, extracted core")


def trim_samples(spec):
    """Offset before and after trim, code, and the readings, of each mismatch sample."""
    folders = sorted((spec / "trim").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise MeasurementError(f"{spec / 'trim'} holds no mismatch samples")
    samples = []
    for folder in folders:
        figures = _figures(_file(folder / "command.log").read_text(), folder / "command.log")
        readings = re.findall(r"(?m)^code\s+(\d+)\s+3\.30 V\s+27\.0 C\s+(\S+) mV$",
                              _file(folder / "trim.log").read_text())
        if not readings:
            raise MeasurementError(f"{folder / 'trim.log'} holds no reading at 3.30 V and 27 C")
        samples.append((figures["offset_before_mv"], figures["offset_after_mv"], int(figures["code"]),
                        [(int(code), float(offset)) for code, offset in readings]))
    return samples


def trim_offsets(spec, out, run, pyplot):
    samples = trim_samples(spec)
    index = np.arange(1, len(samples) + 1)

    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(index, [sample[0] for sample in samples], "o", markersize=4, label="before trim")
    axes.plot(index, [sample[1] for sample in samples], "s", markersize=4, label="after trim (magnitude)")
    axes.axhspan(-0.6, 0.6, color="0.85", zorder=0)
    axes.set_xticks(index)
    axes.tick_params(axis="x", labelsize=6)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("held-output offset (mV)")
    axes.set_title("Offset before and after trim, tt (band: 0.6 mV limit)", fontsize=9)
    axes.legend(fontsize=7)
    return _save(figure, axes, out, "trim_offsets.png", run, "trim bench, 20 samples, extracted core")


def trim_transfer(spec, out, run, pyplot):
    log = _file(spec / "trim_step" / "tt" / "run.log").read_text()
    held = [1e3 * float(value) for value in re.findall(r"(?m)^held\s+=\s+(\S+)$", log)]
    if len(held) != len(TRIM_STEP_CODES):
        raise MeasurementError(f"trim_step run.log holds {len(held)} readings, not {len(TRIM_STEP_CODES)}")

    figure, axes = pyplot.subplots(figsize=SIZE)
    for number, (_, _, code, readings) in enumerate(trim_samples(spec)):
        codes, offsets = zip(*sorted(readings))
        axes.plot(codes, offsets, ".-", color="0.6", linewidth=0.5, markersize=3,
                  label="search readings, 20 samples" if number == 0 else None)
    axes.plot(TRIM_STEP_CODES, held, "o-", color="C3", markersize=5, label="trim_step bench, no mismatch")
    axes.set_xlabel("trim code")
    axes.set_ylabel("held-output offset (mV)")
    axes.set_title("Trim transfer, tt", fontsize=9)
    axes.legend(fontsize=7)
    return _save(figure, axes, out, "trim_transfer.png", run, "trim and trim_step benches, extracted core")


def agreement(spec, out, run, pyplot):
    table = np.loadtxt(_file(spec / "model" / "tt" / "record.csv"), delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise MeasurementError(f"model record.csv has shape {table.shape}")
    error = 1e3 * (table[:, 2] - table[:, 1])

    figure, axes = pyplot.subplots(figsize=SIZE)
    largest = float(np.max(np.abs(error)))
    axes.plot(np.arange(error.size), error, "o-", markersize=3, linewidth=0.6)
    axes.set_ylim(-1.5 * largest, 1.5 * largest)
    axes.set_xlabel("sample of the SFDR record")
    axes.set_ylabel("model less transistors (mV)")
    axes.set_title(f"Model against transistors, tt: largest {largest:.3f} mV (limit 1 mV)", fontsize=9)
    return _save(figure, axes, out, "model_agreement_tt.png", run, "model bench, extracted core and model")


WAKEUP_CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
WAKEUP_FALL = 2.35e-6
WAKEUP_READS = 3.0005e-6 + PERIOD * np.arange(7)


def wakeup(spec, out, run, pyplot):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in WAKEUP_CORNERS:
        time, value = waveform(_file(spec / "wakeup" / corner / "wakeup.raw"))
        shown = time >= WAKEUP_FALL - 0.5e-6
        axes.plot((time[shown] - WAKEUP_FALL) * 1e6, value[shown], label=corner, linewidth=0.8)
    held = differential(_file(spec / "wakeup" / "tt" / "wakeup.raw"), WAKEUP_READS)
    axes.plot((WAKEUP_READS - WAKEUP_FALL) * 1e6, held, "k.", markersize=4, label="read, tt")
    axes.axvline(0.0, color="k", linewidth=0.6, linestyle=":")
    axes.set_xlabel("time after pd falls (us)")
    axes.set_ylabel("outp - outn (V)")
    axes.set_title("Wake-up with a +1.6 V differential input", fontsize=9)
    axes.legend(fontsize=7)
    return _save(figure, axes, out, "wakeup.png", run, "wakeup bench, extracted core")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fujeta.datasheet_plots",
                                     description="Datasheet curves from signoff run outputs.")
    parser.add_argument("spec", help="the spec folder of a signoff run of signoff/fujeta.toml")
    parser.add_argument("--run", required=True, help="words naming the run, printed on each plot")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    spec = Path(args.spec)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    pyplot = _pyplot()
    return [draw(spec, args.out, args.run, pyplot)
            for draw in (spectrum, settling, trim_offsets, trim_transfer, agreement, wakeup)]


if __name__ == "__main__":
    sys.exit(command_line(main, sys.argv[1:], program="fujeta.datasheet_plots"))
