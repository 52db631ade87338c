import argparse
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CELL = "comparator_core"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
LABEL = 25
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
SUPPLIES = {"vdd", "vss"}

# lengths in nm
GRID = 600
WIRE = 290
HALF = WIRE // 2
VIA = 190
REACH = 355
RAIL = 780
RAIL_GAP = 900
SOURCE_BAR = (-565, -275)
INNER = 700
OUTER_GATE = -1520
MARGIN = 300

# channel tracks from the bottom, with None for an empty pitch and a tuple for nets that share a track side by side
CHANNELS = {
    "bias": ["phi1", "icmp", "inn", None, "inp", None, None, "tail"],
    "preamp": ["sp", None, None, "sn"],
    "bridge": [("ap", "an"), None, "t2"],
    "latch": ["lp", ("ap", "an"), "ln"],
    "clock": ["phi2b", "phi2", ("wp", "wn")],
    "sr": ["outp", "qp", None, "qn", "outn"],
}

# nets that stay inside a row on a bar at its outer side, with layer and height
BUSES = {
    "load": {"vsw": ("m2", -420), "phi1b": ("m4", -1290)},
}

# transistor rows, with kind and direction from the outer edge (1 up, -1 down)
ROWS = {"input": ("nmos", 1), "load": ("pmos", -1), "latch": ("pmos", 1), "reset": ("nmos", -1),
        "sr": ("nmos", 1), "hold": ("pmos", -1)}

# from the bottom
STACK = [("rail", "vss"), ("channel", "bias"), ("row", "input"), ("channel", "preamp"), ("row", "load"),
         ("rail", "vdd"), ("channel", "bridge"), ("row", "latch"), ("channel", "latch"), ("row", "reset"),
         ("channel", "clock"), ("rail", "vss"), ("row", "sr"), ("channel", "sr"), ("row", "hold"), ("rail", "vdd")]

# n-side devices, drawn right of the axis, and their p-side twins, drawn mirrored on the left
PARTNERS = {
    "XM2": "XM1", "XMx2": "XMx1", "XMd2": "XMd1", "XMin": "XMip", "XMcn": "XMcp", "XMnn": "XMnp", "XMrn": "XMrp",
    "XMran": "XMrap", "XMwn": "XMwp", "XMwne": "XMwpe", "XMhp2": "XMhp1", "XMhn2": "XMhn1",
    "XMnp2": "XMop", "XMnn2": "XMon", "XCqn": "XCqp",
}


@dataclass
class Part:
    name: str
    model: str
    nets: list
    size: dict


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    layer: str
    channels: list = field(default_factory=list)


@dataclass
class Slot:
    name: str
    count: int
    col: int = 0
    mirror: bool = False
    kind: str = ""
    width: int = 0
    length: int = 0
    fingers: int = 1
    nets: dict = field(default_factory=dict)
    plan: dict = field(default_factory=dict)
    outer_gate: bool = False
    outer_drain: bool = False
    trunks: dict = field(default_factory=dict)
    shift: int = None


@dataclass
class Row:
    name: str
    kind: str
    facing: int
    channels: tuple
    slots: list = field(default_factory=list)
    outer: int = 0
    rail: int = 0

    def height(self):
        return max((slot.width // slot.fingers for slot in self.slots if slot.kind), default=0)

    def inner_edge(self):
        return self.outer + self.facing * (self.height() + self.inner())

    def inner(self):
        gates = any(key in slot.plan and not slot.outer_gate for slot in self.slots for key in ("g", "tie"))
        return INNER if gates else 0

    def outer_reach(self):
        return OUTER_GATE if any(slot.outer_gate for slot in self.slots) else SOURCE_BAR[0]


def nanometres(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a size: {text}")
    scale = {"": 1e9, "u": 1e3, "n": 1.0, "m": 1e6}[match[2].lower()[:1]]
    return round(float(match[1]) * scale)


def read_netlist(path):
    lines, inside, ports, parts = [], False, [], {}
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            size = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            parts[words[0]] = Part(words[0], plain[-1], plain[:-1], size)
        elif inside:
            raise ValueError(f"{path}: no layout for the line '{line}'")
    if not parts:
        raise ValueError(f"{path}: no subcircuit {CELL}")
    for part in parts.values():
        if part.model not in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"):
            raise ValueError(f"{path}: {part.name} is a {part.model}, which this layout does not draw")
    return ports, parts


def centroid_pattern(units):
    """Order of a matched pair's units, with 'A' and 'B' on one centroid and 'D' for dummies."""
    count = 2 * units + units % 2
    middle = count // 2 if units % 2 else None
    places = [place for place in range(count) if place != middle]
    best = None
    for chosen in itertools.combinations(places, units):
        others = [place for place in places if place not in chosen]
        if sum(chosen) != sum(others):
            continue
        order = ["D" if place == middle else "A" if place in chosen else "B" for place in range(count)]
        mirrored = all(order[place] != order[count - 1 - place] for place in places)
        runs = sum(first == second for first, second in zip(order, order[1:]))
        score = (not mirrored, runs)
        if best is None or score < best[0]:
            best = (score, order)
    if best is None:
        raise ValueError(f"no common-centroid order for {units} units")
    return ["D"] + best[1] + ["D"]


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(CELL)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2, trans=db.Trans()):
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(trans)
        self.cell.shapes(self.index[layer]).insert(shape)

    def square(self, layer, x, y, half, trans=db.Trans()):
        self.box(layer, x - half, y - half, x + half, y + half, trans)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(LAYERS[layer][0], LABEL)).insert(db.Text(text, x, y))

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"the PDK's PCell {name} is not loaded")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, trans):
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    def stack(self, x, y, lower, upper, trans=db.Trans(), below=HALF, above=HALF):
        """Vias from metal lower to metal upper, with pads above the lowest from y - below to y + above."""
        low, high = METALS.index(lower), METALS.index(upper)
        self.square(lower, x, y, HALF, trans)
        for metal in METALS[low + 1:high + 1]:
            self.box(metal, x - HALF, y - below, x + HALF, y + above, trans)
        for metal in METALS[low:high]:
            self.square(VIAS[metal], x, y, VIA // 2, trans)

    def boxes(self, cell, layer):
        found = {shape.bbox() for shape in cell.each_shape(self.index[layer])}
        return sorted((box for box in found if not box.empty()), key=lambda box: (box.left, box.bottom))


def orientation(mirror, facing, x, y):
    code = {(False, 1): db.Trans.R0, (True, 1): db.Trans.M90, (False, -1): db.Trans.M0, (True, -1): db.Trans.R180}
    return db.Trans(code[(mirror, facing)], x, y)


def mos_cell(canvas, kind, width, length, fingers):
    cell = canvas.pcell(kind, w=f"{width / 1000:g}u", l=f"{length / 1000:g}u", ng=fingers)
    active = max(canvas.boxes(cell, "activ"), key=lambda box: box.area())
    strips = sorted({(box.left, box.right) for box in canvas.boxes(cell, "m1") if box.height() == active.height()})
    gates = sorted({(box.left, box.right) for box in canvas.boxes(cell, "poly")})
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{kind} w={width} l={length} ng={fingers}: unexpected PCell geometry")
    return cell, active, strips, gates


def mos_slot(canvas, part, mirror=False, centre=False, fingers=None, nets=None, margin=None, plan=None, columns=0):
    kind = "nmos" if part.model.endswith("nmos") else "pmos"
    width, length = nanometres(part.size["w"]), nanometres(part.size["l"])
    total = int(part.size.get("ng", "1"))
    fingers = fingers or total
    width = width * fingers // total
    nets = nets or dict(zip("dgsb", part.nets))
    supply = "vss" if kind == "nmos" else "vdd"
    wired = [key for key in "sdg" if nets[key] != supply and not (key == "g" and nets["g"] == nets["d"])]
    _, active, _, _ = mos_cell(canvas, kind, width, length, fingers)
    margin = margin or (700 if kind == "pmos" else 600)
    count = math.ceil((active.width() + margin) / GRID)
    if plan:
        count = max(count, columns or max(column + 1 for places in plan.values() for column in places))
        count += count % 2 if centre else 0
        return Slot(part.name, count, 0, mirror, kind, width, length, fingers, nets, plan)
    count = max(len(wired) + 1, count)
    if centre:
        count += count % 2
        plan = {"d": [1, count - 2], "g": [count // 2 - 1, count // 2], "s": [0, count - 1]}
    else:
        spread = {3: [0, count // 2, count - 1], 2: [0, count - 1], 1: [count // 2], 0: []}[len(wired)]
        plan = {key: [column] for key, column in zip(wired, spread)}
        if "d" in plan and nets["g"] == nets["d"]:
            free = [column for column in range(count) if column not in spread]
            plan["tie"] = [min(free, key=lambda column: abs(column - plan["d"][0]))]
    return Slot(part.name, count, 0, mirror, kind, width, length, fingers, nets, plan)


def draw_mos(canvas, row, slot):
    """One transistor in its slot, with alternating source and drain strips wired at the columns of its plan."""
    cell, active, strips, gates = mos_cell(canvas, slot.kind, slot.width, slot.length, slot.fingers)
    finger = active.height()
    origin = (slot.col + slot.count) * GRID if slot.mirror else slot.col * GRID
    outer = row.outer + row.facing * (row.height() - finger)
    trans = orientation(slot.mirror, row.facing, origin, outer)
    shift = slot.shift if slot.shift is not None else (slot.count * GRID - active.width()) // 20 * 10
    canvas.place(cell, trans * db.Trans(shift, 0))
    nets, plan, layer = slot.nets, slot.plan, "m3"
    supply = "vss" if slot.kind == "nmos" else "vdd"
    sources = [(shift + left, shift + right) for left, right in strips[0::2]]
    drains = [(shift + left, shift + right) for left, right in strips[1::2]]
    gates = [(shift + left, shift + right) for left, right in gates]
    rail = row.facing * (row.rail - outer)
    terminals = []

    def centre(column):
        return column * GRID + GRID // 2

    def wired(net, x, y):
        terminals.append(Terminal(net, trans.disp.x + (-x if slot.mirror else x), outer + row.facing * y, layer))

    # dummy tied to the rail
    if all(nets[key] == supply for key in "dgs"):
        for left, right in sources + drains:
            canvas.box("m1", left, rail, right, 0, trans)
        for left, right in gates:
            middle = (left + right) // 10 * 5
            canvas.box("poly", left, -640, right, 0, trans)
            canvas.square("cont", middle, -480, 80, trans)
            canvas.box("m1", sources[0][0], -610, middle + HALF, -350, trans)
        return terminals
    if nets["d"] in SUPPLIES or nets["g"] in SUPPLIES:
        raise ValueError(f"{slot.name}: a drain or gate on a supply is drawn only for dummies")

    # sources
    if nets["s"] == supply:
        for left, right in sources:
            canvas.box("m1", left, rail, right, 0, trans)
    else:
        low, high = SOURCE_BAR
        xs = [centre(column) for column in plan["s"]]
        for left, right in sources:
            canvas.box("m1", left, low, right, 0, trans)
        canvas.box("m1", min([sources[0][0]] + [x - HALF for x in xs]), low,
                   max([sources[-1][1]] + [x + HALF for x in xs]), high, trans)
        for x in xs:
            canvas.stack(x, (low + high) // 2, "m1", layer, trans, above=REACH)
            wired(nets["s"], x, (low + high) // 2)

    # drains onto a metal2 bar
    y = 195 if slot.outer_drain else finger - 195
    xs = [centre(column) for column in plan["d"]]
    tied = nets["g"] == nets["d"]
    gate_xs = [centre(column) for column in plan["tie" if tied else "g"]]
    middles = [(left + right) // 2 for left, right in drains]
    for x in middles:
        canvas.stack(x, y, "m1", "m2", trans)
    reach = middles + xs + (gate_xs if tied else [])
    canvas.box("m2", min(reach) - HALF, y - HALF, max(reach) + HALF, y + HALF, trans)
    for x in xs:
        canvas.box("m2", x - HALF, y - REACH, x + HALF, y + HALF, trans)
        canvas.stack(x, y, "m2", layer, trans, below=REACH)
        wired(nets["d"], x, y)

    # gate strap, beyond the inner or the outer end of the fingers
    if slot.outer_gate:
        y, strap, pad = -1020, (-1240, -800), (-1020 - REACH, -1020 + HALF)
        for left, right in gates:
            canvas.box("poly", left, -1000, right, -180, trans)
    else:
        y, strap, pad = finger + 340, (finger + 100, finger + 540), (finger + 340 - HALF, finger + 340 + REACH)
    canvas.box("poly", min([gates[0][0]] + [x - 150 for x in gate_xs]), strap[0],
               max([gates[-1][1]] + [x + 150 for x in gate_xs]), strap[1], trans)
    for x in gate_xs:
        canvas.square("cont", x, y, 80, trans)
        canvas.box("m1", x - HALF, pad[0], x + HALF, pad[1], trans)
        if tied:
            canvas.stack(x, y, "m1", "m2", trans, above=REACH)
            canvas.box("m2", x - HALF, finger - 195 - HALF, x + HALF, y + REACH, trans)
        else:
            canvas.stack(x, y, "m1", layer, trans, below=y - pad[0], above=pad[1] - y)
            wired(nets["g"], x, y)
    return terminals


def line_up(slots, start):
    column = start
    for slot in slots:
        slot.col = column
        column += slot.count
    return column


def mirrored(right, parts, canvas):
    """The p side: twins of the right-hand slots, mirrored about the axis."""
    left = []
    for slot in right:
        twin = Slot(PARTNERS.get(slot.name, "gap"), slot.count)
        if slot.kind:
            name = PARTNERS.get(slot.name, slot.name)
            twin = mos_slot(canvas, parts[name], fingers=slot.fingers)
            twin.count, twin.plan, twin.outer_gate = slot.count, slot.plan, slot.outer_gate
        twin.mirror, twin.trunks, twin.outer_drain = not slot.mirror, slot.trunks, slot.outer_drain
        twin.col = -slot.col - slot.count
        left.append(twin)
    return left


def plan_rows(canvas, parts):
    rows = {name: Row(name, kind, facing, ()) for name, (kind, facing) in ROWS.items()}

    # common-centroid input pair in two-finger groups (source, gate, drain, gate, source)
    # gates and sources face the bias channel, so only the drains reach the preamp channel
    pair = {"A": parts["XM1"], "B": parts["XM2"], "D": parts["XM1"]}
    fingers = int(parts["XM1"].size.get("ng", "1"))
    if fingers % 2:
        raise ValueError("the input pair is drawn in two-finger groups, so its finger count must be even")
    width = nanometres(parts["XM1"].size["w"]) * 2 // fingers
    _, active, strips, _ = mos_cell(canvas, "nmos", width, nanometres(parts["XM1"].size["l"]), 2)
    pitch = strips[2][0] - strips[0][0]
    columns = math.ceil(pitch / GRID)
    order = centroid_pattern(fingers // 2)
    middle = len(order) // 2
    slots = []
    for place, letter in enumerate(order):
        if letter == "D":
            slot = mos_slot(canvas, pair[letter], fingers=1, nets=dict.fromkeys("dgsb", "vss"), margin=370)
            slot.name = f"dummy{place}"
        else:
            plan = {"s": [0 if place < middle else columns - 1], "g": [columns // 2], "d": [columns // 2]}
            slot = mos_slot(canvas, pair[letter], fingers=2, plan=plan)
            slot.count, slot.outer_gate = columns, True
        slots.append(slot)
    total = sum(slot.count for slot in slots)
    if total % 2:
        slots[middle].count += 1
        total += 1
    line_up(slots, -total // 2)

    # neighbouring groups overlap on their outer source strip, so each run of groups between dummies is one diffusion
    # the two-finger pitch falls a little short of whole columns, so every group carries its own shift
    runs = [list(run) for dummy, run in itertools.groupby(slots, lambda slot: slot.fingers == 1) if not dummy]
    for run in runs:
        shift = (sum(slot.count for slot in run) * GRID - (len(run) - 1) * pitch - active.width()) // 20 * 10
        for slot in run:
            slot.shift = shift
            shift += pitch - slot.count * GRID

    # tail device mirrored, so that its drain column comes next to the pair
    tail, bias = mos_slot(canvas, parts["XMt"], mirror=True), mos_slot(canvas, parts["XMb"])
    tail.outer_gate = bias.outer_gate = True
    tail.col, bias.col = slots[0].col - tail.count, slots[-1].col + slots[-1].count
    rows["input"].slots = [tail] + slots + [bias]

    # preamp load with the second latch inputs, supply switch halves at the ends
    # the gap on the axis keeps every sp and sn column off the input pair's drain columns of the other net
    switch = parts["XMs"]
    halves = int(switch.size.get("ng", "1")) // 2
    if halves * 2 != int(switch.size.get("ng", "1")):
        raise ValueError("the supply switch is drawn in two halves, so its finger count must be even")
    load = [Slot("gap", 1), mos_slot(canvas, parts["XMx2"]),
            mos_slot(canvas, parts["XMin"], plan={"s": [0], "d": [2], "g": [3]}),
            mos_slot(canvas, parts["XMd2"], plan={"d": [2], "tie": [1], "s": [3]}),
            mos_slot(canvas, switch, fingers=halves, plan={"d": [0], "g": [5]})]
    load[2].outer_drain = load[4].outer_drain = True
    line_up(load, 0)
    rows["load"].slots = mirrored(load, parts, canvas) + load

    # second latch around its enable, joined across the rail to the inputs in the load row
    enable = mos_slot(canvas, parts["XMt2a"], centre=True)
    enable.col, enable.outer_drain, enable.trunks = -enable.count // 2, True, {"g": "clock"}
    latch = [mos_slot(canvas, parts["XMcn"], plan={"d": [2], "g": [0], "s": [4]})]
    line_up(latch, enable.col + enable.count)
    rows["latch"].slots = mirrored(latch, parts, canvas) + [enable] + latch

    # write device, pull-down and resets, in line with the latch columns above them
    # the reset shares the pull-down's drain column, the write device sends its drain up to the sr channel
    reset = [mos_slot(canvas, parts["XMwn"], plan={"s": [0], "g": [1], "d": [2]}),
             mos_slot(canvas, parts["XMnn"], plan={"g": [0], "d": [2]}),
             mos_slot(canvas, parts["XMrn"], plan={"d": [-1], "g": [2]}, columns=3),
             mos_slot(canvas, parts["XMran"], plan={"d": [0], "g": [2]}),
             mos_slot(canvas, parts["XMwne"], plan={"d": [0], "g": [4]}, columns=5)]
    reset[0].outer_drain, reset[0].trunks = True, {"d": "sr"}
    reset[2].outer_gate = reset[3].outer_gate = reset[4].outer_gate = reset[4].outer_drain = True
    line_up(reset, 0)
    rows["reset"].slots = mirrored(reset, parts, canvas) + reset

    # sr hold devices and output buffers
    sr = [mos_slot(canvas, parts[name]) for name in ("XMhn2", "XMnn2")]
    line_up(sr, 0)
    rows["sr"].slots = mirrored(sr, parts, canvas) + sr

    # sr pull-ups, output buffers and capacitor columns
    hold = [mos_slot(canvas, parts[name]) for name in ("XMhp2", "XMnp2")] + [Slot("XCqn", 3)]
    line_up(hold, 1)
    rows["hold"].slots = mirrored(hold, parts, canvas) + hold
    return rows


def neighbours(index):
    """Channels on either side of a row, looking past a rail."""
    found = []
    for step in (-1, 1):
        place = index + step
        if 0 <= place < len(STACK) and STACK[place][0] == "rail":
            place += step
        if 0 <= place < len(STACK) and STACK[place][0] == "channel":
            found.append(STACK[place][1])
    return tuple(found)


def plate_to_track(canvas, net, channel, x, track, plate):
    """TopMetal1 from a capacitor's top plate, at height plate, to the net's track, and the terminal that drops onto it."""
    canvas.box("tm1", x - 820, min(track - 630, plate), x + 820, max(track + 630, plate))
    canvas.square("topvia1", x, track, 210)
    canvas.square("m5", x, track, 310)
    return Terminal(net, x, track, "m5", [channel])


def draw(netlist, gds, png=None):
    ports, parts = read_netlist(netlist)
    canvas = Canvas()
    rows = plan_rows(canvas, parts)

    # heights, from the bottom of the stack
    tracks, rails, cursor = {}, [], 0
    for index, (kind, name) in enumerate(STACK):
        if kind == "rail":
            rails.append((name, cursor, index))
            cursor += RAIL
        elif kind == "channel":
            tracks[name] = {}
            for number, nets in enumerate(CHANNELS[name]):
                for net in nets if isinstance(nets, tuple) else [nets] if nets else []:
                    tracks[name].setdefault(net, []).append(cursor + MARGIN + HALF + number * GRID)
            cursor += 2 * MARGIN + (len(CHANNELS[name]) - 1) * GRID + WIRE
        else:
            row = rows[name]
            row.channels = neighbours(index)
            if row.facing == 1:
                after_rail = STACK[index - 1][0] == "rail"
                row.outer = cursor - row.outer_reach() + (RAIL_GAP + SOURCE_BAR[0] if after_rail else 0)
                cursor = row.inner_edge() + (0 if STACK[index + 1][0] == "channel" else MARGIN)
            else:
                row.outer = cursor + row.height() + row.inner()
                before_rail = STACK[index + 1][0] == "rail"
                cursor = row.outer - row.outer_reach() + (RAIL_GAP + SOURCE_BAR[0] if before_rail else 0)
    for name, row in rows.items():
        index = next(step for step, entry in enumerate(STACK) if entry == ("row", name))
        if row.facing == 1:
            row.rail = max(low + RAIL for _, low, step in rails if step < index)
        else:
            row.rail = min(low for _, low, step in rails if step > index)

    # devices, each terminal routed to a bus, a trunk or every channel beside its row that holds its net
    wiring, buses = [], {}
    for row in rows.values():
        for slot in row.slots:
            if not slot.kind:
                continue
            for terminal in draw_mos(canvas, row, slot):
                if terminal.net in BUSES.get(row.name, {}):
                    metal, height = BUSES[row.name][terminal.net]
                    y = row.outer + row.facing * height
                    buses.setdefault((row.name, terminal.net), []).append(terminal.x)
                    if terminal.y != y:
                        canvas.box(terminal.layer, terminal.x - HALF, min(y, terminal.y) - HALF,
                                   terminal.x + HALF, max(y, terminal.y) + HALF)
                        low, high = sorted((metal, terminal.layer), key=METALS.index)
                        canvas.stack(terminal.x, y, low, high, above=REACH)
                    continue
                trunk = {slot.nets[key]: name for key, name in slot.trunks.items()}.get(terminal.net)
                if trunk:
                    canvas.stack(terminal.x, terminal.y, "m3", "m5", above=REACH)
                    terminal.layer, terminal.channels = "m5", [trunk]
                else:
                    terminal.channels = [name for name in row.channels if terminal.net in tracks[name]]
                    if not terminal.channels:
                        raise ValueError(f"{slot.name}: net {terminal.net} has no track beside the {row.name} row")
                wiring.append(terminal)

    # a vertical that would run into another net's on metal3 goes up to metal5
    def vertical(terminal):
        ys = [y for name in terminal.channels for y in tracks[name][terminal.net]] + [terminal.y]
        return min(ys) - HALF, max(ys) + HALF

    for index, terminal in enumerate(wiring):
        low, high = vertical(terminal)
        for other in wiring[:index]:
            if terminal.layer == other.layer == "m3" and terminal.net != other.net \
                    and abs(terminal.x - other.x) < GRID and low < vertical(other)[1] and vertical(other)[0] < high:
                canvas.stack(terminal.x, terminal.y, "m3", "m5", above=REACH)
                terminal.layer = "m5"
                break

    # extent
    caps = {slot.name: (slot.col + slot.count // 2) * GRID + GRID // 2
            for slot in rows["hold"].slots if slot.name in parts and parts[slot.name].model == "cap_cmim"}
    reach = max(nanometres(parts[name].size["w"]) // 2 + 600 for name in caps)
    starts = [slot.col * GRID for row in rows.values() for slot in row.slots]
    starts += [x - reach for x in caps.values()]
    ends = [(slot.col + slot.count) * GRID for row in rows.values() for slot in row.slots]
    ends += [x + reach for x in caps.values()]

    # the icmp capacitor stays on the axis unless its top plate misses the nearest icmp column,
    # and then moves out just far enough to lie under it
    hung = {}
    for name, part in parts.items():
        if part.model != "cap_cmim" or name in caps:
            continue
        top_net, bottom_net = part.nets
        if bottom_net != "vss" or top_net not in tracks["bias"]:
            raise ValueError(f"{name}: only a capacitor from a bias-channel net to vss is drawn below the rail")
        drops = [terminal.x for terminal in wiring if terminal.net == top_net and "bias" in terminal.channels]
        x = min(drops, key=abs)
        half = nanometres(part.size["w"]) // 2
        shift = max(0, abs(x) + 820 - (half - 150))
        hung[name] = (x, shift if x > 0 else -shift)
        starts.append(hung[name][1] - half - 600)
        ends.append(hung[name][1] + half + 600)
    left, right = min(starts) - 2 * GRID, max(ends) + 2 * GRID

    # substrate and n-well tie rails
    for net, low, _ in rails:
        tap = "ptap1" if net == "vss" else "ntap1"
        canvas.place(canvas.pcell(tap, w=f"{(right - left) / 1000:g}u", l=f"{RAIL / 1000:g}u"), db.Trans(left, low))
        canvas.box("m1", left, low, right, low + RAIL)
        canvas.label("m1", net, left + GRID, low + RAIL // 2)
    for row in rows.values():
        if row.kind == "pmos":
            far = row.rail + RAIL + 400 if row.facing == -1 else row.rail - RAIL - 400
            canvas.box("nwell", left - 400, row.inner_edge() + row.facing * 400, right + 400, far)

    # hold capacitors above the top rail, top plates brought down to their tracks, bottom plates joined
    top = max(low for _, low, _ in rails) + RAIL
    base = top + 600
    for name, x in caps.items():
        part = parts[name]
        width, length = nanometres(part.size["w"]), nanometres(part.size["l"])
        top_net, bottom_net = part.nets
        if bottom_net != "vss":
            raise ValueError(f"{name}: the bottom plate is drawn on vss only")
        cap = canvas.pcell("cmim", w=f"{width / 1000:g}u", l=f"{length / 1000:g}u")
        canvas.place(cap, db.Trans(x - width // 2, base))
        wiring.append(plate_to_track(canvas, top_net, "sr", x, min(tracks["sr"][top_net]), base + 980))
    canvas.box("m5", left, base - 600, right, base - 100)

    # the icmp capacitor below the bottom rail, its top plate taken up to the track over a drain column
    # of the icmp diode, so that a hit there sees the capacitor through no wire
    floor = min(low for _, low, _ in rails) - 600
    for name, (x, centre) in hung.items():
        part, top_net = parts[name], parts[name].nets[0]
        width, length = nanometres(part.size["w"]), nanometres(part.size["l"])
        canvas.place(canvas.pcell("cmim", w=f"{width / 1000:g}u", l=f"{length / 1000:g}u"),
                     db.Trans(centre - width // 2, floor - length))
        wiring.append(plate_to_track(canvas, top_net, "bias", x, min(tracks["bias"][top_net]), floor - 980))
    if hung:
        canvas.box("m5", left, floor + 100, right, floor + 600)

    # vss rails joined at the left edge, vdd rails at the right
    for x, net, end in ((left, "vss", base - 350), (right - GRID, "vdd", None)):
        lows = [low for name, low, _ in rails if name == net]
        start = floor + 350 - REACH if hung and end else min(lows) + 100
        canvas.box("m2", x, start, x + GRID, (end or max(lows) + RAIL - 100) + (HALF if end else 0))
        for low in lows:
            canvas.stack(x + GRID // 2, low + RAIL // 2, "m1", "m2")
        if end:
            canvas.stack(x + GRID // 2, end, "m2", "m5", below=REACH)
        if hung and end:
            canvas.stack(x + GRID // 2, floor + 350, "m2", "m5", below=REACH, above=REACH)

    # buses along the outer side of rows
    for (name, net), xs in buses.items():
        metal, height = BUSES[name][net]
        y = rows[name].outer + rows[name].facing * height
        canvas.box(metal, min(xs) - HALF, y - HALF, max(xs) + HALF, y + HALF)
        canvas.label(metal, net, min(xs), y)

    # channel tracks, and the vertical wires that drop onto them
    for name, found in tracks.items():
        for net, ys in found.items():
            xs = [terminal.x for terminal in wiring if name in terminal.channels and terminal.net == net]
            if not xs and net not in ports:
                raise ValueError(f"net {net} has no connection in the {name} channel")
            low = min(xs) if xs else left + 2 * GRID
            high = max(max(xs) if xs else low, low + 1500)
            for y in ys:
                canvas.box("m4", low - HALF, y - HALF, high + HALF, y + HALF)
                if net not in SUPPLIES:
                    canvas.label("m4", net, low, y)
    for terminal in wiring:
        ys = [y for name in terminal.channels for y in tracks[name][terminal.net]]
        span = ys + [terminal.y]
        canvas.box(terminal.layer, terminal.x - HALF, min(span) - HALF, terminal.x + HALF, max(span) + HALF)
        via = "via3" if terminal.layer == "m3" else "via4"
        for y in ys:
            canvas.square(via, terminal.x, y, VIA // 2)

    # every net of the netlist is drawn
    drawn = {net for found in tracks.values() for net in found} | {net for _, net in buses} | SUPPLIES
    wanted = {net for part in parts.values() for net in part.nets} | set(ports)
    if wanted - drawn:
        raise ValueError(f"nets without a track: {sorted(wanted - drawn)}")

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(gds))
    box = canvas.cell.bbox()
    width, height = box.width() / 1000, box.height() / 1000
    print(f"{CELL}: {width:.2f} um x {height:.2f} um = {width * height:.0f} um2")
    if png:
        picture(canvas, png)


def picture(canvas, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.active_cellview_index = view.show_layout(canvas.layout, False)
    view.load_layer_props(str(kit() / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    box = canvas.cell.bbox()
    view.save_image(str(path), 400, round(400 * box.height() / box.width()))


def kit():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"


def load_pcells():
    base = kit() / "python"
    sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator core.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/layout/comparator_core.gds"))
    parser.add_argument("--netlist", default=str(ROOT / "ip/comparator_core.spice"))
    parser.add_argument("--png", help="also write a picture of the layout")
    arguments = parser.parse_args()
    load_pcells()
    draw(arguments.netlist, arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
