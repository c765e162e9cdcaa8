# dac_ladder as a point-symmetric unit array of rppd segments, drawn from circuits/dac_ladder.spice
# run: klayout -zz -r layout/dac_ladder.py -rd netlist=circuits/dac_ladder.spice -rd gds=build/layout/dac_ladder.gds
import re
import sys

import pya

GRID = 0.005
SLOT = 2.2
SLOTS = 18
COLUMN_GAP = 1.4
HEAD = 0.61
PAD = (0.13, 0.43)
TRACK = 0.3
TRACK_PITCH = 0.7
LANE = 0.36
STUB = 0.3
RAIL = 4.0
SUPPLY_STRAP = 3.0

# node lanes sit asymmetrically in the column, so a lane never meets the point image of another in the middle
LANE_LEFT, LANE_RIGHT = 0.9, 1.6
SERIES_LANE, SERIES_PITCH = 0.9, 0.65
# the nmos gate stub leaves the column centre, so the top row's stubs and the bottom row's images stay apart
STUB_OFFSET = -0.6

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "NWell": (31, 0), "TopMetal2.pin": (134, 2),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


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


class Column:
    """one string of segments from top to bottom of a column, with its switches and taps"""

    def __init__(self, key):
        self.key, self.segments = key, []
        self.pmos = self.nmos = self.cap = None

    @property
    def fillers(self):
        return SLOTS - len(self.segments)


def build_columns(devices):
    tiles, series, switches, caps = {}, {}, {}, {}
    for device in devices:
        arm = re.fullmatch(r"xr([xy])([pm])(\d+|t)([ab])_(\d+)", device.name)
        string = re.fullmatch(r"xrs(\d)([ab])_(\d+)", device.name)
        if device.model == "rppd" and arm:
            kind, polarity, leg, half, number = arm.groups()
            order = (0 if kind == "x" else 1000) + int(number)
            tiles.setdefault((polarity, leg, half), []).append((order, device))
        elif device.model == "rppd" and string:
            index, half, number = string.groups()
            series.setdefault(half, []).append((int(index) * 10 + int(number), device))
        elif device.model in ("sg13_lv_pmos", "sg13_lv_nmos"):
            switches[device.name] = device
        elif device.model == "cap_cmim":
            caps[device.name] = device
        else:
            fail(f"unexpected device {device.name} ({device.model})")
    columns = {}
    for key, parts in tiles.items():
        column = Column(key)
        column.segments = [device for _, device in sorted(parts, key=lambda pair: pair[0])]
        tag = "".join(key)
        column.pmos, column.nmos = switches.pop(f"xsp{tag}", None), switches.pop(f"xsn{tag}", None)
        column.cap = caps.pop(f"xcb{tag}", None)
        if column.pmos is None or column.nmos is None:
            fail(f"section half {tag} lacks a switch")
        if column.pmos.nodes[0] != column.segments[0].nodes[0] or column.nmos.nodes[0] != column.segments[-1].nodes[1]:
            fail(f"section half {tag}: switches do not meet the string ends")
        if column.cap is not None and (column.cap.nodes[0] != column.nmos.nodes[0] or column.cap.nodes[1] != "vss"):
            fail(f"{column.cap.name} is not on its switch drain")
        columns[key] = column
    for half, parts in series.items():
        column = Column(("s", "", half))
        column.segments = [device for _, device in sorted(parts, key=lambda pair: pair[0])]
        columns[column.key] = column
    if switches or caps:
        fail(f"devices outside the array: {' '.join(sorted(list(switches) + list(caps)))}")
    for column in columns.values():
        if len(column.segments) > SLOTS:
            fail(f"{''.join(column.key)} holds {len(column.segments)} segments, more than {SLOTS} slots")
        for before, after in zip(column.segments, column.segments[1:]):
            if before.nodes[1] != after.nodes[0]:
                fail(f"{''.join(column.key)} is not one series string")
        for segment in column.segments:
            if segment.nodes[2] != "vss" or segment.params.get("b", "0") != "0":
                fail(f"{segment.name}: the array is drawn for straight segments over the vss substrate")
    widths = {segment.params["w"] for column in columns.values() for segment in column.segments}
    if len(widths) != 1:
        fail(f"the array is drawn for one unit width, found {sorted(widths)}")
    return columns


# drawing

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
            cell = self.layout.create_cell(name, "SG13_dev", dict(params))
            if cell is None:
                fail(f"the kit's {name} PCell is not available (KLAYOUT_PATH, technology sg13g2)")
            self.cells[key] = cell
        return self.cells[key]


class Frame:
    """draws in local coordinates through one placement: the top row as it is, the bottom row turned by 180 degrees"""

    def __init__(self, canvas, trans):
        self.canvas, self.trans = canvas, trans

    def shift(self, dx, dy=0.0):
        return Frame(self.canvas, self.trans * pya.DTrans(snap(dx), snap(dy)))

    def point(self, x, y):
        return self.trans * pya.DPoint(x, y)

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.canvas.top.shapes(self.canvas.layers[layer]).insert(box.transformed(self.trans))

    def place(self, cell, x, y, rotation=0, name=None):
        local = pya.DTrans(rotation, False, snap(x), snap(y))
        instance = self.canvas.top.insert(pya.DCellInstArray(cell.cell_index(), self.trans * local))
        if name:
            instance.set_property(1, name)
        return instance

    def via(self, bottom, top, x, y, columns=1, rows=1):
        cell = self.canvas.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        self.place(cell, x, y)
        # a lone via's inner pads are under the minimum metal area
        for inner in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            if inner in ("Metal2", "Metal3", "Metal4"):
                self.box(inner, x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    def label(self, layer, text, x1, y1, x2, y2):
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        spot = self.point((x1 + x2) / 2, (y1 + y2) / 2)
        self.canvas.top.shapes(self.canvas.layers[f"{layer}.pin"]).insert(pya.DText(text, pya.DTrans(spot.x, spot.y)))


def shape_boxes(cell, layout, spec):
    layer = layout.find_layer(*spec)
    boxes = []
    if layer is None:
        return boxes
    iterator = cell.begin_shapes_rec(layer)
    while not iterator.at_end():
        boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


class Mos:
    """a kit MOS with its fingers vertical: one strip parity joined by a bar under the gate strap, the other below"""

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
        # the pmos sources and the nmos drains take the bar under the gate strap
        self.upper = self.strips[0::2] if self.kind == "pmos" else self.strips[1::2]
        self.lower = self.strips[1::2] if self.kind == "pmos" else self.strips[0::2]

    def draw(self, frame, centre, bottom):
        """centre x of the device, bottom of its active; returns the bar spans in local coordinates"""
        shift = centre - self.width / 2 - self.left
        top = bottom + self.finger_width
        frame.place(self.cell, shift, bottom)
        for left, right in self.lower:
            frame.box("Metal1", shift + left, bottom - 0.35, shift + right, bottom)
        for left, right in self.upper:
            frame.box("Metal1", shift + left, top, shift + right, top + 0.35)
        lower = (shift + self.lower[0][0], shift + self.lower[-1][1])
        upper = (shift + self.upper[0][0], shift + self.upper[-1][1])
        frame.box("Metal1", lower[0], bottom - 0.65, lower[1], bottom - 0.35)
        frame.box("Metal1", upper[0], top + 0.35, upper[1], top + 0.65)
        for left, right, finger_top in self.fingers:
            frame.box("GatPoly", shift + left, bottom + finger_top - 0.01, shift + right, top + 0.85)
            middle = shift + (left + right) / 2
            frame.box("Cont", middle - 0.08, top + 0.92, middle + 0.08, top + 1.08)
        first = shift + (self.fingers[0][0] + self.fingers[0][1]) / 2
        last = shift + (self.fingers[-1][0] + self.fingers[-1][1]) / 2
        frame.box("GatPoly", first - 0.15, top + 0.85, last + 0.15, top + 1.15)
        gate = (first - 0.13, last + 0.13)
        frame.box("Metal1", gate[0], top + 0.87, gate[1], top + 1.13)
        return {"lower": lower, "upper": upper, "gate": gate, "top": top,
                "device": (centre - self.width / 2, centre + self.width / 2)}


# array

def column_order(columns):
    """top row from left to right; the bottom row holds the b halves as point images"""
    tiles = []
    for leg in [str(index) for index in range(12)] + ["t"]:
        for polarity in ("p", "m"):
            if (polarity, leg, "a") in columns:
                tiles.append((polarity, leg))
    return ["dummy", "series"] + tiles + ["dummy", "dummy"]


class Geometry:
    def __init__(self, length, width, nmos_band, pmos_band):
        self.length, self.width = length, width
        self.pitch = snap(length + 2 * HEAD + COLUMN_GAP)
        self.nmos_band, self.pmos_band = nmos_band, pmos_band
        self.tracks = 2 * 12 + 1
        self.track_band = snap(self.tracks * TRACK_PITCH + 0.8)
        self.buses = ["out", "n4", "n3", "n2", "n1", "n0"]
        self.bus_width = {"out": 4.0}
        self.rail_band = 6.2
        # middle channel, from its centre line: vss rail, buses, nmos gate tracks, vss rail
        bus_height = sum(self.bus_width.get(bus, 1.2) + 0.8 for bus in self.buses) + 0.8
        self.middle = snap(2 * self.rail_band + bus_height + self.track_band)
        self.row_bottom = self.middle / 2
        self.column_bottom = snap(self.row_bottom + self.nmos_band)
        self.column_top = snap(self.column_bottom + (SLOTS + 2) * SLOT)
        self.pmos_bottom = snap(self.column_top + 1.7)
        self.ptrack_bottom = snap(self.pmos_bottom + self.pmos_band)
        self.vdd_bottom = snap(self.ptrack_bottom + self.track_band)
        self.row_top = snap(self.vdd_bottom + RAIL)
        # middle channel positions, absolute
        y = self.row_bottom - self.rail_band - 0.8
        self.bus_y = {}
        for bus in self.buses:
            width = self.bus_width.get(bus, 1.2)
            self.bus_y[bus] = (y - width, y)
            y -= width + 0.8
        self.ntrack_top = y

    def slot_bottom(self, slot):
        """slot 0 is the dummy at the top of a column, slot SLOTS + 1 the dummy at its bottom"""
        return snap(self.column_top - (slot + 1) * SLOT + (SLOT - self.width) / 2)

    def pads(self, side):
        return (-PAD[1], -PAD[0]) if side == "left" else (self.length + PAD[0], self.length + PAD[1])


def ptrack_y(geometry, index):
    return snap(geometry.ptrack_bottom + 0.4 + TRACK_PITCH * index + TRACK / 2)


def ntrack_y(geometry, index):
    return snap(geometry.ntrack_top - 0.4 - TRACK_PITCH * index - TRACK / 2)


GATE_NETS = [f"b{k}" for k in range(12)] + [f"bb{k}" for k in range(12)]
PMOS_NETS = GATE_NETS + ["vss"]
NMOS_NETS = GATE_NETS + ["vdd"]


class Wiring:
    """stubs and lanes that leave a column for the shared tracks and buses, in absolute coordinates"""

    def __init__(self):
        self.ptracks, self.ntracks, self.buses = {}, {}, {}

    def add(self, table, key, x):
        table.setdefault(key, []).append(x)


def segment_cell(canvas, segment):
    return canvas.pcell("rppd", w=segment.params["w"], l=segment.params["l"], b=0)


def draw_segment(frame, geometry, cell, slot, name=None):
    """a segment along x from the column's left edge, pads at both ends"""
    bottom = geometry.slot_bottom(slot)
    # the pcell's body runs along y from 0; turned by 90 degrees it runs along -x, so it is moved by its length
    length = cell.dbbox().height() - 2 * HEAD
    frame.place(cell, length, bottom, rotation=1, name=name)
    return length


def draw_dummy(frame, geometry, cell, slot):
    draw_segment(frame, geometry, cell, slot)
    bottom = geometry.slot_bottom(slot)
    frame.box("Metal1", -PAD[1], bottom + 0.02, geometry.length + PAD[1], bottom + geometry.width - 0.02)


def draw_string(frame, geometry, canvas, column, placed):
    """segments from the top slot down, joined at alternate ends; returns the side of each junction"""
    first = 1 + column.fillers
    sides = []
    for index, segment in enumerate(column.segments):
        slot = first + index
        length = draw_segment(frame, geometry, segment_cell(canvas, segment), slot, segment.name)
        bottom = geometry.slot_bottom(slot)
        if length < geometry.length - 1e-6:
            # a trim segment is drawn from the left edge and its right pad carried to the column's
            frame.box("Metal1", length + PAD[0], bottom + 0.02, geometry.length + PAD[1], bottom + geometry.width - 0.02)
        centre = frame.point(length / 2, bottom + geometry.width / 2)
        placed[segment.name] = (centre.x, centre.y)
        side = "right" if index % 2 == 0 else "left"
        sides.append(side)
        if index + 1 < len(column.segments):
            pads = geometry.pads(side)
            frame.box("Metal1", pads[0], geometry.slot_bottom(slot + 1) + 0.02, pads[1], bottom + geometry.width - 0.02)
    # fillers and the ring slots, joined at the right end
    dummy = segment_cell(canvas, column.segments[0]) if column.segments else None
    for slot in range(0, first):
        draw_dummy(frame, geometry, dummy, slot)
        if slot > 0:
            pads = geometry.pads("right")
            frame.box("Metal1", pads[0], geometry.slot_bottom(slot) + 0.02, pads[1],
                      geometry.slot_bottom(slot - 1) + geometry.width - 0.02)
    draw_dummy(frame, geometry, dummy, SLOTS + 1)
    return first, sides


def junction_y(geometry, upper_slot):
    return snap((geometry.slot_bottom(upper_slot) + geometry.slot_bottom(upper_slot + 1) + geometry.width) / 2)


def tap(frame, geometry, side, upper_slot, lane):
    """finger from a junction's link into the column, then a via onto the lane"""
    y = junction_y(geometry, upper_slot)
    pads = geometry.pads(side)
    edge = pads[0] if side == "left" else pads[1]
    frame.box("Metal1", edge, y - 0.15, lane + (0.15 if lane > edge else -0.15), y + 0.15)
    frame.via("Metal1", "Metal2", lane, y)
    return y


def draw_lane(frame, x, y_from, net, wiring):
    """lane from a tap down to the middle channel; the bus end is drawn with the buses"""
    start = frame.point(x, y_from)
    wiring.add(wiring.buses, net, (start.x, start.y))


def draw_tile(frame, geometry, canvas, column, wiring, placed):
    first, sides = draw_string(frame, geometry, canvas, column, placed)
    length = geometry.length
    centre = length / 2
    rx = sum(1 for segment in column.segments if segment.name.startswith("xrx"))
    node = column.segments[rx - 1].nodes[1]

    # node tap after the rx arm
    side = sides[rx - 1]
    lane = LANE_LEFT if side == "left" else length - LANE_RIGHT
    y = tap(frame, geometry, side, first + rx - 1, lane)
    draw_lane(frame, lane, y, node, wiring)

    # pmos: drain to the first segment's left pad through Metal2, over the fillers and the ring dummy
    pmos = Mos(canvas, column.pmos)
    bars = pmos.draw(frame, centre, geometry.pmos_bottom + 0.65)
    drain_y = geometry.pmos_bottom + 0.15
    hop = -sum(PAD) / 2
    frame.box("Metal1", hop - 0.15, drain_y - 0.15, bars["lower"][1], drain_y + 0.15)
    frame.via("Metal1", "Metal2", hop, drain_y, rows=2)
    seg_y = geometry.slot_bottom(first) + geometry.width / 2
    frame.box("Metal2", hop - 0.15, seg_y, hop + 0.15, drain_y)
    frame.via("Metal1", "Metal2", hop, seg_y, rows=2)
    # sources up to the vdd rail, gate out to the side and up to its track
    top = bars["top"]
    for left, right in (pmos.upper[0], pmos.upper[-1]):
        x = centre - pmos.width / 2 - pmos.left + (left + right) / 2
        frame.via("Metal1", "Metal2", x, top + 0.5, columns=2)
        frame.box("Metal2", x - 0.3, top + 0.5, x + 0.3, geometry.vdd_bottom + 0.5)
    # well tie beside the device, on its source bar (LU.a)
    ntap = canvas.pcell("ntap1", w="1u", l="1u")
    frame.place(ntap, 0.2, top - 0.5)
    frame.box("Metal1", 0.7, top + 0.35, bars["upper"][0], top + 0.65)
    gate_x = bars["device"][1] + 0.5
    frame.box("Metal1", bars["gate"][0], top + 0.87, gate_x + 0.15, top + 1.13)
    frame.via("Metal1", "Metal2", gate_x, top + 1.0)
    start = frame.point(gate_x, top + 1.0)
    wiring.add(wiring.ptracks, column.pmos.nodes[1], (start.x, start.y))

    # nmos: source down to the vss rail, drain to the last segment through Metal2, gate stub down the middle
    nmos = Mos(canvas, column.nmos)
    bottom = geometry.row_bottom + 1.2
    bars = nmos.draw(frame, centre, bottom)
    frame.box("Metal1", bars["lower"][0], geometry.row_bottom - 1.0, bars["lower"][1], bottom - 0.35)
    end_side = "right" if (len(column.segments) - 1) % 2 == 0 else "left"
    pads = geometry.pads(end_side)
    hop = (pads[0] + pads[1]) / 2
    top = bars["top"]
    drain_y = top + 0.5
    reach = bars["upper"][0] if end_side == "right" else bars["upper"][1]
    frame.box("Metal1", min(hop - 0.15, reach), drain_y - 0.15, max(hop + 0.15, reach), drain_y + 0.15)
    frame.via("Metal1", "Metal2", hop, drain_y, rows=2)
    seg_y = geometry.slot_bottom(first + len(column.segments) - 1) + geometry.width / 2
    frame.box("Metal2", hop - 0.15, drain_y, hop + 0.15, seg_y)
    frame.via("Metal1", "Metal2", hop, seg_y, rows=2)
    gate_x = centre + STUB_OFFSET
    frame.box("Metal1", min(bars["gate"][0], gate_x - 0.15), top + 0.87, max(bars["gate"][1], gate_x + 0.15), top + 1.13)
    frame.via("Metal1", "Metal2", gate_x, top + 1.0)
    start = frame.point(gate_x, top + 1.0)
    wiring.add(wiring.ntracks, column.nmos.nodes[1], (start.x, start.y))

    # balance cap over the vss rail, its plate on the rail and its top plate to the drain bar
    if column.cap is not None:
        draw_cap(frame, geometry, canvas, column.cap, centre, bars, end_side, top)


def draw_cap(frame, geometry, canvas, cap, centre, bars, end_side, top):
    side, length = cap.size("w"), cap.size("l")
    if side * length < 1.3:
        fail(f"{cap.name} is under the minimum MIM area")
    cell = canvas.pcell("cmim", w=cap.params["w"], l=cap.params["l"])
    rail_middle = geometry.row_bottom - geometry.rail_band / 2
    left, bottom = snap(centre - side / 2), snap(rail_middle - length / 2)
    frame.place(cell, left, bottom)
    # bottom plate onto the rail's Metal4 beside the plate
    frame.box("Metal5", left - 1.5, rail_middle - 0.4, left, rail_middle + 0.4)
    frame.via("Metal4", "Metal5", left - 1.1, rail_middle)
    # top plate to a stack at the far end of the drain bar
    gate_x = centre + STUB_OFFSET
    if end_side == "left":
        stack_x = max(bars["upper"][1] + 1.1, gate_x + 1.0)
    else:
        stack_x = min(bars["upper"][0] - 1.1, gate_x - 1.0)
    drain_y = top + 0.5
    reach = bars["upper"][1] if end_side == "left" else bars["upper"][0]
    frame.box("Metal1", min(reach, stack_x), drain_y - 0.15, max(reach, stack_x), drain_y + 0.15)
    frame.via("Metal1", "TopMetal1", stack_x, drain_y)
    plate_x = centre
    # the strap either stays 0.6 um inside the plate's edges or covers them (MIM.e)
    half = 0.82 if length / 2 >= 0.82 + 0.6 else max(0.82, length / 2 + 0.3)
    frame.box("TopMetal1", plate_x - 0.82, rail_middle - half, plate_x + 0.82, rail_middle + half)
    frame.box("TopMetal1", min(plate_x, stack_x) - 0.82, rail_middle - half, max(plate_x, stack_x) + 0.82,
              rail_middle + half)
    frame.box("TopMetal1", stack_x - 0.82, rail_middle - 0.82, stack_x + 0.82, drain_y + 0.82)


def draw_series(frame, geometry, canvas, column, wiring, placed):
    first, sides = draw_string(frame, geometry, canvas, column, placed)
    nets = [column.segments[0].nodes[0]] + [segment.nodes[1] for segment in column.segments]
    taps = {}
    for index, net in enumerate(nets):
        if net.startswith("n") or net == "out":
            taps[net] = index
    for number, (net, index) in enumerate(sorted(taps.items(), key=lambda item: item[1])):
        lane = SERIES_LANE + SERIES_PITCH * number
        if index == 0:
            # the string's start sits at the top segment's left pad: a finger in the gap above it
            bottom = geometry.slot_bottom(first)
            y = snap(bottom + geometry.width + (SLOT - geometry.width) / 2)
            pads = geometry.pads("left")
            frame.box("Metal1", pads[0], bottom + 0.5, pads[1], y + 0.15)
            frame.box("Metal1", pads[0], y - 0.15, lane + 0.15, y + 0.15)
            frame.via("Metal1", "Metal2", lane, y)
        elif index == len(column.segments):
            bottom = geometry.slot_bottom(first + index - 1)
            y = snap(bottom - (SLOT - geometry.width) / 2)
            side = sides[-1]
            pads = geometry.pads(side)
            frame.box("Metal1", pads[0], y - 0.15, pads[1], bottom + 0.5)
            frame.box("Metal1", pads[0] if side == "left" else lane - 0.15, y - 0.15,
                      lane + 0.15 if side == "left" else pads[1], y + 0.15)
            frame.via("Metal1", "Metal2", lane, y)
        else:
            y = tap(frame, geometry, sides[index - 1], first + index - 1, lane)
        draw_lane(frame, lane, y, net, wiring)


def draw_dummy_column(frame, geometry, canvas, cell, outer):
    for slot in range(SLOTS + 2):
        draw_dummy(frame, geometry, cell, slot)
    low = geometry.slot_bottom(SLOTS + 1) + 0.02
    high = geometry.slot_bottom(0) + geometry.width - 0.02
    for side in ("left", "right"):
        pads = geometry.pads(side)
        frame.box("Metal1", pads[0], low, pads[1], high)
    if outer is None:
        return
    # substrate ties outside the ring
    ptap = canvas.pcell("ptap1", w="0.78u", l="0.78u")
    pads = geometry.pads(outer)
    x = pads[0] - HEAD - 1.2 if outer == "left" else pads[1] + HEAD + 0.42
    for slot in range(0, SLOTS + 2, 4):
        y = geometry.slot_bottom(slot) + geometry.width / 2
        frame.place(ptap, x, y - 0.39)
        frame.box("Metal1", min(x + 0.39, pads[0]), y - 0.15, max(x + 0.39, pads[1]), y + 0.15)


def draw_row(frame, geometry, canvas, columns, order, half, wiring, placed, span):
    for index, entry in enumerate(order):
        column_frame = frame.shift(index * geometry.pitch)
        if entry == "dummy":
            dummy = segment_cell(canvas, columns[("s", "", half)].segments[0])
            outer = {0: "left", len(order) - 1: "right"}.get(index)
            draw_dummy_column(column_frame, geometry, canvas, dummy, outer)
        elif entry == "series":
            draw_series(column_frame, geometry, canvas, columns[("s", "", half)], wiring, placed)
        else:
            draw_tile(column_frame, geometry, canvas, columns[(entry[0], entry[1], half)], wiring, placed)
    # ring rows joined along the row
    for slot in (0, SLOTS + 1):
        bottom = geometry.slot_bottom(slot)
        frame.box("Metal1", -PAD[1], bottom + 0.02, (len(order) - 1) * geometry.pitch + geometry.length + PAD[1],
                  bottom + geometry.width - 0.02)
    # nwell over the pmos and under the vdd rail, with ties under the rail
    left, right = span
    frame.box("NWell", left, geometry.pmos_bottom - 0.5, right, geometry.row_top + 0.5)
    ntap = canvas.pcell("ntap1", w="1u", l="1u")
    ptap = canvas.pcell("ptap1", w="0.78u", l="0.78u")
    for index in range(len(order)):
        x = index * geometry.pitch + geometry.length / 2
        frame.place(ntap, x - 0.5, geometry.vdd_bottom + RAIL / 2 - 0.5)
        for offset in (-3.5, 3.5):
            frame.place(ptap, x + offset - 0.39, geometry.row_bottom - geometry.rail_band + 0.25)


def draw_track(shapes, y, stubs, collector):
    """a Metal3 gate track from its collector past its last stub, each stub a Metal2 line from its gate bar"""
    xs = [x for x, _ in stubs] + [collector]
    shapes.box("Metal3", min(xs) - 0.15, y - TRACK / 2, max(xs) + 0.15, y + TRACK / 2)
    for x, start in stubs:
        shapes.box("Metal2", x - STUB / 2, min(start, y), x + STUB / 2, max(start, y))
        shapes.via("Metal2", "Metal3", x, y)
    shapes.via("Metal2", "Metal3", collector, y)


def rails(canvas, geometry, left, right, gaps):
    """gaps: x of the column gaps, where each rail's metals are joined by via stacks"""
    top = Frame(canvas, pya.DTrans())
    for sign in (1, -1):
        low, high = sorted((sign * geometry.vdd_bottom, sign * geometry.row_top))
        for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "TopMetal2"):
            top.box(layer, left, low, right, high)
        top.label("TopMetal2", "vdd", left, low + 0.5, right, high - 0.5)
        for x in (left, right - SUPPLY_STRAP):
            for position in range(int(SUPPLY_STRAP / 0.5) - 1):
                top.via("Metal1", "Metal4", x + 0.5 + 0.5 * position, (low + high) / 2)
        for x in gaps:
            for y in (low + 0.8, (low + high) / 2, high - 0.8):
                top.via("Metal1", "Metal4", x, y)
        low, high = sorted((sign * (geometry.row_bottom - geometry.rail_band), sign * geometry.row_bottom))
        for layer in ("Metal1", "Metal3", "Metal4"):
            top.box(layer, left + SUPPLY_STRAP + 0.6, low, right - SUPPLY_STRAP - 0.6, high)
        top.label("Metal3", "vss", left + SUPPLY_STRAP + 0.6, low + 0.5, right - SUPPLY_STRAP - 0.6, high - 0.5)
        xs = [left + SUPPLY_STRAP + 1.0 + 0.7 * k for k in range(3)] + [right - SUPPLY_STRAP - 1.0 - 0.7 * k for k in range(3)]
        for x in xs:
            for position in range(int(geometry.rail_band / 0.7) - 1):
                top.via("Metal1", "Metal4", x, low + 0.6 + 0.7 * position)
        for x in gaps:
            for position in range(int(geometry.rail_band / 0.7) - 1):
                top.via("Metal1", "Metal4", x, low + 0.6 + 0.7 * position)
    # the two vdd rails are strapped over the whole block on TopMetal2 and the two vss rails on TopMetal1, at every
    # column gap, so each row's supply current finds its pin within a few tenths of an ohm
    for x in gaps:
        top.box("TopMetal2", x - 2.0, -geometry.row_top, x + 2.0, geometry.row_top)
        top.box("TopMetal1", x - 1.0, -geometry.row_bottom, x + 1.0, geometry.row_bottom)
        for sign in (1, -1):
            top.via("Metal4", "TopMetal2", x, sign * (geometry.vdd_bottom + RAIL / 2))
            top.via("Metal4", "TopMetal1", x, sign * (geometry.row_bottom - geometry.rail_band / 2))
    # vdd rails joined at both ends on Metal2, vss rails on Metal1 inside them
    for x in (left, right - SUPPLY_STRAP):
        top.box("Metal2", x, -geometry.row_top, x + SUPPLY_STRAP, geometry.row_top)
    for x in (left + SUPPLY_STRAP + 0.6, right - 2 * SUPPLY_STRAP - 0.6):
        top.box("Metal1", x, -geometry.row_bottom, x + SUPPLY_STRAP, geometry.row_bottom)


def main():
    netlist = globals().get("netlist", "circuits/dac_ladder.spice")
    output = globals().get("gds", "build/layout/dac_ladder.gds")
    ports, devices = read_netlist(netlist)
    columns = build_columns(devices)
    canvas = Canvas()

    units = [segment for column in columns.values() for segment in column.segments]
    length = max(segment.size("l") for segment in units)
    width = units[0].size("w")
    nmos_band = max(Mos(canvas, column.nmos).finger_width for column in columns.values() if column.nmos) + 3.6
    pmos_band = max(Mos(canvas, column.pmos).finger_width for column in columns.values() if column.pmos) + 3.0
    geometry = Geometry(length, width, snap(nmos_band), snap(pmos_band))

    order = column_order(columns)
    count = len(order)
    middle_x = ((count - 1) * geometry.pitch + geometry.length) / 2
    array_left = -HEAD - 2.0
    array_right = (count - 1) * geometry.pitch + geometry.length + HEAD + 2.0
    collectors = len(GATE_NETS) + 3
    block_left = snap(array_left - 1.0 - collectors * TRACK_PITCH - 2 * SUPPLY_STRAP - 1.8)
    block_right = snap(array_right + 2 * SUPPLY_STRAP + 1.8)

    wiring = Wiring()
    placed = {}
    top_frame = Frame(canvas, pya.DTrans())
    bottom_frame = Frame(canvas, pya.DTrans(2, False, snap(2 * middle_x), 0.0))
    draw_row(top_frame, geometry, canvas, columns, order, "a", wiring, placed, (array_left, array_right))
    top_wiring = wiring
    bottom_wiring = Wiring()
    draw_row(bottom_frame, geometry, canvas, columns, order, "b", bottom_wiring, placed, (array_left, array_right))
    gaps = [snap(index * geometry.pitch + geometry.length + (geometry.pitch - geometry.length) / 2)
            for index in range(count - 1)]
    rails(canvas, geometry, block_left, block_right, gaps)

    shapes = Frame(canvas, pya.DTrans())
    collector_x = {}
    for number, net in enumerate(GATE_NETS + ["vss_top", "vss_bottom", "vdd"]):
        collector_x[net] = snap(array_left - 1.0 - TRACK_PITCH * number)

    # pmos gate tracks of each row, the stubs up (top row) or down (bottom row) to them
    for sign, row_wiring in ((1, top_wiring), (-1, bottom_wiring)):
        for index, net in enumerate(PMOS_NETS):
            y = sign * ptrack_y(geometry, index)
            stubs = row_wiring.ptracks.get(net, [])
            if not stubs:
                continue
            key = net if net != "vss" else ("vss_top" if sign > 0 else "vss_bottom")
            draw_track(shapes, y, stubs, collector_x[key])

    # nmos gate tracks in the middle, shared by both rows
    for index, net in enumerate(NMOS_NETS):
        y = ntrack_y(geometry, index)
        stubs = top_wiring.ntracks.get(net, []) + bottom_wiring.ntracks.get(net, [])
        if not stubs:
            continue
        draw_track(shapes, y, stubs, collector_x[net])

    # collectors on the left, each gate net's pin on its own
    for net in GATE_NETS:
        x = collector_x[net]
        index = PMOS_NETS.index(net)
        low, high = -ptrack_y(geometry, index), ptrack_y(geometry, index)
        shapes.box("Metal2", x - STUB / 2, low, x + STUB / 2, high)
        shapes.label("Metal2", net, x - STUB / 2, -0.4, x + STUB / 2, 0.4)
    index = PMOS_NETS.index("vss")
    for key, sign in (("vss_top", 1), ("vss_bottom", -1)):
        x = collector_x[key]
        low, high = sorted((sign * ptrack_y(geometry, index), sign * (geometry.row_bottom - geometry.rail_band / 2)))
        shapes.box("Metal2", x - STUB / 2, low, x + STUB / 2, high)
        shapes.via("Metal2", "Metal3", x, sign * (geometry.row_bottom - geometry.rail_band / 2))
    x = collector_x["vdd"]
    shapes.box("Metal2", x - STUB / 2, ntrack_y(geometry, NMOS_NETS.index("vdd")), x + STUB / 2,
               geometry.vdd_bottom + RAIL / 2)

    # node buses on Metal4 and Metal5, the lanes of both rows end on them
    for net in geometry.buses:
        low, high = geometry.bus_y[net]
        lanes = top_wiring.buses.get(net, []) + bottom_wiring.buses.get(net, [])
        if not lanes:
            fail(f"no tap reaches {net}")
        xs = [x for x, _ in lanes]
        for layer in ("Metal4", "Metal5"):
            shapes.box(layer, min(xs) - 0.6, low, max(xs) + 0.6, high)
        middle = (low + high) / 2
        for x, start in lanes:
            shapes.box("Metal2", x - LANE / 2, min(start, middle), x + LANE / 2, max(start, middle))
            shapes.via("Metal2", "Metal5", x, middle)
        if net == "out":
            shapes.label("Metal4", "out", min(xs), low + 0.5, max(xs), high - 0.5)

    # report
    print(f"dac_ladder layout from {netlist}")
    print(f"column pitch {geometry.pitch:.3f} um, {count} columns by {SLOTS + 2} slots in each of two rows")
    frame_box = pya.DBox()
    for instance in canvas.top.each_inst():
        if instance.cell.name.startswith("rppd"):
            frame_box += instance.dbbox()
    centre = frame_box.center()
    groups = {}
    for name, (x, y) in placed.items():
        match = re.fullmatch(r"xr[xy][pm](\d+|t)[ab]_\d+", name)
        leg = "series" if name.startswith("xrs") else ("termination" if match.group(1) == "t" else
                                                         (f"bit{match.group(1)}" if int(match.group(1)) < 5 else
                                                          f"u{int(match.group(1)) - 4}"))
        groups.setdefault(leg, []).append((x, y))
        if not leg.startswith("u"):
            groups.setdefault("binary section", []).append((x, y))
    for name in sorted(groups):
        xs = [x for x, _ in groups[name]]
        ys = [y for _, y in groups[name]]
        print(f"centroid offset {name:15s} x {sum(xs) / len(xs) - centre.x:+8.3f} um  y {sum(ys) / len(ys) - centre.y:+8.3f} um")
    box = canvas.top.dbbox()
    print(f"resistor array {frame_box.width():.1f} x {frame_box.height():.1f} um, {frame_box.width() * frame_box.height():.0f} um2")
    print(f"block {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    canvas.layout.write(output)


main()
