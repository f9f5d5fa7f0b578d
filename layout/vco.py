import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path.append(str(KIT / "python"))
sys.path.append(str(KIT / "python/pycell4klayout-api/source/python"))

import pya  # noqa: E402,F401  the kit's PCell library registers itself through pya
import sg13g2_pycell_lib  # noqa: E402,F401
import klayout.db as db  # noqa: E402

OUT = ROOT / "build/layout/vco.gds"
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "m1pin": (8, 2), "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2),
    "via2": (29, 0), "m3": (30, 0),
}

# wiring, with some margin over the kit's minima
STRIPE = 0.26
CUT = 0.16
VIA = 0.19
LANE = 0.3
LANE_SPACE = 0.3
GUARD = 0.6

# floorplan
FINGER_RING = 6.0
FINGER_SMALL = 4.0
FINGER_SLEEP = 1.75  # short fingers keep the sleep row low
COLUMN_GAP = 0.9
FEEDFORWARD_PIECES = 2
UNIT_LENGTH = 60.0
RPPD_GAP = 1.2
STAGE_ORDER = [0, 7, 1, 6, 2, 5, 3, 4]

# vertical order of the rows that Metal3 lanes cross, top down
SLOT = {"feedforward": 0, "vdd": 1, "ring": 2, "vtune": 3, "tune top": 4, "tune bottom": 5, "tune switch": 6,
        "sleep switch": 7}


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
                current = {"ports": [w.upper() for w in words[2:]], "devices": {}}
                subckts[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                current["devices"][words[0].upper()] = {
                    "nets": [n.upper() for n in plain[:-1]], "model": plain[-1],
                    "params": {k.lower(): microns(v) for k, v in params.items()}}
    return subckts


def flatten(subckts, top):
    devices = {}
    for inst in subckts[top]["devices"].values():
        child = subckts[inst["model"]]
        binding = dict(zip(child["ports"], inst["nets"]))
        for name, dev in child["devices"].items():
            if name in devices:
                raise SystemExit(f"vco.py: device {name} appears twice in the flattened vco")
            devices[name] = dict(dev, nets=[binding.get(n, n) for n in dev["nets"]])
    return subckts[top]["ports"], devices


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

    def boxes(self, cell, layer):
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
    # the kit's PCell draws no contacts on a finger that is no multiple of 10 nm
    nm = round(width * 1000)
    count = max(1, math.ceil(width / longest - 1e-9))
    while nm % count or (nm // count) % 10:
        count += 1
    return count


class Mos:
    def __init__(self, drawing, name, dev, longest, swap=False):
        self.name = name
        self.kind = "pmos" if "pmos" in dev["model"] else "nmos"
        self.drain, self.gate, self.source, _ = dev["nets"]
        w, l = dev["params"]["w"], dev["params"]["l"]
        self.ng = fingers_for(w, longest)
        self.cell = drawing.pcell(self.kind, {"model": dev["model"], "w": f"{w:.4g}u",
                                              "l": f"{l:.4g}u", "ng": self.ng})
        activ = drawing.boxes(self.cell, "activ")
        self.activ = (min(b[0] for b in activ), min(b[1] for b in activ),
                      max(b[2] for b in activ), max(b[3] for b in activ))
        self.fingers = drawing.boxes(self.cell, "poly")
        self.strips = sorted({round((b[0] + b[2]) / 2, 3) for b in drawing.boxes(self.cell, "m1")})
        if len(self.strips) != self.ng + 1:
            raise SystemExit(f"vco.py: {name} has {len(self.strips)} contact strips for {self.ng} fingers")
        first, second = (self.drain, self.source) if swap else (self.source, self.drain)
        self.strip_nets = [(first, second)[k % 2] for k in range(self.ng + 1)]
        self.width = self.activ[2] - self.activ[0]
        self.height = self.activ[3] - self.activ[1]
        self.reach = self.width + (0.31 if self.kind == "pmos" else 0.18)


def draw_mos(drawing, mos, x, edge, side, rail_net, rail_y, channel):
    """Place mos with its Activ from x and its channel-side edge at edge.

    side is +1 where the channel lies above. Strips on rail_net run to rail_y,
    the others and the gate contact run to the channel as stripes.
    """
    tx = x - mos.activ[0]
    ty = edge - (mos.activ[3] if side > 0 else mos.activ[1])
    drawing.place(mos.cell, tx, ty)
    far = ty + (mos.activ[1] if side > 0 else mos.activ[3])

    for xc, net in zip(mos.strips, mos.strip_nets):
        xa = tx + xc
        if net == rail_net:
            drawing.box("m1", xa - 0.08, far + side * 0.2, xa + 0.08, rail_y)
        else:
            channel.stripe(xa, net, edge - side * 0.3, side)

    # gate: fingers joined by a bar on the channel side, contacted left of the Activ
    bar_near = edge + side * 0.25
    bar_far = edge + side * 0.55
    xg = x - 0.35
    for f in mos.fingers:
        end = ty + (f[3] if side > 0 else f[1])
        drawing.box("poly", tx + f[0], end, tx + f[2], bar_near + side * 0.01)
    drawing.box("poly", xg - 0.15, bar_near, max(tx + f[2] for f in mos.fingers), bar_far)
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
        heads = drawing.boxes(self.cell, "m1")
        self.bottom_y = sum(min(heads, key=lambda b: b[1])[1::2]) / 2
        self.top_y = sum(max(heads, key=lambda b: b[3])[1::2]) / 2

    def draw(self, drawing, x, y):
        drawing.place(self.cell, x, y)
        xc = x + self.w / 2
        return (xc, y + self.bottom_y), (xc, y + self.top_y)


# routing

class Channel:
    """Metal2 tracks between two rows, assigned left edge first; Metal1 stripes and
    Metal3 lanes land on them."""

    def __init__(self, name, pitch=0.6, track=0.3):
        self.name = name
        self.slot = SLOT[name]
        self.pitch = pitch
        self.track_width = track
        self.stripes = []
        self.landings = []
        self.taps = []
        self.exits = []
        self.track = {}
        self.count = 1
        self.height = 0.9
        self.y0 = 0.0

    def stripe(self, x, net, start, side):
        self.stripes.append((x, net, start, side))

    def land(self, x, net):
        self.landings.append((x, net))

    def tap(self, x, net):
        self.taps.append((x, net))

    def exit(self, x, net):
        self.exits.append((x, net))

    def nets(self):
        return {n for _, n, _, _ in self.stripes} | {n for _, n in self.landings}

    def spans(self):
        xs = {}
        for x, net, _, _ in self.stripes:
            xs.setdefault(net, []).append(x)
        for x, net in self.landings + self.exits:
            xs.setdefault(net, []).append(x)
        for x, net in self.taps:
            if net in xs:
                xs[net].append(x)
        spans = {}
        for net, v in xs.items():
            if len(v) > 1:
                # short tracks are stretched to Metal2's least area
                grow = max(0.25, (0.16 / self.track_width - (max(v) - min(v))) / 2)
                spans[net] = (min(v) - grow, max(v) + grow)
        return spans

    def assign(self):
        self.check()
        ends = []
        self.track = {}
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
        self.height = 0.9 + (self.count - 1) * self.pitch

    def check(self):
        rows = sorted([(x, net, STRIPE) for x, net, _, _ in self.stripes] +
                      [(x, net, GUARD) for x, net in self.taps])
        for a in range(len(rows)):
            for b in range(a + 1, len(rows)):
                apart = rows[b][0] - rows[a][0] >= (rows[a][2] + rows[b][2]) / 2 + 0.18
                if not apart and rows[a][1] != rows[b][1]:
                    raise SystemExit(f"vco.py: channel {self.name}: stripes of {rows[a][1]} and {rows[b][1]}"
                                     f" at x = {rows[a][0]:.3f} and {rows[b][0]:.3f} collide")

    def y(self, net):
        return self.y0 + 0.45 + self.track[net] * self.pitch

    def draw(self, drawing):
        spans = self.spans()
        half = self.track_width / 2
        for net, (x1, x2) in spans.items():
            drawing.box("m2", x1, self.y(net) - half, x2, self.y(net) + half)
        vias = {}
        for x, net, start, side in sorted(self.stripes):
            if net not in spans:
                raise SystemExit(f"vco.py: channel {self.name}: {net} has one terminal only")
            yt = self.y(net)
            drawing.box("m1", x - STRIPE / 2, start, x + STRIPE / 2, yt + side * (VIA / 2 + 0.055))
            # stripes of one net closer than a via pitch share one via
            if all(abs(x - other) >= VIA + 0.22 for other in vias.get(net, [])):
                drawing.square("via1", x, yt, VIA)
                vias.setdefault(net, []).append(x)
        for x, net in self.landings:
            drawing.square("via2", x, self.y(net), VIA)
        for x, net in self.taps:
            if net in spans:
                drawing.square("via1", x, self.y(net), VIA)
        for x, net in self.exits:
            yt = self.y(net)
            drawing.box("m2", x - 0.3, yt - half, x + 0.3, yt + half)
            drawing.box("m2pin", x - 0.3, yt - half, x + 0.3, yt + half)
            drawing.label("m2pin", net, x, yt)


class Lanes:
    """Vertical Metal3 lanes, each joining one net's tracks and rails across rows."""

    def __init__(self):
        self.lanes = []

    def free(self, x, low, high, net):
        for other in self.lanes:
            near = abs(other["x"] - x) < LANE + LANE_SPACE
            if other["net"] != net and near and not (high < other["low"] or low > other["high"]):
                return False
        return True

    def add(self, x, low, high, net, fixed=False):
        candidates = [x] if fixed else [x + k * 0.05 * sign for k in range(600) for sign in (1, -1)]
        for candidate in candidates:
            if self.free(candidate, low, high, net):
                lane = {"x": snap(candidate), "low": low, "high": high, "net": net, "stops": [], "channels": []}
                self.lanes.append(lane)
                return lane
        raise SystemExit(f"vco.py: no Metal3 lane near x = {x:.2f} for {net}")

    def draw(self, drawing):
        for lane in self.lanes:
            stops = lane["stops"] + [c.y(lane["net"]) for c in lane["channels"]]
            if len(stops) < 2:
                raise SystemExit(f"vco.py: the Metal3 lane of {lane['net']} lands only once")
            drawing.box("m3", lane["x"] - LANE / 2, min(stops) - 0.2, lane["x"] + LANE / 2, max(stops) + 0.2)


def via_stack(drawing, x, y):
    drawing.square("via1", x, y, VIA)
    drawing.square("m2", x, y, 0.42)
    drawing.square("via2", x, y, VIA)


# ties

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


def ptap(drawing, x1, y1, x2, y2, inset=(0, 0)):
    drawing.box("activ", x1, y1, x2, y2)
    drawing.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    drawing.box("m1", x1, y1, x2, y2)
    contacts(drawing, x1 + inset[0], y1 + inset[1], x2 - inset[0], y2 - inset[1])


def ntap(drawing, x1, y1, x2, y2):
    drawing.box("activ", x1, y1, x2, y2)
    drawing.box("m1", x1, y1, x2, y2)
    contacts(drawing, x1, y1, x2, y2)


# floorplan

def rail_of(kind, mos):
    if mos.kind == "pmos":
        return "VDD"
    return "VTUNE" if kind == "pair" else "VSS"


def split(name, dev, unit=None):
    """Series pieces of one resistor, none longer than unit, each as
    (length, bottom net, top net); the first piece starts at its bottom."""
    p, n, _ = dev["nets"]
    length = dev["params"]["l"]
    count = max(1, math.ceil(length / unit - 1e-6)) if unit else FEEDFORWARD_PIECES
    nodes = [p] + [f"{name}_{k}" for k in range(count - 1)] + [n]
    return [(length / count,) + ((nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]))
            for k in range(count)]


class Vco:
    def __init__(self):
        subckts = read_subckts(ROOT / "analog/vco.sp", ROOT / "analog/tune_net.sp", ROOT / "analog/ring_vco.sp")
        self.ports, self.devices = flatten(subckts, "vco")
        self.used = set()

    def take(self, name):
        if name not in self.devices:
            raise SystemExit(f"vco.py: the schematic has no {name}")
        self.used.add(name)
        return self.devices[name]

    def mos(self, name, longest, swap=False, nets=None):
        dev = self.take(name) if nets is None else dict(self.devices[name], nets=nets)
        return Mos(self.drawing, name, dev, longest, swap)

    def pieces(self, name):
        dev = self.take(name)
        return [(name, dev) + piece for piece in split(name, dev, UNIT_LENGTH)]

    def build(self, heights):
        self.drawing = drawing = Drawing()
        self.used = set()
        ring = Channel("ring", pitch=1.0, track=0.26)
        tune_top, tune_bottom, tune_switch = Channel("tune top"), Channel("tune bottom"), Channel("tune switch")
        sleep_switch = Channel("sleep switch")
        self.channels = [ring, tune_top, tune_bottom, tune_switch, sleep_switch]
        for c in self.channels:
            c.height = heights.get(c.name, c.height)
        lanes = self.lanes = Lanes()
        half = GUARD / 2

        # tune row, left to right: bleed leg, then R1 and R2 interdigitated with
        # the trim segments after them; each group between dummies and guard bars
        r1, r2 = self.pieces("XR1F"), self.pieces("XR2F")
        mixed = list(r1)
        for k, piece in enumerate(r2):
            mixed.insert(round((k + 0.5) * (len(r1) + len(r2)) / len(r2) - 0.5), piece)
        trims = []
        for bit in range(3, -1, -1):
            trims += self.pieces(f"XR1S{bit}") + self.pieces(f"XR2S{bit}")
        bleed = self.pieces("XRB")
        groups = [bleed, mixed + trims]
        tallest = max(p[2] for group in groups for p in group)

        row = []
        x = 0.0
        guards = [x]
        for group in groups:
            x += half + 1.2
            w = group[0][1]["params"]["w"]
            unit = max(p[2] for p in group)
            for entry in [("dummy", None, unit, "VSS", "VSS")] + group + [("dummy", None, unit, "VSS", "VSS")]:
                row.append((x, w) + entry)
                x += w + RPPD_GAP
            x += 1.2 - RPPD_GAP + half
            guards.append(x)
        tune_width = x

        # ring row: tap circuits at the ends, a dummy inverter inside each, stages
        # folded so that no ring node spans more than two pairs
        def tap_group(tap):
            group = []
            for side in "AB":
                group.append([self.mos(f"XR{tap}S{side}", FINGER_SMALL), self.mos(f"XR{tap}P{side}", FINGER_SMALL)])
                group.append([self.mos(f"XR{tap}N{side}", FINGER_SMALL, swap=True)])
            for kind in "ID":
                group.append([self.mos(f"X{kind}{tap}N", FINGER_SMALL, swap=True),
                              self.mos(f"X{kind}{tap}P", FINGER_SMALL, swap=True)])
            return group

        # dummies are tied to VSS and VDD alone: Magic gives a device whose source and
        # drain share a node that node's whole Metal1 area as junction, which on
        # VTUNE would load the tune node with a junction that does not exist
        def dummy():
            return [[self.mos("XNA0", FINGER_RING, nets=["VSS", "VSS", "VSS", "VSS"]),
                     self.mos("XPA0", FINGER_RING, nets=["VDD", "VDD", "VDD", "VDD"])]]

        columns = [("tap", tap_group("0")[::-1], None), ("dummy", dummy(), None)]
        for i in STAGE_ORDER:
            columns.append(("pair", [
                [self.mos(f"XNA{i}", FINGER_RING), self.mos(f"XPA{i}", FINGER_RING)],
                [self.mos(f"XLA{i}", FINGER_RING, swap=True)],
                [self.mos(f"XLB{i}", FINGER_RING, swap=True)],
                [self.mos(f"XNB{i}", FINGER_RING), self.mos(f"XPB{i}", FINGER_RING)]], i))
        columns += [("dummy", dummy(), None), ("tap", tap_group("9"), None)]
        ring_width = sum(0.5 + max(d.reach for d in devs) + COLUMN_GAP for _, group, _ in columns for devs in group)

        width = max(tune_width, ring_width + 6.0)
        x = (width - ring_width) / 2
        placed = []
        pair_span = {}
        ring_x = []
        for kind, group, i in columns:
            start = x
            for devs in group:
                x += 0.5
                placed.append((kind, devs, x))
                x += max(d.reach for d in devs) + COLUMN_GAP
            if kind == "pair":
                pair_span[i] = (start, x - COLUMN_GAP)
                ring_x += [start, x - COLUMN_GAP]

        # ring block, bottom up from the guard bar that it shares with the tune row
        vtune_y = (half + 0.6, half + 1.2)
        n_height = max(d.height for _, devs, _ in placed for d in devs if d.kind == "nmos")
        p_height = max(d.height for _, devs, _ in placed for d in devs if d.kind == "pmos")
        n_top = vtune_y[1] + 0.5 + n_height
        ring.y0 = n_top + 0.85
        p_bottom = ring.y0 + ring.height + 0.85
        vdd_y = (p_bottom + p_height + 0.7, p_bottom + p_height + 1.3)
        well_y = (p_bottom - 0.75, vdd_y[1] + 0.4)
        bar_y = well_y[1] + 1.2 + half

        for kind, devs, xd in placed:
            for d in devs:
                rail = rail_of(kind, d)
                if d.kind == "nmos":
                    draw_mos(drawing, d, xd, n_top, 1, rail, half if rail == "VSS" else vtune_y[1], ring)
                else:
                    draw_mos(drawing, d, xd, p_bottom, -1, rail, vdd_y[0], ring)
        drawing.box("m1", ring_x[0], vtune_y[0], ring_x[-1], vtune_y[1])

        p_columns = [(xd, devs) for _, devs, xd in placed if any(d.kind == "pmos" for d in devs)]
        well_x = (p_columns[0][0] - 2.1, p_columns[-1][0] + max(d.width for d in p_columns[-1][1]) + 1.6)
        drawing.box("nwell", well_x[0], well_y[0], well_x[1], well_y[1])
        ntap(drawing, well_x[0] + 0.4, vdd_y[0], well_x[1] - 0.4, vdd_y[1])
        for side in (well_x[0] + 0.4, well_x[1] - 1.0):
            ntap(drawing, side, well_y[0] + 0.4, side + 0.6, vdd_y[0])

        # feedforward resistors above their pair, folded in pieces so that both ends land below
        if FEEDFORWARD_PIECES % 2:
            raise SystemExit("vco.py: the feedforward resistors need an even number of pieces")
        rhigh_bottom = bar_y + half + 1.3
        strips = []
        for i in STAGE_ORDER:
            x1, x2 = pair_span[i]
            names = [f"XFA{i}", f"XFB{i}"]
            pitch = (x2 - x1) / (FEEDFORWARD_PIECES * len(names))
            for k, name in enumerate(names):
                dev = self.take(name)
                for piece, (length, bottom, top) in enumerate(split(name, dev)):
                    xs = x1 + (k * FEEDFORWARD_PIECES + piece + 0.5) * pitch - dev["params"]["w"] / 2
                    strips.append((xs, length, bottom, top, dev))
        pitch = strips[1][0] - strips[0][0]
        joins = {}
        for xs, length, bottom, top, dev in strips:
            res = Resistor(drawing, dev["model"], dev["params"]["w"], length)
            heads = res.draw(drawing, xs, rhigh_bottom)
            for net, (hx, hy) in zip((bottom, top), heads):
                if net in dev["nets"][:2]:
                    via_stack(drawing, hx, hy)
                    lane = lanes.add(hx, SLOT["feedforward"], SLOT["ring"], net, fixed=True)
                    lane["stops"].append(hy)
                    lane["channels"].append(ring)
                    ring.land(hx, net)
                else:
                    joins.setdefault(net, []).append((hx, hy))
        for net, heads in joins.items():
            (xa, ya), (xb, yb) = heads
            drawing.box("m1", xa - 0.2, ya - 0.13, xb + 0.2, yb + 0.13)
        xs, length, _, _, dev = strips[0]
        dummy_rhigh = Resistor(drawing, dev["model"], dev["params"]["w"], length)
        top_guard = rhigh_bottom + length + 1.5 + half
        for xs in (strips[0][0] - pitch, strips[-1][0] + pitch):
            (bx, by), (tx, ty) = dummy_rhigh.draw(drawing, xs, rhigh_bottom)
            drawing.box("m1", bx - 0.2, bar_y, bx + 0.2, by)
            drawing.box("m1", tx - 0.2, ty, tx + 0.2, top_guard)

        # tune rows, top down from the shared guard bar
        tune_top.y0 = -half - 0.6 - tune_top.height
        body_bottom = tune_top.y0 - 1.0 - tallest
        tune_bottom.y0 = body_bottom - 0.9 - tune_bottom.height
        tune_switch.y0 = tune_bottom.y0 - 0.6 - tune_switch.height
        s_top = tune_switch.y0 - 0.85

        for x, w, name, dev, length, bottom, top in row:
            res = Resistor(drawing, "rppd", w, length)
            (bx, by), (tx, ty) = res.draw(drawing, x, body_bottom)
            if name == "dummy":
                guard = min(guards, key=lambda g: abs(g - bx))
                for hy in (by, ty):
                    drawing.box("m1", min(bx, guard), hy - 0.15, max(bx, guard), hy + 0.15)
            else:
                tune_bottom.stripe(bx, bottom, by + 0.13, -1)
                tune_top.stripe(tx, top, ty - 0.13, 1)

        # trim switches in a row under the strips, each below the segment that it shorts
        below = {}
        for x, w, name, *_ in row:
            below.setdefault(name, x)
        switches = [(below[f"XR{half_net}S{bit}"], self.mos(f"XS{half_net}S{bit}", FINGER_SMALL))
                    for half_net in "12" for bit in range(3, -1, -1)]
        switches.append((below["XRB"], self.mos("XSB", FINGER_SMALL)))
        s_height = max(d.height for _, d in switches)
        bottom_guard = s_top - s_height - 0.8 - half
        switches.sort(key=lambda item: item[0])
        steps = [0.5 + d.reach + COLUMN_GAP for _, d in switches]
        starts = []
        x = 1.5
        for (target, _), step in zip(switches, steps):
            starts.append(max(x, target))
            x = starts[-1] + step
        limit = width - 1.0
        for k in range(len(starts) - 1, -1, -1):
            starts[k] = min(starts[k], limit - steps[k])
            limit = starts[k]
        if starts[0] < 1.5:
            raise SystemExit("vco.py: the switch row is wider than the cell")
        for start, (_, d) in zip(starts, switches):
            draw_mos(drawing, d, start + 0.5, s_top, 1, "VSS", bottom_guard + half, tune_switch)

        # sleep switch in its own row under the trim switches, below the R2 end that it opens
        sleep = self.mos("XS2EN", FINGER_SLEEP)
        sleep_switch.y0 = bottom_guard - half - 0.6 - sleep_switch.height
        sleep_top = sleep_switch.y0 - 0.85
        floor_guard = sleep_top - sleep.height - 0.8 - half
        r2b = [s[0] for c in (tune_top, tune_switch) for s in c.stripes if s[1] == sleep.drain]
        sleep_step = 0.5 + sleep.reach + COLUMN_GAP
        sleep_start = min(max(sum(r2b) / len(r2b) - sleep_step / 2, 1.5), width - 1.0 - sleep_step)
        draw_mos(drawing, sleep, sleep_start + 0.5, sleep_top, 1, "VSS", floor_guard + half, sleep_switch)

        # guard ring: frame, bars between the rows, bars between the tune groups
        left, right = 0.0, width
        frame = (left - half, floor_guard - half, right + half, top_guard + half)
        ptap(drawing, left - half, frame[1], left + half, frame[3])
        ptap(drawing, right - half, frame[1], right + half, frame[3])
        for y in (floor_guard, bottom_guard, 0.0, bar_y, top_guard):
            ptap(drawing, left, y - half, right, y + half, (GUARD, 0))
        inner = [g for g in guards if left + 1.0 < g < right - 1.0]
        for g in inner:
            ptap(drawing, g - half, body_bottom - 1.2, g + half, 0.0, (0, GUARD))
        for g in [left, right] + inner:
            tune_top.tap(g, "VSS")
        for c in (tune_bottom, tune_switch, sleep_switch):
            c.tap(left, "VSS")
            c.tap(right, "VSS")

        # ports: each input at the nearer side of its channel, phases at the ring channel's ends
        for c, nets in ((tune_bottom, ["VIN"]), (tune_switch, ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "REF"]),
                        (sleep_switch, ["EN"])):
            for net in nets:
                xs = [s[0] for s in c.stripes if s[1] == net]
                c.exit(left - 1.0 if sum(xs) / len(xs) < width / 2 else right + 1.0, net)
        ring.exit(left - 1.0, "PH0")
        ring.exit(right + 1.0, "PH90")
        drawing.box("m1pin", well_x[0] + 0.4, vdd_y[0], well_x[0] + 1.4, vdd_y[1])
        drawing.label("m1pin", "VDD", well_x[0] + 0.9, sum(vdd_y) / 2)
        drawing.box("m1pin", left - half, 2.0, left + half, 3.0)
        drawing.label("m1pin", "VSS", left, 2.5)

        # lanes for the tune network's nets that span rows, and for VTUNE and VDD
        rails = {"VTUNE": ("vtune", sum(vtune_y) / 2), "VDD": ("vdd", sum(vdd_y) / 2)}
        found = {}
        for c in (tune_top, tune_bottom, tune_switch, sleep_switch):
            for net in c.nets():
                found.setdefault(net, []).append(c)
        for net in sorted(found):
            if len(found[net]) < 2 and net not in rails:
                continue
            xs = [s[0] for c in found[net] for s in c.stripes if s[1] == net]
            preferred = sum(xs) / len(xs)
            low = min(c.slot for c in found[net])
            high = max(c.slot for c in found[net])
            if net == "VDD":
                preferred, low = well_x[0] + 2.5, SLOT["vdd"]
            elif net == "VTUNE":
                preferred, low = min(max(preferred, ring_x[0] + 1.0), ring_x[-1] - 1.0), SLOT["vtune"]
            lane = lanes.add(preferred, low, high, net)
            for c in found[net]:
                c.land(lane["x"], net)
                lane["channels"].append(c)
            if net in rails:
                via_stack(drawing, lane["x"], rails[net][1])
                lane["stops"].append(rails[net][1])

        self.frame = frame

    def finish(self):
        for c in self.channels:
            c.assign()
            c.draw(self.drawing)
        self.lanes.draw(self.drawing)
        missing = set(self.devices) - self.used
        if missing:
            raise SystemExit(f"vco.py: devices not drawn: {' '.join(sorted(missing))}")


def main():
    vco = Vco()
    vco.build({})
    for c in vco.channels:
        c.assign()
    vco.build({c.name: c.height for c in vco.channels})
    vco.finish()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    vco.drawing.layout.write(str(OUT))
    x1, y1, x2, y2 = vco.frame
    print(f"vco: {x2 - x1:.1f} x {y2 - y1:.1f} um = {(x2 - x1) * (y2 - y1):.0f} um2, tracks "
          f"{', '.join(f'{c.name} {c.count}' for c in vco.channels)}; wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
