import json
import math
import os
import sys

import klayout.db as db

GRID = 0.005
MIN_FINGER = 0.3

# Wire widths, via pads and pitches in um
M1_BAR = 0.26
M2_DROP = 0.2
M3_TRACK = 0.3
TRACK_PITCH = 0.6
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 0.6
TIE_HEIGHT = 1.0
TIE_GAP = 0.6
DEVICE_GAP = 1.2
WELL_MARGIN = 0.62
WELL_GAP = 1.8
ROW_CLEAR = 0.8
ARRAY_GAP = 0.3
CAP_GAP = 1.0
CAP_STRAP_PITCH = 1.5
TAP_SPAN = 10.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
# The kit's text purpose, which Magic reads as a net label on that metal
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{snap(value):.3f}u"


# INPUT

def read_sizing(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise LayoutError(f"cannot read the sizing report {path}: {error}")
    except ValueError as error:
        raise LayoutError(f"{path} is not valid JSON: {error}")
    for key in ("cell", "ports", "labels", "devices"):
        if key not in data:
            raise LayoutError(f"{path} has no \"{key}\"")
    if len(data["ports"]) != 4:
        raise LayoutError(f"{path} must list four ports (supply, reference, output, ground)")
    for device in data["devices"]:
        name = device.get("name", "?")
        for key in ("role", "model", "kind", "w", "l", "pins"):
            if key not in device:
                raise LayoutError(f"device {name} has no \"{key}\"")
        if device["w"] <= 0 or device["l"] <= 0:
            raise LayoutError(f"device {name} has a bad size")
        pins = ("d", "g", "s", "b") if device["kind"] in ("nmos", "pmos") else ("top", "bottom")
        if device["kind"] not in ("nmos", "pmos", "mim"):
            raise LayoutError(f"device {name} has an unknown kind {device['kind']}")
        for pin in pins:
            if pin not in device["pins"]:
                raise LayoutError(f"device {name} has no pin {pin}")
        device.setdefault("nf", 1)
    return data


# CIRCUIT ANALYSIS

def chains(devices, everything, ground, keep):
    """Series chains of one role, each ordered from the end away from ground, with the nets between its devices."""
    names = {d["name"] for d in devices}
    outside = set()
    for d in everything:
        if d["name"] not in names:
            outside.update(d["pins"].values())
    users = {}
    for d in devices:
        for pin in ("d", "s"):
            users.setdefault(d["pins"][pin], []).append(d)
    inner = {net: found for net, found in users.items()
             if len(found) == 2 and net not in outside and net not in keep}

    result, used = [], set()
    for d in devices:
        if d["name"] in used:
            continue
        ends = [d["pins"][pin] for pin in ("d", "s") if d["pins"][pin] not in inner]
        if not ends:
            continue
        start = ends[1] if len(ends) == 2 and ends[0] == ground else ends[0]
        chain, links = [d], []
        used.add(d["name"])
        net = d["pins"]["s"] if d["pins"]["d"] == start else d["pins"]["d"]
        while net in inner:
            links.append(net)
            following = next(n for n in inner[net] if n is not chain[-1])
            chain.append(following)
            used.add(following["name"])
            net = following["pins"]["s"] if following["pins"]["d"] == net else following["pins"]["d"]
        if start == ground:
            chain.reverse()
            links.reverse()
            start, net = net, start
        first = chain[0]
        for member in chain:
            if any(member[key] != first[key] for key in ("model", "w", "l", "nf")):
                raise LayoutError(f"chain {[m['name'] for m in chain]} mixes sizes")
            if member["pins"]["g"] != first["pins"]["g"] or member["pins"]["b"] != ground:
                raise LayoutError(f"chain {[m['name'] for m in chain]} must share one gate and have its bodies on {ground}")
            if member["nf"] != 1:
                raise LayoutError(f"chain {[m['name'] for m in chain]} has fingered devices")
        if net != ground:
            raise LayoutError(f"chain {[m['name'] for m in chain]} must end on {ground}")
        result.append({"devices": chain, "links": links, "left": start, "gate": first["pins"]["g"],
                       "role": first["role"]})
    if len(used) != len(devices):
        raise LayoutError(f"devices of role {devices[0]['role']} do not form open chains")
    return result


def stack_order(devices, supply):
    order, net = [], supply
    while len(order) < len(devices):
        found = [d for d in devices if d["pins"]["s"] == net and d not in order]
        if not found:
            raise LayoutError(f"the stack does not run from {supply} through every device")
        d = found[0]
        if d["pins"]["b"] != d["pins"]["s"] or d["pins"]["g"] != d["pins"]["d"]:
            raise LayoutError(f"stack device {d['name']} must be a diode with its body on its source")
        order.append(d)
        net = d["pins"]["d"]
    return order


# DRAWING

class Canvas:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text_index = {name: layout.layer(*spec) for name, spec in TEXT_LAYERS.items()}
        self.drops = []

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 > x1 and y2 > y1:
            self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def hwire(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def place(self, cell, x, y, rotate=False):
        trans = db.DCplxTrans(1.0, 90.0 if rotate else 0.0, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def label(self, layer, text, x, y):
        self.top.shapes(self.text_index[layer]).insert(db.DText(text, snap(x), snap(y)))

    # Via pads meet the endcap rule in y and the side rule in x
    def via1(self, x, y):
        self.square("Via1", x, y, 0.095)
        self.square("Metal1", x, y, 0.105, 0.145)
        self.square("Metal2", x, y, 0.1, 0.145)

    def via2(self, x, y):
        self.square("Via2", x, y, 0.095)
        self.square("Metal2", x, y, 0.1, 0.145)
        self.square("Metal3", x, y, 0.15, 0.15)

    def via3(self, x, y):
        self.square("Via3", x, y, 0.095)
        self.square("Metal3", x, y, 0.15, 0.15)
        self.square("Metal4", x, y, 0.15, 0.15)

    def stack34(self, x, y):
        """Via3 under Via4. The Metal4 between them stands alone, so it is drawn large enough for the area rule."""
        self.square("Via3", x, y, 0.095)
        self.square("Via4", x, y, 0.095)
        self.square("Metal3", x, y, 0.15, 0.15)
        self.square("Metal4", x, y, 0.2, 0.2)
        self.square("Metal5", x, y, 0.15, 0.15)

    def drop(self, net, x, y1, y2):
        """Metal2 from a pin to a channel track. Kept for the clearance check at the end."""
        self.vwire("Metal2", x, min(y1, y2), max(y1, y2), M2_DROP)
        self.drops.append((net, snap(x), min(y1, y2), max(y1, y2)))

    def check_drops(self):
        drops = sorted(self.drops, key=lambda d: d[1])
        for i, (net, x, y1, y2) in enumerate(drops):
            for other, ox, oy1, oy2 in drops[i + 1:]:
                if ox - x >= M2_DROP + 0.21:
                    break
                if other != net and oy1 < y2 + 0.21 and y1 < oy2 + 0.21:
                    raise LayoutError(f"Metal2 of {net} and {other} collide near x = {x:.2f} um")


def region_boxes(cell, layout, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((box.to_dtype(layout.dbu) for box in (p.bbox() for p in region.each())), key=lambda b: b.left)


class Mos:
    """A kit MOS PCell with its geometry read back from the drawn cell, Activ lower left at the origin."""

    def __init__(self, layout, device, fingers=None, finger=None):
        self.device = device
        fingers = fingers or device["nf"]
        finger = snap(finger or device["w"] / fingers)
        if finger < MIN_FINGER:
            raise LayoutError(f"{device['name']} has fingers of {finger:.3f} um, under the kit's {MIN_FINGER} um")
        name = "nmosHV" if device["kind"] == "nmos" else "pmosHV"
        self.cell = layout.create_cell(name, "SG13_dev", {"w": um(finger * fingers), "l": um(device["l"]), "ng": fingers})
        if self.cell is None:
            raise LayoutError(f"the SG13_dev library has no {name}")
        activ = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().to_dtype(layout.dbu)
        self.length = activ.right
        self.finger = activ.top
        self.columns = [(b.left + b.right) / 2 for b in region_boxes(self.cell, layout, "Metal1")]
        self.gates = [(b.left, b.right) for b in region_boxes(self.cell, layout, "GatPoly")]
        contacts = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["Cont"]))).count()
        if len(self.columns) != fingers + 1 or len(self.gates) != fingers or contacts < fingers + 1:
            raise LayoutError(f"{name} for {device['name']} came out with {len(self.columns)} contact columns; "
                              "check its finger width")

    @staticmethod
    def column_net(j, pins):
        return pins["s"] if j % 2 == 0 else pins["d"]


def draw_gate(canvas, mos, x, y, side, left):
    """Poly bar and Metal1 bar along the gate ends on one side of the Activ at x y. Returns the bar's centre line."""
    edge = y + mos.finger if side > 0 else y
    poly_near, poly_far = edge + side * 0.18, edge + side * 0.48
    metal_near, metal_far = edge + side * 0.20, edge + side * (0.20 + M1_BAR)
    first, last = x + mos.gates[0][0], x + mos.gates[-1][1]
    canvas.rect("GatPoly", first, poly_near, last, poly_far)
    centre_y = (poly_near + poly_far) / 2
    for g0, g1 in mos.gates:
        canvas.square("Cont", x + (g0 + g1) / 2, centre_y, 0.08)
    canvas.rect("Metal1", left, metal_near, last, metal_far)
    return (metal_near + metal_far) / 2


# CHANNELS

class Channel:
    def __init__(self, nets, bottom):
        self.nets = list(dict.fromkeys(nets))
        self.bottom = bottom
        self.top = bottom + 0.4 + TRACK_PITCH * len(self.nets)
        self.xs = {net: [] for net in self.nets}

    def track(self, net):
        return self.bottom + 0.5 + TRACK_PITCH * self.nets.index(net)

    def connect(self, canvas, net, x, y):
        ty = self.track(net)
        canvas.drop(net, x, y, ty + (0.145 if y > ty else -0.145))
        canvas.via2(x, ty)
        self.xs[net].append(x)

    def finish(self, canvas, trunks):
        for net, xs in self.xs.items():
            if not xs:
                continue
            ty = self.track(net)
            left, right = min(xs) - 0.15, max(xs) + 0.45
            if net in trunks.x:
                left = min(left, trunks.x[net] - 0.15)
                trunks.reach(net, ty)
                canvas.via3(trunks.x[net], ty)
            canvas.hwire("Metal3", left, right, ty, M3_TRACK)


class Trunks:
    """Vertical Metal4 at the left edge, one for each net that leaves its own region."""

    def __init__(self, nets, left):
        self.x = {net: left + TRUNK_PITCH * i for i, net in enumerate(nets)}
        self.spans = {net: [] for net in nets}
        self.right = left + TRUNK_PITCH * (len(nets) - 1) + TRUNK_WIDTH

    def reach(self, net, y):
        self.spans[net].append(y)

    def finish(self, canvas):
        for net, ys in self.spans.items():
            if ys:
                canvas.vwire("Metal4", self.x[net], min(ys) - 0.15, max(ys) + 0.45, TRUNK_WIDTH)


# ROWS

def tie_cell(layout, kind, length):
    name = "ntap1" if kind == "n" else "ptap1"
    cell = layout.create_cell(name, "SG13_dev", {"w": um(length), "l": um(TIE_HEIGHT)})
    if cell is None:
        raise LayoutError(f"the SG13_dev library has no {name}")
    return cell


def draw_row(canvas, layout, items, side, edge, x_start, channel, tie_kind, own_wells):
    """A row of devices whose pins drop into channel on the side given (-1 below, 1 above).

    items are (Mos, pins, tie net). The Activ edges that face the channel line up at edge. Each device, or the whole
    row, gets a tie strip on the far side, and columns on the tie's net reach it on Metal1. Returns the row's far
    extent in y and its right end."""
    x = x_start
    placed = []
    for mos, pins, tie_net in items:
        xd = x + 0.6
        yd = edge if side < 0 else edge - mos.finger
        canvas.place(mos.cell, xd, yd)
        bar_y = draw_gate(canvas, mos, xd, yd, side, xd - 0.55)
        canvas.via1(xd - 0.4, bar_y)
        channel.connect(canvas, pins["g"], xd - 0.4, bar_y)
        for j, column in enumerate(mos.columns):
            cx = xd + column
            via_y = yd + 0.145 if side < 0 else yd + mos.finger - 0.145
            canvas.via1(cx, via_y)
            # A narrow column alone is under the Metal1 area rule
            canvas.rect("Metal1", cx - 0.105, via_y - side * 0.145, cx + 0.105, via_y - side * 0.5)
            channel.connect(canvas, mos.column_net(j, pins), cx, via_y)
        placed.append((mos, pins, tie_net, xd, yd))
        x = xd + mos.length + DEVICE_GAP
        if own_wells:
            x += 2 * WELL_MARGIN + WELL_GAP + 0.6
    right = x - DEVICE_GAP

    # Tie strips and wells
    scopes = [[p] for p in placed] if own_wells else [placed]
    far = edge
    for scope in scopes:
        tie_net = scope[0][2]
        if side < 0:
            inner = max(p[4] + p[0].finger for p in scope)
            tie_y = inner + TIE_GAP
        else:
            inner = min(p[4] for p in scope)
            tie_y = inner - TIE_GAP - TIE_HEIGHT
        left = min(p[3] for p in scope) - 0.3
        end = max(p[3] + p[0].length for p in scope) + 0.3
        canvas.place(tie_cell(layout, tie_kind, end - left), left, tie_y)
        joined = False
        for mos, pins, net, xd, yd in scope:
            for j, column in enumerate(mos.columns):
                if mos.column_net(j, pins) != tie_net:
                    continue
                joined = True
                if side < 0:
                    canvas.rect("Metal1", xd + column - 0.08, yd + mos.finger - 0.05, xd + column + 0.08, tie_y + 0.5)
                else:
                    canvas.rect("Metal1", xd + column - 0.08, tie_y + 0.5, xd + column + 0.08, yd + 0.05)
        if not joined:
            raise LayoutError(f"no column of {[p[0].device['name'] for p in scope]} is on the tie net {tie_net}")
        if tie_kind == "n":
            bottom = min(tie_y, min(p[4] for p in scope))
            top = max(tie_y + TIE_HEIGHT, max(p[4] + p[0].finger for p in scope))
            canvas.rect("NWell", left - WELL_MARGIN, bottom - WELL_MARGIN, end + WELL_MARGIN, top + WELL_MARGIN)
        far = max(far, tie_y + TIE_HEIGHT + WELL_MARGIN) if side < 0 else min(far, tie_y - WELL_MARGIN)
    return far, right


# MAIN

def build(json_path, gds_path):
    data = read_sizing(json_path)
    top_name = data["cell"]
    supply, ground = data["ports"][0], data["ports"][3]
    labels = data["labels"]
    devices = data["devices"]

    # SORT DEVICES BY ROLE
    stack, tap_comp, caps, logic_p, logic_n = [], [], [], [], []
    matched = {"ref": [], "div": [], "hyst": []}
    for d in devices:
        if d["kind"] == "mim":
            caps.append(d)
        elif d["role"] == "stack":
            stack.append(d)
        elif d["role"] == "tap_comp":
            tap_comp.append(d)
        elif d["role"] in matched:
            matched[d["role"]].append(d)
        elif d["kind"] == "pmos":
            logic_p.append(d)
        else:
            logic_n.append(d)
    for role, found in matched.items():
        if not found:
            raise LayoutError(f"no devices of role {role}")
    if not stack:
        raise LayoutError("no stack devices")
    for d in logic_p:
        if d["pins"]["b"] != supply:
            raise LayoutError(f"{d['name']} must have its body on {supply}")
    for d in logic_n:
        if d["pins"]["b"] != ground:
            raise LayoutError(f"{d['name']} must have its body on {ground}")
    for d in tap_comp:
        p = d["pins"]
        if d["kind"] != "pmos" or not p["d"] == p["s"] == p["b"]:
            raise LayoutError(f"{d['name']} must be a pmos with drain, source and body on one net")

    # A labelled net inside a chain stays there and is labelled on its contact column
    units = {role: chains(found, devices, ground, set(data["ports"])) for role, found in matched.items()}
    links = {net for found in units.values() for unit in found for net in unit["links"]}
    keep = set(data["ports"]) | (set(labels) - links)
    stack = stack_order(stack, supply)

    # ARRAY ROWS
    # Reference and divider units alternate as ABBA, mirrored about the hysteresis chain
    first_half, second_half = [], []
    count = max(len(units["ref"]), len(units["div"]))
    for i in range(count):
        for role in (("ref", "div") if i % 2 == 0 else ("div", "ref")):
            if i < len(units[role]):
                (first_half if i < count / 2 else second_half).append(units[role][i])
    rows = first_half + units["hyst"] + second_half

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    canvas = Canvas(layout, top)

    # A chain longer than the longest reference or divider unit folds into rows of about that length
    fold = max(len(u["devices"]) for role in ("ref", "div") for u in units[role])
    row_cells = {}
    for unit in rows:
        d = unit["devices"][0]
        n = len(unit["devices"])
        parts = math.ceil(n / fold)
        unit["segments"] = []
        for i in range(parts):
            fingers = n // parts + (1 if i < n % parts else 0)
            key = (d["w"], d["l"], fingers)
            if key not in row_cells:
                row_cells[key] = Mos(layout, d, fingers=fingers, finger=d["w"])
            unit["segments"].append(row_cells[key])

    # The diode sits in the middle of the devices that share its gate
    diodes = [d for d in logic_p if d["pins"]["d"] == d["pins"]["g"]]
    if diodes:
        diode = diodes[0]
        sharing = [d for d in logic_p if d is not diode and d["pins"]["g"] == diode["pins"]["g"]]
        rest = [d for d in logic_p if d is not diode and d not in sharing]
        half = len(sharing) // 2
        logic_p = sharing[:half] + [diode] + sharing[half:] + rest
    n_items = [(Mos(layout, d), d["pins"], ground) for d in logic_n]
    p_items = [(Mos(layout, d), d["pins"], supply) for d in logic_p]
    stack_items = [(Mos(layout, d), d["pins"], d["pins"]["b"]) for d in stack + tap_comp]

    # NET REGIONS
    def row_nets(items):
        return [pins[p] for _, pins, _ in items for p in ("g", "s", "d")]

    n_nets = [ground] + row_nets(n_items)
    array_nets = [ground] + [u["left"] for u in rows] + [u["gate"] for u in rows]
    p_nets = [supply] + row_nets(p_items) + array_nets

    # Stack rows no wider than the array
    array_length = max(m.length for u in rows for m in u["segments"])
    stack_rows, current, width = [], [], 0.0
    for item in stack_items:
        span = item[0].length + 0.6 + DEVICE_GAP + 2 * WELL_MARGIN + WELL_GAP + 0.6
        if current and width + span > array_length + 2.0:
            stack_rows.append(current)
            current, width = [], 0.0
        current.append(item)
        width += span
    stack_rows.append(current)
    stack_nets = [[supply, ground] + row_nets(r) for r in stack_rows]
    cap_nets = [net for d in caps for net in (d["pins"]["top"], d["pins"]["bottom"])]

    regions = [set(n_nets), set(p_nets), set(array_nets), set(cap_nets)] + [set(n) for n in stack_nets]
    order = [ground, supply] + list(data["ports"]) + list(labels)
    for region in regions:
        order += sorted(region)
    trunk_nets = []
    for net in dict.fromkeys(order):
        if net in keep or sum(net in r for r in regions) > 1:
            trunk_nets.append(net)
    trunks = Trunks(trunk_nets, 0.5)
    x_dev = trunks.right + 1.5

    # NMOS ROW
    y = 0.0
    channel_n = Channel(n_nets, y)
    edge = channel_n.top + ROW_CLEAR
    n_top, n_right = draw_row(canvas, layout, n_items, -1, edge, x_dev, channel_n, "p", False)
    channel_n.finish(canvas, trunks)

    # PMOS ROW
    tallest = max(m.finger for m, _, _ in p_items)
    edge = n_top + 1.5 + WELL_MARGIN + TIE_HEIGHT + TIE_GAP + tallest
    channel_p = Channel(p_nets, edge + 0.5 + ROW_CLEAR)
    p_top, p_right = draw_row(canvas, layout, p_items, 1, edge, x_dev, channel_p, "n", False)

    # ARRAY
    # Each row sends its outer end and its gate left on Metal1 to the trunks. A chain's ground end goes right to a
    # substrate tie strip, or left to the ground trunk when the chain folds an even number of times.
    y = channel_p.top + 0.8
    tie_x = x_dev + 0.6 + array_length + 0.35
    array_bottom = y
    bus_spans = {}
    link_spots = {}
    xd = x_dev + 0.6
    since = TAP_SPAN
    for unit in rows:
        gate_net = unit["gate"]
        previous = None
        start = 0
        for i, mos in enumerate(unit["segments"]):
            # Substrate tie strips across the array keep every Activ within the latch-up distance of a tie
            if since + mos.finger > TAP_SPAN:
                strip_y = y + 0.3
                canvas.place(tie_cell(layout, "p", tie_x - 0.6 - (xd - 0.3)), xd - 0.3, strip_y)
                canvas.hwire("Metal1", tie_x - 1.0, tie_x + 0.5, strip_y + TIE_HEIGHT / 2, 0.6)
                y = strip_y + TIE_HEIGHT + 0.1
                since = 0.0
            yd = y + 0.5
            canvas.place(mos.cell, xd, yd)
            bar_y = draw_gate(canvas, mos, xd, yd, 1, trunks.x[gate_net] - 0.15)
            canvas.via1(trunks.x[gate_net], bar_y)
            bus_spans.setdefault(gate_net, []).append(bar_y)
            stub_y = yd + mos.finger - 0.13
            # Contact columns alone are under the Metal1 area rule
            half = max(0.08, snap(0.1 / mos.finger / 2 + GRID))
            for column in mos.columns:
                canvas.rect("Metal1", xd + column - half, yd, xd + column + half, yd + mos.finger)

            # Link p lies between devices p - 1 and p. A segment carries its entry link and the links between its
            # gates, counted from its entry end.
            fingers = len(mos.gates)
            for p in range(max(start, 1), start + fingers):
                net = unit["links"][p - 1]
                column = p - start if i % 2 == 0 else start + fingers - p
                if net in labels:
                    link_spots.setdefault(net, (xd + mos.columns[column], yd + mos.finger / 2))
            start += fingers

            # Segments run left to right, then back, joined at their ends on Metal2
            ends = [xd + mos.columns[0], xd + mos.columns[-1]]
            entry, leave = (ends[0], ends[1]) if i % 2 == 0 else (ends[1], ends[0])
            if previous is None:
                canvas.hwire("Metal1", trunks.x[unit["left"]] - 0.15, entry + 0.08, stub_y, 0.26)
                canvas.via1(trunks.x[unit["left"]], stub_y)
                bus_spans.setdefault(unit["left"], []).append(stub_y)
            else:
                px, py = previous
                canvas.via1(entry, stub_y)
                canvas.vwire("Metal2", entry, py, stub_y + 0.145, M2_DROP)
                canvas.hwire("Metal2", min(px, entry) - 0.1, max(px, entry) + 0.1, py, 0.29)
            if i < len(unit["segments"]) - 1:
                canvas.via1(leave, stub_y)
            previous = (leave, stub_y)
            y = yd + mos.finger + 0.48 + ARRAY_GAP
            since += y - yd + 0.5

        # The ground end goes to the tie strip on the right, or to the trunk on the left
        leave, stub_y = previous
        if leave > xd + 0.5:
            canvas.hwire("Metal1", leave - 0.08, tie_x + 0.5, stub_y, 0.26)
        else:
            canvas.hwire("Metal1", trunks.x[ground] - 0.15, leave + 0.08, stub_y, 0.26)
            canvas.via1(trunks.x[ground], stub_y)
            bus_spans.setdefault(ground, []).append(stub_y)
    array_top = y
    canvas.place(tie_cell(layout, "p", array_top - array_bottom), tie_x + TIE_HEIGHT, array_bottom, rotate=True)
    channel_p.connect(canvas, ground, tie_x + 0.5, array_bottom + 0.5)
    canvas.via1(tie_x + 0.5, array_bottom + 0.5)
    for net, ys in bus_spans.items():
        x = trunks.x[net]
        canvas.vwire("Metal2", x, min(ys), max(ys) + 0.145, M2_DROP)
        channel_p.connect(canvas, net, x, min(ys))
    channel_p.finish(canvas, trunks)

    # STACK ROWS
    y = array_top + 0.8
    right = tie_x + TIE_HEIGHT
    for items, nets in zip(stack_rows, stack_nets):
        channel = Channel([n for n in nets if n in row_nets(items)], y)
        edge = channel.top + ROW_CLEAR
        far, row_right = draw_row(canvas, layout, items, -1, edge, x_dev, channel, "n", True)
        channel.finish(canvas, trunks)
        right = max(right, row_right)
        y = far + 0.8
    device_top = y
    right = max(right, n_right, p_right)

    # THICK OXIDE
    # One ThickGateOx over every device keeps the oxide edge away from Activ and gates
    canvas.rect("ThickGateOx", x_dev - 0.5, 0.0, right + 1.0, device_top)

    # CAPACITORS
    # A grid of plates above the devices. Bottom plates drop through Via4 and Via3 to Metal3 straps under them;
    # top plates reach up in TopMetal1 to a Metal5 island in the gap above, which drops to a strap in the gap.
    if caps:
        cap_cells = {}
        for d in caps:
            key = (d["w"], d["l"])
            if key not in cap_cells:
                cell = layout.create_cell("cmim", "SG13_dev", {"w": um(d["w"]), "l": um(d["l"])})
                if cell is None:
                    raise LayoutError("the SG13_dev library has no cmim")
                cap_cells[key] = cell
        rank = {"tap_top": 0, "tap_bottom": 1}
        caps = sorted(caps, key=lambda d: (rank.get(d["role"], 2), d["pins"]["top"], d["pins"]["bottom"]))
        cap_w = max(d["w"] for d in caps)
        cap_l = max(d["l"] for d in caps)
        pitch_x = cap_w + 1.2 + CAP_GAP
        top_nets = list(dict.fromkeys(d["pins"]["top"] for d in caps))
        bottom_nets = list(dict.fromkeys(d["pins"]["bottom"] for d in caps))
        gap_y = 3.0 + CAP_STRAP_PITCH * len(top_nets)

        # As many columns as give the smallest block
        def block_area(columns):
            width = max(right, x_dev + 0.6 + columns * pitch_x)
            return width * (device_top + 1.5 + math.ceil(len(caps) / columns) * (cap_l + gap_y))

        columns = min(range(1, len(caps) + 1), key=block_area)
        grid = [caps[i:i + columns] for i in range(0, len(caps), columns)]
        if 1.5 + CAP_STRAP_PITCH * len(bottom_nets) > cap_l - 1.0:
            raise LayoutError("the capacitors are too small for their straps")
        y = device_top + 1.5
        for row in grid:
            straps = {}
            for i, d in enumerate(row):
                x = x_dev + 0.6 + i * pitch_x
                canvas.place(cap_cells[(d["w"], d["l"])], x, y)
                xc = x + d["w"] / 2
                bottom, plate_top = d["pins"]["bottom"], d["pins"]["top"]
                by = y + 1.5 + CAP_STRAP_PITCH * bottom_nets.index(bottom)
                canvas.stack34(xc, by)
                straps.setdefault((bottom, by), []).append(xc)
                ty = y + d["l"] + 2.0 + CAP_STRAP_PITCH * top_nets.index(plate_top)
                canvas.rect("TopMetal1", xc - 1.0, y + d["l"] - 1.5, xc + 1.0, ty + 0.7)
                canvas.square("TopVia1", xc, ty, 0.21)
                canvas.rect("Metal5", xc - 1.0, ty - 0.5, xc + 1.0, ty + 0.5)
                canvas.stack34(xc + 0.7, ty)
                straps.setdefault((plate_top, ty), []).append(xc + 0.7)
            for (net, sy), xs in straps.items():
                canvas.hwire("Metal3", trunks.x[net] - 0.15, max(xs) + 0.15, sy, M3_TRACK)
                canvas.via3(trunks.x[net], sy)
                trunks.reach(net, sy)
            y += cap_l + gap_y

    trunks.finish(canvas)
    canvas.check_drops()

    # LABELS
    for net in list(data["ports"]) + list(labels):
        if net in link_spots:
            canvas.label("Metal1", net, *link_spots[net])
        elif net in trunks.x and trunks.spans[net]:
            canvas.label("Metal4", net, trunks.x[net], min(trunks.spans[net]))
        else:
            raise LayoutError(f"no place to label {net}")

    # OUTPUT
    box = top.dbbox()
    print(f"{top_name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path)


def main():
    names = globals()
    json_path = names.get("json_path") or os.environ.get("KONTRIP_JSON", "cells/sg13g2/kontrip_sensor.json")
    gds_path = names.get("gds_path") or os.environ.get("KONTRIP_GDS", "build/sg13g2/kontrip_sensor.gds")
    if os.path.exists(gds_path):
        os.remove(gds_path)
    try:
        build(json_path, gds_path)
    except LayoutError as problem:
        if os.path.exists(gds_path):
            os.remove(gds_path)
        sys.stderr.write(f"kontrip_sensor: {problem}\n")
        sys.exit(1)


main()
