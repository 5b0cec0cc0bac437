# -----------------------------------------------------------------------------
# ota_core.py                          drawn OTA core with its trim DAC
# -----------------------------------------------------------------------------

import os
from collections import defaultdict

import pya

# output, given as -rd out=PATH
OUT = globals().get("out", "build/gds/ota_core.gds")

# ---- layers -----------------------------------------------------------------
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
          "m4": (50, 0)}
METAL_STACK = [("m1", "via1", "m2"), ("m2", "via2", "m3"), ("m3", "via3", "m4")]

# ---- wire widths ------------------------------------------------------------
# No current-density figure is readable in the kit's files, so every line is
# held to 0.5 mA per um of width, far above the 0.3 mA that vdd carries. The
# widths still rank with the current: rails, then tail and folding paths, then
# bias and select lines, which carry none.
RAIL    = 2.0
CURRENT = 0.5
BIAS    = 0.36
CURRENT_NETS = {"vdd", "vss", "tail", "tailc", "foldp", "foldn", "loadp", "loadn", "outp", "outn"}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ota_core")
wires = defaultdict(list)
pcells = {}


# ---- drawing helpers --------------------------------------------------------
def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1, net=None):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    if net:
        wires[layer, net].append(box)
    return box


def width(net):
    return CURRENT if net in CURRENT_NETS else BIAS


def trunk(net, x, y0, y1):
    size = width(net) + 0.1
    return rect("m3", x - size / 2, y0, x + size / 2, y1, net)


def label(layer, net, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))


def cuts(layer, box, size, space, placed):
    if box.width() < size - 1e-6 or box.height() < size - 1e-6:
        return
    count_x = int((box.width() + space) / (size + space) + 1e-6)
    count_y = int((box.height() + space) / (size + space) + 1e-6)
    x0 = box.center().x - (count_x * (size + space) - space) / 2
    y0 = box.center().y - (count_y * (size + space) - space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = snap(x0 + i * (size + space)), snap(y0 + j * (size + space))
            cut = pya.DBox(x, y, x + size, y + size)
            if not any(cut.enlarged(space - 0.001, space - 0.001).overlaps(other) for other in placed):
                placed.append(cut)
                rect(layer, x, y, x + size, y + size)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if pcells[key] is None:
            raise RuntimeError("SG13_dev PCells not found: set KLAYOUT_PATH to the kit's klayout folder")
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    strips = sorted(cell.each_shape(layout.layer(8, 0)), key=lambda shape: shape.dbox.left)
    gates = sorted(cell.each_shape(layout.layer(5, 0)), key=lambda shape: shape.dbox.left)
    return [s.dbox.moved(x, y) for s in strips], [g.dbox.moved(x, y) for g in gates]


# ---- device rows ------------------------------------------------------------
# A row is one or more PCell pieces of one size over a substrate or well tie.
# Source and drain strips run down to Metal2 tracks laid between the tie and
# the devices. The gates are strapped in poly above the devices, with their
# Metal2 tracks above the straps. A gate on the net of both strips beside it
# is a dummy, tied in Metal1 to those strips.
PIECE_GAP   = 1.2    # Activ space between pieces
TRACK_PITCH = 0.9    # source and drain tracks, 0.5 wide
GATE_PITCH  = 0.76   # gate tracks, 0.36 wide


def units(shared, drains, gates, dummy="both"):
    strips, fingers = [shared], []
    for drain, gate in zip(drains, gates):
        strips += [drain, shared]
        fingers += [gate, gate]
    if dummy in ("both", "left"):
        strips, fingers = [shared] + strips, [shared] + fingers
    if dummy in ("both", "right"):
        strips, fingers = strips + [shared], fingers + [shared]
    return strips, fingers


def row(base, x, kind, finger_w, finger_l, pieces, sd_levels, gate_levels=(), tap_net=None, full=True, reach=None,
        select_to=None):
    tap_net = tap_net or ("vdd" if kind == "pmosHV" else "vss")
    cells = [pcell(kind, w=f"{snap(finger_w * len(gates))}u", l=f"{finger_l}u", ng=len(gates)) for _, gates in pieces]
    widths = [cell.dbbox_per_layer(layout.layer(1, 0)).width() for cell in cells]
    span = (x - 0.6, x + sum(widths) + PIECE_GAP * (len(pieces) - 1) + 0.6)

    # tie and its track
    tie = pcell("ntap1" if kind == "pmosHV" else "ptap1", w=f"{snap(span[1] - span[0])}u", l="1u")
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(snap(span[0]), snap(base))))
    rect("m1", span[0] + 0.23, base + 0.03, span[1] - 0.23, base + 0.97, tap_net)
    ends = [span[0], span[1]] + (reach or {}).get(tap_net, [])
    rect("m2", min(ends), base + 0.2, max(ends), base + 0.8, tap_net)
    tracks = {tap_net: (base + 0.2, base + 0.8)}

    # The devices stand at least 1.2 um above the tie, which keeps a PMOS
    # pSD clear of the ntap and its nBuLay (NBL.f).
    level_y = [base + 1.2 + i * TRACK_PITCH for i in range(len(sd_levels))]
    y0 = base + 1.3 + TRACK_PITCH * max(len(sd_levels), 1)
    finger_top = y0 + finger_w
    bar = (finger_top + 0.2, finger_top + 0.56)
    # On 0.4 um gates the strap ends 0.13 past its outer contacts, which
    # leaves exactly M1.b to a dummy's tie.
    endcap = 0.13 if finger_l < 0.6 else 0.2

    strip_x, selects = defaultdict(list), {}
    at = x
    for cell, (nets, gate_nets), piece_width in zip(cells, pieces, widths):
        strips, gates = place(cell, at, y0)
        at += piece_width + PIECE_GAP
        dummy = [g == nets[k] == nets[k + 1] for k, g in enumerate(gate_nets)]
        outer = ({0} if dummy[0] else set()) | ({len(nets) - 1} if dummy[-1] else set())

        # source and drain strips
        for k, (strip, net) in enumerate(zip(strips, nets)):
            if k in outer:
                continue
            strip_x[net].append(strip.center().x)
            if net == tap_net:
                rect("m1", strip.left, base + 0.9, strip.right, y0)
                continue
            level = next(i for i, names in enumerate(sd_levels) if net in names)
            rect("m1", strip.left, level_y[level], strip.right, y0)
            rect("m1", strip.center().x - 0.145, level_y[level], strip.center().x + 0.145, level_y[level] + 0.5, net)

        # gate straps, one for each run of gates on one net
        k = 0
        while k < len(gate_nets):
            end = k
            while end + 1 < len(gate_nets) and gate_nets[end + 1] == gate_nets[k] and not (dummy[k] or dummy[end + 1]):
                end += 1
            net, first, last = gate_nets[k], gates[k], gates[end]
            middle = (first.center().x + last.center().x) / 2
            rect("poly", first.left, finger_top + 0.16, last.right, finger_top + 0.46)
            for gate in gates[k:end + 1]:
                rect("cont", gate.center().x - 0.08, finger_top + 0.23, gate.center().x + 0.08, finger_top + 0.39)
            if dummy[k]:
                side, inner = (strips[0], strips[1]) if k == 0 else (strips[k + 1], strips[k])
                rect("m1", min(side.left, inner.left), finger_top - 0.05, max(side.right, inner.right), bar[1], net)
            elif select_to is not None:
                rect("m1", middle - 0.2, bar[0], middle + 0.2, bar[1], net)
                rect("m2", middle - 0.2, bar[0] - 0.02, middle + 0.2, bar[1] + 0.02, net)
                rect("m3", middle - 0.15, select_to, middle + 0.15, bar[1] + 0.02, net)
                selects[net] = middle
            else:
                rect("m1", first.center().x - endcap, bar[0], last.center().x + endcap, bar[1], net)
                level = gate_levels.index(net)
                if level:
                    rect("m1", middle - 0.145, bar[0], middle + 0.145, bar[1] + level * GATE_PITCH, net)
            k = end + 1

    # gate tracks, the first one over the straps
    for level, net in enumerate(gate_levels):
        low = bar[0] + level * GATE_PITCH
        rect("m2", span[0], low, span[1], low + 0.36, net)
        tracks[net] = (low, low + 0.36)

    # source and drain tracks, over the row or over their own strips
    for level, names in enumerate(sd_levels):
        for net in names:
            ends = [span[0], span[1]] if full else [min(strip_x[net]) - 0.3, max(strip_x[net]) + 0.3]
            ends += (reach or {}).get(net, [])
            rect("m2", min(ends), level_y[level], max(ends), level_y[level] + 0.5, net)
            tracks[net] = (level_y[level], level_y[level] + 0.5)
    row_top = bar[1] + GATE_PITCH * max(len(gate_levels) - 1, 0) + 0.6
    return {"tracks": tracks, "base": base, "top": row_top, "span": span, "strips": strip_x, "selects": selects}


def stack(rows_of, x, base, *args):
    rows = []
    for make in rows_of:
        rows.append(make(x, rows[-1]["top"] if rows else base, *args))
    return rows


# ---- tail and trim unit sources ---------------------------------------------
# Eight rows of twelve finger pairs on one vdd source. The trim units take pair
# places spread over the array (rows, columns), so that each binary weight
# follows the gradients of the tail. The two single units end the middle row,
# where their dummies are tied to their own drains.
TRIM_PLACES = {(0, 3): "ns4", (1, 8): "ns4", (2, 3): "ns4", (3, 8): "ns4",
               (4, 3): "ns4", (5, 8): "ns4", (6, 3): "ns4", (7, 8): "ns4",
               (1, 5): "ns3", (6, 6): "ns3", (2, 10): "ns3", (5, 1): "ns3",
               (0, 9): "ns2", (7, 2): "ns2", (4, 6): "ns1"}
SINGLES_ROW = 3


def tail_row(r):
    def make(x, base):
        slots = 11 if r == SINGLES_ROW else 12
        drains = [TRIM_PLACES.get((r, s), "tailc") for s in range(slots)]
        strips, gates = units("vdd", drains, ["vbp"] * slots, dummy=None if r == SINGLES_ROW else "both")
        if r == SINGLES_ROW:
            strips, gates = ["ns0", "ns0"] + strips + ["nsx", "nsx"], ["ns0", "vbp"] + gates + ["vbp", "nsx"]
        levels = [["tailc"]] + [[net] for net in sorted(set(strips) - {"vdd", "tailc"})]
        return row(base, x, "pmosHV", 1.6, 1, [(strips, gates)], levels, ["vbp"])
    return make


# ---- cascodes ---------------------------------------------------------------
# The tail cascode, then the trim cascodes: one row for the 16-unit cell and
# one for the others. Their unit tracks reach out to the unit lines beside the
# pair.
def tail_cascode_row(x, base):
    strips, gates = units("tailc", ["tail"] * 8, ["vbpc"] * 8)
    return row(base, x, "pmosHV", 8, 1, [(strips, gates)], [["tail"], ["tailc"]], ["vbpc"])


def trim_cascode_rows(x, base, reach):
    strips, gates = units("ns4", ["unit4"] * 8, ["vbpc"] * 8)
    first = row(base, x, "pmosHV", 1.6, 1, [(strips, gates)], [["ns4"], ["unit4"]], ["vbpc"],
                full=False, reach={"unit4": [reach["unit4"]]})
    pieces = [units("ns3", ["unit3"] * 4, ["vbpc"] * 4, dummy="left"),
              units("ns2", ["unit2"] * 2, ["vbpc"] * 2, dummy=None),
              units("ns1", ["unit1"], ["vbpc"], dummy=None),
              (["ns0", "unit0"], ["vbpc"]),
              (["unitx", "nsx", "nsx"], ["vbpc", "nsx"])]
    outputs = ["unit3", "unit2", "unit1", "unit0", "unitx"]
    second = row(first["top"], x, "pmosHV", 1.6, 1, pieces, [["ns3", "ns2", "ns1", "ns0", "nsx"]] +
                 [[net] for net in outputs], ["vbpc"], full=False, reach={net: [reach[net]] for net in outputs})
    return [first, second]


def cross_quad(x, base, kind, finger_w, finger_l, pairs, gate, sources, levels):
    # Two pieces a row, swapped in the second row. The dummies sit on the
    # drains (outp, outn), whose load is 2 pF anyway.
    side = {"p": units("outp", [sources[0]] * pairs, [gate] * pairs),
            "n": units("outn", [sources[1]] * pairs, [gate] * pairs)}
    rows = []
    for order in ("pn", "np"):
        rows.append(row(base, x, kind, finger_w, finger_l, [side[order[0]], side[order[1]]], levels, [gate]))
        base = rows[-1]["top"]
    return rows


# ---- input pair -------------------------------------------------------------
# ABBA over BAAB in pairs of fingers that share a drain, XMINP (A) on foldn
# and XMINN (B) on foldp. A row of dummy fingers lies above and below, shorter
# than the pair's since it only sets the surroundings.
def input_pair(x, base, reach):
    dummies = units("tail", ["tail"] * 12, ["tail"] * 12)
    rows = [row(base, x, "pmosHV", 2, 0.4, [dummies], [], tap_net="tail")]
    for pattern in ("ABBAABBAABBA", "BAABBAABBAAB"):
        drains = ["foldn" if unit == "A" else "foldp" for unit in pattern]
        gates = ["inp" if unit == "A" else "inn" for unit in pattern]
        strips, fingers = units("tail", drains, gates)
        rows.append(row(rows[-1]["top"], x, "pmosHV", 10, 0.4, [(strips, fingers)], [["foldn"], [], ["foldp"]],
                        ["inp", "inn"], tap_net="tail", reach=reach))
    rows.append(row(rows[-1]["top"], x, "pmosHV", 2, 0.4, [dummies], [], tap_net="tail"))
    return rows


# ---- loads and folding sources ----------------------------------------------
def loads(x, base):
    rows = []
    for pattern in ("PNNPPNNPPNNP", "NPPNNPPNNPPN"):
        strips, gates = units("vdd", ["loadp" if unit == "P" else "loadn" for unit in pattern], ["vbp"] * 12)
        rows.append(row(base, x, "pmosHV", 8, 1, [(strips, gates)], [["loadp"], ["loadn"]], ["vbp"]))
        base = rows[-1]["top"]
    return rows


# One side a row, in the row order foldp, foldn, foldn, foldp, so that each
# row carries one folding node and the two never run side by side. The
# vcmfb quarter takes pair places mirrored between the two sides.
FOLD_ROWS = [("foldp", (0, 4, 9)), ("foldn", (0, 5, 9)), ("foldn", (2, 7)), ("foldp", (2, 7))]


def folding_sources(x, base):
    rows = []
    for drain, vcmfb in FOLD_ROWS:
        gates = ["vcmfb" if s in vcmfb else "vbn" for s in range(10)]
        strips, fingers = units("vss", [drain] * 10, gates)
        rows.append(row(base, x, "nmosHV", 8, 3, [(strips, fingers)], [[drain]], ["vbn", "vcmfb"]))
        base = rows[-1]["top"]
    return rows


# ---- steering switches ------------------------------------------------------
# Each steering pair shares its unit strip and each dump pair its vss strip.
# The select lines leave straight down in Metal3 to the bottom edge.
def switches(x, base, bottom, reach):
    steer = (["unitx", "foldn", "unit0", "foldp", "unit1", "foldn", "unit2", "foldp", "unit3", "foldn", "unit4", "foldp"],
             ["selx", "seln0", "selp0", "selp1", "seln1", "seln2", "selp2", "selp3", "seln3", "seln4", "selp4"])
    dumps = [([a, "vss", b], [f"dump{a[4:]}", f"dump{b[4:]}"]) for a, b in
             (("unit0", "unit1"), ("unit2", "unit3"), ("unit4", "unitx"))]
    levels = [["foldp"], ["unit0"], ["unit1"], ["unit2"], ["foldn"], ["unit3"], ["unit4"], ["unitx"]]
    return [row(base, x, "nmosHV", 1, 0.6, [steer] + dumps, levels, select_to=bottom, reach=reach)]


# ---- floorplan --------------------------------------------------------------
# Left column, bottom up: input pair, tail cascode, trim cascodes, tail array.
# Right column: steering switches, folding sources, NMOS cascodes, load
# cascodes, loads. Metal2 runs along the rows, Metal3 across them and Metal4
# between the columns. The unit lines drop from the trim cascodes to the
# switches in the gap beside the pair. The pair's well sits 4 um from the vdd
# well, for NW.b1 and for NBL.d from the ntaps' nBuLay.
LEFT, RIGHT = 1.5, 42.0
SWITCHES    = RIGHT + 8.0
UNIT_X      = {"unit0": 34.5, "unit1": 35.4, "unit2": 36.3, "unit3": 37.2, "unit4": 38.1, "unitx": 39.0}
LEFT_LINES  = {"vdd": 1.0, "tailc": 2.5, "tail": 4.0, "inp": 7.0, "inn": 9.5, "vbpc": 12.0, "vbp": 34.0,
               "ns3": 6.0, "ns4": 10.0, "ns2": 16.5, "ns1": 22.5, "ns0": 25.35, "nsx": 29.6,
               "foldn": 24.0, "foldp": 26.5}
RIGHT_LINES = {"vss": 1.0, "foldp": 2.5, "outp": 4.0, "foldn": 5.5, "outn": 7.0, "loadp": 8.5, "loadn": 10.0,
               "vbnc": 12.0, "vbn": 13.5, "vcmfb": 15.0, "vbpc": 16.5, "vbp": 18.0, "vdd": 19.5}
FOLD_Y      = {"foldp": 30.0, "foldn": 32.0}

pair = input_pair(LEFT, 2.0, {net: [LEFT + LEFT_LINES[net] + 0.3] for net in FOLD_Y})
cascode = stack([tail_cascode_row, tail_cascode_row], LEFT, pair[-1]["top"] + 4.0)
cascode += trim_cascode_rows(LEFT, cascode[-1]["top"], {net: x + 0.3 for net, x in UNIT_X.items()})
tail = stack([tail_row(r) for r in range(8)], LEFT, cascode[-1]["top"])

# The switch row's tracks, its tie's among them, reach the lines to its left,
# so that its vss joins in metal and not only through the substrate.
steer = switches(SWITCHES, 2.0, -4.0, {**{net: [x - 0.3] for net, x in UNIT_X.items()},
                                       **{net: [RIGHT + RIGHT_LINES[net] - 0.3] for net in ("foldp", "foldn", "vss")}})
source = folding_sources(RIGHT, steer[-1]["top"])
ncascode = cross_quad(RIGHT, source[-1]["top"], "nmosHV", 6, 1.2, 3, "vbnc", ["foldp", "foldn"],
                      [["foldp"], ["outp"], ["outn"], ["foldn"]])
pcascode = cross_quad(RIGHT, ncascode[-1]["top"] + 3.0, "pmosHV", 8, 1, 6, "vbpc", ["loadp", "loadn"],
                      [["outp"], ["outn"], ["loadp"], ["loadn"]])
load = loads(RIGHT, pcascode[-1]["top"])

left_pmos = cascode + tail
right_pmos = pcascode + load
right_nmos = steer + source + ncascode
TOP    = max(tail[-1]["top"], load[-1]["top"]) + 1.5
EAST   = max(r["span"][1] for r in source) + 1.0
VBP_Y  = tail[-1]["top"] - 5.0
VBPC_Y = cascode[-1]["top"] + 5.5


def track_span(rows, net, *more):
    ends = [y for r in rows if net in r["tracks"] for y in r["tracks"][net]]
    ends += [y + side for y in more for side in (-0.5, 0.5)]
    return min(ends), max(ends)


def join(net, x, rows, *more):
    return trunk(net, x, *track_span(rows, net, *more))


# ---- Metal3 lines, left column ----------------------------------------------
for net in ("foldp", "foldn"):
    join(net, LEFT + LEFT_LINES[net], pair, FOLD_Y[net])
join("inp", LEFT + LEFT_LINES["inp"], pair)
join("inn", LEFT + LEFT_LINES["inn"], pair)
join("tail", LEFT + LEFT_LINES["tail"], pair + cascode[:2])
join("vdd", LEFT + LEFT_LINES["vdd"], left_pmos, TOP + 1.0)
join("tailc", LEFT + LEFT_LINES["tailc"], left_pmos)
join("vbpc", LEFT + LEFT_LINES["vbpc"], cascode, VBPC_Y + 0.2)
join("vbp", LEFT + LEFT_LINES["vbp"], tail, VBP_Y)
for net in ("ns0", "ns1", "ns2", "ns3", "ns4", "nsx"):
    join(net, LEFT + LEFT_LINES[net], cascode[2:] + tail)
for net, x in UNIT_X.items():
    join(net, x, steer + cascode)

# ---- Metal3 lines, right column ---------------------------------------------
join("vss", RIGHT + RIGHT_LINES["vss"], right_nmos, -2.5)
for net in ("foldp", "foldn"):
    join(net, RIGHT + RIGHT_LINES[net], right_nmos, FOLD_Y[net])
for net in ("outp", "outn"):
    join(net, RIGHT + RIGHT_LINES[net], ncascode + pcascode)
for net in ("loadp", "loadn"):
    join(net, RIGHT + RIGHT_LINES[net], right_pmos)
join("vbnc", RIGHT + RIGHT_LINES["vbnc"], ncascode)
join("vbn", RIGHT + RIGHT_LINES["vbn"], source)
join("vcmfb", RIGHT + RIGHT_LINES["vcmfb"], source)
join("vbpc", RIGHT + RIGHT_LINES["vbpc"], pcascode, VBPC_Y)
join("vbp", RIGHT + RIGHT_LINES["vbp"], load, VBP_Y)
join("vdd", RIGHT + RIGHT_LINES["vdd"], right_pmos, TOP + 1.0)

# ---- Metal4 rails and links -------------------------------------------------
rect("m4", 0.0, TOP, EAST, TOP + RAIL, "vdd")
rect("m4", 0.0, -2.5, EAST, -2.5 + RAIL, "vss")
for net, y in (*FOLD_Y.items(), ("vbpc", VBPC_Y), ("vbp", VBP_Y)):
    size = width(net) / 2 + 0.05
    rect("m4", LEFT + LEFT_LINES[net] - size, y - size, RIGHT + RIGHT_LINES[net] + size, y + size, net)

# ---- port labels ------------------------------------------------------------
label("m4", "vdd", EAST / 2, TOP + RAIL / 2)
label("m4", "vss", EAST / 2, -1.5)
label("m4", "vbp", RIGHT - 2.0, VBP_Y)
label("m4", "vbpc", RIGHT - 2.0, VBPC_Y)
for net in ("inp", "inn"):
    label("m3", net, LEFT + LEFT_LINES[net], track_span(pair, net)[0] + 0.2)
for net in ("outp", "outn", "vbnc"):
    label("m3", net, RIGHT + RIGHT_LINES[net], track_span(ncascode, net)[0] + 0.2)
for net in ("vbn", "vcmfb"):
    label("m3", net, RIGHT + RIGHT_LINES[net], track_span(source, net)[0] + 0.2)
for net, x in steer[0]["selects"].items():
    label("m3", net, x, -3.8)


# ---- vias -------------------------------------------------------------------
# Every overlap of two metals on one net gets a via array held 0.05 inside
# both metals, at the 0.29 spacing that large arrays need (V1.b1).
def drop_vias():
    for lower, cut, upper in METAL_STACK:
        placed = []
        for (layer, net), boxes in sorted(wires.items()):
            if layer != lower or (upper, net) not in wires:
                continue
            below = pya.Region([box.to_itype(layout.dbu) for box in boxes]).merged()
            above = pya.Region([box.to_itype(layout.dbu) for box in wires[upper, net]]).merged()
            for part in (below & above).sized(-50).decompose_trapezoids_to_region().each():
                cuts(cut, part.bbox().to_dtype(layout.dbu), 0.19, 0.29, placed)


drop_vias()

# ---- wells and thick oxide --------------------------------------------------
# The pair has an NWell of its own on net tail. One thick-oxide shape covers
# the whole core, since every device is an sg13_hv one.
for rows in (left_pmos, right_pmos, pair):
    rect("nwell", min(r["span"][0] for r in rows) - 0.7, rows[0]["base"] - 0.7,
         max(r["span"][1] for r in rows) + 0.7, rows[-1]["top"] + 0.3)
extent = top.dbbox()
rect("tgo", extent.left - 1.0, extent.bottom - 1.0, extent.right + 1.0, extent.top + 1.0)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
