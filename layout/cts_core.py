#!/usr/bin/env python3
"""Layout of cts_core, placed from the devices of cells/cts_core.spice."""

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

PORTS = ["VDDA", "VSS", "VB", "VN", "VP", "CODE0", "CODE1", "CODE2", "CODE3"]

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
COLUMN_GAP = 1.5         # between strings, holding a substrate tie strip
LU_REACH = 18.0          # N+ to the nearest tie, 2 um inside LU.b
TIE_WIDTH = 0.36
ROW_SPACE = 0.36         # poly bar to the next row's poly
DRAIN_TRACKS = 0.6       # first track from a string's drain end
SOURCE_TRACKS = 0.6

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
            devices.append({"name": fields[0][1:], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
                            "model": fields[5], "w": value_of(params["w"]), "l": value_of(params["l"]),
                            "ng": int(params.get("ng", 1))})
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
                           (r"m[12]_", "mirror"), (r"m3", "m3"), (r"m4", "m4"), (r"on|short", "switch"),
                           (r"in[pn]", "inverter")]:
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


# K array: strings of M5 and M6 units, common centroid about the array's centre

def tie_rows(rows, band):
    """Rows left to substrate ties, mirrored about the middle, so that no band of units is wider than band."""
    if not band:
        return set()
    count = rows // (band + 1)
    picks = {round((index + 1) * (rows + 1) / (count + 1)) - 1 for index in range(count)}
    return picks | {rows - 1 - row for row in picks}


def plan_array(strings_m5, runs_m6, fingers, columns, band):
    """Rows, tie rows and the slot (column, row) of each unit."""
    units_m5 = sum(len(units) for units in strings_m5.values())
    rows = max(fingers, math.ceil((len(runs_m6) * fingers + units_m5) / columns))
    while rows < 400:
        ties = tie_rows(rows, band)
        plan = _plan(strings_m5, runs_m6, fingers, columns, rows, ties)
        if plan:
            return rows, ties, plan
        rows += 1
    sys.exit("cts_core.py: the K array does not fit")


def _plan(strings_m5, runs_m6, fingers, columns, rows, ties):
    free = {(c, r) for c in range(columns) for r in range(rows) if r not in ties}
    mirror = lambda c, r: (columns - 1 - c, rows - 1 - r)
    plan = {}

    def take(slots, unit):
        for slot in slots:
            free.discard(slot)
            plan[slot] = unit

    runs = list(runs_m6)
    centre = columns // 2
    if len(runs) % 2:
        start = (rows - fingers) // 2
        slots = [(centre, start + index) for index in range(fingers)]
        if columns % 2 == 0 or not all(slot in free for slot in slots):
            return None
        take(slots, runs.pop(len(runs) // 2))
    candidates = list(range(columns // 2)) + ([centre] if columns % 2 else [])
    turn = 0
    for pair in range(len(runs) // 2):
        placed = False
        for attempt in range(len(candidates)):
            column = candidates[(turn + attempt) % len(candidates)]
            for start in range(rows - fingers + 1):
                slots = [(column, start + index) for index in range(fingers)]
                others = [mirror(*slot) for slot in slots]
                if all(slot in free for slot in slots + others) and not set(slots) & set(others):
                    take(slots, runs[2 * pair])
                    take(others, runs[2 * pair + 1])
                    placed = True
                    break
            if placed:
                turn += attempt + 1
                break
        if not placed:
            return None

    # M5 groups, smallest first, on mirrored pairs nearest the centre
    middle = ((columns - 1) / 2, (rows - 1) / 2)
    distance = lambda slot: (abs(slot[0] - middle[0]) * 20) ** 2 + (slot[1] - middle[1]) ** 2
    for group in sorted(strings_m5, key=lambda name: (len(strings_m5[name]), name)):
        units = list(strings_m5[group])
        while units:
            pool = sorted(free, key=lambda slot: (distance(slot), slot))
            if not pool:
                return None
            if len(units) == 1:
                own = [slot for slot in pool if mirror(*slot) == slot]
                take([own[0] if own else pool[0]], units.pop())
                continue
            pair = next(((slot, mirror(*slot)) for slot in pool if mirror(*slot) in free and mirror(*slot) != slot), None)
            if pair is None:
                return None
            take(pair, units.pop())
            take(pair[1:], units.pop())
    return plan


def row_tie(drawing, width):
    return drawing.layout.create_cell("ptap1", "SG13_dev", {"w": um(width), "l": um(TIE_WIDTH)})


def draw_array(drawing, array_chains, y0, row_width):
    """The K array with its dummy ring above y0; returns the M2 stubs to the channel: (x, top y, net)."""
    sample = array_chains[0]
    unit = drawing.device(sample["model"], sample["w"], sample["l"], sample["series"])
    for chain in array_chains:
        if (chain["w"], chain["l"], chain["series"], chain["model"]) != (sample["w"], sample["l"], sample["series"], sample["model"]):
            sys.exit(f"cts_core.py: {chain['name']} differs from the K unit, so the array cannot hold it")
    strings_m5 = defaultdict(list)
    runs_m6 = []
    fingers = 1
    for chain in array_chains:
        if chain["group"] == "m6":
            runs_m6.append(chain)
            fingers = chain["fingers"]
        else:
            for _ in range(chain["fingers"]):
                strings_m5[chain["group"]].append(chain)
    if any(chain["fingers"] != fingers for chain in runs_m6):
        sys.exit("cts_core.py: M6 devices differ in finger count")

    # the ring's side columns hold one gate of the unit, which is all that faces the array
    end = drawing.device(sample["model"], sample["w"], sample["l"], 1)
    strips = unit["strips"]
    string_width = unit["active"].width()
    end_width = end["active"].width()
    pad_y = gate_pad_height(unit)
    row_pitch = snap(pad_y + CONT_SIZE / 2 + POLY_OVER_CONT + 0.03 + ROW_SPACE - unit["poly_bottom"])
    column_pitch = snap(string_width + COLUMN_GAP)
    array_width = lambda columns: columns * column_pitch + 2 * (end_width + COLUMN_GAP) + COLUMN_GAP

    # the column count that gives the core the least area over the periphery row
    best = None
    # a string longer than twice the LU.b reach gets tie rows across the array, and ties above and below
    band = int(2 * LU_REACH / row_pitch) - 1 if string_width / 2 + COLUMN_GAP / 2 > LU_REACH else 0
    edge = 1 if band else 0
    for columns in (1, 3, 5, 7, 9):
        rows, ties, plan = plan_array(strings_m5, runs_m6, fingers, columns, band)
        area = max(array_width(columns), row_width) * ((rows + 2 + 2 * edge) * row_pitch + 30.0)
        if best is None or area < best[0]:
            best = (area, columns, rows, ties, plan)
    _, columns, rows, ties, plan = best
    if edge:
        ties = ties | {-2, rows + 1}

    middle = (strips[0][1] + strips[0][2]) / 2
    tracks = {}          # (column, net) -> x
    tops = {}            # x -> (top y, net)
    ring = lambda column: column in (-1, columns)
    left_of = lambda column: snap(end_width + COLUMN_GAP + column * column_pitch) if column >= 0 else 0.0
    right_end = left_of(columns) + end_width

    def track(column, net, side):
        if (column, net) not in tracks:
            x0 = left_of(column)
            own = end if ring(column) else unit
            middle_x = x0 + own["active"].width() / 2
            taken = [x for (c, _), x in tracks.items() if c == column]
            if side == "drain":
                x = x0 + own["strips"][0][0] + DRAIN_TRACKS + PITCH * sum(1 for t in taken if t < middle_x)
                ok = x < x0 + own["strips"][1][0] - 0.5
            else:
                x = x0 + own["strips"][-1][0] - SOURCE_TRACKS - PITCH * sum(1 for t in taken if t > middle_x)
                ok = x > x0 + own["strips"][-2][0] + 0.5
            if not ok:
                sys.exit(f"cts_core.py: column {column} of the array has more nets than tracks")
            tracks[(column, net)] = snap(x)
        return tracks[(column, net)]

    def connect(x_strip, y, net, column, side):
        x = track(column, net, side)
        drawing.box(METAL[1], x_strip, y + middle - M1_PAD[1] / 2 + 0.01, x + (M1_PAD[0] / 2 if x > x_strip else -M1_PAD[0] / 2),
                    y + middle + M1_PAD[1] / 2 - 0.01)
        drawing.via(1, x, y + middle, upper=False)
        reach(x, y + middle, net)

    def reach(x, y, net):
        top, _ = tops.get(x, (-1e9, net))
        tops[x] = (max(top, y), net)

    for column in range(-1, columns + 1):
        for row in range(-1 - edge, rows + 1 + edge):
            x = left_of(column)
            y = y0 + (row + 1 + edge) * row_pitch - unit["poly_bottom"]
            own = end if ring(column) else unit
            if row in ties:
                # tie row: a strip between the column ties, on the column's VSS track
                width = snap(own["active"].width() + 0.2)
                drawing.place({"cell": row_tie(drawing, width)}, x - 0.1, y + middle - TIE_WIDTH / 2)
                gate_x = track(column, "VSS", "source")
                drawing.via(1, gate_x, y + middle, upper=False)
                reach(gate_x, y + middle, "VSS")
                continue
            drawing.place(own, x, y)
            chain = plan.get((column, row))
            if chain is None:
                # dummy: every strip and the gate on VSS
                drawing.box(METAL[1], x + own["strips"][0][0], y + middle - 0.15, x + own["strips"][-1][0], y + middle + 0.15)
                connect(x + own["strips"][-1][0], y, "VSS", column, "source")
                gate_x = track(column, "VSS", "source")
                drawing.gate_bar(own, x, y, gate_x, y + pad_y)
                drawing.via(1, gate_x, y + pad_y, upper=False)
                reach(gate_x, y + pad_y, "VSS")
                continue
            nets = chain["nets"]
            connect(x + strips[0][0], y, nets[0], column, "drain")
            connect(x + strips[-1][0], y, nets[-1], column, "source")
            gate_x = track(column, chain["gate"], "drain")
            drawing.gate_bar(unit, x, y, gate_x, y + pad_y)
            drawing.via(1, gate_x, y + pad_y, upper=False)
            reach(gate_x, y + pad_y, chain["gate"])
            # inner nodes of a fingered run joined down to the next row of the same device
            if chain["fingers"] == 1 or plan.get((column, row - 1)) is not chain:
                for index in range(1, len(strips) - 1):
                    drawing.strip_area(unit, x, y, index)
            if chain["fingers"] > 1 and plan.get((column, row - 1)) is chain:
                for index in range(1, len(strips) - 1):
                    drawing.box(METAL[1], x + strips[index][0] - 0.08, y + strips[index][1] - row_pitch,
                                x + strips[index][0] + 0.08, y + strips[index][2])

    # substrate tie strips between the columns
    height = (rows + 2 + 2 * edge) * row_pitch
    tie = drawing.layout.create_cell("ptap1", "SG13_dev", {"w": um(TIE_WIDTH), "l": um(snap(height - 0.4))})
    for gap in [left_of(column) - COLUMN_GAP / 2 for column in range(-1, columns + 1)] + [right_end + COLUMN_GAP / 2]:
        x = snap(gap - TIE_WIDTH / 2)
        drawing.place({"cell": tie}, x, y0 + 0.2)
        drawing.via(1, x + TIE_WIDTH / 2, y0 + 0.6, upper=False)
        reach(snap(x + TIE_WIDTH / 2), y0 + 0.6, "VSS")

    stubs = [(x, top, net) for x, (top, net) in tops.items()]
    box = (-COLUMN_GAP, y0, right_end + COLUMN_GAP, y0 + height)
    return stubs, box, {"columns": columns, "rows": rows, "plan": plan, "column_pitch": column_pitch, "row_pitch": row_pitch}


# periphery: one row of devices below the wiring channel

def periphery_items(drawing, chains_out):
    """Devices of the row in order, each with its PCell, nets of its strips, gate net and section."""
    by_group = defaultdict(list)
    for chain in chains_out:
        by_group[chain["group"]].append(chain)

    def item(chain, tie=None):
        device = drawing.device(chain["model"], chain["w"], chain["l"], chain["series"] * chain["fingers"])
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
    inverters = by_group.pop("inverter", [])
    p_items += [item(chain) for chain in inverters if "pmos" in chain["model"]]
    n_items = [item(chain) for chain in inverters if "pmos" not in chain["model"]]
    switches = by_group.pop("switch", [])
    for chain in sorted(switches, key=lambda chain: (chain["nets"][0], chain["name"])):
        n_items.append(item(chain))
    for group in ("m3", "m4"):
        n_items += [item(chain) for chain in by_group.pop(group, [])]
    strings = by_group.pop("m7", [])
    if strings:
        n_items += [item(strings[0], "VSS")] + [item(chain) for chain in strings] + [item(strings[0], "VSS")]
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
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/cts_core.gds"
    ports, devices = read_netlist(ROOT / "cells/cts_core.spice")
    if ports != PORTS:
        sys.exit(f"cts_core.py: the core's ports are {ports}, not {PORTS}")
    found = chains(devices, ports)
    for chain in found:
        chain["group"] = group_of(chain)
    array_chains = [chain for chain in found if chain["group"] == "base" or chain["group"] == "m6" or re.fullmatch(r"b\d+", chain["group"])]
    drawing = Drawing()

    p_items, n_items = periphery_items(drawing, [chain for chain in found if chain not in array_chains])
    width = periphery_width(p_items, n_items)
    array_stubs, array_box, plan = draw_array(drawing, array_chains, 0.0, width)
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
    drawing.layout.cell("cts_core")
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(str(out), options)
    box = drawing.top.dbbox()
    print(f"cts_core: {plan['columns']} x {plan['rows']} K slots, {box.width():.2f} x {box.height():.2f} um, {out}")


if __name__ == "__main__":
    main()
