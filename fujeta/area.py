# -----------------------------------------------------------------------------
# area.py                              device area of each block
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from fujeta import MeasurementError, command_line, figure_line

# Kit devices whose drawn area follows w times l
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rhigh", "rppd", "rsil")
CLASSES = ("transistor", "capacitor", "resistor")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def _length_um(text, line):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([unm]?)", text.lower())
    if not match:
        raise MeasurementError(f"cannot read a length from {text!r} in: {line}")
    value = float(match.group(1))
    # A bare number is metres in SPICE.
    return value * 1e6 if match.group(2) == "" else value * SCALE[match.group(2)]


def subcircuits(text):
    """Device lines of each .subckt, continuation lines joined and comments dropped."""
    blocks, current = {}, None
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f".subckt {words[1]} opens inside {current}")
            current = words[1]
            blocks[current] = []
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(f".ends without .subckt: {line}")
            current = None
        elif current is not None and keyword[0] == "x":
            blocks[current].append(words)
    if current is not None:
        raise MeasurementError(f".subckt {current} has no .ends")
    return blocks


def device_area(words):
    """Class and area in um2 of one kit device line, or None for a subcircuit of the project.

    A MOS device with drain, source and bulk on one net is a capacitor.
    """
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    model = next((word for word in words[1:] if "=" not in word and word in DEVICES), None)
    if model is None:
        return None
    line = " ".join(words)
    if "w" not in parameters or "l" not in parameters:
        raise MeasurementError(f"{model} without w and l: {line}")
    area = _length_um(parameters["w"], line) * _length_um(parameters["l"], line)
    if model == "cap_cmim":
        return "capacitor", area
    if model.startswith("sg13_hv"):
        drain, _, source, bulk = words[1:5]
        return ("capacitor" if drain == source == bulk else "transistor"), area
    return "resistor", area


def block_areas(blocks):
    """Device area of every block by class, the project's own subcircuits included where placed."""
    totals = {}

    def total(name, path):
        if name in path:
            raise MeasurementError(f"subcircuit {name} contains itself")
        if name in totals:
            return totals[name]
        area = dict.fromkeys(CLASSES, 0.0)
        for words in blocks[name]:
            own = device_area(words)
            if own is not None:
                area[own[0]] += own[1]
                continue
            child = next((word for word in reversed(words) if "=" not in word), None)
            if child in blocks:
                for kind, value in total(child, path + (name,)).items():
                    area[kind] += value
            elif child != "cparasitic":
                raise MeasurementError(f"{name}: unknown device or subcircuit {child!r} in {' '.join(words)}")
        totals[name] = area
        return area

    for name in blocks:
        total(name, ())
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fujeta.area",
                                     description="Summed device area (w times l) of each block.")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    blocks = {}
    for path in args.files:
        for name, lines in subcircuits(Path(path).read_text()).items():
            if name in blocks:
                raise MeasurementError(f"subcircuit {name} is defined twice")
            blocks[name] = lines
    lines = []
    for name, area in sorted(block_areas(blocks).items()):
        lines += [figure_line(f"{name}_{kind}_um2", area[kind]) for kind in CLASSES]
    return lines


if __name__ == "__main__":
    sys.exit(command_line(main, sys.argv[1:], program="fujeta.area"))
