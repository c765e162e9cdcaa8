# dac_ladder as a common-centroid array of rppd segments, drawn from circuits/dac_ladder.spice
# run: klayout -zz -r layout/dac_ladder.py -rd netlist=circuits/dac_ladder.spice -rd gds=build/layout/dac_ladder.gds
import re
import sys

import pya

GRID = 0.005
SEGMENT_CLEAR = 1.0
HEAD_BOTTOM, HEAD_TOP, BODY = -0.43, 12.43, 12.0
STUB = 0.29
STUB_OFFSET = 0.26
TRACK = 0.3
TRACK_MARGIN = 0.4
LANE_SPACE = 0.4
OPPOSED_SPACE = 2.0
MIM_AREA = 1.30

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal3.pin": (30, 2),
}
NET_WIDTH = {"out": 2.0}
WIDE_NETS = re.compile(r"^(out|n\d+)$")


def snap(value):
    return round(value / GRID) * GRID


def fail(message):
    sys.stderr.write(f"dac_ladder layout: {message}\n")
    sys.exit(1)


# netlist

def to_um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text)
    if not match:
        fail(f"cannot read the size {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def size(self, key):
        return to_um(self.params[key])


def read_netlist(path):
    lines = []
    for raw in open(path):
        raw = raw.strip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, inside = None, [], False
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt" and tokens[1] == "dac_ladder":
            ports, inside = tokens[2:], True
        elif tokens[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            words = [token for token in tokens[1:] if "=" not in token]
            devices.append(Device(tokens[0].lower(), words[:-1], words[-1], params))
    if not ports or not devices:
        fail(f"{path} holds no dac_ladder subcircuit")
    return ports, devices


class Arm:
    def __init__(self, key):
        self.key, self.segments, self.slots, self.directions = key, [], [], []

    @property
    def start(self):
        return self.segments[0].nodes[0]

    @property
    def end(self):
        return self.segments[-1].nodes[1]


def build_structure(devices):
    arms, switches, caps = {}, {}, {}
    for device in devices:
        match = re.fullmatch(r"x(r[xy][pm]\w+|rs\d+)_(\d+)", device.name)
        if device.model == "rppd" and match:
            arms.setdefault(match.group(1), Arm(match.group(1))).segments.append((int(match.group(2)), device))
        elif device.model in ("sg13_lv_pmos", "sg13_lv_nmos"):
            switches[device.name] = device
        elif device.model == "cap_cmim":
            caps[device.name] = device
        else:
            fail(f"unexpected device {device.name} ({device.model})")
    for arm in arms.values():
        arm.segments = [device for _, device in sorted(arm.segments, key=lambda pair: pair[0])]
        for before, after in zip(arm.segments, arm.segments[1:]):
            if before.nodes[1] != after.nodes[0]:
                fail(f"arm {arm.key} is not a series string")
        if len({to_um(device.params["l"]) for device in arm.segments}) != 1:
            fail(f"arm {arm.key} mixes segment lengths")
    for arm in arms.values():
        for segment in arm.segments:
            if abs(segment.size("l") - BODY) > 1e-6 or segment.nodes[2] != "vss" or segment.params.get("b", "0") != "0":
                fail(f"{segment.name}: the array is drawn for straight {BODY} um segments over the vss substrate")
    for device in switches.values():
        rail = "vdd" if device.model.endswith("pmos") else "vss"
        if device.nodes[2:] != [rail, rail]:
            fail(f"{device.name}: source and bulk must be on {rail}")
    return arms, switches, caps


class Leg:
    def __init__(self, index):
        self.index, self.sections = index, {}

    @property
    def name(self):
        if self.index == "t":
            return "termination"
        number = int(self.index)
        return f"bit{number}" if number < 5 else f"u{number - 4}"


def build_legs(arms, switches, caps):
    legs = {}
    for key, arm in arms.items():
        match = re.fullmatch(r"r([xy])([pm])(\w+)", key)
        if not match:
            continue
        kind, section, index = match.groups()
        leg = legs.setdefault(index, Leg(index))
        leg.sections.setdefault(section, {})["r" + kind] = arm
    for leg in legs.values():
        for section, parts in leg.sections.items():
            if set(parts) != {"rx", "ry"}:
                fail(f"leg {leg.name} section {section} lacks an arm")
            pmos = switches.get(f"xsp{section}{leg.index}")
            nmos = switches.get(f"xsn{section}{leg.index}")
            if pmos is None or nmos is None:
                fail(f"leg {leg.name} section {section} lacks a switch")
            if pmos.nodes[0] != parts["rx"].start or nmos.nodes[0] != parts["ry"].end:
                fail(f"leg {leg.name} section {section}: switches do not meet the arm ends")
            if parts["rx"].end != parts["ry"].start:
                fail(f"leg {leg.name} section {section}: arms do not share the leg node")
            parts["pmos"], parts["nmos"] = pmos, nmos
            parts["node"] = parts["rx"].end
            cap = caps.get(f"xcb{section}{leg.index}")
            if cap is not None:
                if cap.nodes[0] != nmos.nodes[0] or cap.nodes[1] != "vss":
                    fail(f"{cap.name} is not on its switch drain")
                parts["cap"] = cap
    used = {part.name for leg in legs.values() for parts in leg.sections.values()
            for key, part in parts.items() if key in ("pmos", "nmos", "cap")}
    stray = sorted((set(switches) | set(caps)) - used)
    if stray:
        fail(f"devices outside the leg structure: {' '.join(stray)}")
    return legs


# placement

def zigzag(count):
    """super-column order of the Latin square: out along the even ones, back along the odd ones, so no hop is long"""
    return list(range(0, count, 2)) + list(range(count - 1 - count % 2, 0, -2))


class Array:
    """slot grid: columns of segments, rows of 12 um bodies, routing channels between rows"""

    def __init__(self, legs, arms):
        self.unary = sorted((leg for leg in legs.values() if leg.sections.get("p", {}).get("node") == "out"),
                            key=lambda leg: int(leg.index))
        self.binary = sorted((leg for leg in legs.values() if leg not in self.unary),
                             key=lambda leg: (leg.index == "t", int(leg.index) if leg.index != "t" else 0))
        self.series = sorted((arm for key, arm in arms.items() if key.startswith("rs")), key=lambda arm: int(arm.key[2:]))
        counts = {len(arm.segments) for leg in self.unary for part in leg.sections.values()
                  for name, arm in part.items() if name in ("rx", "ry")}
        if len(counts) != 1:
            fail(f"unary arms differ in segment count: {sorted(counts)}")
        self.rows = counts.pop()
        if self.rows > len(self.unary):
            fail("more segments in a unary arm than unary legs, so the Latin square does not close")
        if len(self.unary) % 2 == 0:
            fail("an even number of unary legs leaves no middle super-column")
        # slot order in every super-column: each section's two arms sit mirrored about its middle
        self.types = [("p", "rx"), ("m", "ry"), ("m", "rx"), ("p", "ry")]
        self.dummies = []
        self.place_binary()
        self.place_unary()

    def place_binary(self):
        """the left edge holds one arm of each mirrored pair, the right edge its point image"""
        pairs = []
        for leg in self.binary:
            for section in leg.sections.values():
                pairs.append((section["rx"], section["ry"]))
        series = list(self.series)
        while len(series) > 1:
            pairs.append((series.pop(0), series.pop(-1)))
        self.single = series
        if self.single and len(self.single[0].segments) > self.rows:
            fail(f"{self.single[0].key} is longer than the middle column")
        for first, second in pairs:
            if len(first.segments) != len(second.segments):
                fail(f"{first.key} and {second.key} differ in length and cannot mirror")
        items = sorted((first for first, _ in pairs), key=lambda arm: -len(arm.segments))
        self.mirror = {first.key: second for first, second in pairs}
        width = max(len(arm.segments) for arm in items)
        while True:
            rows = [[] for _ in range(self.rows)]
            fill = [0] * self.rows
            for arm in items:
                for row in range(self.rows):
                    if fill[row] + len(arm.segments) <= width:
                        rows[row].append(arm)
                        fill[row] += len(arm.segments)
                        break
                else:
                    break
            else:
                break
            width += 1
        self.half = width
        self.binary_rows = rows

    def place_unary(self):
        legs = len(self.unary)
        middle = legs // 2
        columns = ["dummy"] + ["binary_left"] * self.half
        for supercol in range(legs):
            entries = [("unary", supercol, slot) for slot in range(len(self.types))]
            if supercol == middle:
                # the middle super-column parts around one column for the unpaired series resistor
                entries.insert(len(self.types) // 2, "centre")
            columns += entries
        columns += ["binary_right"] * self.half + ["dummy"]
        self.columns = columns
        self.column_of = {entry: index for index, entry in enumerate(columns) if isinstance(entry, tuple)}
        left = columns.index("binary_left")
        right = columns.index("binary_right")
        centre = columns.index("centre")
        # rows fill from the unary side outwards, so spare slots meet the dummy ring
        for row, arms in enumerate(self.binary_rows):
            position = 0
            for arm in arms:
                image = self.mirror[arm.key]
                for step in range(len(arm.segments)):
                    arm.slots.append((row, left + self.half - 1 - position - step))
                    arm.directions.append(1 if step % 2 == 0 else -1)
                    image.slots.append((self.rows - 1 - row, right + position + step))
                    image.directions.append(-1 if step % 2 == 0 else 1)
                position += len(arm.segments)
        for arm in self.single:
            first = (self.rows - len(arm.segments)) // 2
            arm.slots = [(first + step, centre) for step in range(len(arm.segments))]
            arm.directions = [1] * len(arm.segments)
        order = zigzag(legs)
        for number, leg in enumerate(self.unary):
            for row in range(self.rows):
                supercol = order[(number + row) % legs]
                for slot, (section, kind) in enumerate(self.types):
                    leg.sections[section][kind].slots.append((row, self.column_of[("unary", supercol, slot)]))
            for section in leg.sections.values():
                # rx runs down from its switch at the top, ry up from the output at the bottom
                section["rx"].slots.reverse()
                section["rx"].directions = [-1] * self.rows
                section["ry"].directions = [1] * self.rows
        used = {slot for arm in self.all_arms() for slot in arm.slots}
        self.dummies = [(row, column) for row in range(-1, self.rows + 1) for column in range(len(columns))
                        if (row, column) not in used]

    def all_arms(self):
        for leg in self.unary + self.binary:
            for section in leg.sections.values():
                yield section["rx"]
                yield section["ry"]
        yield from self.series


# drawing helpers

class Canvas:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("dac_ladder")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
            if cell is None:
                fail(f"the kit's {name} PCell is not available (KLAYOUT_PATH, technology sg13g2)")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, name=None):
        instance = self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        if name:
            instance.set_property(1, name)
        return instance

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        self.place(cell, x, y)
        # a lone via's inner pads are under the minimum metal area
        names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        for inner in names[names.index(bottom) + 1:names.index(top)]:
            if inner in ("Metal2", "Metal3", "Metal4"):
                self.box(inner, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        return cell

    def label(self, text, x, y, half=0.3):
        self.box("Metal3.pin", x - half, y - half, x + half, y + half)
        self.top.shapes(self.layers["Metal3.pin"]).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def shape_boxes(cell, layout, layer_spec):
    layer = layout.find_layer(*layer_spec)
    boxes = []
    if layer is None:
        return boxes
    iterator = cell.begin_shapes_rec(layer)
    while not iterator.at_end():
        boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


class Mos:
    """a kit MOS, drain strips joined by a bar below the fingers, source bar, gate strap and gate bar above"""

    def __init__(self, canvas, device):
        self.device = device
        self.kind = "pmos" if device.model.endswith("pmos") else "nmos"
        ng = int(device.params.get("ng", "1"))
        self.cell = canvas.pcell(self.kind, w=device.params["w"], l=device.params["l"], ng=ng)
        layout = canvas.layout
        self.strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in shape_boxes(self.cell, layout, (8, 0))
                              if b.height() > 2 * b.width()})
        self.fingers = sorted({(round(b.left, 3), round(b.right, 3), round(b.top, 3))
                               for b in shape_boxes(self.cell, layout, (5, 0))})
        if len(self.strips) != ng + 1 or len(self.fingers) != ng:
            fail(f"{device.name}: unexpected {self.kind} PCell geometry")
        active = shape_boxes(self.cell, layout, (1, 0))
        self.finger_width = max(b.top for b in active) - min(b.bottom for b in active)
        box = self.cell.dbbox()
        self.left, self.width = box.left, box.width()
        shift = -self.left
        sources, drains = self.strips[0::2], self.strips[1::2]
        wf = self.finger_width
        # geometry relative to the cell box's left edge and the top of the active
        self.drain_bar = (shift + self.strips[0][0], -wf - 0.65, shift + self.strips[-1][1], -wf - 0.35)
        self.source_bar = (shift + sources[0][0], 0.35, shift + sources[-1][1], 0.65)
        first = shift + (self.fingers[0][0] + self.fingers[0][1]) / 2
        last = shift + (self.fingers[-1][0] + self.fingers[-1][1]) / 2
        self.gate_bar = (first - 0.13, 0.87, last + 0.13, 1.13)
        self.bottom, self.top = -wf - 0.65, 1.13

    def absolute(self, box, x, top):
        return (x + box[0], top + box[1], x + box[2], top + box[3])

    def draw(self, canvas, x, top):
        shift = x - self.left
        wf = self.finger_width
        bottom = top - wf
        canvas.place(self.cell, shift, bottom)
        for left, right in self.strips[1::2]:
            canvas.box("Metal1", shift + left, bottom - 0.35, shift + right, bottom)
        for left, right in self.strips[0::2]:
            canvas.box("Metal1", shift + left, top, shift + right, top + 0.35)
        for bar in (self.drain_bar, self.source_bar, self.gate_bar):
            canvas.box("Metal1", *self.absolute(bar, x, top))
        for left, right, finger_top in self.fingers:
            canvas.box("GatPoly", shift + left, bottom + finger_top - 0.01, shift + right, top + 0.85)
            middle = shift + (left + right) / 2
            canvas.box("Cont", middle - 0.08, top + 0.92, middle + 0.08, top + 1.08)
        first = shift + (self.fingers[0][0] + self.fingers[0][1]) / 2
        last = shift + (self.fingers[-1][0] + self.fingers[-1][1]) / 2
        canvas.box("GatPoly", first - 0.15, top + 0.85, last + 0.15, top + 1.15)


def pack(items, gap, lower, upper):
    """left edges for (desired centre, width) items, in order of desired centre, kept apart by gap"""
    order = sorted(range(len(items)), key=lambda index: items[index][0])
    lefts = [0.0] * len(items)
    cursor = lower
    for index in order:
        centre, width = items[index]
        lefts[index] = max(centre - width / 2, cursor)
        cursor = lefts[index] + width + gap
    cursor = upper
    for index in reversed(order):
        centre, width = items[index]
        lefts[index] = max(min(lefts[index], cursor - width), lower if index == order[0] else -1e9)
        cursor = lefts[index] - gap
    cursor = -1e9
    for index in order:
        lefts[index] = max(lefts[index], cursor)
        cursor = lefts[index] + items[index][1] + gap
    # a row longer than the array overhangs it equally on both sides
    overhang = max(0.0, cursor - gap - upper)
    return [snap(left - overhang / 2) for left in lefts]


# routing: Metal1 stubs from heads and bars, Metal2 tracks in the channels, Metal3 trunks across rows

class Terminal:
    def __init__(self, net, level, x, side, anchor, offset, span=None):
        self.net, self.level, self.x, self.side = net, level, x, side
        self.anchor, self.offset, self.span = anchor, offset, span


class Router:
    def __init__(self, levels):
        self.levels = levels
        self.index = {name: number for number, name in enumerate(levels)}
        self.terminals = []
        self.obstacles = []
        self.trunks = {}
        self.tracks = {}
        self.swing = {}

    def width(self, net):
        return NET_WIDTH.get(net, 0.6 if WIDE_NETS.match(net) else TRACK)

    def space(self, net, other, width, other_width, narrow):
        space = 0.6 if max(width, other_width) > 0.39 else narrow
        if self.swing.get(net, 0) * self.swing.get(other, 0) < 0:
            space = max(space, OPPOSED_SPACE)
        return space

    def add(self, terminal):
        self.terminals.append(terminal)

    def settle_stubs(self):
        """place the stubs of bars (terminals with a span) away from the fixed stubs of their channel"""
        taken = {}
        for terminal in self.terminals:
            if terminal.span is None and terminal.level not in ("top", "bottom"):
                taken.setdefault(terminal.level, []).append(terminal.x)
        by_net = {}
        for terminal in self.terminals:
            if terminal.x is not None:
                by_net.setdefault(terminal.net, []).append(terminal.x)
        for terminal in sorted((t for t in self.terminals if t.span is not None), key=lambda t: (t.level, t.span[0])):
            low, high = terminal.span[0] + STUB / 2, terminal.span[1] - STUB / 2
            others = by_net.get(terminal.net, [])
            goal = min(max(sum(others) / len(others), low), high) if others else (low + high) / 2
            candidates = sorted((snap(low + step * 0.05) for step in range(int((high - low) / 0.05) + 1)),
                                key=lambda x: abs(x - goal))
            for x in candidates:
                if all(abs(x - other) >= 0.6 for other in taken.get(terminal.level, [])):
                    terminal.x = x
                    break
            else:
                fail(f"no room for a stub of {terminal.net} in {terminal.level}")
            taken.setdefault(terminal.level, []).append(terminal.x)
            by_net.setdefault(terminal.net, []).append(terminal.x)

    def assign_trunks(self):
        nets = {}
        for terminal in self.terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        self.nets = nets
        placed = []
        for net in sorted(nets, key=lambda name: (-self.width(name), name)):
            levels = sorted({self.index[t.level] for t in nets[net]})
            if len(levels) < 2:
                continue
            xs = sorted(t.x for t in nets[net] if t.x is not None)
            goal = xs[len(xs) // 2]
            width = self.width(net)
            low, high = levels[0], levels[-1]
            for step in range(4000):
                x = snap(goal + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
                clear = True
                for other, other_x, other_width, other_low, other_high in placed + self.obstacles:
                    if other_low <= high and low <= other_high:
                        space = self.space(net, other, width, other_width, LANE_SPACE)
                        if abs(x - other_x) < (width + other_width) / 2 + space:
                            clear = False
                            break
                if clear:
                    break
            else:
                fail(f"no lane for {net}")
            placed.append((net, x, width, low, high))
            self.trunks[net] = (x, low, high)

    def assign_tracks(self):
        """per channel, each net's track spans its stubs and trunk; tracks are stacked upwards from the channel floor"""
        channels = {}
        for net, terminals in self.nets.items():
            by_level = {}
            for terminal in terminals:
                if terminal.level not in ("top", "bottom"):
                    by_level.setdefault(terminal.level, []).append(terminal.x)
            trunk = self.trunks.get(net)
            for level, xs in by_level.items():
                if trunk is None and len(xs) < 2:
                    continue
                if trunk is not None:
                    xs = xs + [trunk[0]]
                width = self.width(net)
                channels.setdefault(level, []).append([net, min(xs) - 0.3, max(xs) + 0.3, width, 0.0])
        self.heights = {}
        for level, items in channels.items():
            items.sort(key=lambda item: (item[1], item[0]))
            placed = []
            for item in items:
                y = 0.0
                moved = True
                while moved:
                    moved = False
                    for other in placed:
                        space = self.space(item[0], other[0], item[3], other[3], 0.3)
                        if other[1] < item[2] + space and item[1] < other[2] + space:
                            if other[4] < y + item[3] + space and y < other[4] + other[3] + space:
                                y = other[4] + other[3] + space
                                moved = True
                item[4] = y
                placed.append(item)
            self.tracks[level] = {item[0]: item for item in placed}
            self.heights[level] = max(item[4] + item[3] for item in placed)

    def draw(self, canvas, floor, anchors, top_edge):
        track_y = {}
        for level, items in self.tracks.items():
            for net, (name, low, high, width, y) in items.items():
                centre = floor[level] + TRACK_MARGIN + y + width / 2
                track_y[(net, level)] = centre
                canvas.box("Metal2", low, centre - width / 2, high, centre + width / 2)
        for terminal in self.terminals:
            if terminal.level in ("top", "bottom"):
                continue
            key = (terminal.net, terminal.level)
            if key not in track_y:
                continue
            centre = track_y[key]
            start = anchors[terminal.anchor] + terminal.offset
            canvas.box("Metal1", terminal.x - STUB / 2, start, terminal.x + STUB / 2,
                       centre + 0.105 * (1 if centre > start else -1))
            canvas.via("Metal1", "Metal2", terminal.x, centre)
        for net, (x, low, high) in self.trunks.items():
            width = self.width(net)
            ys = [track_y[(net, level)] for level in self.levels if (net, level) in track_y]
            ends = list(ys)
            if self.levels[high] == "top":
                ends.append(top_edge)
            if self.levels[low] == "bottom":
                ends.append(0.0)
            canvas.box("Metal3", x - width / 2, min(ends) - 0.1, x + width / 2, max(ends) + 0.1)
            for y in ys:
                count = max(1, int((width - 0.1) / 0.42))
                canvas.via("Metal2", "Metal3", x, y, count, count)
            if self.levels[high] == "top":
                canvas.label(net, x, top_edge - 0.3, half=min(0.3, width / 2))
            if self.levels[low] == "bottom":
                canvas.label(net, x, 0.3, half=min(0.3, width / 2))


def main():
    netlist = globals().get("netlist", "circuits/dac_ladder.spice")
    output = globals().get("gds", "build/layout/dac_ladder.gds")
    ports, devices = read_netlist(netlist)
    arms, switches, caps = build_structure(devices)
    legs = build_legs(arms, switches, caps)
    array = Array(legs, arms)
    canvas = Canvas()
    rows = array.rows

    # columns, each as wide as its widest segment needs
    widths = [segment.size("w") for arm in array.all_arms() for segment in arm.segments]
    dummy_width = snap(sorted(widths)[len(widths) // 2])
    widest = {}
    for arm in array.all_arms():
        for segment, (_, column) in zip(arm.segments, arm.slots):
            widest[column] = max(widest.get(column, dummy_width), segment.size("w"))
    unary_pitch = max(width for column, width in widest.items() if isinstance(array.columns[column], tuple))
    pitches = []
    for column, entry in enumerate(array.columns):
        width = unary_pitch if isinstance(entry, tuple) else max(widest.get(column, dummy_width), dummy_width)
        pitches.append(snap(width + SEGMENT_CLEAR))
    # the pitch is made symmetric, so the frame of the array is too
    pitches = [max(a, b) for a, b in zip(pitches, reversed(pitches))]
    column_x = [0.0]
    for before, after in zip(pitches, pitches[1:]):
        column_x.append(snap(column_x[-1] + (before + after) / 2))
    array_left = -pitches[0] / 2
    array_right = column_x[-1] + pitches[-1] / 2

    # switches along the top, over the ends of their arms
    def head_x(slot, side):
        return column_x[slot[1]] + side * STUB_OFFSET

    sections = [(leg, name, section) for leg in array.unary + array.binary for name, section in sorted(leg.sections.items())]
    pmos = {id(section): Mos(canvas, section["pmos"]) for _, _, section in sections}
    nmos = {id(section): Mos(canvas, section["nmos"]) for _, _, section in sections}

    def rx_start(section):
        arm = section["rx"]
        return column_x[arm.slots[0][1]]

    def ry_end(section):
        arm = section["ry"]
        return column_x[arm.slots[-1][1]]

    gap_p, gap_n = 2.6, 2.0
    p_items = [(rx_start(section), pmos[id(section)].width) for _, _, section in sections]
    p_left = pack(p_items, gap_p, array_left, array_right)

    def slot_geometry(section):
        device = nmos[id(section)]
        cap = section.get("cap")
        plate = cap.size("w") + 1.2 if cap is not None else 0.0
        body = max(device.width, plate)
        width = body + (0.6 + 1.64 if cap is not None else 0.0)
        return device, cap, plate, body, width

    n_items = [(ry_end(section), slot_geometry(section)[4]) for _, _, section in sections]
    n_left = pack(n_items, gap_n, array_left, array_right)

    # levels from bottom to top
    levels = ["bottom", "r-1"]
    for row in range(rows + 1):
        levels += [f"c{row}", f"r{row}"]
    levels += ["cP", "prow", "cG", "nrow", "cT", "top"]
    router = Router(levels)

    # heads of the arms
    for arm in array.all_arms():
        nets = [arm.segments[0].nodes[0]] + [segment.nodes[1] for segment in arm.segments]
        for number, (slot, direction) in enumerate(zip(arm.slots, arm.directions)):
            row = slot[0]
            entry, exit = nets[number], nets[number + 1]
            bottom_net, top_net = (entry, exit) if direction > 0 else (exit, entry)
            router.add(Terminal(bottom_net, f"c{row}", head_x(slot, -1), -1, f"r{row}", HEAD_BOTTOM + 0.3))
            router.add(Terminal(top_net, f"c{row + 1}", head_x(slot, 1), 1, f"r{row}", HEAD_TOP - 0.3))

    # switch bars
    ntap_x, ptap_x = [], []
    for (leg, name, section), left in zip(sections, p_left):
        device = pmos[id(section)]
        bar = device.absolute(device.drain_bar, left, 0)
        router.add(Terminal(section["pmos"].nodes[0], "cP", None, -1, "prow", device.drain_bar[3], (bar[0], bar[2])))
        bar = device.absolute(device.gate_bar, left, 0)
        router.add(Terminal(section["pmos"].nodes[1], "cG", None, 1, "prow", device.gate_bar[1], (bar[0], bar[2])))
        ntap_x.append(left + device.width + gap_p / 2)
    ntap_x.append(min(p_left) - gap_p / 2)
    stacks = []
    for (leg, name, section), left in zip(sections, n_left):
        device, cap, plate, body, width = slot_geometry(section)
        bar = device.absolute(device.drain_bar, left, 0)
        right = bar[2] if cap is None else max(bar[2], left + body + 0.6)
        router.add(Terminal(section["nmos"].nodes[0], "cG", None, -1, "nrow", device.drain_bar[3], (bar[0], right)))
        bar = device.absolute(device.gate_bar, left, 0)
        router.add(Terminal(section["nmos"].nodes[1], "cT", None, 1, "nrow", device.gate_bar[1], (bar[0], bar[2])))
        ptap_x.append(left + width + gap_n / 2)
        if cap is not None:
            stacks.append((left + body + 0.6 + 0.82, left + 0.4))
            router.obstacles.append((None, left + body + 1.42, 1.64, router.index["nrow"], router.index["nrow"]))
            router.obstacles.append((None, left + 0.4, 0.3, router.index["nrow"], router.index["nrow"]))
    ptap_x.append(min(n_left) - gap_n / 2)

    # a carry flips the binary legs against the unary one, so the switch nodes of the released and the connecting
    # sections swing opposite ways. Their lines are kept apart, because a coupled edge leaves a slow tail of
    # charge in the released arms.
    for leg, name, section in sections:
        if leg.index != "t":
            swing = (1 if name == "p" else -1) * (-1 if leg in array.binary else 1)
            router.swing[section["pmos"].nodes[0]] = router.swing[section["nmos"].nodes[0]] = swing

    # rails, taps and ports
    router.add(Terminal("vdd", "cG", snap(ntap_x[len(ntap_x) // 2]), 1, "prow", 0.35))
    router.add(Terminal("vss", "cT", snap(ptap_x[len(ptap_x) // 2]), 1, "nrow", 0.35))
    for port in ports:
        router.add(Terminal(port, "bottom" if port == "out" else "top", None, 0, None, 0))
    router.settle_stubs()
    for terminal in router.terminals:
        if terminal.x is None:
            others = [t.x for t in router.terminals if t.net == terminal.net and t.x is not None]
            terminal.x = others[0]
    router.assign_trunks()
    router.assign_tracks()

    # vertical positions
    channel = {level: router.heights.get(level, 0.0) + 2 * TRACK_MARGIN for level in levels if level.startswith("c")}
    # one row pitch through the dummy rows too, so the frame of the array is symmetric
    inner = max(channel[f"c{row}"] for row in range(rows + 1))
    for row in range(rows + 1):
        channel[f"c{row}"] = inner
    p_bottom = min(device.bottom for device in pmos.values())
    n_bottom = min(device.bottom for device in nmos.values())
    extent = {f"r{row}": (HEAD_BOTTOM, HEAD_TOP) for row in range(-1, rows + 1)}
    extent["prow"] = (p_bottom, 1.3)
    extent["nrow"] = (n_bottom, 1.15)
    floor, anchors = {}, {}
    y = 3.0
    for level in levels[1:-1]:
        if level in extent:
            low, high = extent[level]
            anchors[level] = y - low
            floor[level] = y
            y += high - low
        else:
            floor[level] = y
            y += channel[level]
    top_edge = y + 1.0

    # draw the array
    centre_x = (column_x[0] + column_x[-1]) / 2
    centre_y = (anchors["r0"] + anchors[f"r{rows - 1}"]) / 2 + BODY / 2
    placed = {}
    for arm in array.all_arms():
        for segment, slot in zip(arm.segments, arm.slots):
            width = segment.size("w")
            cell = canvas.pcell("rppd", w=segment.params["w"], l=segment.params["l"], b=0)
            left = snap(column_x[slot[1]] - width / 2)
            canvas.place(cell, left, anchors[f"r{slot[0]}"], segment.name)
            placed[segment.name] = (left + width / 2, anchors[f"r{slot[0]}"] + BODY / 2)
    dummy = canvas.pcell("rppd", w=f"{dummy_width}u", l="12u", b=0)
    for row, column in array.dummies:
        left = snap(column_x[column] - dummy_width / 2)
        canvas.place(dummy, left, anchors[f"r{row}"])
        canvas.box("Metal1", column_x[column] - 0.15, anchors[f"r{row}"] + HEAD_BOTTOM,
                   column_x[column] + 0.15, anchors[f"r{row}"] + HEAD_TOP)

    # dummies are shorted to the substrate: a floating one leaves a node with no dc path in the extracted netlist
    spare = set(array.dummies)
    last = len(array.columns) - 1
    reached = [slot for slot in spare if slot[0] in (-1, rows) or slot[1] in (0, last)]
    seen = set(reached)
    while reached:
        row, column = reached.pop()
        for other in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
            if other not in spare:
                continue
            if other[1] == column:
                low = min(row, other[0])
                canvas.box("Metal1", column_x[column] - 0.15, anchors[f"r{low}"] + HEAD_TOP - 0.3,
                           column_x[column] + 0.15, anchors[f"r{low + 1}"] + HEAD_BOTTOM + 0.3)
            else:
                middle = anchors[f"r{row}"] + BODY / 2
                canvas.box("Metal1", column_x[column], middle - 0.15, column_x[other[1]], middle + 0.15)
            if other not in seen:
                seen.add(other)
                reached.append(other)
    if seen != spare:
        fail(f"dummies with no way to the ring: {sorted(spare - seen)}")
    ptap = canvas.pcell("ptap1", w="0.78u", l="0.78u")
    for column in range(len(array.columns)):
        base = anchors["r-1"] + HEAD_BOTTOM
        canvas.place(ptap, column_x[column] - 0.39, base - 1.6)
        canvas.box("Metal1", column_x[column] - 0.15, base - 1.0, column_x[column] + 0.15, base + 0.3)

    # draw the switches, caps, rails and taps
    p_top, n_top = anchors["prow"], anchors["nrow"]
    for (leg, name, section), left in zip(sections, p_left):
        pmos[id(section)].draw(canvas, left, p_top)
    row_left = min(p_left + n_left) - 3.0
    row_right = max(left + width for left, (_, width) in zip(p_left, p_items))
    row_right = max(row_right, max(left + width for left, (_, width) in zip(n_left, n_items))) + 3.0
    canvas.box("Metal1", row_left, p_top + 0.35, row_right, p_top + 0.65)
    canvas.box("Metal1", row_left, n_top + 0.35, row_right, n_top + 0.65)
    wf_max = max(device.finger_width for device in pmos.values())
    canvas.box("NWell", row_left - 0.5, p_top - wf_max - 0.31, row_right + 0.5, p_top + 1.3)
    ntap = canvas.pcell("ntap1", w="1u", l="1u")
    for x in ntap_x:
        canvas.place(ntap, x - 0.5, p_top)
    ptap = canvas.pcell("ptap1", w="0.78u", l="0.78u")
    for x in ptap_x:
        canvas.place(ptap, x - 0.39, n_top + 0.11)
    for (leg, name, section), left in zip(sections, n_left):
        device, cap, plate, body, width = slot_geometry(section)
        device.draw(canvas, left, n_top)
        if cap is None:
            continue
        bar = device.absolute(device.drain_bar, left, n_top)
        stack_x = left + body + 0.6 + 0.82
        bar_y = (bar[1] + bar[3]) / 2
        canvas.box("Metal1", bar[2] - 0.01, bar[1], stack_x + 0.145, bar[3])
        canvas.via("Metal1", "TopMetal1", stack_x, bar_y)
        side, length = cap.size("w"), cap.params["l"]
        if side * cap.size("l") < MIM_AREA:
            # the kit's smallest square is under the MIM.f area by rounding, so its length grows by one grid step
            length = f"{snap(MIM_AREA / side + GRID / 2):.3f}u"
            print(f"note: {cap.name} drawn {cap.params['w']} by {length} for the minimum MIM area")
        cap_left = snap(left + 0.6)
        cap_bottom = snap(bar_y - side / 2)
        canvas.place(canvas.pcell("cmim", w=cap.params["w"], l=length), cap_left, cap_bottom)
        canvas.box("TopMetal1", cap_left + side / 2 - 0.82, bar_y - 0.82, stack_x + 0.82, bar_y + 0.82)
        rail_y = n_top + 0.5
        canvas.via("Metal1", "Metal5", left + 0.4, rail_y)
        canvas.box("Metal5", left + 0.4 - 0.31, cap_bottom, left + 0.4 + 0.31, rail_y + 0.31)

    router.draw(canvas, floor, anchors, top_edge)

    # report
    print(f"dac_ladder layout from {netlist}")
    print(f"segment pitch {min(pitches):.3f} to {max(pitches):.3f} um, {len(array.columns)} columns by {rows} rows and a ring of dummies, "
          f"{len(array.dummies)} dummy segments")
    groups = [(leg.name, [s for section in leg.sections.values() for key in ("rx", "ry") for s in section[key].segments])
              for leg in array.unary + array.binary]
    groups.append(("series", [segment for arm in array.series for segment in arm.segments]))
    groups.append(("binary section", [s for name, segs in groups if not name.startswith("u") for s in segs]))
    for name, segments in groups:
        xs = [placed[segment.name][0] for segment in segments]
        ys = [placed[segment.name][1] for segment in segments]
        print(f"centroid offset {name:15s} x {sum(xs) / len(xs) - centre_x:+8.3f} um  y {sum(ys) / len(ys) - centre_y:+8.3f} um")
    resistors = (array_right - array_left, (anchors[f"r{rows}"] + HEAD_TOP + 0.18) - (anchors["r-1"] + HEAD_BOTTOM - 0.18))
    box = canvas.top.dbbox()
    print(f"resistor array {resistors[0]:.1f} x {resistors[1]:.1f} um, {resistors[0] * resistors[1]:.0f} um2")
    print(f"block {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    canvas.layout.write(output)


main()
