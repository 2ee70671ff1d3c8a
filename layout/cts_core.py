#!/usr/bin/env python3
"""Layout of cts_core, placed from the devices of cells/cts_core.spice."""

import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

PORTS = ["VDDA", "VSS", "PBIAS", "VB", "VN", "VP", "CODE0", "CODE1", "CODE2", "CODE3"]

# GDS layers
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
PIN, TEXT = 2, 25

# wiring sizes (um)
GRID = 0.005
CUT = 0.19               # via
M1_PAD = (0.30, 0.32)    # kept at 0.3 wide, below the wide-line spacing of M1.e
MN_PAD = (0.29, 0.52)    # 0.144 um2 of Mn.d
WIRE = 0.24              # M2 to M4 tracks and stubs
PITCH = 0.55             # of tracks and stubs
STUB_END = 0.1           # track past its last via
CONT_SIZE, POLY_OVER_CONT = 0.16, 0.07

# array
STRING_GAP = 1.0         # between strings of a row
SIDE_GAP = 1.0           # rows to the side dummies, dummies to the tie ring
LU_REACH = 18.0          # N+ to the nearest tie, 2 um inside LU.b
TIE_WIDTH = 0.36
ROW_SPACE = 0.36         # poly bar to the next row's poly
END_TRACK = 0.6          # least space from an end strip to its track
INNER_TRACK = 0.5        # from a track to the next strip

# periphery
DEVICE_GAP = 0.8
WELL_MARGIN = 0.6        # NWell around P devices
SECTION_GAP = 3.0        # P devices to N devices, across the NWell edge
CHANNEL_MARGIN = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return f"{round(value, 4):g}u"


def value_of(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text.strip())
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# netlist

def read_netlist(path):
    devices, ports = [], None
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0].lower().startswith("x") and len(fields) >= 6:
            params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            device = {"name": fields[0][1:], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
                      "model": fields[5], "w": value_of(params["w"]), "l": value_of(params["l"]),
                      "ng": int(params.get("ng", 1))}
            # A fingered M6 device is drawn as one K unit a finger, for the common centroid; LVS merges
            # the parallel units back into it.
            if device["name"].startswith("m6_") and device["ng"] > 1:
                devices += [dict(device, name=f"{device['name']}_{finger}", w=device["w"] / device["ng"], ng=1)
                            for finger in range(device["ng"])]
            else:
                devices.append(device)
    return ports, devices


def chains(devices, ports):
    """Series stacks as chains, joined through nets that meet exactly two devices of one gate and size."""
    users = defaultdict(list)
    for device in devices:
        for end in "ds":
            users[device[end]].append(device)
    gates = {device["g"] for device in devices}
    key = lambda device: (device["model"], device["g"], device["w"], device["l"], device["ng"])
    inner = {net for net, pair in users.items()
             if len(pair) == 2 and net not in ports and net not in gates and key(pair[0]) == key(pair[1])}
    found, used = [], set()
    for device in devices:
        if device["name"] in used:
            continue
        # the whole chain, then its end whose drain is outer
        members, todo = {device["name"]: device}, [device]
        while todo:
            here = todo.pop()
            for end in "ds":
                if here[end] in inner:
                    for other in users[here[end]]:
                        if other["name"] not in members:
                            members[other["name"]] = other
                            todo.append(other)
        ends = [one for one in members.values() if sum(one[end] in inner for end in "ds") <= 1]
        start = next((one for one in ends if one["d"] not in inner), ends[0])
        nets = [start["d"] if start["d"] not in inner else start["s"]]
        order, here = [], start
        while here is not None:
            order.append(here)
            used.add(here["name"])
            far = here["s"] if here["d"] == nets[-1] else here["d"]
            nets.append(far)
            here = next((other for other in users[far] if far in inner and other["name"] not in used), None)
        found.append({"name": order[0]["name"], "model": order[0]["model"], "gate": order[0]["g"],
                      "w": order[0]["w"] / order[0]["ng"], "l": order[0]["l"], "series": len(order),
                      "fingers": order[0]["ng"], "nets": nets, "members": [one["name"] for one in order]})
    return found


def group_of(chain):
    name = chain["name"]
    for pattern, group in [(r"m5base", "base"), (r"m5b(\d+)_", r"b\1"), (r"m6_", "m6"), (r"m7_", "m7"),
                           (r"m[12]_", "mirror"), (r"m3", "m3"), (r"m4", "m4"), (r"t[gv]\d", "switch"),
                           (r"in[pn]", "inverter"), (r"ftail", "tail"), (r"f(in|out)$", "pair"),
                           (r"f(diode|mirror)$", "load")]:
        match = re.match(pattern, name)
        if match:
            return match.expand(group)
    sys.exit(f"cts_core.py: no placement rule for device {name}")


# drawing

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("cts_core")
        self.devices = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                          snap(max(x1, x2)), snap(max(y1, y2))))

    def centred(self, spec, x, y, width, height):
        self.box(spec, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, level, x, y, lower=True, upper=True):
        """Via from metal level to level + 1, with pads where no wire of WIRE width covers it."""
        self.centred(VIA[level], x, y, CUT, CUT)
        for metal, pad in ((level, lower), (level + 1, upper)):
            if pad is True:
                pad = M1_PAD if metal == 1 else MN_PAD
            if pad:
                self.centred(METAL[metal], x, y, *pad)

    def stack(self, x, y, top):
        for level in range(1, top):
            self.via(level, x, y, upper=(WIRE, 0.6) if level == top - 1 else True)

    def strip_area(self, device, x, y, index):
        """M1 of an unwired strip grown to the least area of M1.d."""
        strip_x, bottom, top = device["strips"][index]
        grow = max(0.0, (0.09 / 0.16 - (top - bottom)) / 2 + 0.01)
        self.box(METAL[1], x + strip_x - 0.08, y + bottom - grow, x + strip_x + 0.08, y + top + grow)

    def device(self, model, width, length, fingers):
        """A kit PCell and the places of its diffusion strips and gate fingers."""
        key = (model, width, length, fingers)
        if key not in self.devices:
            kind = "pmos" if "pmos" in model else "nmos"
            cell = self.layout.create_cell(kind, "SG13_dev", {"w": um(width * fingers), "l": um(length), "ng": str(fingers)})
            if cell is None:
                sys.exit(f"cts_core.py: the kit's {kind} PCell is not available")
            boxes = lambda spec: sorted({(box.left, box.bottom, box.right, box.top) for box in
                                         (shape.dbbox() for shape in cell.each_shape(self.layer(spec)))})
            strips = boxes(METAL[1])
            poly = boxes(GATPOLY)
            active = cell.dbbox_per_layer(self.layer(ACTIV))
            self.devices[key] = {"cell": cell, "strips": [((x1 + x2) / 2, y1, y2) for x1, y1, x2, y2 in strips],
                                 "fingers": [(x1, x2) for x1, _, x2, _ in poly], "poly_top": max(y2 for *_, y2 in poly),
                                 "poly_bottom": min(y1 for _, y1, _, _ in poly), "active": active}
        return self.devices[key]

    def place(self, device, x, y):
        self.top.insert(db.DCellInstArray(device["cell"].cell_index(), db.DTrans(snap(x), snap(y))))

    def gate_bar(self, device, x, y, pad_x, pad_y):
        """Poly joining every finger, with a contact and M1 pad at (pad_x, pad_y)."""
        fingers = device["fingers"]
        left = min(fingers[0][0] + x, pad_x - CONT_SIZE / 2 - POLY_OVER_CONT)
        right = max(fingers[-1][1] + x, pad_x + CONT_SIZE / 2 + POLY_OVER_CONT)
        top = pad_y + CONT_SIZE / 2 + POLY_OVER_CONT + 0.03
        self.box(GATPOLY, left, device["poly_top"] + y, right, top)
        self.centred(CONT, pad_x, pad_y, CONT_SIZE, CONT_SIZE)
        self.centred(METAL[1], pad_x, pad_y, *M1_PAD)

    def label(self, metal, text, x, y, width, height):
        self.centred((METAL[metal][0], PIN), x, y, width, height)
        self.top.shapes(self.layer((METAL[metal][0], TEXT))).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def gate_pad_height(device):
    """Centre of the gate contact above the strips, clear of an M1 stub across the active."""
    middle = (device["strips"][0][1] + device["strips"][0][2]) / 2
    return snap(max(device["poly_top"] + POLY_OVER_CONT + CONT_SIZE / 2 + 0.01,
                    middle + M1_PAD[1] / 2 + 0.18 + M1_PAD[1] / 2 + 0.01))


# K array: rows of unit strings, each group point-symmetric about the array's centre

def array_items(array_chains, length):
    """Pairs of strings of one group, placed point-mirrored, and the odd string of each group."""
    groups = defaultdict(list)
    for chain in array_chains:
        groups[chain["group"]].append(chain)
    singles, pairs = [], []
    for group in sorted(groups):
        members = groups[group]
        if len(members) % 2:
            singles.append(members.pop(len(members) // 2))
        count = len(members) // 2
        # groups interleaved in proportion along the fill, which runs from the middle out
        pairs += [((index + 0.5) / count, group, members[2 * index], members[2 * index + 1]) for index in range(count)]
    pairs.sort(key=lambda pair: (-length(pair[2]), pair[0], pair[1]))
    singles.sort(key=lambda chain: (-length(chain), chain["group"]))
    return [pair[2:] for pair in pairs], singles


def pack(pairs, singles, length, width, rows):
    """Places (row, left, chain, turned), row 0 at the top; None if they do not fit."""
    taken = [[] for _ in range(rows)]
    placed = []

    def fits(row, left, size):
        return (left > -1e-6 and left + size < width + 1e-6 and
                all(left + size + STRING_GAP < a + 1e-6 or left > b + STRING_GAP - 1e-6 for a, b in taken[row]))

    def put(row, left, size, chain, turned):
        taken[row].append((left, left + size))
        placed.append((row, left, chain, turned))

    middle = rows // 2
    order = [middle] + [row for step in range(1, rows) for row in (middle - step, middle + step) if 0 <= row < rows]
    # odd strings centred on the middle row and the rows either side of it
    if len(singles) > len(order):
        return None
    for chain, row in zip(singles, order):
        left = (width - length(chain)) / 2
        if not fits(row, left, length(chain)):
            return None
        put(row, left, length(chain), chain, False)
    upper = [row for row in order if row <= rows - 1 - row]
    for first, second in pairs:
        size = length(first)
        done = False
        for row in upper:
            partner = rows - 1 - row
            blocked = taken[row] + [(width - b, width - a) for a, b in taken[partner]]
            for left in sorted({0.0} | {b + STRING_GAP for _, b in blocked}):
                if row == partner and left + size + STRING_GAP > width - left - size + 1e-6:
                    continue
                if fits(row, left, size) and fits(partner, width - left - size, size):
                    put(row, left, size, first, False)
                    put(partner, width - left - size, size, second, True)
                    done = True
                    break
            if done:
                break
        if not done:
            return None
    return placed


def bands_of(rows, most):
    """Rows of each band between tie rows, the same read from either end, each at most most."""
    for count in range(1, rows + 1):
        if rows % 2 and not count % 2:
            continue
        sizes = [rows // count] * count
        extra = rows - sum(sizes)
        for index in range(extra // 2):
            sizes[index] += 1
            sizes[count - 1 - index] += 1
        if extra % 2:
            sizes[count // 2] += 1
        if max(sizes) <= most:
            return sizes
    sys.exit("cts_core.py: the array's rows cannot be banded between substrate ties")


def plan_array(array_chains, length, pitch, ring, row_width):
    """Row width, row count and places that give the core the least area over the periphery row."""
    pairs, singles = array_items(array_chains, length)
    longest = max(length(chain) for chain in array_chains)
    step = min(length(chain) for chain in array_chains) + STRING_GAP
    total = sum(length(chain) + STRING_GAP for chain in array_chains)
    most = int(2 * LU_REACH / pitch) - 2
    best = None
    width = longest
    while width <= max(row_width, 2 * longest) + step:
        rows = max(1, math.floor(total / (width + STRING_GAP)))
        while rows < 400:
            if not (singles and rows % 2 == 0):
                placed = pack(pairs, singles, length, width, rows)
                if placed:
                    break
            rows += 1
        else:
            sys.exit("cts_core.py: the K array does not fit")
        bands = bands_of(rows, most)
        height = (rows + len(bands) + 3) * pitch
        area = max(width + 2 * ring, row_width) * (height + 30.0)
        if best is None or area < best[0] - 1e-6:
            best = (area, snap(width), rows, bands, placed)
        width += step
    return best[1:]


def draw_array(drawing, array_chains, row_width):
    """The K array, its dummy ring and tie ring above y = 0; returns the M2 stubs to the channel (x, top y, net)."""
    sample = array_chains[0]
    for chain in array_chains:
        if (chain["model"], chain["w"], chain["l"], chain["fingers"]) != (sample["model"], sample["w"], sample["l"], 1):
            sys.exit(f"cts_core.py: {chain['name']} differs from the K unit, so the array cannot hold it")
    units = {series: drawing.device(sample["model"], sample["w"], sample["l"], series)
             for series in sorted({chain["series"] for chain in array_chains})}
    length = lambda chain: units[chain["series"]]["active"].width()
    one = drawing.device(sample["model"], sample["w"], sample["l"], 1)
    strip_middle = (one["strips"][0][1] + one["strips"][0][2]) / 2
    pad_y = gate_pad_height(one)
    pitch = snap(pad_y + CONT_SIZE / 2 + POLY_OVER_CONT + 0.03 + ROW_SPACE - one["poly_bottom"])
    side_width = one["active"].width()
    ring = 2 * SIDE_GAP + side_width + TIE_WIDTH
    width, rows, bands, placed = plan_array(array_chains, length, pitch, ring, row_width)

    # lines from the top: tie, dummy, bands of rows between ties, dummy, tie
    lines = ["tie", "dummy"]
    row_line = {}
    for band, size in enumerate(bands):
        if band:
            lines.append("tie")
        for _ in range(size):
            row_line[len(row_line)] = len(lines)
            lines.append("row")
    lines += ["dummy", "tie"]
    active_y = lambda line: snap((len(lines) - 1 - line) * pitch - one["poly_bottom"])
    left_dummy = snap(-SIDE_GAP - side_width)
    right_dummy = snap(width + SIDE_GAP)
    left_tie = snap(left_dummy - SIDE_GAP - TIE_WIDTH)
    right_tie = snap(right_dummy + side_width + SIDE_GAP)
    height = len(lines) * pitch

    tracks = {}          # x -> net
    tops = {}            # x -> highest via

    def track(net, regions, near):
        """A track of net inside one of regions, the nearest to near; a new one where none is."""
        own = [x for x, other in tracks.items() if other == net and any(low - 1e-6 <= x <= high + 1e-6 for low, high in regions)]
        if own:
            return min(own, key=lambda x: abs(x - near))
        free = [snap(low + GRID * step) for low, high in regions for step in range(int((high - low) / GRID) + 1)]
        free = [x for x in free if all(abs(x - other) > PITCH - 1e-6 for other in tracks)]
        if not free:
            sys.exit(f"cts_core.py: no room for a track of {net} in the K array")
        x = min(free, key=lambda x: abs(x - near))
        tracks[x] = net
        return x

    def land(x, y):
        drawing.via(1, x, y, upper=False)
        tops[x] = max(tops.get(x, -1e9), y)

    # units, top row first, so that each new track runs down through every row below
    for row, left, chain, turned in sorted(placed, key=lambda place: (place[0], place[1])):
        unit = units[chain["series"]]
        x0, y = snap(left), active_y(row_line[row])
        drawing.place(unit, x0, y)
        strips = [x0 + strip[0] for strip in unit["strips"]]
        gaps = list(zip(strips, strips[1:]))
        ends = [(0, chain["nets"][0]), (len(strips) - 1, chain["nets"][-1])]
        if turned:
            ends = [(len(strips) - 1 - index, net) for index, net in ends]
        for index, net in ends:
            if index == 0:
                low, high = strips[0] + END_TRACK, strips[1] - INNER_TRACK
                if len(gaps) == 1:
                    high = (strips[0] + strips[1]) / 2 - PITCH / 2
            else:
                low, high = strips[-2] + INNER_TRACK, strips[-1] - END_TRACK
                if len(gaps) == 1:
                    low = (strips[0] + strips[1]) / 2 + PITCH / 2
            x = track(net, [(low, high)], strips[index])
            reach = M1_PAD[0] / 2 if x > strips[index] else -M1_PAD[0] / 2
            drawing.box(METAL[1], strips[index], y + strip_middle - M1_PAD[1] / 2 + 0.01, x + reach,
                        y + strip_middle + M1_PAD[1] / 2 - 0.01)
            land(x, y + strip_middle)
        x = track(chain["gate"], [(a + INNER_TRACK, b - INNER_TRACK) for a, b in gaps], (strips[0] + strips[-1]) / 2)
        drawing.gate_bar(unit, x0, y, x, y + pad_y)
        land(x, y + pad_y)
        for index in range(1, len(strips) - 1):
            drawing.strip_area(unit, x0, y, index)

    # dummy rows: one long gate, strips and gate joined on Metal1 to the tie row outside
    row_dummy = drawing.device(sample["model"], sample["w"], snap(right_dummy + side_width - left_dummy - (side_width - sample["l"])), 1)
    for line in (1, len(lines) - 2):
        y = active_y(line)
        drawing.place(row_dummy, left_dummy, y)
        outside = active_y(line - 1 if line == 1 else line + 1) + strip_middle
        pad_x = snap((left_dummy + right_dummy + side_width) / 2)
        drawing.gate_bar(row_dummy, left_dummy, y, pad_x, y + pad_y)
        for x in [left_dummy + strip[0] for strip in row_dummy["strips"]] + [pad_x]:
            inner = y + pad_y if x == pad_x else y + strip_middle
            drawing.box(METAL[1], x - 0.08, inner, x + 0.08, outside)

    # side dummies, one tall gate a band on either side, joined to the tie columns
    line = 2
    for size in bands:
        top_line, bottom_line = line, line + size - 1
        line += size + 1
        tall = snap(active_y(top_line) - active_y(bottom_line) + sample["w"])
        dummy = drawing.device(sample["model"], tall, sample["l"], 1)
        y = active_y(bottom_line)
        pad = active_y(top_line) + pad_y
        for x0, outer, tie_x in ((left_dummy, 0, left_tie), (right_dummy, -1, right_tie + TIE_WIDTH)):
            drawing.place(dummy, x0, y)
            gate_x = snap(x0 + sum(dummy["fingers"][0]) / 2)
            drawing.gate_bar(dummy, x0, y, gate_x, pad)
            strip_xs = [x0 + strip[0] for strip in dummy["strips"]]
            for strip_x in strip_xs:
                drawing.box(METAL[1], strip_x - 0.08, y, strip_x + 0.08, pad)
            drawing.box(METAL[1], tie_x, pad - M1_PAD[1] / 2, strip_xs[-1 - outer] + (0.08 if outer == 0 else -0.08), pad + M1_PAD[1] / 2)

    # tie ring and tie rows
    column = drawing.layout.create_cell("ptap1", "SG13_dev", {"w": um(TIE_WIDTH), "l": um(snap(height - 2 * (pitch - TIE_WIDTH) / 2))})
    # rows abut the columns, with a Metal1 bridge: overlapping ties would merge their contacts into bars
    span = snap(right_tie - left_tie - TIE_WIDTH)
    tie_row = drawing.layout.create_cell("ptap1", "SG13_dev", {"w": um(span), "l": um(TIE_WIDTH)})
    row_metal = tie_row.dbbox_per_layer(drawing.layer(METAL[1]))
    for index, kind in enumerate(lines):
        if kind == "tie":
            y = active_y(index) + strip_middle - TIE_WIDTH / 2
            drawing.place({"cell": tie_row}, left_tie + TIE_WIDTH, y)
            for x1, x2 in ((left_tie + 0.1, left_tie + TIE_WIDTH + row_metal.left + 0.1),
                           (right_tie - span + row_metal.right - 0.1, right_tie + TIE_WIDTH - 0.1)):
                drawing.box(METAL[1], x1, y + row_metal.bottom, x2, y + row_metal.top)
    bottom = active_y(len(lines) - 1) + strip_middle - TIE_WIDTH / 2
    stubs = []
    for x in (left_tie, right_tie):
        drawing.place({"cell": column}, x, bottom)
        drawing.via(1, x + TIE_WIDTH / 2, bottom + TIE_WIDTH / 2, upper=False)
        stubs.append((snap(x + TIE_WIDTH / 2), snap(bottom + TIE_WIDTH / 2), "VSS"))

    stubs += [(x, tops[x], net) for x, net in tracks.items()]
    box = (left_tie, 0.0, right_tie + TIE_WIDTH, height)
    return stubs, box, {"width": width, "rows": rows, "bands": bands, "pitch": pitch}


# periphery: one row of devices below the wiring channel

def periphery_items(drawing, chains_out):
    """Devices of the row in order, each with its PCell, nets of its strips, gate net and section."""
    by_group = defaultdict(list)
    for chain in chains_out:
        by_group[chain["group"]].append(chain)

    def item(chain, tie=None, gates=None):
        device = drawing.device(chain["model"], chain["w"], chain["l"], gates or chain["series"] * chain["fingers"])
        if chain["series"] > 1 and chain["fingers"] > 1:
            sys.exit(f"cts_core.py: {chain['name']} is stacked and fingered; only the K array takes that")
        if tie:
            strips, gate = [tie] * len(device["strips"]), tie
        elif chain["series"] > 1:
            strips = [chain["nets"][0]] + [None] * (chain["series"] - 1) + [chain["nets"][-1]]
            gate = chain["gate"]
        else:
            strips = [chain["nets"][index % 2] for index in range(chain["fingers"] + 1)]
            gate = chain["gate"]
        return {"device": device, "strips": strips, "gate": gate, "name": chain["name"] if not tie else "dummy"}

    def common_centroid(pair):
        """Two devices split in halves, ABBA; one shared diffusion where gate and source agree."""
        if len(pair) != 2 or any(chain["series"] > 1 or chain["fingers"] > 1 for chain in pair):
            sys.exit(f"cts_core.py: {[chain['name'] for chain in pair]} are not two plain devices to split")
        first, second = sorted(pair, key=lambda chain: chain["name"])
        (drain_a, source), (drain_b, source_b) = first["nets"], second["nets"]
        if source != source_b:
            drain_b, source_b = source_b, drain_b
        if source != source_b or first["w"] != second["w"] or first["l"] != second["l"]:
            sys.exit(f"cts_core.py: {first['name']} and {second['name']} do not share a source and size")
        if first["gate"] == second["gate"]:
            device = drawing.device(first["model"], first["w"] / 2, first["l"], 4)
            return [{"device": device, "strips": [drain_a, source, drain_b, source, drain_a], "gate": first["gate"],
                     "name": first["name"]}]
        half = drawing.device(first["model"], first["w"] / 2, first["l"], 1)
        return [{"device": half, "strips": strips, "gate": chain["gate"], "name": chain["name"]}
                for chain, strips in ((first, [drain_a, source]), (second, [source, drain_b]),
                                      (second, [drain_b, source]), (first, [source, drain_a]))]

    # mirror legs interdigitated, M1 and M2 alternating in pairs (ABBA), dummies at the ends
    mirror = by_group.pop("mirror", [])
    legs_vb = [chain for chain in mirror if chain["nets"][0] != chain["gate"]]
    legs_vp = [chain for chain in mirror if chain["nets"][0] == chain["gate"]]
    ordered = []
    while legs_vb or legs_vp:
        for side in ((legs_vp, legs_vb) if len(ordered) % 4 == 0 else (legs_vb, legs_vp)):
            if side:
                ordered.append(side.pop(0))
    p_items = []
    if ordered:
        p_items = [item(ordered[0], "VDDA")] + [item(chain) for chain in ordered] + [item(ordered[0], "VDDA")]
    p_items += common_centroid(by_group.pop("pair", []))
    p_items += [item(chain) for chain in by_group.pop("tail", [])]
    inverters = by_group.pop("inverter", [])
    p_items += [item(chain) for chain in inverters if "pmos" in chain["model"]]
    n_items = [item(chain) for chain in inverters if "pmos" not in chain["model"]]

    # T switches by group
    switches = by_group.pop("switch", [])
    for chain in sorted(switches, key=lambda chain: (re.sub(r"\D", "", chain["name"]), chain["name"])):
        n_items.append(item(chain))
    n_items += common_centroid(by_group.pop("load", []))
    for group in ("m3", "m4"):
        n_items += [item(chain) for chain in by_group.pop(group, [])]

    # M7 strings side by side, a one-gate dummy at either end
    strings = by_group.pop("m7", [])
    if strings:
        n_items += [item(strings[0], "VSS", 1)] + [item(chain) for chain in strings] + [item(strings[0], "VSS", 1)]
    if by_group:
        sys.exit(f"cts_core.py: no periphery rule for {sorted(by_group)}")
    return p_items, n_items


def gate_pad(device):
    if device["fingers"][0][1] - device["fingers"][0][0] >= 0.9:
        x = snap(sum(device["fingers"][0]) / 2)
    else:
        x = snap(device["strips"][0][0] - 0.6)
    return x, gate_pad_height(device)


def span(device):
    pad_x, _ = gate_pad(device)
    return min(device["active"].left, pad_x - 0.3), device["active"].right


def draw_periphery(drawing, p_items, n_items, x0, y0):
    """The row with its wells and ties; returns the M4 stubs to the channel: (x, bottom y, net)."""
    stubs = []
    x = x0
    sections = []
    for items, well in ((p_items, True), (n_items, False)):
        if not items:
            continue
        left = x
        for entry in items:
            device = entry["device"]
            low, high = span(device)
            origin = x - low
            drawing.place(device, origin, y0)
            for index, ((strip_x, bottom, top), net) in enumerate(zip(device["strips"], entry["strips"])):
                if net is None:
                    drawing.strip_area(device, origin, y0, index)
                else:
                    stubs.append((snap(origin + strip_x), snap(y0 + (bottom + top) / 2), net))
            pad_x, pad_y = gate_pad(device)
            drawing.gate_bar(device, origin, y0, origin + pad_x, y0 + pad_y)
            stubs.append((snap(origin + pad_x), snap(y0 + pad_y), entry["gate"]))
            x = origin + high + DEVICE_GAP
        right = x - DEVICE_GAP
        sections.append((left, right, well))
        x += SECTION_GAP

    # ties under each section, and the well over the P devices
    top = y0 + max(gate_pad_height(entry["device"]) + 0.3 for entry in p_items + n_items)
    bottom = y0 - 1.0
    for left, right, well in sections:
        if well:
            tap = drawing.layout.create_cell("ntap1", "SG13_dev", {"w": um(snap(right - left + 2.0)), "l": um(1.0)})
            tap_y = bottom - 1.0 - 0.5
            drawing.place({"cell": tap}, left - 1.0, tap_y)
            drawing.box(NWELL, left - 1.0 - WELL_MARGIN, tap_y - WELL_MARGIN, right + 1.0 + WELL_MARGIN, top)
            stubs.append((snap(left - 0.5), snap(tap_y + 0.5), "VDDA"))
        else:
            tap = drawing.layout.create_cell("ptap1", "SG13_dev", {"w": um(snap(right - left + 2.0)), "l": um(TIE_WIDTH)})
            tap_y = bottom - TIE_WIDTH
            drawing.place({"cell": tap}, left - 1.0, tap_y)
            stubs.append((snap(left - 0.5), snap(tap_y + TIE_WIDTH / 2), "VSS"))
    for stub_x, stub_y, _ in stubs:
        drawing.stack(stub_x, stub_y, 4)
    return stubs, x0, x - SECTION_GAP, top


def periphery_width(p_items, n_items):
    width = 0.0
    for items in (p_items, n_items):
        if items:
            width += sum(span(entry["device"])[1] - span(entry["device"])[0] + DEVICE_GAP for entry in items) + SECTION_GAP
    return width


def track_rows(stubs):
    """Rows of the channel by the left-edge rule: nets whose spans do not meet share a row."""
    spans = defaultdict(list)
    for x, _, net in stubs:
        spans[net].append(x)
    rows, row_of = [], {}
    for net in sorted(spans, key=lambda net: (min(spans[net]), net)):
        left, right = min(spans[net]) - 1.5, max(spans[net]) + MN_PAD[0]
        row = next((index for index, end in enumerate(rows) if end + 0.6 < left), None)
        if row is None:
            rows.append(right)
            row = len(rows) - 1
        rows[row] = right
        row_of[net] = (row, left, right)
    return row_of, len(rows)


def draw_channel(drawing, array_stubs, row_stubs, top_y):
    """M3 tracks below top_y, reached by M2 stubs from the array and M4 stubs from the row."""
    row_of, _ = track_rows(array_stubs + row_stubs)
    track_y = {net: snap(top_y - 0.4 - row * PITCH) for net, (row, _, _) in row_of.items()}
    for x, top, net in array_stubs:
        y = track_y[net]
        drawing.box(METAL[2], x - WIRE / 2, y - CUT / 2 - STUB_END, x + WIRE / 2, top + CUT / 2 + STUB_END)
        drawing.via(2, x, y, lower=False, upper=False)
    for x, bottom, net in row_stubs:
        y = track_y[net]
        drawing.box(METAL[4], x - WIRE / 2, bottom - CUT / 2 - STUB_END, x + WIRE / 2, y + CUT / 2 + STUB_END)
        drawing.via(3, x, y, lower=False, upper=False)
    for net, (row, left, right) in row_of.items():
        y = track_y[net]
        drawing.box(METAL[3], left, y - WIRE / 2, right, y + WIRE / 2)
        if net in PORTS:
            drawing.label(3, net, left + 0.5, y, 0.8, WIRE)
    missing = [port for port in PORTS if port not in track_y]
    if missing:
        sys.exit(f"cts_core.py: ports {missing} reach no device")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/layout/cts_core.gds"))
    parser.add_argument("--netlist", default=str(ROOT / "cells/cts_core.spice"))
    args = parser.parse_args()
    out = Path(args.out)
    ports, devices = read_netlist(Path(args.netlist))
    if ports != PORTS:
        sys.exit(f"cts_core.py: the core's ports are {ports}, not {PORTS}")
    found = chains(devices, ports)
    for chain in found:
        chain["group"] = group_of(chain)
    array_chains = [chain for chain in found if re.fullmatch(r"base|m6|b\d+", chain["group"])]
    drawing = Drawing()

    p_items, n_items = periphery_items(drawing, [chain for chain in found if chain not in array_chains])
    width = periphery_width(p_items, n_items)
    array_stubs, array_box, plan = draw_array(drawing, array_chains, width)
    row_x = snap((array_box[0] + array_box[2]) / 2 - width / 2)

    # the channel's rows from where the periphery's stubs will land, drawn first on a scratch layout
    scratch = Drawing()
    trial = periphery_items(scratch, [chain for chain in found if chain not in array_chains])
    trial_stubs, *_ = draw_periphery(scratch, *trial, row_x, 0.0)
    _, rows = track_rows(array_stubs + trial_stubs)
    channel_bottom = -CHANNEL_MARGIN - 0.4 - (rows - 1) * PITCH - 0.4
    row_height = max(gate_pad_height(entry["device"]) + 0.3 for entry in p_items + n_items)
    row_y = channel_bottom - CHANNEL_MARGIN - row_height
    row_stubs, *_ = draw_periphery(drawing, p_items, n_items, row_x, row_y)
    draw_channel(drawing, array_stubs, row_stubs, -CHANNEL_MARGIN)

    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(str(out), options)
    box = drawing.top.dbbox()
    print(f"cts_core: {plan['rows']} rows of {plan['width']:.2f} um in the K array, "
          f"{box.width():.2f} x {box.height():.2f} um, {out}")


if __name__ == "__main__":
    main()
