# -----------------------------------------------------------------------------
# crossings.py                         crossing-corner table for the datasheet
# -----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from fujeta import MeasurementError, command_line

# ---- blocks and their shortest benches ----------------------------------------

BLOCKS = (
    ("ota_core",         "stability",  "pm_dm_deg"),
    ("cmfb",             "stability",  "pm_cm_deg"),
    ("trim_decoder",     "trim_codes", "unit_foldp_ua"),
    ("trim_decoder",     "trim_codes", "unit_foldn_ua"),
    ("trim_decoder",     "trim_codes", "mid_leak_na"),
    ("bootstrap_switch", "stress",     "max_v"),
    ("power_down",       "stress_pd",  "max_v"),
    ("bias_gen",         "startup",    "time_us"),
    ("switch_rail",      "rail",       "drop_min_v"),
    ("switch_rail",      "rail",       "drop_max_v"),
    ("switch_rail",      "rail",       "ring_mv"),
    ("switch_rail",      "rail_loop",  "pm_stopped_deg"),
    ("switch_rail",      "rail_loop",  "pm_running_deg"),
    ("clock_gen",        "settle",     "error_mv"),
    ("whole macro",      "function",   "held_error_mv"),
)

# The trim-code case has no row, so the table holds it to the bounds of its
# unit test. Rows are judged by signoff, whose verdict lines are quoted.
CASE_LIMITS = {
    "trim_codes.unit_foldp_ua": (0.5, 0.8),
    "trim_codes.unit_foldn_ua": (0.5, 0.8),
    "trim_codes.mid_leak_na":   (None, 1.0),
}

RESULT = re.compile(r"^(\w+) (\w+): (.*)$")
VERDICT = re.compile(r"^row (\w+), (.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf"
PAIR = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")


def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


# ---- inputs -------------------------------------------------------------------

def read_results(text):
    """Figures, failed runs and row verdicts from the lines that `signoff sim` prints."""
    figures, failures, verdicts = {}, {}, {}
    for line in text.splitlines():
        line = line.strip()
        verdict = VERDICT.match(line)
        if verdict:
            verdicts[verdict[1]] = verdict[2]
            continue
        found = RESULT.match(line)
        if not found:
            continue
        bench, corner, rest = found.groups()
        items = [item.strip() for item in rest.split(", ")]
        pairs = [PAIR.match(item) for item in items]
        if all(pairs):
            # A figure printed several times in one run comes as a range low..high.
            for pair in pairs:
                low = float(pair[2])
                figures[(bench, pair[1], corner)] = (low, float(pair[3])) if pair[3] else low
        else:
            failures[(bench, corner)] = rest
    return figures, failures, verdicts


def read_limits(paths):
    """Limit words of each row's figure, for the table, from the configuration and its includes."""
    limits, fallback = {}, {}
    pending = [Path(path) for path in paths]
    while pending:
        path = pending.pop()
        config = tomllib.loads(path.read_text())
        if "include" in config:
            pending.append(Path(config["include"]))
        for row in config.get("spec", []):
            if "samples" in row or row.get("corners") == ["tt"] or row.get("stretch"):
                continue
            # A row run at its own deck settings (single-ended, an array
            # level) judges other runs than the table's, so it names a
            # figure's limit only where no plain row does.
            word = f"{bound_text(row.get('min'), row.get('max'))} ({row['name']})"
            if "at" in row and set(row["at"]) - {"temp", "vdd"}:
                fallback.setdefault(row["figure"], word)
            else:
                limits.setdefault(row["figure"], word)
    return {**fallback, **limits}


def read_corners(path, names):
    """Process, supply, temperature and passives of each named corner."""
    found = {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text()).get("corner", [])}
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no corner {', '.join(missing)}")
    return [found[name] for name in names]


# ---- table --------------------------------------------------------------------

def rows(figures, failures, verdicts, limits, corners):
    """One table line per block figure, and the misses in reading order."""
    table, misses = [], []
    for block, bench, name in BLOCKS:
        figure = f"{bench}.{name}"
        bounds = CASE_LIMITS.get(figure)
        cells = []
        for corner in corners:
            value = figures.get((bench, name, corner))
            if value is None:
                reason = failures.get((bench, corner), "no figure printed")
                cells.append("failed")
                misses.append(f"{block}, {figure} at {corner}: the run gave no figure ({reason})")
                continue
            low, high = value if isinstance(value, tuple) else (value, value)
            text = f"{low:.4g} to {high:.4g}" if isinstance(value, tuple) else f"{value:.4g}"
            if bounds and not (within(low, *bounds) and within(high, *bounds)):
                cells.append(f"**{text}**")
                misses.append(f"{block}, {figure} at {corner}: {text} against the case bound"
                              f" {bound_text(*bounds)}")
            else:
                cells.append(text)
        limit = f"{bound_text(*bounds)} (case bound)" if bounds else limits.get(figure, "none")
        table.append([block, bench, name, limit] + cells)
    for row, verdict in verdicts.items():
        if not verdict.startswith("met "):
            misses.append(f"row {row}, as signoff judged it: {verdict}")
    return table, misses


def views(text):
    """The closing lines of `signoff sim`, which name the netlists simulated."""
    return [line.strip() for line in text.splitlines() if line.startswith("Not a sign-off.")]


def render(table, misses, corners, run, closing, settings):
    header = ["Block", "Bench", "Figure", "Limit"] + corners
    lines = [
        ".. Generated by python3 -m fujeta.crossings from the output of make crossings.",
        "   Edit the generator or rerun the target, not this file.",
        "",
        "Crossing corners",
        "================",
        "",
        "1 Corners",
        "---------",
        "",
        "Each block's shortest bench runs once at each corner below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - Resistors and capacitors",
    ]
    for corner in settings:
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['vdd']}",
                  f"     - {corner['temp']}", f"     - {corner.get('res', 'typ')}, {corner.get('cap', 'typ')}"]
    lines += [
        "",
        "2 Figures",
        "---------",
        "",
        f"The table below holds every figure of {run}. The rows' limits are judged by signoff,",
        "whose verdicts section 3 quotes where a row was missed. A case figure in bold lies",
        "outside its case bound.",
        "The netlists simulated were named by the run as follows.",
        "",
    ]
    lines += [f"- {line}" for line in closing]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for line in [header] + table:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    lines += ["", "3 Misses", "--------", ""]
    if misses:
        lines.append("The run missed the following figures.")
        lines.append("")
        lines += [f"- {miss}" for miss in misses]
    else:
        lines.append("The run missed no figure.")
    return "\n".join(lines) + "\n"


# ---- command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="fujeta.crossings")
    parser.add_argument("logs", nargs="+", type=Path, help="output of signoff sim")
    parser.add_argument("--config", required=True, type=Path)
    parser.add_argument("--corners", required=True, nargs="+")
    parser.add_argument("--run", required=True, help="words naming the run")
    parser.add_argument("--out", required=True, type=Path)
    options = parser.parse_args(argv)

    figures, failures, verdicts, closing = {}, {}, {}, []
    for log in options.logs:
        if not log.is_file():
            raise MeasurementError(f"{log}: no such log")
        found, failed, judged = read_results(log.read_text())
        figures.update(found)
        failures.update(failed)
        verdicts.update(judged)
        closing += views(log.read_text())
    if not figures:
        raise MeasurementError("the logs hold no figure")

    limits = read_limits([options.config])
    settings = read_corners(options.config, options.corners)
    table, misses = rows(figures, failures, verdicts, limits, options.corners)
    options.out.write_text(render(table, misses, options.corners, options.run, closing, settings))
    if misses:
        raise MeasurementError(f"{len(misses)} misses, listed in {options.out}")
    return [f"crossings: no miss, table in {options.out}"]


if __name__ == "__main__":
    sys.exit(command_line(main, program="fujeta.crossings"))
