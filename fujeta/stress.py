# -----------------------------------------------------------------------------
# stress.py                            terminal voltage scan of every MOS device
# -----------------------------------------------------------------------------

import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass

import numpy as np

from fujeta import MeasurementError, command_line, figure_line
from fujeta import rawfile

GROUND = ("0", "gnd")
PAIRS = (("gs", "gate", "source"),
         ("gd", "gate", "drain"),
         ("ds", "drain", "source"))

# ngspice writes this warning to stderr while the listing goes to buffered stdout,
# so in a merged log it can land in the middle of a device line.
TRUNCATION_WARNING = "Warning: output of command 'listing' will be truncated\n"

LINE_NUMBER = re.compile(r"^\s*\d+\s*:\s*")
MOS_MODEL = re.compile(r"(^|[_.])([np])mos")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Stress:
    device: str
    pair: str
    volts: float


# ---- listing ----------------------------------------------------------------

def short_name(instance):
    """xdut.xota.xm1 from the flattened OSDI instance n.xdut.xota.xm1.nsg13_hv_nmos."""
    parts = instance.split(".")
    if len(parts) >= 3 and parts[0] == "n":
        return ".".join(parts[1:-1])
    return instance


def parse_listing(text):
    """MOS devices with their drain, gate, source and bulk nodes from `listing e`."""
    text = text.replace(TRUNCATION_WARNING, "")
    devices = {}
    for line in text.splitlines():
        fields = LINE_NUMBER.sub("", line, count=1).split()
        if len(fields) < 6 or not fields[0].startswith("n"):
            continue
        model = fields[5].split(":")[-1]
        match = MOS_MODEL.search(model)
        if not match:
            continue
        device = Device(short_name(fields[0]), match.group(2) + "mos", *fields[1:5])
        known = devices.setdefault(device.name, device)
        if known != device:
            raise MeasurementError(
                f"listing shows device {device.name} twice with different nodes")
    return list(devices.values())


# ---- waveforms --------------------------------------------------------------

class NodeVoltages:
    """Node waveforms of one transient; ground reads as zero."""

    def __init__(self, waveforms):
        self.waveforms = waveforms
        self.length = None

    def __call__(self, node, device):
        if node.lower() in GROUND:
            return 0.0
        for key in (node, node.lower(), f"v({node.lower()})"):
            if key in self.waveforms:
                values = np.asarray(self.waveforms[key], dtype=float)
                break
        else:
            raise MeasurementError(f"device {device.name}: node '{node}' has no waveform")
        if values.ndim != 1 or values.size == 0:
            raise MeasurementError(f"device {device.name}: node '{node}' has no points")
        if self.length is None:
            self.length = values.size
        elif values.size != self.length:
            raise MeasurementError(
                f"device {device.name}: node '{node}' has {values.size} points, "
                f"other nodes {self.length}")
        if not np.isfinite(values).all():
            raise MeasurementError(f"device {device.name}: node '{node}' is not finite")
        return values


def _largest(first, second):
    return float(np.max(np.abs(np.asarray(first) - np.asarray(second))))


# ---- scan -------------------------------------------------------------------

def device_stress(devices, waveforms):
    """Largest |Vgs|, |Vgd| and |Vds| of every device, in listing order."""
    if not devices:
        raise MeasurementError("no MOS device to scan")
    voltage = NodeVoltages(waveforms)
    table = []
    for device in devices:
        worst = None
        for pair, first, second in PAIRS:
            volts = _largest(voltage(getattr(device, first), device),
                             voltage(getattr(device, second), device))
            if worst is None or volts > worst.volts:
                worst = Stress(device.name, pair, volts)
        table.append(worst)
    return table


def scan(devices, waveforms):
    """The device and terminal pair with the largest voltage over the run."""
    worst = None
    for stress in device_stress(devices, waveforms):
        if worst is None or stress.volts > worst.volts:
            worst = stress
    return worst


def gate_bulk(devices, waveforms, pattern):
    """Largest |Vgb| over the devices whose name matches a shell pattern."""
    chosen = [device for device in devices if fnmatch.fnmatchcase(device.name, pattern.lower())]
    if not chosen:
        raise MeasurementError(f"no MOS device matches '{pattern}'")
    voltage = NodeVoltages(waveforms)
    worst = None
    for device in chosen:
        volts = _largest(voltage(device.gate, device), voltage(device.bulk, device))
        if worst is None or volts > worst.volts:
            worst = Stress(device.name, "gb", volts)
    return worst


# ---- command line -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fujeta.stress",
        description="Largest terminal voltage of every MOS device of an ngspice transient.")
    parser.add_argument("logfile", help="ngspice output holding `listing e`")
    parser.add_argument("rawfile", help="transient raw file holding every node voltage")
    parser.add_argument("--gate-bulk", metavar="PATTERN",
                        help="shell pattern of the input switches, whose gate-to-bulk is reported")
    parser.add_argument("--top-gate-bulk", metavar="PATTERN",
                        help="shell pattern of the top-plate switches, reported beside them")
    args = parser.parse_args(argv)

    with open(args.logfile, encoding="utf-8", errors="replace") as stream:
        devices = parse_listing(stream.read())
    if not devices:
        raise MeasurementError(f"{args.logfile}: no MOS device in the listing")
    waveforms = rawfile.read(args.rawfile)
    rawfile.require(waveforms, "time", 2)

    worst = scan(devices, waveforms)
    lines = [figure_line("max_v", worst.volts), f"worst: {worst.device} {worst.pair}"]
    if args.gate_bulk:
        switch = gate_bulk(devices, waveforms, args.gate_bulk)
        lines += [figure_line("switch_vgb_v", switch.volts),
                  f"switch worst: {switch.device} {switch.pair}"]
    if args.top_gate_bulk:
        top = gate_bulk(devices, waveforms, args.top_gate_bulk)
        lines += [figure_line("top_switch_vgb_v", top.volts),
                  f"top switch worst: {top.device} {top.pair}"]
    return lines


if __name__ == "__main__":
    sys.exit(command_line(main, program="fujeta.stress"))
