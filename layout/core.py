#!/usr/bin/env python3
"""Matched cells of the replica loop (a0_cell, divider, copy_cell), drawn from the SG13G2 PCells."""

import argparse
import os
import pathlib
import re
import sys

KLAYOUT_PYTHON = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("a0_cell", "divider", "copy_cell")

# Device sizes are read from spice/{cell}.sp, so a size change there needs no edit here.
# Spacing and wiring (um)
GAP = 0.6
WIRE = 0.5
TRACK = 0.6
TRACK_PITCH = 1.4
DIVIDER_SPACE = 1.0
COPY_COLUMNS = 16

# Series branches of the divider from left to right. Outer and inner branches alternate in a
# mirror-symmetric order, so each segment has its centroid in the middle of the row.
DIVIDER_ORDER = ("feed upper1 inner1 lower1 inner6 upper2 inner2 lower2 inner7 inner3 "
                 "inner8 lower3 inner4 upper3 inner9 lower4 inner5 upper4 return").split()

# Rows of the copy cell's pair array, bottom to top: A is the device on inp, B the one on inn.
# Both sides share one centroid in y, and each has one of the two edge rows.
COPY_PATTERN = "ABBABAAB"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
MICRONS = {"": 1e6, "f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "meg": 1e12}


# netlists

def spice_number(text):
    """A SPICE length in um: 4.58u, 4.58e-6 and 4580n are all 4.58."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * MICRONS[match.group(2)]


def read_subckt(name, path=None):
    """Ports and instances ({name: (nodes, model, params)}) of one subcircuit."""
    path = path or ROOT / "spice" / f"{name}.sp"
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            devices[keyword] = (plain[:-1], plain[-1], params)
    if ports is None or not devices:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, devices


def sizes(params, *keys):
    """PCell parameters in um, as the kit's PCells take them."""
    return {key: f"{round(spice_number(params[key]), 3)}u" for key in keys}


# drawing

class Variant:
    """A PCell built once, with its terminals read back from its metal and poly."""

    def __init__(self, layout, kind, params):
        self.kind = kind
        self.cell = layout.create_cell(kind, "SG13_dev", params)
        if self.cell is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        self.bbox = self.cell.dbbox()
        shapes = {}
        for name in ("Metal1", "Metal2", "GatPoly"):
            index = layout.layer(*LAYERS[name])
            shapes[name] = sorted((shape.dbbox() for shape in self.cell.shapes(index).each()),
                                  key=lambda box: (box.center().y, box.center().x))
        self.pins = {}
        if kind in ("rppd", "rhigh"):
            self.pins = {"a": shapes["Metal1"][0], "b": shapes["Metal1"][-1]}
        elif kind == "npn13G2":
            self.pins = {"b": shapes["Metal1"][0], "c": shapes["Metal1"][-1], "e": shapes["Metal2"][0]}
        elif kind == "nmosHV":
            strips = sorted(shapes["Metal1"], key=lambda box: box.center().x)
            fingers = sorted(shapes["GatPoly"], key=lambda box: box.center().x)
            self.pins = {f"sd{i}": box for i, box in enumerate(strips)}
            self.pins.update({f"g{i}": box for i, box in enumerate(fingers)})


class Placed:
    def __init__(self, variant, trans):
        self.variant = variant
        self.trans = trans

    def pin(self, name):
        return self.variant.pins[name].transformed(self.trans)

    @property
    def bbox(self):
        return self.variant.bbox.transformed(self.trans)


class Sheet:
    """One top cell: PCell placement, rectangles, via stacks and port labels."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.variants = {}

    # Each PCell variant is built once and then placed as often as needed: the kit's PCell
    # code is slow, and it must not run in parallel.
    def variant(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = Variant(self.layout, kind, params)
        return self.variants[key]

    def place(self, kind, x, y, mirror=False, **params):
        variant = self.variant(kind, **params)
        trans = pya.DCplxTrans(1, 180, True, x, y) if mirror else pya.DCplxTrans(x, y)
        self.cell.insert(pya.DCellInstArray(variant.cell.cell_index(), trans))
        return Placed(variant, trans)

    def rect(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(value / 0.005) * 0.005 for value in (x1, y1, x2, y2))
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def hwire(self, layer, x1, x2, y, width=WIRE):
        y = round(y, 2)
        return self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        x = round(x, 2)
        return self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        x, y = round(x, 2), round(y, 2)
        self.place("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)

        # A one-cut stack leaves its inner metals under the minimum area (M2.d to M4.d).
        # The pads are flat, so they clear an npn13G2 emitter strap by 0.25 um.
        for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            self.rect(layer, x - 0.38, y - 0.1, x + 0.38, y + 0.1)

    def elbow(self, layer, start, end):
        """Metal from box start straight up or down to the height of box end, then across to it."""
        self.rect(layer, start.left, start.center().y, start.right, end.center().y)
        self.rect(layer, min(start.left, end.left), end.bottom, max(start.right, end.right), end.top)

    def label(self, text, layer, box):
        pin = self.layout.layer(LAYERS[layer][0], 2)
        self.cell.shapes(pin).insert(box)
        self.cell.shapes(pin).insert(pya.DText(text, box.center().x, box.center().y))

    def substrate_tie(self, x, y, size=1.0):
        """ptap1 centred at (x, y); returns its box."""
        return self.place("ptap1", x - size / 2, y - size / 2, w=f"{size}u", l=f"{size}u").bbox


def tail_device(sheet, params, centre_x, top):
    """nmosHV under `top`, fingers strapped in poly above the channel, drains on Metal2, sources below."""
    size = sizes(params, "w", "l")
    fingers = int(params.get("ng", 1))
    variant = sheet.variant("nmosHV", ng=fingers, **size)
    mos = sheet.place("nmosHV", centre_x - variant.bbox.center().x, top - 1.2 - variant.bbox.top,
                      ng=fingers, **size)
    strips = [mos.pin(f"sd{i}") for i in range(fingers + 1)]
    gates = [mos.pin(f"g{i}") for i in range(fingers)]
    active_top, active_bottom = strips[0].top, strips[0].bottom

    # gate strap, one contact a finger
    sheet.rect("GatPoly", gates[0].left, active_top + 0.18, gates[-1].right, active_top + 0.62)
    sheet.rect("ThickGateOx", mos.bbox.left, active_top, mos.bbox.right, active_top + 0.9)
    for gate in gates:
        x = gate.center().x
        sheet.rect("Cont", x - 0.08, active_top + 0.32, x + 0.08, active_top + 0.48)
    gate = sheet.rect("Metal1", gates[0].left, active_top + 0.27, gates[-1].right, active_top + 0.53)

    drain_y = active_top - 0.6
    drains = strips[1::2]
    for strip in drains:
        sheet.via(strip.center().x, drain_y, "Metal1", "Metal2")
    drain = sheet.hwire("Metal2", drains[0].center().x - 0.2, drains[-1].center().x + 0.2, drain_y)

    source_y = active_bottom - 0.9
    for strip in strips[0::2]:
        sheet.rect("Metal1", strip.left, source_y, strip.right, active_bottom)
    source = sheet.rect("Metal1", strips[0].left, source_y - 0.3, strips[-1].right, source_y)
    return {"gate": gate, "drain": drain, "source": source, "bbox": mos.bbox}


def series_chains(devices, order, prefix="xr"):
    """Units of each named branch in series order, checked for a shared node between neighbours."""
    chains, used = [], set()
    for branch in order:
        units = [name for name in devices if re.fullmatch(f"{prefix}{branch}([a-z]|[0-9]+)?", name)]
        if not units:
            raise ValueError(f"no units in branch {branch}")
        for first, second in zip(units, units[1:]):
            if not set(devices[first][0][:2]) & set(devices[second][0][:2]):
                raise ValueError(f"{first} and {second} are not in series")
        chains.append(units)
        used.update(units)
    return chains, used


def orient(devices, chains, first_side="bottom"):
    """(unit, bottom node, top node) in row order, so that series neighbours meet on one side."""
    side, row = {}, []
    for units in chains:
        nodes = devices[units[0]][0][:2]
        shared = set(nodes) & set(devices[units[1]][0][:2]) if len(units) > 1 else set()
        start = next(node for node in nodes if node not in shared)
        for name in units:
            a, b = devices[name][0][:2]
            if name != units[0]:
                previous = row[-1]
                link = a if a in previous[1:] else b
                other = b if link == a else a
                row.append((name, other, link) if link == previous[2] else (name, link, other))
            else:
                other = b if start == a else a
                bottom = side.get(start, first_side) == "bottom"
                row.append((name, start, other) if bottom else (name, other, start))
        for name, bottom, top in row[-len(units):]:
            for node, where in ((bottom, "bottom"), (top, "top")):
                if side.setdefault(node, where) != where:
                    raise ValueError(f"node {node} ends on both sides of the row")
    return row


def resistor_row(sheet, row, size, x, y, pitch, keep=()):
    """Resistors side by side; series links strapped in Metal1. Returns the other pins by side."""
    pins = {"bottom": [], "top": []}
    for i, (name, bottom, top) in enumerate(row):
        placed = sheet.place("rppd", x + i * pitch, y, **size)
        pins["bottom"].append((bottom, placed.pin("a")))
        pins["top"].append((top, placed.pin("b")))
    free = {}
    for where, boxes in pins.items():
        count = {}
        for node, _ in boxes:
            count[node] = count.get(node, 0) + 1
        free[where] = []
        for i, (node, box) in enumerate(boxes):
            after = boxes[i + 1] if i + 1 < len(boxes) else (None, None)
            before = boxes[i - 1] if i > 0 else (None, None)
            if node and count[node] == 2 and node not in keep and node in (after[0], before[0]):
                if after[0] == node:
                    sheet.rect("Metal1", box.left, box.bottom, after[1].right, box.top)
            elif node:
                free[where].append((node, box))
    return free


def channels(sheet, free, low, high, ports):
    """One Metal3 track a node in the channels under `low` and over `high`, Metal2 drops from the pins."""
    tracks = {}
    for where, edge, direction in (("bottom", low, -1), ("top", high, 1)):
        nodes = list(dict.fromkeys(node for node, _ in free[where]))
        tracks[where] = {node: edge + direction * k * TRACK_PITCH for k, node in enumerate(nodes)}
        for node, box in free[where]:
            x, y, track = box.center().x, box.center().y, tracks[where][node]
            sheet.via(x, y, "Metal1", "Metal2", columns=3)
            sheet.vwire("Metal2", x, min(y, track), max(y, track))
            sheet.via(x, track, "Metal2", "Metal3")
        for node, y in tracks[where].items():
            xs = [box.center().x for name, box in free[where] if name == node]
            line = sheet.hwire("Metal3", min(xs) - 0.5, max(xs) + 0.5, y, TRACK)
            if node in ports:
                sheet.label(node, "Metal3", line)
    return tracks


# A/0 cell

def draw_a0_cell():
    ports, devices = read_subckt("a0_cell")
    sheet = Sheet("a0_cell")
    nodes = {name: device[0] for name, device in devices.items()}
    if nodes["xq1"][:3] != ["outn", "inp", "tail"] or nodes["xq2"][:3] != ["outp", "inn", "tail"]:
        raise ValueError("a0_cell: the pair is not wired as drawn")
    nx = int(devices["xq1"][2].get("nx", 1))
    load = sizes(devices["xrlp"][2], "w", "l")
    if sizes(devices["xrln"][2], "w", "l") != load or int(devices["xq2"][2].get("nx", 1)) != nx:
        raise ValueError("a0_cell: pair or loads are not matched")

    # pair, mirrored about x = 0, loads above the collectors
    npn = sheet.variant("npn13G2", Nx=nx)
    half = npn.bbox.width() / 2 + GAP / 2
    q1 = sheet.place("npn13G2", -half - npn.bbox.center().x, 0, Nx=nx)
    q2 = sheet.place("npn13G2", half + npn.bbox.center().x, 0, mirror=True, Nx=nx)
    resistor = sheet.variant("rppd", **load)
    lift = npn.bbox.top + GAP - resistor.bbox.bottom
    tops = []
    for device, side in ((q1, "outn"), (q2, "outp")):
        placed = sheet.place("rppd", device.bbox.center().x - resistor.bbox.center().x, lift, **load)
        collector, bottom = device.pin("c"), placed.pin("a")
        sheet.rect("Metal1", bottom.left, collector.bottom, bottom.right, bottom.top)
        sheet.label(side, "Metal1", pya.DBox(bottom.left, collector.top, bottom.right, collector.top + 0.5))
        tops.append(placed.pin("b"))
    sheet.label("vcc", "Metal1", sheet.rect("Metal1", tops[0].left, tops[0].bottom, tops[1].right, tops[0].top))
    sheet.label("inp", "Metal1", q1.pin("b"))
    sheet.label("inn", "Metal1", q2.pin("b"))

    # tail under the pair, its drain tied to both emitter straps
    e1, e2 = q1.pin("e"), q2.pin("e")
    sheet.rect("Metal2", e1.right - 0.5, e1.bottom, e2.left + 0.5, e1.top)
    tail = tail_device(sheet, devices["xmt"][2], 0, min(q1.bbox.bottom, q2.bbox.bottom) - GAP)
    sheet.vwire("Metal2", 0, tail["drain"].bottom, e1.center().y, width=1.0)

    # degeneration under the sources
    rs_size = sizes(devices["xrs"][2], "w", "l")
    degeneration = sheet.variant("rppd", **rs_size)
    rs = sheet.place("rppd", -degeneration.bbox.center().x,
                     tail["source"].bottom - GAP - degeneration.bbox.top, **rs_size)
    rs_top, rs_bottom = rs.pin("b"), rs.pin("a")
    sheet.rect("Metal1", rs_top.left, rs_top.bottom, rs_top.right, tail["source"].top)

    # gate filter: rhigh up to biasn, MIM down to ground
    gate = tail["gate"]
    rg_size = sizes(devices["xrgate"][2], "w", "l")
    filter_resistor = sheet.variant("rhigh", **rg_size)
    rg = sheet.place("rhigh", tail["bbox"].right + GAP + 0.4 - filter_resistor.bbox.left,
                     gate.bottom - 1.0 - filter_resistor.pins["b"].top, **rg_size)
    rg_top = rg.pin("b")
    sheet.rect("Metal1", rg_top.left, rg_top.bottom, rg_top.left + 0.5, gate.top)
    sheet.label("biasn", "Metal1", rg.pin("a"))

    cap_size = sizes(devices["xcgate"][2], "w", "l")
    cap = sheet.variant("cmim", **cap_size)
    plate = sheet.place("cmim", rg.bbox.right + 3.0 - cap.bbox.left, gate.top + 1.0 - cap.bbox.top, **cap_size).bbox
    stack_x, stack_y = plate.left - 2.5, gate.center().y
    sheet.rect("Metal1", gate.right - 0.3, gate.bottom, stack_x + 0.5, gate.top)
    sheet.via(stack_x, stack_y, "Metal1", "TopMetal1")
    sheet.rect("TopMetal1", stack_x - 0.9, stack_y - 0.9, plate.left + 3.0, stack_y + 0.9)

    # ground rail: degeneration, bottom plate and substrate ties
    rail_y = min(rs_bottom.bottom, plate.bottom) - 1.5
    ground = sheet.rect("Metal1", q1.bbox.left, rail_y - 0.5, max(plate.right, q2.bbox.right), rail_y + 0.5)
    sheet.rect("Metal1", rs_bottom.left, rail_y, rs_bottom.right, rs_bottom.top)
    sheet.rect("Metal5", plate.center().x - 1.0, rail_y, plate.center().x + 1.0, plate.bottom + 0.6)
    sheet.via(plate.center().x, rail_y, "Metal1", "Metal5", columns=2)
    for x in (q1.bbox.left + 1.0, plate.right - 1.0):
        sheet.substrate_tie(x, rail_y)
    tie_x, tie_y = tail["bbox"].left - 1.5, tail["bbox"].center().y
    sheet.substrate_tie(tie_x, tie_y)
    sheet.vwire("Metal1", tie_x, rail_y, tie_y)
    sheet.label("gnd", "Metal1", ground)
    check_ports(sheet, ports)
    return sheet


# divider

def draw_divider():
    ports, devices = read_subckt("divider")
    sheet = Sheet("divider")
    size_set = {tuple(sizes(params, "w", "l").items()) for _, model, params in devices.values()}
    if len(size_set) != 1 or any(model != "rppd" for _, model, _ in devices.values()):
        raise ValueError("divider: every unit must be one rppd size")
    size = dict(size_set.pop())
    unit = sheet.variant("rppd", **size)
    pitch = unit.pins["a"].width() + DIVIDER_SPACE

    chains, used = series_chains(devices, DIVIDER_ORDER)
    if used != set(devices):
        raise ValueError(f"divider: units outside DIVIDER_ORDER: {sorted(set(devices) - used)}")
    row = [("dummy", "gnd", "gnd")] + orient(devices, chains) + [("dummy", "gnd", "gnd")]
    free = resistor_row(sheet, row, size, 0, 0, pitch, keep=ports)

    # dummies are shorted end to end, so LVS drops them
    for end in (0, -1):
        low, high = free["bottom"][end][1], free["top"][end][1]
        sheet.rect("Metal1", low.left, low.bottom, high.right, high.top)
    free["top"] = free["top"][1:-1]

    tracks = channels(sheet, free, unit.bbox.bottom - 1.0, unit.bbox.top + 1.0, ports)

    # substrate ties beyond both ends, on the ground track
    ground_y = tracks["bottom"]["gnd"]
    first, last = free["bottom"][0][1].center().x, free["bottom"][-1][1].center().x
    for x, reach in ((first - pitch, first), (last + pitch, last)):
        sheet.substrate_tie(x, ground_y)
        sheet.via(x, ground_y, "Metal1", "Metal3")
        sheet.hwire("Metal3", min(x, reach), max(x, reach), ground_y, TRACK)
    check_ports(sheet, ports)
    return sheet


# copy cell

def draw_copy_cell():
    ports, devices = read_subckt("copy_cell")
    sheet = Sheet("copy_cell")
    pair = {}
    for name, (nodes, model, params) in devices.items():
        if model == "npn13G2":
            if int(params.get("nx", 1)) != 1:
                raise ValueError(f"copy_cell: {name} is not Nx = 1")
            pair.setdefault(tuple(nodes[:4]), []).append(name)
    sides = {"A": ("outn", "inp", "tail", "gnd"), "B": ("outp", "inn", "tail", "gnd")}
    if set(pair) != set(sides.values()) or len(pair[sides["A"]]) != len(pair[sides["B"]]):
        raise ValueError(f"copy_cell: the pair array is not two equal sides: {sorted(pair)}")
    count = len(pair[sides["A"]])
    rows = 2 * count // COPY_COLUMNS
    if rows * COPY_COLUMNS != 2 * count or rows % len(COPY_PATTERN):
        raise ValueError(f"copy_cell: {count} a side does not fill rows of {COPY_COLUMNS} in {COPY_PATTERN}")
    pattern = COPY_PATTERN * (rows // len(COPY_PATTERN))

    # array without dummy devices; device (i, j) sits in column i and row j
    # The outer columns and rows are empty positions that set the buses' places. Each row holds one side, so its
    # two end devices are edge devices on both sides alike, and the row order gives each side one edge row. No
    # dummy npn13G2 is drawn: the extraction keeps every dummy, and each one cost four to five working devices'
    # CPU time in every whole-circuit run (32 dummies raised a carrier run from 89 s to 130 s).
    npn = sheet.variant("npn13G2", Nx=1)
    pitch_x, pitch_y = npn.bbox.width(), npn.bbox.height()
    origin_x, origin_y = -npn.bbox.left, -npn.bbox.bottom
    grid = {}
    for j in range(rows + 2):
        for i in range(COPY_COLUMNS + 2):
            x, y = origin_x + i * pitch_x, origin_y + j * pitch_y
            if i in (0, COPY_COLUMNS + 1) or j in (0, rows + 1):
                grid[i, j] = Placed(npn, pya.DCplxTrans(x, y))
            else:
                grid[i, j] = sheet.place("npn13G2", x, y, Nx=1)
    left, right = grid[0, 0].bbox.left, grid[COPY_COLUMNS + 1, 0].bbox.right
    bottom, top = grid[0, 0].bbox.bottom, grid[0, rows + 1].bbox.top

    # row lines on Metal3, one via a terminal
    lines = {}
    for j, side in enumerate(pattern, start=1):
        for i in range(1, COPY_COLUMNS + 1):
            device = grid[i, j]
            x = device.pin("c").center().x
            sheet.via(x, device.pin("c").center().y, "Metal1", "Metal3")
            sheet.via(x, device.pin("b").center().y, "Metal1", "Metal3")
            sheet.via(x, device.pin("e").center().y, "Metal2", "Metal3")
        first = grid[1, j]
        lines[j] = (side, first.pin("c").center().y, first.pin("b").center().y, first.pin("e").center().y)

    # buses on Metal2 beside the array: tail nearest, then collectors, then bases
    inner_x = grid[1, 1].pin("c").center().x - 0.5
    outer_x = grid[COPY_COLUMNS, 1].pin("c").center().x + 0.5
    bus_x = {}
    for k, (a_node, b_node) in enumerate((("tail", "tail"), ("outn", "outp"), ("inp", "inn"))):
        bus_x["A", a_node] = left - 1.5 - k * TRACK_PITCH
        bus_x["B", b_node] = right + 1.5 + k * TRACK_PITCH
    line_ys = [y for side, *ys in lines.values() for y in ys]
    tail_y = bottom - 1.5
    for (side, node), x in bus_x.items():
        sheet.vwire("Metal2", x, tail_y if node == "tail" else min(line_ys), max(line_ys), TRACK)
    for side, c_y, b_y, e_y in lines.values():
        collector, base = sides[side][:2]
        if side == "A":
            sheet.hwire("Metal3", bus_x["A", collector], outer_x, c_y, 0.36)
            sheet.hwire("Metal3", bus_x["A", base], outer_x, b_y, 0.36)
        else:
            sheet.hwire("Metal3", inner_x, bus_x["B", collector], c_y, 0.36)
            sheet.hwire("Metal3", inner_x, bus_x["B", base], b_y, 0.36)
        sheet.via(bus_x[side, collector], c_y, "Metal2", "Metal3")
        sheet.via(bus_x[side, base], b_y, "Metal2", "Metal3")
        sheet.hwire("Metal3", bus_x["A", "tail"], bus_x["B", "tail"], e_y, TRACK)
        for side_key in ("A", "B"):
            sheet.via(bus_x[side_key, "tail"], e_y, "Metal2", "Metal3")
    for (side, node), x in bus_x.items():
        if node != "tail":
            sheet.label(node, "Metal2", pya.DBox(x - TRACK / 2, max(line_ys) - 2.0, x + TRACK / 2, max(line_ys)))
    tail_line = sheet.hwire("Metal2", bus_x["A", "tail"] - TRACK / 2, bus_x["B", "tail"] + TRACK / 2, tail_y, TRACK)

    # loads over the array: the outn string split around the outp string, so both share a centroid
    chains, _ = series_chains(devices, ["ln", "lp"])
    negative, positive = chains
    if len(negative) != len(positive) or len(negative) % 2:
        raise ValueError("copy_cell: the load strings are not two equal, even strings")
    half = len(negative) // 2
    load_row = orient(devices, [negative[half:][::-1], positive, negative[:half][::-1]], first_side="top")
    size_set = {tuple(sizes(devices[name][2], "w", "l").items()) for name, _, _ in load_row}
    if len(size_set) != 1:
        raise ValueError("copy_cell: the loads are not matched")
    size = dict(size_set.pop())
    unit = sheet.variant("rppd", **size)
    pitch = unit.pins["a"].width() + DIVIDER_SPACE
    row_x = (left + right) / 2 - (len(load_row) * pitch - DIVIDER_SPACE) / 2 - unit.bbox.left
    row_y = top + 2 * TRACK_PITCH + GAP - unit.bbox.bottom
    free = resistor_row(sheet, load_row, size, row_x, row_y, pitch, keep=ports)
    tracks = channels(sheet, free, row_y + unit.bbox.bottom - 1.0, row_y + unit.bbox.top + 1.0, ["vcc"])
    for node, side in (("outn", "A"), ("outp", "B")):
        track = tracks["top"].get(node)
        if track is None:
            raise ValueError(f"copy_cell: {node} does not end on the top of the load row")
        pin_x = [box.center().x for name, box in free["top"] if name == node][0]
        bus = bus_x[side, node]
        sheet.hwire("Metal3", min(pin_x, bus), max(pin_x, bus), track, TRACK)
        sheet.vwire("Metal2", bus, max(line_ys), track, TRACK)
        sheet.via(bus, track, "Metal2", "Metal3")

    # tail device and its degeneration string under the array
    tail_name = next(name for name, device in devices.items() if device[1] == "sg13_hv_nmos")
    if devices[tail_name][0][:3] != ["tail", "biasn", "src"]:
        raise ValueError("copy_cell: the tail device is not wired as drawn")
    centre = (left + right) / 2
    tail = tail_device(sheet, devices[tail_name][2], centre, tail_line.bottom - GAP)
    drain = tail["drain"]
    sheet.vwire("Metal2", drain.right - 0.25, drain.bottom, tail_line.top)
    sheet.label("biasn", "Metal1", tail["gate"])

    chains, _ = series_chains(devices, ["s"])
    degeneration_row = orient(devices, chains, first_side="top")
    size = sizes(devices[degeneration_row[0][0]][2], "w", "l")
    unit = sheet.variant("rppd", **size)
    pitch = unit.pins["a"].width() + DIVIDER_SPACE
    row_x = centre - (len(degeneration_row) * pitch - DIVIDER_SPACE) / 2 - unit.bbox.left
    row_y = tail["source"].bottom - GAP - unit.bbox.top
    free = resistor_row(sheet, degeneration_row, size, row_x, row_y, pitch)
    ends = dict(free["bottom"] + free["top"])
    if set(ends) != {"src", "gnd"}:
        raise ValueError(f"copy_cell: the degeneration string ends on {sorted(ends)}")
    source = ends["src"]
    if source.center().y < row_y:
        raise ValueError("copy_cell: the degeneration string starts on its bottom side")
    sheet.elbow("Metal1", source, tail["source"])

    # ground rail under everything, with substrate ties at both lower corners
    ground_end = ends["gnd"]
    rail_y = row_y + unit.bbox.bottom - 1.5
    ground = sheet.hwire("Metal1", left, right, rail_y, 1.0)
    jog_x = ground_end.right + DIVIDER_SPACE
    sheet.rect("Metal1", ground_end.left, ground_end.bottom, jog_x + 0.25, ground_end.top)
    sheet.vwire("Metal1", jog_x, rail_y, ground_end.top)
    for i in (0, COPY_COLUMNS + 1):
        sheet.substrate_tie(grid[i, 0].pin("b").center().x, rail_y)

    # A tie on each side of the tail at its mid-height, strapped to the rail outside the degeneration row. The tail
    # stands on end far from the corner ties; these keep every part of its active area within the kit's 20 um of a
    # substrate tie (rule LU.b). One tie a side reaches both ends of the tail while its channel is under about 38 um
    # wide (22 um now). Ties and straps keep the 1.5 um from the device boxes that the A/0 cell's tie keeps.
    row_left = row_x + unit.bbox.left
    row_right = row_x + (len(degeneration_row) - 1) * pitch + unit.bbox.right
    tie_y = tail["bbox"].center().y
    right_x = jog_x if ground_end.center().x > centre else row_right + 1.5
    for tie_x, strap_x in ((tail["bbox"].left - 1.5, row_left - 1.5), (tail["bbox"].right + 1.5, right_x)):
        sheet.substrate_tie(tie_x, tie_y)
        sheet.hwire("Metal1", min(tie_x, strap_x) - 0.25, max(tie_x, strap_x) + 0.25, tie_y)
        sheet.vwire("Metal1", strap_x, rail_y, tie_y)
    sheet.label("gnd", "Metal1", ground)
    check_ports(sheet, ports)
    return sheet


def check_ports(sheet, ports):
    pin_layers = [sheet.layout.layer(LAYERS[metal][0], 2) for metal in METALS]
    labels = {shape.text_string for layer in pin_layers for shape in sheet.cell.shapes(layer).each()
              if shape.is_text()}
    if labels != set(ports):
        raise ValueError(f"{sheet.cell.name}: labels {sorted(labels)} against ports {sorted(ports)}")


def write(sheet, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    sheet.layout.write(str(path), options)


def picture(path, image, width=700):
    """PNG of a written GDS with the kit's layer colours."""
    view = pya.LayoutView()
    view.load_layout(str(path))
    view.load_layer_props(str(KLAYOUT_PYTHON.parent / "tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(120, min(width, int(width * box.height() / box.width())))
    view.save_image_with_options(str(image), width, height, 0, 0, 0, pya.DBox(), False)


DRAWERS = {"a0_cell": draw_a0_cell, "divider": draw_divider, "copy_cell": draw_copy_cell}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=pathlib.Path, nargs="?", default=ROOT / "build/gds")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), choices=CELLS)
    parser.add_argument("--png", type=pathlib.Path, help="also write layout_CELL.png into this folder")
    args = parser.parse_args()
    for name in args.cells:
        sheet = DRAWERS[name]()
        path = args.out / f"{name}.gds"
        write(sheet, path)
        box = sheet.cell.dbbox()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um, {path}")
        if args.png:
            args.png.mkdir(parents=True, exist_ok=True)
            picture(path, args.png / f"layout_{name}.png")


if __name__ == "__main__":
    main()
