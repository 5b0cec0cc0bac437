# -----------------------------------------------------------------------------
# merge_fingers.py                     parallel MOS fingers of an extraction
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from fujeta import MeasurementError, command_line

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    found = NUMBER.match(text)
    if not found or found[2].lower() not in SCALE:
        raise MeasurementError(f"unreadable value {text!r}")
    return float(found[1]) * SCALE[found[2].lower()]


def spice(number):
    return f"{number:.6g}"


@dataclass
class Group:
    """Fingers on the same nets, model, length and finger width."""
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    length: str
    extra: dict
    widths: list = field(default_factory=list)
    areas: dict = field(default_factory=lambda: dict.fromkeys(AREAS, 0.0))


# ---- reading ------------------------------------------------------------------

def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    words = line.split()
    nodes, model = words[1:5], words[5]
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MeasurementError(f"unreadable device line: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l") + AREAS:
        if key not in parameters:
            raise MeasurementError(f"device without {key}: {line}")
    if value(parameters.get("ng", "1")) != 1 or "m" in parameters:
        raise MeasurementError(f"device is not a single finger: {line}")
    return nodes, model, parameters


# ---- merging ------------------------------------------------------------------

def merge(text):
    """The netlist with every group of parallel single fingers as one device."""
    groups = {}
    body = []
    count = 0
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] in MOS_MODELS:
            (drain, gate, source, bulk), model, parameters = parse_device(line)
            count += 1
            # Drain and source of a finger are interchangeable, so the pair is
            # sorted and the areas follow the terminal they belong to.
            swapped = source < drain
            if swapped:
                drain, source = source, drain
            extra = {key: text for key, text in parameters.items() if key not in ("w", "l") + AREAS}
            key = (model, drain, gate, source, bulk, parameters["l"], parameters["w"],
                   tuple(sorted(extra.items())))
            if key not in groups:
                groups[key] = Group(model, drain, gate, source, bulk, parameters["l"], extra)
                body.append(key)
            group = groups[key]
            group.widths.append(value(parameters["w"]))
            near, far = ("as", "ad") if swapped else ("ad", "as")
            group.areas["ad"] += value(parameters[near])
            group.areas["as"] += value(parameters[far])
            near, far = ("ps", "pd") if swapped else ("pd", "ps")
            group.areas["pd"] += value(parameters[near])
            group.areas["ps"] += value(parameters[far])
        else:
            body.append(line)

    if not groups:
        raise MeasurementError("the netlist holds no MOS device")
    out = []
    kept = dropped = 0
    for item in body:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        group = groups[item]
        # A dummy with all four terminals on one net carries no current and no
        # charge, and only costs simulation time, so it is left out.
        if len({group.drain, group.gate, group.source, group.bulk}) == 1:
            dropped += 1
            continue
        extra = " ".join(f"{key}={text}" for key, text in group.extra.items())
        kept += 1
        out.append(f"XM{kept} {group.drain} {group.gate} {group.source} {group.bulk} "
                   f"{group.model} w={spice(sum(group.widths))} l={group.length} ng={len(group.widths)} "
                   + " ".join(f"{key}={spice(group.areas[key])}" for key in AREAS)
                   + (f" {extra}" if extra else ""))
    return "\n".join(out) + "\n", count, kept, dropped


# ---- command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="fujeta.merge_fingers")
    parser.add_argument("netlist", type=Path, help="Magic's extracted netlist")
    parser.add_argument("--out", required=True, type=Path)
    options = parser.parse_args(argv)

    if not options.netlist.is_file():
        raise MeasurementError(f"{options.netlist}: no such netlist")
    merged, fingers, devices, dropped = merge(options.netlist.read_text())
    header = (f"* Generated by python3 -m fujeta.merge_fingers from {options.netlist.name}:\n"
              f"* {fingers} fingers merged into {devices} devices and {dropped} dummies with all\n"
              f"* terminals on one net, which are left out. Wiring capacitors are kept.\n")
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(header + merged)
    return [f"merge_fingers: {fingers} fingers into {devices} devices and {dropped} shorted dummies,"
            f" {options.out}"]


if __name__ == "__main__":
    sys.exit(command_line(main, program="fujeta.merge_fingers"))
