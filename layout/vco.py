import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path.append(str(KIT / "python"))
sys.path.append(str(KIT / "python/pycell4klayout-api/source/python"))

import pya  # noqa: E402,F401  (the kit's PCell library registers itself through pya)
import sg13g2_pycell_lib  # noqa: E402,F401
import klayout.db as db  # noqa: E402

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
    "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "m1pin": (8, 2), "via1": (19, 0),
    "m2": (10, 0), "m2pin": (10, 2), "via2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2),
}

# wiring rules, with some margin over the kit's minima
STRIPE = 0.26
TRACK = 0.3
PITCH = 0.6
MARGIN = 0.45
CUT = 0.16
VIA = 0.19
LANE = 0.3
LANE_SPACE = 0.3

# ring floorplan
FINGER_RING = 6.0
FINGER_SWITCH = 4.0
COLUMN_GAP = 0.9
RING_PIECES = 2
RPPD_GAP = 1.2
RHIGH_GAP = 1.0
UNIT_LENGTH = 50.0
GUARD = 0.6


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


# netlist

def read_subckts(*paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": words[2:], "devices": {}}
                subckts[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                plain = [w for w in words[1:] if "=" not in w]
                current["devices"][words[0].upper()] = {
                    "nets": plain[:-1], "model": plain[-1],
                    "params": {k.lower(): microns(v) for k, v in params.items()}}
    return subckts


def flatten(subckts, top):
    devices = {}
    cell = subckts[top]
    for name, inst in cell["devices"].items():
        child = subckts[inst["model"]]
        binding = dict(zip(child["ports"], inst["nets"]))
        for dev_name, dev in child["devices"].items():
            if dev_name in devices:
                raise SystemExit(f"vco.py: device {dev_name} appears twice in the flattened vco")
            nets = [binding.get(n, n) for n in dev["nets"]]
            devices[dev_name] = dict(dev, nets=nets)
    return cell["ports"], devices


# layout database

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vco")
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"vco.py: the kit's PCell library gave no {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes_of(self, cell, layer):
        found = set()
        for shape in cell.shapes(self.index[layer]).each():
            if shape.is_box() or shape.is_polygon():
                b = shape.dbbox()
                found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
        return sorted(found)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


# devices

def fingers_for(width, longest):
    nm = round(width * 1000)
    count = max(1, math.ceil(width / longest - 1e-9))
    while nm % count or (nm // count) % 10:
        count += 1
    return count


class Mos:
    """A kit MOS PCell, its gate contacted beside it on the channel side."""

    def __init__(self, drawing, name, dev, longest, swap=False):
        self.name = name
        self.kind = "pmos" if "pmos" in dev["model"] else "nmos"
        self.drain, self.gate, self.source, self.bulk = dev["nets"]
        w, l = dev["params"]["w"], dev["params"]["l"]
        self.ng = fingers_for(w, longest)
        self.cell = drawing.pcell(self.kind, {"model": dev["model"], "w": f"{w:.4g}u",
                                              "l": f"{l:.4g}u", "ng": self.ng})
        activ = drawing.shapes_of(self.cell, "activ")
        self.activ = (min(b[0] for b in activ), min(b[1] for b in activ),
                      max(b[2] for b in activ), max(b[3] for b in activ))
        self.fingers = drawing.shapes_of(self.cell, "poly")
        strips = [b for b in drawing.shapes_of(self.cell, "m1")]
        self.strips = sorted({round((b[0] + b[2]) / 2, 3) for b in strips})
        if len(self.strips) != self.ng + 1:
            raise SystemExit(f"vco.py: {name} has {len(self.strips)} contact strips for {self.ng} fingers")
        nets = (self.drain, self.source) if swap else (self.source, self.drain)
        self.strip_nets = [nets[k % 2] for k in range(self.ng + 1)]
        self.width = self.activ[2] - self.activ[0]
        self.height = self.activ[3] - self.activ[1]

    def left_reach(self):
        return 0.5

    def right_reach(self):
        return self.width + (0.31 if self.kind == "pmos" else 0.18)


def draw_mos(drawing, mos, x, edge, side, rail_net, rail_y, channel):
    """Place mos with its Activ's left side at x and its channel-side edge at edge.

    side is +1 when the channel lies above the device. Strips on rail_net run to
    rail_y in Metal1, the others and the gate go to the channel as stripes.
    """
    if side > 0:
        ty = edge - mos.activ[3]
    else:
        ty = edge - mos.activ[1]
    tx = x - mos.activ[0]
    drawing.place(mos.cell, tx, ty)
    far = ty + (mos.activ[1] if side > 0 else mos.activ[3])

    for xc, net in zip(mos.strips, mos.strip_nets):
        xa = tx + xc
        if net == rail_net:
            drawing.box("m1", xa - 0.08, far + side * 0.2, xa + 0.08, rail_y)
        else:
            channel.stripe(xa, net, edge - side * 0.3, side)

    bar_near = edge + side * 0.25
    bar_far = edge + side * 0.55
    xg = x - 0.35
    for f in mos.fingers:
        fx1, fx2 = tx + f[0], tx + f[2]
        end = ty + (f[3] if side > 0 else f[1])
        drawing.box("poly", fx1, end, fx2, bar_near + side * 0.01)
    last = max(tx + f[2] for f in mos.fingers)
    drawing.box("poly", xg - 0.15, bar_near, last, bar_far)
    yc = (bar_near + bar_far) / 2
    drawing.square("cont", xg, yc, CUT)
    if mos.gate == rail_net:
        drawing.box("m1", xg - STRIPE / 2, yc + side * (CUT / 2 + 0.05), xg + STRIPE / 2, rail_y)
    else:
        channel.stripe(xg, mos.gate, yc - side * (CUT / 2 + 0.05), side)


class Resistor:
    def __init__(self, drawing, model, w, l):
        self.cell = drawing.pcell(model, {"model": f"res_{model}", "w": f"{w:.4g}u", "l": f"{l:.4g}u"})
        self.w, self.l = w, l
        heads = drawing.shapes_of(self.cell, "m1")
        self.bottom_head = min(heads, key=lambda b: b[1])
        self.top_head = max(heads, key=lambda b: b[3])

    def draw(self, drawing, x, y):
        drawing.place(self.cell, x, y)
        xc = x + self.w / 2
        bottom = (xc, y + (self.bottom_head[1] + self.bottom_head[3]) / 2)
        top = (xc, y + (self.top_head[1] + self.top_head[3]) / 2)
        return bottom, top


# channels and lanes

class Channel:
    """Horizontal Metal2 tracks between two rows; stripes and lanes land on them."""

    def __init__(self, name, slot):
        self.name = name
        self.slot = slot
        self.stripes = []
        self.landings = []
        self.taps = []
        self.exits = []
        self.track = {}
        self.y0 = None

    def stripe(self, x, net, start, side):
        self.stripes.append((x, net, start, side))

    def land(self, x, net):
        self.landings.append((x, net))

    def tap(self, x, net):
        self.taps.append((x, net))

    def exit(self, x, net, layer_text):
        self.exits.append((x, net, layer_text))

    def nets(self):
        found = {n for _, n, _, _ in self.stripes} | {n for _, n in self.landings}
        return found

    def spans(self):
        xs = {}
        for x, net, _, _ in self.stripes:
            xs.setdefault(net, []).append(x)
        for x, net in self.landings:
            xs.setdefault(net, []).append(x)
        for x, net in self.taps:
            if net in xs:
                xs[net].append(x)
        for x, net, _ in self.exits:
            xs.setdefault(net, []).append(x)
        return {net: (min(v) - 0.25, max(v) + 0.25) for net, v in xs.items() if len(v) > 1 or net in
                {n for _, n, _ in self.exits}}

    def assign(self):
        self.check()
        ends = []
        for net, (x1, x2) in sorted(self.spans().items(), key=lambda item: (item[1][0], item[0])):
            for k, end in enumerate(ends):
                if end + 0.35 <= x1:
                    ends[k] = x2
                    self.track[net] = k
                    break
            else:
                self.track[net] = len(ends)
                ends.append(x2)
        self.count = max(1, len(ends))
        self.height = 2 * MARGIN + (self.count - 1) * PITCH

    def check(self):
        rows = sorted([(x, net, STRIPE) for x, net, _, _ in self.stripes] +
                      [(x, net, GUARD) for x, net in self.taps])
        for a in range(len(rows)):
            for b in range(a + 1, len(rows)):
                if rows[b][0] - rows[a][0] >= (rows[a][2] + rows[b][2]) / 2 + 0.18:
                    continue
                if rows[a][1] != rows[b][1]:
                    raise SystemExit(f"vco.py: channel {self.name}: stripes of {rows[a][1]} and "
                                     f"{rows[b][1]} at x = {rows[a][0]:.3f} and {rows[b][0]:.3f} collide")

    def y(self, net):
        return self.y0 + MARGIN + self.track[net] * PITCH

    def draw(self, drawing):
        spans = self.spans()
        for net, (x1, x2) in spans.items():
            yt = self.y(net)
            drawing.box("m2", x1, yt - TRACK / 2, x2, yt + TRACK / 2)
        vias = {}
        for x, net, start, side in sorted(self.stripes):
            if net not in spans:
                continue
            yt = self.y(net)
            end = yt + side * (VIA / 2 + 0.055)
            drawing.box("m1", x - STRIPE / 2, start, x + STRIPE / 2, end)
            if all(abs(x - other) >= VIA + 0.22 for other in vias.get(net, [])):
                drawing.square("via1", x, yt, VIA)
                vias.setdefault(net, []).append(x)
        for x, net in self.landings:
            drawing.square("via2", x, self.y(net), VIA)
        for x, net in self.taps:
            if net in spans:
                drawing.square("via1", x, self.y(net), VIA)
        for x, net, layer in self.exits:
            yt = self.y(net)
            drawing.box("m2", x - 0.3, yt - TRACK / 2, x + 0.3, yt + TRACK / 2)
            drawing.box(layer, x - 0.3, yt - TRACK / 2, x + 0.3, yt + TRACK / 2)
            drawing.label(layer, net, x, yt)


class Lanes:
    """Vertical Metal3 lanes; each joins tracks or rails of one net across rows."""

    def __init__(self):
        self.lanes = []

    def free(self, x, low, high, net):
        for other in self.lanes:
            if other["net"] == net:
                continue
            if abs(other["x"] - x) < LANE + LANE_SPACE and not (high < other["low"] or low > other["high"]):
                return False
        return True

    def add(self, x, low, high, net, search=True):
        if search:
            for step in range(400):
                for candidate in (x + step * 0.05, x - step * 0.05):
                    if self.free(candidate, low, high, net):
                        x = candidate
                        break
                else:
                    continue
                break
            else:
                raise SystemExit(f"vco.py: no Metal3 lane near x = {x:.2f} for {net}")
        elif not self.free(x, low, high, net):
            raise SystemExit(f"vco.py: the Metal3 lane of {net} at x = {x:.2f} collides")
        lane = {"x": snap(x), "low": low, "high": high, "net": net, "stops": []}
        self.lanes.append(lane)
        return lane


def via_stack(drawing, x, y):
    drawing.square("via1", x, y, VIA)
    drawing.square("m2", x, y, 0.42)
    drawing.square("via2", x, y, VIA)


def draw_lanes(drawing, lanes):
    for lane in lanes.lanes:
        ys = lane["stops"]
        if len(ys) < 2:
            raise SystemExit(f"vco.py: the Metal3 lane of {lane['net']} lands {len(ys)} time(s)")
        x = lane["x"]
        drawing.box("m3", x - LANE / 2, min(ys) - 0.2, x + LANE / 2, max(ys) + 0.2)


# taps and guard rings

def ptap(drawing, x1, y1, x2, y2, inset=(0, 0)):
    drawing.box("activ", x1, y1, x2, y2)
    drawing.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    drawing.box("m1", x1, y1, x2, y2)
    contacts(drawing, x1 + inset[0], y1 + inset[1], x2 - inset[0], y2 - inset[1])


def ntap(drawing, x1, y1, x2, y2, metal=True):
    drawing.box("activ", x1, y1, x2, y2)
    if metal:
        drawing.box("m1", x1, y1, x2, y2)
        contacts(drawing, x1, y1, x2, y2)


def contacts(drawing, x1, y1, x2, y2):
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, int((length - 0.3) / 0.5) + 1)
    start = (length - (count - 1) * 0.5) / 2
    for k in range(count):
        if horizontal:
            drawing.square("cont", x1 + start + k * 0.5, (y1 + y2) / 2, CUT)
        else:
            drawing.square("cont", (x1 + x2) / 2, y1 + start + k * 0.5, CUT)


# floorplan

def ring_next(path, i):
    if i < 7:
        return f"{path}{i + 1}"
    return "B0" if path == "A" else "A0"


def rail_of(kind, mos):
    if mos.kind == "pmos":
        return "VDD"
    return "VSS" if kind == "tap" else "VTUNE"


def split(name, dev, unit):
    """Series pieces of one resistor: (piece index, length, bottom net, top net)."""
    p, n, _ = dev["nets"]
    length = dev["params"]["l"]
    count = max(1, round(length / unit)) if unit else RING_PIECES
    nodes = [p] + [f"{name}_{k}" for k in range(count - 1)] + [n]
    pieces = []
    for k in range(count):
        a, b = nodes[k], nodes[k + 1]
        bottom, top = (a, b) if k % 2 == 0 else (b, a)
        pieces.append((k, length / count, bottom, top))
    return pieces


class Vco:
    def __init__(self):
        subckts = read_subckts(ROOT / "analog/vco.sp", ROOT / "analog/tune_net.sp",
                               ROOT / "analog/ring_vco.sp")
        self.ports, self.devices = flatten(subckts, "vco")
        self.used = set()

    def take(self, name):
        if name not in self.devices:
            raise SystemExit(f"vco.py: the schematic has no {name}")
        self.used.add(name)
        return self.devices[name]

    def build(self, heights):
        drawing = Drawing()
        devices = self.devices
        ring = Channel("ring", 2)
        tune_top = Channel("tune top", 4)
        tune_bottom = Channel("tune bottom", 5)
        tune_switch = Channel("tune switch", 6)
        channels = [ring, tune_top, tune_bottom, tune_switch]
        for c in channels:
            c.height = heights.get(c.name, 2 * MARGIN)
        lanes = Lanes()

        def mos(name, longest, swap=False, nets=None):
            dev = self.take(name) if nets is None else dict(devices[name], nets=nets)
            return Mos(drawing, name, dev, longest, swap)

        # ring row: tap circuits at the ends, a dummy inverter inside each, and the
        # stages folded (0 7 1 6 2 5 3 4) so that no ring node spans more than two pairs
        def tap_group(tap):
            group = []
            for side in "AB":
                group.append([mos(f"XR{tap}S{side}", FINGER_SWITCH), mos(f"XR{tap}P{side}", FINGER_SWITCH)])
                group.append([mos(f"XR{tap}N{side}", FINGER_SWITCH, swap=True)])
            for kind in "ID":
                group.append([mos(f"X{kind}{tap}N", FINGER_SWITCH, swap=True),
                              mos(f"X{kind}{tap}P", FINGER_SWITCH, swap=True)])
            return group

        def dummy():
            return [[mos("XNA0", FINGER_RING, nets=["VTUNE", "VTUNE", "VTUNE", "VSS"]),
                     mos("XPA0", FINGER_RING, nets=["VDD", "VDD", "VDD", "VDD"])]]

        order = [0, 7, 1, 6, 2, 5, 3, 4]
        columns = [("tap", tap_group("0")[::-1], None), ("dummy", dummy(), None)]
        for i in order:
            columns.append(("pair", [
                [mos(f"XNA{i}", FINGER_RING), mos(f"XPA{i}", FINGER_RING)],
                [mos(f"XLA{i}", FINGER_RING, swap=True)],
                [mos(f"XLB{i}", FINGER_RING, swap=True)],
                [mos(f"XNB{i}", FINGER_RING), mos(f"XPB{i}", FINGER_RING)]], i))
        columns.append(("dummy", dummy(), None))
        columns.append(("tap", tap_group("9"), None))

        x = 3.0
        placed = []
        pair_span = {}
        ring_x = []
        for kind, group, i in columns:
            start = x
            for devs in group:
                x += 0.5
                placed.append((kind, devs, x))
                x += max(d.width + (0.31 if d.kind == "pmos" else 0.18) for d in devs) + COLUMN_GAP
            if kind == "pair":
                pair_span[i] = (start, x - COLUMN_GAP)
            if kind != "tap":
                ring_x += [start, x - COLUMN_GAP]
        ring_width = x + 2.0

        # ring block, bottom up from the guard bar it shares with the tune network
        guard_half = GUARD / 2
        vtune_y = (guard_half + 0.6, guard_half + 1.2)
        n_height = max(d.height for _, devs, _ in placed for d in devs if d.kind == "nmos")
        p_height = max(d.height for _, devs, _ in placed for d in devs if d.kind == "pmos")
        n_top = vtune_y[1] + 0.5 + n_height
        ring.y0 = n_top + 0.85
        p_bottom = ring.y0 + ring.height + 0.85
        vdd_y = (p_bottom + p_height + 0.7, p_bottom + p_height + 1.3)
        well = (p_bottom - 0.75, vdd_y[1] + 0.4)
        bar_y = well[1] + 1.2 + guard_half
        self.slot_y = {}

        for kind, devs, xd in placed:
            for d in devs:
                rail = rail_of(kind, d)
                if d.kind == "nmos":
                    rail_y = guard_half if rail == "VSS" else vtune_y[1]
                    draw_mos(drawing, d, xd, n_top, 1, rail, rail_y, ring)
                else:
                    draw_mos(drawing, d, xd, p_bottom, -1, rail, vdd_y[0], ring)

        drawing.box("m1", ring_x[0], vtune_y[0], ring_x[-1], vtune_y[1])
        p_x = [xd for _, devs, xd in placed if any(d.kind == "pmos" for d in devs)]
        p_right = max(xd + max(d.width for d in devs) for _, devs, xd in placed
                      if any(d.kind == "pmos" for d in devs))
        well_x = (min(p_x) - 0.5 - 1.6, p_right + 1.6)
        drawing.box("nwell", well_x[0], well[0], well_x[1], well[1])
        ntap(drawing, well_x[0] + 0.4, vdd_y[0], well_x[1] - 0.4, vdd_y[1])
        for side in (well_x[0] + 0.4, well_x[1] - 1.0):
            ntap(drawing, side, well[0] + 0.4, side + 0.6, vdd_y[0])

        # feedforward resistors over their pair, in series pieces so both ends land below
        rhigh_bottom = bar_y + guard_half + 1.3
        piece_length = None
        strips = []
        for i in order:
            x1, x2 = pair_span[i]
            names = [f"XFA{i}", f"XFB{i}"]
            count = RING_PIECES * len(names)
            pitch = (x2 - x1) / count
            for k, name in enumerate(names):
                dev = self.take(name)
                for piece, length, bottom, top in split(name, dev, None):
                    xs = x1 + (k * RING_PIECES + piece + 0.5) * pitch - dev["params"]["w"] / 2
                    strips.append((xs, name, piece, length, bottom, top, dev))
                    piece_length = length
        if RING_PIECES % 2:
            raise SystemExit("vco.py: the feedforward resistors need an even number of pieces")
        pitch = strips[1][0] - strips[0][0]
        w_ff = strips[0][6]["params"]["w"]
        dummy_ff = Resistor(drawing, "rhigh", w_ff, piece_length)
        rhigh_top = rhigh_bottom + piece_length
        top_guard = rhigh_top + 1.5 + guard_half
        tops = {}
        for xs, name, piece, length, bottom, top, dev in strips:
            res = Resistor(drawing, dev["model"], dev["params"]["w"], length)
            (bx, by), (tx, ty) = res.draw(drawing, xs, rhigh_bottom)
            lane = lanes.add(bx, 0, 2, bottom, search=False)
            via_stack(drawing, bx, by)
            lane["stops"].append(by)
            lane["channel"] = ring
            ring.land(bx, bottom)
            tops.setdefault(top, []).append((tx, ty))
        for net, heads in tops.items():
            if len(heads) != 2:
                raise SystemExit(f"vco.py: feedforward node {net} has {len(heads)} heads")
            (xa, ya), (xb, yb) = heads
            drawing.box("m1", xa - 0.2, ya - 0.13, xb + 0.2, yb + 0.13)
        for xs in (strips[0][0] - pitch, strips[-1][0] + pitch):
            (bx, by), (tx, ty) = dummy_ff.draw(drawing, xs, rhigh_bottom)
            drawing.box("m1", bx - 0.2, bar_y, bx + 0.2, by)
            drawing.box("m1", tx - 0.2, ty, tx + 0.2, top_guard)

        ring.exit(-1.0, "PH0", "m2pin")

        # tune network: strips side by side in one orientation, bleed leg at the left
        def resistor_pieces(name, unit):
            dev = self.take(name)
            return [(name, dev, piece) for piece in split(name, dev, unit)]

        main_w = self.devices["XR1F"]["params"]["w"]
        bleed_w = self.devices["XRB"]["params"]["w"]
        r1 = resistor_pieces("XR1F", UNIT_LENGTH)
        r2 = resistor_pieces("XR2F", UNIT_LENGTH)
        unit = max(p[2][1] for p in r1 + r2)
        mixed = list(r1)
        for k, piece in enumerate(r2):
            mixed.insert(round((k + 0.5) * (len(r1) + len(r2)) / len(r2) - 0.5), piece)
        trims = []
        for bit in range(3, -1, -1):
            trims += resistor_pieces(f"XR1S{bit}", UNIT_LENGTH)
            trims += resistor_pieces(f"XR2S{bit}", UNIT_LENGTH)
        bleed = resistor_pieces("XRB", UNIT_LENGTH)
        bleed_unit = max(p[2][1] for p in bleed)

        row = [("guard",), ("dummy", bleed_w, bleed_unit, "left")] + [("piece",) + p for p in bleed] + \
              [("dummy", bleed_w, bleed_unit, "right"), ("guard",), ("dummy", main_w, unit, "left")] + \
              [("piece",) + p for p in mixed + trims] + [("dummy", main_w, unit, "right"), ("guard",)]
        tallest = max(unit, bleed_unit)

        t_top = -guard_half - 0.6
        tune_top.y0 = t_top - tune_top.height
        body_bottom = tune_top.y0 - 1.0 - tallest
        tune_bottom.y0 = body_bottom - 0.9 - tune_bottom.height
        tune_switch.y0 = tune_bottom.y0 - 0.6 - tune_switch.height
        s_top = tune_switch.y0 - 0.85

        guards = []
        x = 0.0
        previous = None
        for entry in row:
            if entry[0] == "guard":
                if previous is not None:
                    x += 1.2
                guards.append(x)
                x += GUARD / 2 + 1.2
            else:
                w = entry[1] if entry[0] == "dummy" else entry[2]["params"]["w"]
                x += (RPPD_GAP if previous == "strip" else 0)
                entry_x = x
                if entry[0] == "dummy":
                    res = Resistor(drawing, "rppd", w, entry[2])
                    (bx, by), (tx, ty) = res.draw(drawing, entry_x, body_bottom)
                    guard_x = guards[-1] if entry[3] == "left" else None
                    heads = [(bx, by), (tx, ty)]
                    self._pending_dummy = getattr(self, "_pending_dummy", [])
                    self._pending_dummy.append((heads, entry[3], len(guards) - 1))
                else:
                    name, dev, (piece, length, bottom, top) = entry[1], entry[2], entry[3]
                    res = Resistor(drawing, dev["model"], w, length)
                    (bx, by), (tx, ty) = res.draw(drawing, entry_x, body_bottom)
                    tune_bottom.stripe(bx, bottom, by + 0.13, -1)
                    tune_top.stripe(tx, top, ty - 0.13, 1)
                x += w
                previous = "strip"
                continue
            previous = "guard"
        tune_width = guards[-1]
        for heads, side, index in self._pending_dummy:
            guard_x = guards[index] if side == "left" else guards[index + 1]
            for hx, hy in heads:
                drawing.box("m1", min(hx, guard_x), hy - 0.15, max(hx, guard_x), hy + 0.15)
        self._pending_dummy = []

        # trim switches in a row under the strips
        switches = []
        for bit in range(3, -1, -1):
            switches.append(mos(f"XS1S{bit}", FINGER_SWITCH))
        for bit in range(3, -1, -1):
            switches.append(mos(f"XS2S{bit}", FINGER_SWITCH))
        switches.append(mos("XSB", FINGER_SWITCH))
        s_height = max(d.height for d in switches)
        bottom_guard = s_top - s_height - 0.8 - guard_half
        x = 3.0
        for d in switches:
            x += 0.5
            draw_mos(drawing, d, x, s_top, 1, "VSS", bottom_guard + guard_half, tune_switch)
            x += d.width + 0.18 + COLUMN_GAP

        width = max(ring_width, tune_width, x + 2.0)

        # guard ring: outer frame, the bar between the blocks, the bar under the feedforward row
        left, right = 0.0, width
        drawing_guards = [left, right] + [g for g in guards if 0.0 < g < width]
        ptap(drawing, left - guard_half, bottom_guard - guard_half, left + guard_half, top_guard + guard_half)
        ptap(drawing, right - guard_half, bottom_guard - guard_half, right + guard_half, top_guard + guard_half)
        for y in (bottom_guard, 0.0, bar_y, top_guard):
            ptap(drawing, left, y - guard_half, right, y + guard_half, (GUARD, 0))
        for g in guards:
            if 0.0 < g < width:
                ptap(drawing, g - guard_half, body_bottom - 1.2, g + guard_half, 0.0, (0, GUARD))
        for g in drawing_guards:
            tune_top.tap(g, "VSS")
        for c in (tune_bottom, tune_switch):
            for g in (left, right):
                c.tap(g, "VSS")

        # ports: inputs on the tune channels, phases on the ring channel, rails on Metal1
        tune_bottom.exit(-1.0, "VIN", "m2pin")
        for net in ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "REF"):
            tune_switch.exit(-1.0, net, "m2pin")
        ring.exit(width + 1.0, "PH90", "m2pin")
        drawing.box("m1pin", well_x[0] + 0.4, vdd_y[0], well_x[0] + 1.4, vdd_y[1])
        drawing.label("m1pin", "VDD", well_x[0] + 0.9, (vdd_y[0] + vdd_y[1]) / 2)
        drawing.box("m1pin", left - guard_half, 2.0, left + guard_half, 3.0)
        drawing.label("m1pin", "VSS", left, 2.5)

        # Metal3 lanes between rows: the tune network's own nets, VTUNE and VDD
        tune_channels = [tune_top, tune_bottom, tune_switch]
        nets = {}
        for c in tune_channels:
            for net in c.nets():
                nets.setdefault(net, []).append(c)
        rails = {"VTUNE": (3, (vtune_y[0] + vtune_y[1]) / 2), "VDD": (1, (vdd_y[0] + vdd_y[1]) / 2)}
        for net in sorted(nets):
            found = nets[net]
            if len(found) < 2 and net not in rails:
                continue
            xs = [s[0] for c in found for s in c.stripes if s[1] == net]
            preferred = sum(xs) / len(xs)
            low = min(c.slot for c in found)
            high = max(c.slot for c in found)
            if net == "VDD":
                preferred = well_x[0] + 2.0
                low = rails[net][0]
            elif net == "VTUNE":
                preferred = min(max(preferred, ring_x[0] + 1.0), ring_x[-1] - 1.0)
                low = rails[net][0]
            lane = lanes.add(preferred, low, high, net)
            lane["landings"] = found
            for c in found:
                c.land(lane["x"], net)
            if net in rails:
                lane["rail"] = rails[net][1]

        self.frame = (left - guard_half, bottom_guard - guard_half, right + guard_half, top_guard + guard_half)
        return drawing, channels, lanes

    def finish(self, drawing, channels, lanes):
        for c in channels:
            c.assign()
            c.draw(drawing)
        for lane in lanes.lanes:
            if "channel" in lane:
                lane["stops"].append(lane["channel"].y(lane["net"]))
            for c in lane.get("landings", []):
                lane["stops"].append(c.y(lane["net"]))
            if "rail" in lane:
                via_stack(drawing, lane["x"], lane["rail"])
                lane["stops"].append(lane["rail"])
        draw_lanes(drawing, lanes)
        missing = set(self.devices) - self.used
        if missing:
            raise SystemExit(f"vco.py: devices not drawn: {' '.join(sorted(missing))}")


def main():
    out = ROOT / "build/layout/vco.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    vco = Vco()
    drawing, channels, lanes = vco.build({})
    for c in channels:
        c.assign()
    heights = {c.name: c.height for c in channels}
    vco.used = set()
    drawing, channels, lanes = vco.build(heights)
    vco.finish(drawing, channels, lanes)
    drawing.layout.write(str(out))
    frame = vco.frame
    width, height = frame[2] - frame[0], frame[3] - frame[1]
    print(f"vco: {width:.1f} x {height:.1f} um = {width * height:.0f} um2, "
          f"tracks {' '.join(f'{c.name}={c.count}' for c in channels)}; wrote {out}")


if __name__ == "__main__":
    main()
