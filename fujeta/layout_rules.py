# -----------------------------------------------------------------------------
# layout_rules.py                      latch-up and wide-metal spacing rules
# -----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from fujeta import MeasurementError, figure_line

# ---- layers -----------------------------------------------------------------

# GDS layer and datatype of each drawn layer, as the kit's KLayout deck reads them
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# ---- rules ------------------------------------------------------------------

LU_B_FIGURE    = "lu_b_worst_um"
LU_B_LIMIT_UM  = 20.0
LU_B_NEEDS     = ("Activ", "pSD", "NWell", "Cont")

# The tie reach is grown with a 512-gon inscribed in the circle. A covered
# point then lies within the radius to the database grid, and an uncovered one
# lies less than 0.4 nm inside it at 20 um.
DISC_CORNERS   = 512


@dataclass(frozen=True)
class SpacingRule:
    name: str
    figure: str
    layer: str
    width_um: float
    run_um: float
    space_um: float

    @property
    def reach_um(self):
        """Widest space still reported in the figure."""
        return 3 * self.space_um


# The kit runs TM2.bR only among its recommended rules. It is a rule here.
SPACING_RULES = (
    SpacingRule("M1.e",   "m1_e_min_space_um",   "Metal1",     0.30,  1.0, 0.22),
    SpacingRule("M1.f",   "m1_f_min_space_um",   "Metal1",    10.00, 10.0, 0.60),
    SpacingRule("M2.e",   "m2_e_min_space_um",   "Metal2",     0.39,  1.0, 0.24),
    SpacingRule("M2.f",   "m2_f_min_space_um",   "Metal2",    10.00, 10.0, 0.60),
    SpacingRule("M3.e",   "m3_e_min_space_um",   "Metal3",     0.39,  1.0, 0.24),
    SpacingRule("M3.f",   "m3_f_min_space_um",   "Metal3",    10.00, 10.0, 0.60),
    SpacingRule("M4.e",   "m4_e_min_space_um",   "Metal4",     0.39,  1.0, 0.24),
    SpacingRule("M4.f",   "m4_f_min_space_um",   "Metal4",    10.00, 10.0, 0.60),
    SpacingRule("M5.e",   "m5_e_min_space_um",   "Metal5",     0.39,  1.0, 0.24),
    SpacingRule("M5.f",   "m5_f_min_space_um",   "Metal5",    10.00, 10.0, 0.60),
    SpacingRule("TM2.bR", "tm2_br_min_space_um", "TopMetal2",  5.00, 50.0, 5.00),
)


# ---- layout -----------------------------------------------------------------

class Drawing:
    """Flattened layers of one cell of a GDS file."""

    def __init__(self, path, cell_name=None):
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise MeasurementError(f"{path}: not a readable layout ({error})") from None

        if cell_name:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise MeasurementError(f"{path}: no cell named {cell_name}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise MeasurementError(f"{path}: give --cell, the top cells are {names}")
            self.cell = tops[0]

        self.dbu = self.layout.dbu
        self._regions = {}

    def region(self, name):
        if name not in self._regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
            region.merge()
            self._regions[name] = region
        return self._regions[name]

    def has(self, name):
        return not self.region(name).is_empty()

    def to_dbu(self, micron):
        units = round(micron / self.dbu)
        if abs(units * self.dbu - micron) > 1e-9:
            raise MeasurementError(f"{micron} um is off the {self.dbu} um database grid")
        return units

    def point_text(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"


# ---- LU.b -------------------------------------------------------------------

def disc(radius):
    points = []
    for k in range(DISC_CORNERS):
        angle = 2 * math.pi * k / DISC_CORNERS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(area, ties, radius):
    """Part of area farther than radius from every tie."""
    near = ties & db.Region(area.bbox().enlarged(radius, radius))
    return area - near.minkowski_sum(disc(radius)).merged()


def farthest(area, ties, low, high):
    """Bisect the largest tie distance of area, known to lie in (low, high]."""
    spot = None
    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(area, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low = middle
            spot = rest.bbox().center()
    return high, spot


def lu_b(drawing):
    """Worst tie distance in um and the violations, worst first."""
    activ = drawing.region("Activ")
    psd = drawing.region("pSD")
    nwell = drawing.region("NWell")
    cont = drawing.region("Cont")

    # Derived layers as the kit deck forms them. ThickGateOx enters none of
    # them, so the 3.3 V devices count like any other.
    digisub = drawing.region("DigiSub")
    digisub_rim = digisub - digisub.sized(-drawing.to_dbu(0.001))
    chip = db.Region(drawing.cell.bbox())
    outside_well = chip - drawing.region("PWell.block") - nwell - digisub_rim
    n_plus = activ - psd - drawing.region("nSD.block")
    p_plus = activ & psd
    n_active = (n_plus & outside_well).merged()

    # The deck counts any P+ outside a well as a tie. A tie here must hold a
    # contact, because an uncontacted P+ island ties nothing to ground.
    ties = (p_plus & outside_well).merged().overlapping(cont)

    if n_active.is_empty():
        raise MeasurementError(f"cell {drawing.cell.name} has no N+ active outside NWell")

    if ties.is_empty():
        violations = []
        for island in n_active.each():
            box = island.bbox()
            violations.append(f"violation LU.b  N+ at {drawing.point_text(box.p1)} "
                              f"{drawing.point_text(box.p2)} with no substrate tie in the cell")
        return None, violations

    # The deck flags only N+ islands that lie wholly beyond the limit, after
    # growing the ties in 0.5 um octagon steps. Here every part of the N+ is
    # held to a round reach of the limit.
    limit = drawing.to_dbu(LU_B_LIMIT_UM)
    outside = uncovered(n_active, ties, limit)
    span = (n_active + ties).bbox()
    beyond = math.ceil(math.hypot(span.width(), span.height())) + 1

    if outside.is_empty():
        worst, _ = farthest(n_active, ties, 0, limit)
        return worst * drawing.dbu, []

    violations = []
    for island in n_active.interacting(outside).each():
        distance, spot = farthest(db.Region(island), ties, limit, beyond)
        violations.append((distance, f"violation LU.b  N+ lies {distance * drawing.dbu:.3f} um from "
                                     f"a substrate tie near {drawing.point_text(spot)}"))
    violations.sort(key=lambda item: -item[0])
    return violations[0][0] * drawing.dbu, [text for _, text in violations]


# ---- wide-metal spacing -----------------------------------------------------

def facing_run(pair):
    """Length over which the second edge of a pair projects onto the first."""
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    ux = (first.p2.x - first.p1.x) / length
    uy = (first.p2.y - first.p1.y) / length
    a = (second.p1.x - first.p1.x) * ux + (second.p1.y - first.p1.y) * uy
    b = (second.p2.x - first.p1.x) * ux + (second.p2.y - first.p1.y) * uy
    return max(0.0, min(length, max(a, b)) - max(0.0, min(a, b)))


def pair_key(pair):
    ends = []
    for edge in (pair.first, pair.second):
        ends.append(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))))
    return tuple(sorted(ends))


def wide_spacing(drawing, rule):
    """Smallest applicable space in um, whether a wide line exists, the violations."""
    metal = drawing.region(rule.layer)
    width = drawing.to_dbu(rule.width_um)
    if width % 2:
        raise MeasurementError(f"{rule.name} width {rule.width_um} um is an odd number of database units")

    # Parts wider than the limit. A shrink by half the limit removes a line of
    # exactly the limit, as the rule wants. Inductors are left out, as in the
    # kit deck.
    source = metal - drawing.region("IND") if rule.layer == "TopMetal2" else metal
    wide = source.sized(-width // 2).sized(width // 2)
    if wide.is_empty():
        return None, False, []

    # Keep shielding off because the wide part's edges lie on the metal's own
    # edges. With it on, two wide lines facing each other shield themselves and
    # no pair is found (seen here with KLayout 0.30.8 and 0.30.12).
    reach = drawing.to_dbu(rule.reach_um)
    pairs = wide.separation_check(metal, reach, whole_edges=False,
                                  metrics=db.Region.Projection, shielded=False)

    run = drawing.to_dbu(rule.run_um)
    space = drawing.to_dbu(rule.space_um)
    found = {}
    for pair in pairs.each():
        length = facing_run(pair)
        if length > run:
            found.setdefault(pair_key(pair), (pair.distance(), length, pair.bbox()))

    if not found:
        return None, True, []

    smallest = min(distance for distance, _, _ in found.values())
    violations = []
    for distance, length, box in sorted(found.values(), key=lambda item: item[0]):
        if distance < space:
            violations.append(f"violation {rule.name}  space {distance * drawing.dbu:.3f} um over a "
                              f"{length * drawing.dbu:.3f} um run at {drawing.point_text(box.p1)} "
                              f"{drawing.point_text(box.p2)}")
    return smallest * drawing.dbu, True, violations


# ---- command line -----------------------------------------------------------

def layer_names(names):
    known = {name.lower(): name for name in LAYERS}
    chosen = set()
    for name in names:
        if name.lower() not in known:
            raise MeasurementError(f"unknown layer {name}, the known layers are {', '.join(LAYERS)}")
        chosen.add(known[name.lower()])
    return chosen


def check_layers(drawing, not_drawn):
    """Fail on a needed layer that is absent and on a not-drawn layer that holds shapes."""
    drawn_anyway = [name for name in sorted(not_drawn) if drawing.has(name)]
    if drawn_anyway:
        raise MeasurementError(f"named as not drawn but holding shapes in cell {drawing.cell.name}: "
                               + ", ".join(drawn_anyway))

    needed = list(LU_B_NEEDS) + [rule.layer for rule in SPACING_RULES]
    absent = []
    for name in dict.fromkeys(needed):
        if name not in not_drawn and not drawing.has(name):
            absent.append(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}")
    if absent:
        raise MeasurementError(f"cell {drawing.cell.name} has no shapes on " + ", ".join(absent)
                               + ". Name a layer the cell leaves out with --not-drawn.")


def measure(path, cell_name=None, not_drawn=()):
    """Report lines and violation count of one layout."""
    not_drawn = layer_names(not_drawn)
    drawing = Drawing(path, cell_name)
    check_layers(drawing, not_drawn)

    lines = []
    violations = []

    # Latch-up
    skipped = [name for name in LU_B_NEEDS if name in not_drawn]
    if skipped:
        lines.append(f"{LU_B_FIGURE}: not measured, {', '.join(skipped)} named as not drawn")
    else:
        worst, found = lu_b(drawing)
        if worst is None:
            lines.append(f"{LU_B_FIGURE}: no substrate tie with a contact in cell {drawing.cell.name}")
        else:
            lines.append(figure_line(LU_B_FIGURE, round(worst, 3)))
        violations += found

    # Spacing
    for rule in SPACING_RULES:
        if rule.layer in not_drawn:
            lines.append(f"{rule.figure}: not measured, {rule.layer} named as not drawn")
            continue
        smallest, has_wide, found = wide_spacing(drawing, rule)
        if not has_wide:
            lines.append(f"{rule.figure}: no {rule.layer} line wider than {rule.width_um:g} um")
        elif smallest is None:
            lines.append(f"{rule.figure}: no space below {rule.reach_um:g} um beside a {rule.layer} line "
                         f"wider than {rule.width_um:g} um over a run above {rule.run_um:g} um")
        else:
            lines.append(figure_line(rule.figure, round(smallest, 3)))
        violations += found

    return lines + violations, len(violations)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fujeta.layout_rules",
                                     description="Measure LU.b and the wide-metal spacing rules on a GDS file.")
    parser.add_argument("gds", help="layout to measure")
    parser.add_argument("--cell", help="cell to measure, by default the only top cell")
    parser.add_argument("--not-drawn", nargs="+", default=[], metavar="LAYER",
                        help="layers the cell leaves out, whose rules are then not measured")
    arguments = parser.parse_args(argv)

    try:
        lines, count = measure(arguments.gds, arguments.cell, arguments.not_drawn)
    except MeasurementError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
