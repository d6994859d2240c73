#!/usr/bin/env python3
"""Draw the hakion core (conveyor and memory) in SKY130 as a GDS with top cell core."""

import argparse
import json
import pathlib
import re
from dataclasses import dataclass, field

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

PORTS = ["VDD", "VSS", "BUS", "VD", "M", "C", "VREST", "AZ", "AZ_B",
         "NB", "PB", "NC", "PD", "PD_B", "START"]

# All geometry is in integer nanometres on the 5 nm grid.
GRID = 5
CONTACT = 170
LICON_PITCH = 340
MCON_PITCH = 360
REGION = 290
GATE_CONTACT = 500
HEAD = 330
ENDCAP = 130
WIRE = 260
VIA = 150
PITCH = 500
STRIP_GAP = 600
LVT_GAP = 760          # two lvtn borders of 180 and the 380 lvtn spacing (lvtn.2)
RING = 340
MARGIN = 500
RING_GAP = 1800
DROP = 340
DROP_PITCH = 640
TRUNK = 340
TRUNK_PITCH = 700
DUMMY_MAX_LENGTH = 2000
MAX_SEGMENT = 12000
RESISTOR_PITCH = 3000


def nm(value_um):
    value = round(value_um * 1000)
    if value % GRID:
        raise ValueError(f"{value_um} um is off the {GRID} nm grid")
    return value


def up(value, step=10):
    return -(-value // step) * step


# schematic

@dataclass
class Device:
    name: str
    kind: str
    nodes: list
    w: float
    l: float
    nf: int = 1
    m: int = 1


MODELS = {"nfet_01v8": 4, "nfet_01v8_lvt": 4, "pfet_01v8": 4, "pfet_01v8_lvt": 4, "res_high_po": 3, "cap_mim_m3_1": 2}


def read_cell(path, name):
    """Devices of one subcircuit, by instance name. Fails on a model it does not draw or a
    size it cannot find."""
    lines, inside = [], False
    for raw in pathlib.Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append("" if raw.lstrip().startswith("*") else re.split(r"[;$]", raw)[0])
    devices = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        kind = model.removeprefix("sky130_fd_pr__") if model else None
        if kind not in MODELS:
            raise ValueError(f"{path}: {words[0]} is a {model or 'subcircuit'}, which layout/core.py does not draw")
        index = words.index(model)
        nodes = words[1:index]
        if len(nodes) != MODELS[kind]:
            raise ValueError(f"{path}: {words[0]} has {len(nodes)} nodes, a {kind} has {MODELS[kind]}")
        params = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", " ".join(words[index + 1:])))
        for size in ("w", "l"):
            if size not in params:
                raise ValueError(f"{path}: {words[0]} has no {size}")
        try:
            device = Device(words[0].upper(), kind, nodes, float(params["w"]), float(params["l"]),
                            int(params.get("nf", 1)), int(params.get("m", params.get("mult", 1))))
        except ValueError:
            raise ValueError(f"{path}: {words[0]} has a size that is not a number") from None
        if "mult" in params and int(params["mult"]) != device.m:
            raise ValueError(f"{path}: {words[0]} has m={device.m} but mult={params['mult']}")
        devices[device.name] = device
    if not devices:
        raise ValueError(f"{path}: no subcircuit {name} with devices")
    return devices


class Table:
    """A subcircuit's devices, with its inner nets and device names under the cell's name.
    Each device must be drawn exactly once."""

    def __init__(self, cell):
        self.cell = cell
        self.path = ROOT / "cells" / f"{cell}.spice"
        self.devices = read_cell(self.path, cell)
        for device in self.devices.values():
            device.nodes = [self.net(node) for node in device.nodes]
        self.used = set()

    def net(self, node):
        return node if node in PORTS else f"{self.cell}.{node}"

    def __getitem__(self, name):
        if name not in self.devices:
            raise ValueError(f"{self.path}: no device {name}, which the drawing needs")
        if name in self.used:
            raise ValueError(f"{name} drawn twice")
        self.used.add(name)
        device = self.devices[name]
        return Device(f"{self.cell}.{name}", device.kind, device.nodes, device.w, device.l, device.nf, device.m)

    def check_dummies(self, strips):
        """The schematic must list each dummy drawn in the cell's strips that is not shorted
        (XEND..., by terminals and size), and every other device must be drawn."""
        drawn, listed = {}, {}
        for strip in strips:
            bulk = "VSS" if strip.kind.startswith("nfet") else "VDD"
            for finger in strip.fingers:
                nets = {finger.gate, finger.left, finger.right, bulk}
                if finger.device or len(nets) == 1:
                    continue
                key = (strip.kind, *sorted((finger.left, finger.right)), finger.gate, bulk, strip.width, finger.length)
                drawn[key] = drawn.get(key, 0) + 1
        for name, device in self.devices.items():
            if name.startswith("XEND"):
                self.used.add(name)
                drain, gate, source, bulk = device.nodes
                key = (device.kind, *sorted((drain, source)), gate, bulk, nm(device.w / device.nf), nm(device.l))
                listed[key] = listed.get(key, 0) + device.m * device.nf
        wrong = []
        for key in sorted(set(drawn) | set(listed)):
            if drawn.get(key, 0) != listed.get(key, 0):
                kind, source, drain, gate, bulk, w, l = key
                if drain == bulk:
                    source, drain = drain, source
                nets = " ".join(net.removeprefix(self.cell + ".") for net in (drain, gate, source, bulk))
                wrong.append(f"{drawn.get(key, 0)} drawn and {listed.get(key, 0)} listed: "
                             f"XEND... {nets} sky130_fd_pr__{kind} w={w / 1000:g} l={l / 1000:g}")
        if wrong:
            raise ValueError(f"{self.path}: dummies differ from the drawing\n  " + "\n  ".join(wrong))
        missing = set(self.devices) - self.used
        if missing:
            raise ValueError(f"{self.path}: {', '.join(sorted(missing))} not drawn")


# strips: one continuous diffusion each

@dataclass
class Finger:
    device: str          # None for a dummy
    gate: str
    left: str
    right: str
    length: int


def flip(finger):
    return Finger(finger.device, finger.gate, finger.right, finger.left, finger.length)


@dataclass
class Strip:
    kind: str
    width: int
    fingers: list
    x: int = 0

    def __post_init__(self):
        for one, two in zip(self.fingers, self.fingers[1:]):
            if one.right != two.left:
                raise ValueError(f"{one.device} and {two.device} share no region ({one.right}, {two.left})")

    @property
    def regions(self):
        return [self.fingers[0].left] + [finger.right for finger in self.fingers]

    def region_widths(self):
        widths = []
        for index in range(len(self.fingers) + 1):
            width = REGION
            if 0 < index < len(self.fingers):
                one, two = self.fingers[index - 1].length, self.fingers[index].length
                heads = (max(one, HEAD) + max(two, HEAD)) // 2 + 210
                width = max(width, heads - (one + two) // 2, 500 - (one + two) // 2)
            widths.append(up(width))
        return widths

    @property
    def length(self):
        return sum(self.region_widths()) + sum(finger.length for finger in self.fingers)

    def layout(self):
        """x of each region's centre and each gate's left edge, from the strip's left end."""
        regions, gates, x = [], [], 0
        widths = self.region_widths()
        for index, width in enumerate(widths):
            regions.append(x + width // 2)
            x += width
            if index < len(self.fingers):
                gates.append(x)
                x += self.fingers[index].length
        return regions, gates


def orient(devices, order, outer="drain"):
    """Fingers of devices sharing their source, in the given order of device indices: a region
    between two devices is the source, one between two fingers of a device its drain."""
    fingers, left = [], None
    for index, which in enumerate(order):
        device = devices[which]
        drain, gate, source = device.nodes[:3]
        if left is None:
            left = drain if outer == "drain" else source
        if left == drain:
            right = source
        elif left == source:
            nxt = order[index + 1] if index + 1 < len(order) else which
            right = drain if nxt == which else source
            if right == source:
                raise ValueError(f"{device.name}: a finger with its source on both sides")
        else:
            raise ValueError(f"{device.name} shares no region with its neighbour")
        fingers.append(Finger(device.name, gate, left, right, nm(device.l)))
        left = right
    return fingers


def matched_order(units):
    """A B B A, repeated for more fingers (A B B A A B B A), or A B for one finger each.
    A B B A B A A B cannot share one diffusion: its fourth finger would have the common
    source on both sides."""
    if units == 1:
        return [0, 1]
    if units % 2:
        raise ValueError(f"a matched pair needs an even finger count, not {units}")
    return [0, 1, 1, 0] * (units // 2)


def ratio_order(few, many):
    """Pairs of unit fingers, the fewer device's pairs spread symmetrically among the others'."""
    total = few + many
    places = {round((index + 0.5) * total / few - 0.5) for index in range(few)}
    order = []
    for place in range(total):
        order += [0, 0] if place in places else [1, 1]
    return order


def finger_width(device):
    return nm(device.w / device.nf)


def check_units(*devices):
    widths = {finger_width(device) for device in devices}
    lengths = {nm(device.l) for device in devices}
    kinds = {device.kind for device in devices}
    if len(widths) > 1 or len(lengths) > 1 or len(kinds) > 1:
        names = ", ".join(device.name for device in devices)
        raise ValueError(f"{names} must be equal unit fingers to share a diffusion")


def dummies(length, count, rail, inner):
    """count dummy gates on the rail, the innermost sharing the active end region."""
    length = min(length, DUMMY_MAX_LENGTH)
    regions = [rail] * count + [inner]
    return [Finger(None, rail, regions[index], regions[index + 1], length) for index in range(count)]


def ended(kind, width, fingers, rail, count=2):
    left = dummies(fingers[0].length, count, rail, fingers[0].left)
    right = [flip(finger) for finger in reversed(dummies(fingers[-1].length, count, rail, fingers[-1].right))]
    return Strip(kind, width, left + fingers + right)


def pair_strip(table, a, b, rail, count=2):
    one, two = table[a], table[b]
    check_units(one, two)
    if one.m != 1 or two.m != 1 or one.nf != two.nf or one.nodes[2] != two.nodes[2]:
        raise ValueError(f"{a} and {b} must have one source, m=1 and the same nf")
    units = one.nf
    return ended(one.kind, finger_width(one), orient([one, two], matched_order(units)), rail, count)


def plain_strip(table, name):
    device = table[name]
    units = device.nf * device.m
    return Strip(device.kind, finger_width(device), orient([device], [0] * units))


# rings

@dataclass
class Ring:
    name: str
    well: str                    # "p": nfets in the substrate, "n": pfets in an nwell
    strips: list
    above: list                  # source and drain nets, one met2 level each, upwards
    below: list                  # gate nets, one met2 level each, downwards
    gaps: list = None            # strip gaps, default STRIP_GAP
    x: int = 0
    pins: dict = field(default_factory=dict)      # (side, net) -> x of its stubs
    reach: dict = field(default_factory=dict)     # (side, net) -> extra x the strap must reach

    @property
    def rail(self):
        return "VSS" if self.well == "p" else "VDD"

    def __post_init__(self):
        sd = {net for strip in self.strips for net in strip.regions}
        gates = {finger.gate for strip in self.strips for finger in strip.fingers}
        for nets, levels, side in ((sd, self.above, "source and drain"), (gates, self.below, "gate")):
            missing = nets - set(levels)
            if missing:
                raise ValueError(f"ring {self.name}: no {side} level for {', '.join(sorted(missing))}")
        for levels in (self.above, self.below):
            if self.rail not in levels:
                raise ValueError(f"ring {self.name}: the rail needs a level on each side")

    def strip_gaps(self):
        """Gaps between neighbouring strips: as given, or STRIP_GAP, and wide enough that two
        lvt strips keep their lvtn apart."""
        gaps = self.gaps or [STRIP_GAP] * (len(self.strips) - 1)
        return [max(gap, LVT_GAP) if one.kind.endswith("_lvt") and two.kind.endswith("_lvt") else gap
                for gap, one, two in zip(gaps, self.strips, self.strips[1:])]

    @property
    def inner_width(self):
        gaps = self.strip_gaps()
        return 2 * MARGIN + sum(strip.length for strip in self.strips) + sum(gaps)

    @property
    def width(self):
        return self.inner_width + 2 * RING

    @property
    def tallest(self):
        return max(strip.width for strip in self.strips)

    def level(self, side, net):
        if side == "above":
            return self.base + 250 + self.above.index(net) * PITCH
        return self.base - GATE_CONTACT - 450 - self.below.index(net) * PITCH

    def space_below(self):
        return GATE_CONTACT + 450 + (len(self.below) - 1) * PITCH + WIRE // 2 + 400

    def space_above(self):
        return max(250 + (len(self.above) - 1) * PITCH + WIRE // 2, self.tallest + ENDCAP) + 400


class Row:
    """Rings side by side on one diffusion baseline, with one outer bottom and top."""

    def __init__(self, rings):
        self.rings = rings

    def place(self, y):
        self.bottom = y
        below = max(ring.space_below() for ring in self.rings)
        above = max(ring.space_above() for ring in self.rings)
        self.base = y + RING + below
        self.top = self.base + above + RING
        for ring in self.rings:
            ring.base = self.base
            ring.y0, ring.y1 = self.bottom, self.top


class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("core")
        self.fingers = []
        self.drops = []
        self.trunks = []

    def rect(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise ValueError(f"{layer} edge off grid: {(x0, y0, x1, y1)}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                                      (max(x0, x1) / 1000, max(y0, y1) / 1000),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, text, layer, x, y):
        number, datatype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))

    def via1(self, x, y):
        self.square("via", x, y, VIA)
        self.rect("met1", x - WIRE // 2, y - 160, x + WIRE // 2, y + 160)
        self.rect("met2", x - 160, y - WIRE // 2, x + 160, y + WIRE // 2)

    def via2(self, x, y):
        self.square("via2", x, y, 200)
        self.rect("met2", x - 185, y - 145, x + 185, y + 145)
        self.rect("met3", x - DROP // 2, y - 190, x + DROP // 2, y + 190)

    def via3(self, x, y):
        self.square("via3", x, y, 200)
        self.rect("met3", x - DROP // 2, y - 190, x + DROP // 2, y + 190)
        self.rect("met4", x - 170, y - TRUNK // 2, x + 170, y + TRUNK // 2)


def contact_column(y0, y1, pitch):
    """Centres of a column of 170 nm cuts filling y0..y1, centred."""
    count = max(1, (y1 - y0 - CONTACT) // pitch + 1)
    span = CONTACT + (count - 1) * pitch
    first = y0 + (y1 - y0 - span) // 2 + CONTACT // 2
    first -= first % GRID
    return [first + index * pitch for index in range(count)]


def draw_strip(layout, ring, strip, x0):
    base, w = ring.base, strip.width
    regions, gates = strip.layout()
    x1 = x0 + strip.length
    layout.rect("diff", x0, base, x1, base + w)
    if strip.kind.endswith("_lvt"):
        layout.rect("lvtn", x0 - 180, base - 180, x1 + 180, base + w + 180)

    # sources and drains: licons, li, mcons and a met1 stub up to the net's strap
    licons = contact_column(base + 60, base + w - 60, LICON_PITCH)
    li_y0, li_y1 = licons[0] - CONTACT // 2 - 85, licons[-1] + CONTACT // 2 + 85
    mcons = contact_column(li_y0, li_y1, MCON_PITCH)
    for centre, net in zip(regions, strip.regions):
        cx = x0 + centre
        for cy in licons:
            layout.square("licon", cx, cy, CONTACT)
        layout.rect("li", cx - CONTACT // 2, li_y0, cx + CONTACT // 2, li_y1)
        for cy in mcons:
            layout.square("mcon", cx, cy, CONTACT)
        strap = ring.level("above", net)
        layout.rect("met1", cx - WIRE // 2, min(mcons[0] - 145, strap - 160),
                    cx + WIRE // 2, max(mcons[-1] + 145, strap + 160))
        layout.via1(cx, strap)
        ring.pins.setdefault(("above", net), []).append(cx)

    # gates, each contacted below the diffusion and stubbed down to its strap
    cy = base - GATE_CONTACT
    heads = []
    for left, finger in zip(gates, strip.fingers):
        l = finger.length
        cx = x0 + left + l // 2
        half = max(l, HEAD) // 2
        layout.rect("poly", cx - l // 2, cy - 165, cx + l // 2, base + w + ENDCAP)
        layout.rect("poly", cx - half, cy - 165, cx + half, cy + 135)
        layout.square("licon", cx, cy, CONTACT)
        layout.rect("li", cx - HEAD // 2, cy - 100, cx + HEAD // 2, cy + 100)
        layout.square("mcon", cx, cy, CONTACT)
        strap = ring.level("below", finger.gate)
        layout.rect("met1", cx - WIRE // 2, strap - 160, cx + WIRE // 2, cy + 145)
        layout.via1(cx, strap)
        ring.pins.setdefault(("below", finger.gate), []).append(cx)
        heads.append((cx, half))
        if finger.device:
            layout.fingers.append({"device": finger.device, "x": (x0 + left + l // 2) / 1000,
                                   "y": (base + w // 2) / 1000})
    layout.rect("npc", heads[0][0] - heads[0][1] - 100, cy - 185, heads[-1][0] + heads[-1][1] + 100, cy + 185)


def draw_ring(layout, ring):
    x0, y0, x1, y1 = ring.x, ring.y0, ring.x + ring.width, ring.y1
    ix0, iy0, ix1, iy1 = x0 + RING, y0 + RING, x1 - RING, y1 - RING
    x = ix0 + MARGIN
    gaps = ring.strip_gaps() + [0]
    for strip, gap in zip(ring.strips, gaps):
        strip.x = x
        draw_strip(layout, ring, strip, x)
        x += strip.length + gap

    # implants and well
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    tap_implant, body_implant = ("psdm", "nsdm") if ring.well == "p" else ("nsdm", "psdm")
    for sx0, sy0, sx1, sy1 in sides:
        layout.rect(tap_implant, sx0 - 125, sy0 - 125, sx1 + 125, sy1 + 125)
    layout.rect(body_implant, ix0 + 125, iy0 + 125, ix1 - 125, iy1 - 125)
    if ring.well == "n":
        layout.rect("nwell", x0 - 180, y0 - 180, x1 + 180, y1 + 180)

    # tap, li and met1 all round, licons and mcons at pitch
    for sx0, sy0, sx1, sy1 in sides:
        for layer in ("tap", "li", "met1"):
            layout.rect(layer, sx0, sy0, sx1, sy1)
    half = RING // 2
    for cx in contact_column(ix0 + 120, ix1 - 120, LICON_PITCH):
        for cy in (y0 + half, y1 - half):
            layout.square("licon", cx, cy, CONTACT)
    for cy in contact_column(iy0 + 120, iy1 - 120, LICON_PITCH):
        for cx in (x0 + half, x1 - half):
            layout.square("licon", cx, cy, CONTACT)
    for cx in contact_column(ix0 + 120, ix1 - 120, 2 * MCON_PITCH):
        for cy in (y0 + half, y1 - half):
            layout.square("mcon", cx, cy, CONTACT)
    for cy in contact_column(iy0 + 120, iy1 - 120, 2 * MCON_PITCH):
        for cx in (x0 + half, x1 - half):
            layout.square("mcon", cx, cy, CONTACT)

    # The rail's straps, and any shields named RAIL:N, reach both sides of the ring.
    for side, levels in (("above", ring.above), ("below", ring.below)):
        for net in levels:
            if net.split(":")[0] == ring.rail:
                ring.reach.setdefault((side, net), []).extend([x0 + half, x1 - half])
                for cx in (x0 + half, x1 - half):
                    layout.square("via", cx, ring.level(side, net), VIA)


def draw_straps(layout, ring):
    for side, levels in (("above", ring.above), ("below", ring.below)):
        for net in levels:
            xs = ring.pins.get((side, net), []) + ring.reach.get((side, net), [])
            if not xs:
                continue
            y = ring.level(side, net)
            layout.rect("met2", min(xs) - 160, y - WIRE // 2, max(xs) + 160, y + WIRE // 2)


# wiring: met2 straps in the rings, met3 risers up and down, met4 trunks across

def riser(layout, net, x, stops):
    """met3 at x through the given (ring, side) straps of one net and any trunk heights,
    with a via2 on each strap and a via3 on each trunk."""
    ys = []
    for stop in stops:
        if isinstance(stop, int):
            layout.via3(x, stop)
            ys.append(stop)
            continue
        ring, side = stop
        y = ring.level(side, net)
        ring.reach.setdefault((side, net), []).append(x)
        layout.via2(x, y)
        ys.append(y)
    y0, y1 = min(ys) - 190, max(ys) + 190
    if y1 - y0 < 720:
        y1 = y0 + 720
    layout.rect("met3", x - DROP // 2, y0, x + DROP // 2, y1)
    layout.drops.append((net, x, y0, y1))


def trunk(layout, net, y, xs):
    layout.rect("met4", min(xs) - 170, y - TRUNK // 2, max(xs) + 170, y + TRUNK // 2)
    layout.trunks.append((net, y, min(xs) - 170, max(xs) + 170))


def check_wiring(layout):
    """Risers of different nets must keep met3 spacing, trunks met4 spacing."""
    for index, (net, x, y0, y1) in enumerate(layout.drops):
        for other, ox, oy0, oy1 in layout.drops[index + 1:]:
            if other != net and abs(ox - x) < DROP_PITCH and y0 < oy1 + 300 and oy0 < y1 + 300:
                raise ValueError(f"risers of {net} and {other} collide at x = {x / 1000:g} and {ox / 1000:g} um")
    for index, (net, y, x0, x1) in enumerate(layout.trunks):
        for other, oy, ox0, ox1 in layout.trunks[index + 1:]:
            if other != net and abs(oy - y) < TRUNK_PITCH and x0 < ox1 + 300 and ox0 < x1 + 300:
                raise ValueError(f"trunks of {net} and {other} collide at y = {y / 1000:g} um")


# passives

def resistor(layout, w, l, cx, y0):
    """Vertical high-resistance poly, body from y0 up; returns the centres of its two met1 ends."""
    y1 = y0 + l
    half = w // 2
    layout.rect("poly", cx - half, y0 - 2080, cx + half, y1 + 2080)
    layout.rect("polyres", cx - half, y0, cx + half, y1)
    layout.rect("psdm", cx - half - 110, y0 - 2190, cx + half + 110, y1 + 2190)
    layout.rect("npc", cx - half - 95, y0 - 2175, cx + half + 95, y1 + 2175)
    layout.rect("rpm", cx - half - 460, y0 - 2280, cx + half + 460, y1 + 2280)
    for end, sign in ((y1, 1), (y0, -1)):
        far = end + sign * 2000
        layout.rect("licon", cx - 95, min(end, far), cx + 95, max(end, far))
        layout.rect("li", cx - half, min(end - sign * 80, far + sign * 80), cx + half, max(end - sign * 80, far + sign * 80))
        for index in range(6):
            layout.square("mcon", cx, end + sign * (95 + index * 360), CONTACT)
        layout.rect("met1", cx - 125, min(end - sign * 55, end + sign * 2050), cx + 125, max(end - sign * 55, end + sign * 2050))
    return (cx, y1 + 1000), (cx, y0 - 1000)


def resistor_columns(device):
    return -(-nm(device.l) // MAX_SEGMENT)


def resistor_ends(layout, device, x, y_top):
    """A resistor as equal vertical segments rightwards from x, their top ends at y_top and
    joined alternately at the bottom and the top; netgen merges them in series. Returns the
    met1 ends of its first and second terminals."""
    count = resistor_columns(device)
    length = nm(device.l) // count
    if length * count != nm(device.l) or length % GRID:
        raise ValueError(f"{device.name}: l={device.l} does not split into {count} segments on the grid")
    y0 = y_top - 1000 - length
    ends = [resistor(layout, nm(device.w), length, x + index * RESISTOR_PITCH, y0) for index in range(count)]
    for index in range(count - 1):
        y = ends[index][1][1] if index % 2 == 0 else ends[index][0][1]
        layout.rect("met1", x + index * RESISTOR_PITCH - 125, y - 150, x + (index + 1) * RESISTOR_PITCH + 125, y + 150)
    last = ends[-1][1] if count % 2 else ends[-1][0]
    return ends[0][0], last


def resistor_end(layout, x, y, layers):
    """Two cuts at each via level from a resistor's met1 end up to the last of layers."""
    for dy in (-350, 350):
        layout.square("via", x, y + dy, VIA)
    layout.rect("met1", x - 160, y - 560, x + 160, y + 560)
    layout.rect("met2", x - 160, y - 560, x + 160, y + 560)
    if "met3" in layers:
        for dy in (-300, 300):
            layout.square("via2", x, y + dy, 200)
        layout.rect("met3", x - 200, y - 560, x + 200, y + 560)
    if "met4" in layers:
        for dy in (-300, 300):
            layout.square("via3", x, y + dy, 200)
        layout.rect("met4", x - 200, y - 560, x + 200, y + 560)


def capacitor(layout, device, x0, y0, edge):
    """MIM capacitor with its capm corner at (x0, y0): met3 bottom plate, capm, and one met4
    column on via3 cuts along the top plate's left or right edge. Returns the capm box and
    the column's x."""
    width, length = nm(device.w), nm(device.l)
    x1, y1 = x0 + width, y0 + length
    layout.rect("capm", x0, y0, x1, y1)
    layout.rect("met3", x0 - 200, y0 - 200, x1 + 200, y1 + 200)

    # Magic counts met4 over met3 across the capm (84 aF/um2 and 70 aF/um of edge) on top of
    # the kit's model, where the plate shields them, so met4 covers only one edge.
    cx = x0 + 500 if edge == "left" else x1 - 500
    layout.rect("met4", cx - 170, y0 + 330, cx + 170, y1 - 330)
    for cy in range(y0 + 500, y1 - 400, 400):
        layout.square("via3", cx, cy, 200)
    return (x0, y0, x1, y1), cx


def plate_landing(layout, x, y):
    """Two via2 cuts from a capacitor's met3 bottom plate down to a met2 pad."""
    for dx in (-250, 250):
        layout.square("via2", x + dx, y, 200)
    layout.rect("met2", x - 450, y - 200, x + 450, y + 200)


# the core

def offset(ring, index):
    """x of a strip's left end from the ring's outer left edge."""
    gaps = ring.strip_gaps()
    return RING + MARGIN + sum(strip.length for strip in ring.strips[:index]) + sum(gaps[:index])


def pin(ring, side, net, which=0):
    return sorted(ring.pins[(side, net)])[which]


def gate_x(strip, device_names, which=0):
    """Centre of one gate of the named devices in a drawn strip."""
    _, gates = strip.layout()
    xs = [strip.x + left + finger.length // 2 for left, finger in zip(gates, strip.fingers)
          if finger.device in device_names]
    return sorted(xs)[which]


def region_x(strip, net, which=0):
    regions, _ = strip.layout()
    xs = [strip.x + centre for centre, name in zip(regions, strip.regions) if name == net]
    return sorted(xs)[which]


def join(layout, rings, side, net):
    """One met2 strap through the same level of neighbouring rings."""
    y = rings[0].level(side, net)
    assert all(ring.level(side, net) == y for ring in rings)
    xs = [x for ring in rings for x in ring.pins.get((side, net), []) + ring.reach.get((side, net), [])]
    layout.rect("met2", min(xs) - 160, y - WIRE // 2, max(xs) + 160, y + WIRE // 2)
    return y


def draw():
    conveyor, memory = Table("conveyor"), Table("memory")
    layout = Layout()

    # conveyor strips
    # Four dummies at each end put the pair's A and B fingers nearer the same stress, and
    # the wider strip still fits under the loads' ring.
    pair = pair_strip(conveyor, "XPAIRBUS", "XPAIRVD", "VSS", 4)
    tail, sink = conveyor["XTAIL"], conveyor["XSINK"]
    check_units(tail, sink)
    units = [tail.nf * tail.m, sink.nf * sink.m]
    if units[0] % 2 or units[1] % 2:
        raise ValueError("XTAIL and XSINK need an even number of unit fingers")
    bias = ended(tail.kind, finger_width(tail), orient([tail, sink], ratio_order(units[0] // 2, units[1] // 2), "source"), "VSS")

    # The drive's unit pairs go either side of the loads' A B B A, a dummy between.
    diode, out, drive = conveyor["XLOADDIODE"], conveyor["XLOADOUT"], conveyor["XDRIVE"]
    check_units(diode, out, drive)
    if diode.nf != out.nf or diode.m != 1 or out.m != 1:
        raise ValueError("XLOADDIODE and XLOADOUT must have m=1 and the same nf")
    drive_units = drive.nf * drive.m
    if drive_units % 4:
        raise ValueError("XDRIVE needs a multiple of four unit fingers, half on each side of the loads")
    loads = orient([diode, out], matched_order(diode.nf))
    side = orient([drive], [0] * (drive_units // 2), "source")
    spacer = min(nm(diode.l), DUMMY_MAX_LENGTH)
    load = ended(diode.kind, finger_width(diode),
                 side + [Finger(None, "VDD", side[-1].right, loads[0].left, spacer)] + loads
                 + [Finger(None, "VDD", loads[-1].right, side[0].left, spacer)] + side, "VDD")
    passing = plain_strip(conveyor, "XPASS")
    gate_off, first_off, bus_off, left_off = (conveyor["XOFFGATE"], conveyor["XOFFFIRST"], conveyor["XOFFBUS"],
                                              memory["XOFFLEFT"])
    check_units(gate_off, first_off, bus_off, left_off)
    offs = [Strip(gate_off.kind, finger_width(gate_off), orient([gate_off], [0]) + [flip(f) for f in orient([first_off], [0])]),
            Strip(bus_off.kind, finger_width(bus_off), orient([bus_off], [0]))]

    # The LEFT pull-up leaks into the transconductor's diode at ff and 70 C, and near a
    # diffusion end its stress doubled that (0.25 to 0.51 mV of input offset, core_stress
    # bench). It stands between dummies, those on its LEFT side with LEFT on both sides so
    # that they leak nothing.
    left_finger = orient([left_off], [0])[0]
    length = left_finger.length
    inner = [Finger(None, "VDD", left_finger.left, left_finger.left, length) for _ in range(2)]
    outer = [Finger(None, "VDD", left_finger.right, left_finger.right, length) for _ in range(2)]
    offs.append(Strip(left_off.kind, finger_width(left_off), inner + [left_finger] + outer))

    # memory strips
    # The transconductor's pair gets four dummies at each end. With two, the A fingers sit
    # nearer the diffusion's ends than the B fingers, and the input offset read 0.50 mV at ff
    # (core_stress bench) against 0.31 mV with four.
    sense = pair_strip(memory, "XSENSEC", "XSENSEREF", "VSS", 4)
    # The loads get four as well: with two, their stress alone gave 0.52 mV at tt.
    sense_loads = pair_strip(memory, "XLOADLEFT", "XLOADOUT", "VDD", 4)
    storage = memory["XSTORE"]
    store = ended(storage.kind, finger_width(storage), orient([storage], [0] * storage.nf), "VSS")
    cascode = plain_strip(memory, "XCASCODE")
    memory_tail = plain_strip(memory, "XTAIL")

    # The switch's two fingers stand either side of its dummy, sharing the storage gate.
    switch, dummy = memory["XSWITCH"], memory["XDUMMY"]
    if switch.nf != 2 or switch.m != 1 or finger_width(switch) != nm(dummy.w) or switch.l != dummy.l:
        raise ValueError("XSWITCH must be two fingers, each the width and length of XDUMMY")
    gate_net, az, source = switch.nodes[:3]
    l = nm(switch.l)
    switches = Strip(switch.kind, finger_width(switch),
                     [Finger(switch.name, az, source, gate_net, l), Finger(dummy.name, dummy.nodes[1], gate_net, gate_net, l),
                      Finger(switch.name, az, gate_net, source, l)])
    park, start = memory["XPARK"], memory["XSTART"]
    park_strip = Strip(park.kind, nm(park.w), [flip(f) for f in orient([park], [0])])
    start_strip = Strip(start.kind, nm(start.w), orient([start], [0]))

    # rings: source and drain levels upwards, gate levels downwards
    c, m = "conveyor.", "memory."
    rings = {
        "bias": Ring("bias", "p", [bias, memory_tail], ["VSS", c + "TAIL", c + "GATE", m + "TAIL"], ["VSS", "NB"]),
        "pair": Ring("pair", "p", [pair], ["VSS", c + "MIRROR", c + "FIRST", c + "TAIL"], ["VSS", "BUS", "VD"]),
        "sense": Ring("sense", "p", [sense], ["VSS", m + "LEFT", m + "OUT", m + "TAIL"], ["VSS", "C", "VREST"]),
        # C's strap is the lowest, so that its stub beside the start switch's GATE stays short.
        "switch": Ring("switch", "p", [park_strip, switches, start_strip],
                       ["C", m + "LEFT", m + "OUT", "VSS", m + "GATE", "VSS:5"], ["VSS", "AZ", "AZ_B", "START"]),
        "loads": Ring("loads", "n", [load], ["VDD", c + "MIRROR", c + "FIRST", c + "GATE"], ["VDD", c + "MIRROR", c + "FIRST"]),
        "pass": Ring("pass", "n", [passing], ["VDD", "BUS", "M"], ["VDD", c + "GATE"]),
        "off": Ring("off", "n", offs, ["VDD", m + "LEFT", "BUS", c + "FIRST", c + "GATE"], ["VDD", "PD_B"]),
        "sense_loads": Ring("sense_loads", "n", [sense_loads], ["VDD", m + "LEFT", m + "OUT"], ["VDD", m + "LEFT"]),
        "store": Ring("store", "p", [store, cascode], ["VSS", m + "SOURCE", "M"], ["NC", "VSS", m + "GATE"]),
    }
    strips = {"conveyor": [bias, pair, load, passing] + offs[:2],
              "memory": [sense, sense_loads, store, cascode, memory_tail, switches, park_strip, start_strip, offs[2]]}
    comp, null = conveyor["XCOMP"], conveyor["XNULL"]
    hold, zero = memory["XHOLD"], memory["XZERO"]
    conveyor.check_dummies(strips["conveyor"])
    memory.check_dummies(strips["memory"])

    # placement: the compensation capacitor and its resistor on the left, then the rings in
    # three rows, then the storage resistor and capacitor on the right
    R = rings
    bottom = Row([R["bias"]])
    middle = Row([R[name] for name in ("pair", "sense", "switch")])
    top = Row([R[name] for name in ("loads", "pass", "off", "sense_loads", "store")])
    bottom.place(0)
    middle.place(bottom.top + RING_GAP)
    y_gate = middle.top + 600
    y_bus, y_first = y_gate + TRUNK_PITCH, y_gate + 2 * TRUNK_PITCH
    top.place(y_first + 1000)
    y_m = top.top + 600

    comp_x1 = nm(comp.w)
    null_x = comp_x1 + 2400
    x = null_x + RESISTOR_PITCH * (resistor_columns(null) - 1) + 2000
    for ring in top.rings:
        ring.x = x
        x += ring.width + RING_GAP

    def centre(ring, index=0):
        return ring.x + offset(ring, index) + ring.strips[index].length // 2

    R["pair"].x = max(R["loads"].x, centre(R["loads"]) - R["pair"].width // 2)
    R["sense"].x = max(R["pair"].x + R["pair"].width + 2 * RING_GAP, centre(R["sense_loads"]) - R["sense"].width // 2)
    R["switch"].x = centre(R["store"]) - offset(R["switch"], 1) - switches.length // 2
    shift = R["sense"].x + R["sense"].width + RING_GAP - R["switch"].x
    if shift > 0:
        R["switch"].x += shift
        R["store"].x += shift
    R["bias"].x = max(R["loads"].x, centre(R["pair"]) - offset(R["bias"], 0) - bias.length // 2)
    tail_left = centre(R["sense"]) - memory_tail.length // 2
    R["bias"].gaps = [max(STRIP_GAP, tail_left - (R["bias"].x + offset(R["bias"], 0) + bias.length))]
    for ring in rings.values():
        draw_ring(layout, ring)

    # conveyor: tail, mirror and first stage between the rows
    riser(layout, c + "TAIL", region_x(pair, c + "TAIL"), [(R["bias"], "above"), (R["pair"], "above")])
    riser(layout, c + "MIRROR", region_x(pair, c + "MIRROR"),
          [(R["pair"], "above"), (R["loads"], "below"), (R["loads"], "above")])
    first = [region_x(pair, c + "FIRST"), region_x(offs[0], c + "FIRST")]
    riser(layout, c + "FIRST", first[0], [(R["pair"], "above"), y_first, (R["loads"], "below"), (R["loads"], "above")])
    riser(layout, c + "FIRST", first[1], [(R["off"], "above"), y_first])

    # conveyor: bus, from the pair's gates to the pass device and its pull-up
    bus = [gate_x(pair, {"conveyor.XPAIRBUS"}, -1), region_x(passing, "BUS"), region_x(offs[1], "BUS")]
    riser(layout, "BUS", bus[0], [(R["pair"], "below"), y_bus])
    riser(layout, "BUS", bus[1], [(R["pass"], "above"), y_bus])
    riser(layout, "BUS", bus[2], [(R["off"], "above"), y_bus])
    trunk(layout, "BUS", y_bus, bus)

    # conveyor: pass gate, from the sink through the gap between the pairs
    gap = R["pair"].x + R["pair"].width + 600 + DROP // 2
    gate = [gap, region_x(load, c + "GATE", -1), gate_x(passing, {"conveyor.XPASS"}, -1),
            region_x(offs[0], c + "GATE")]
    riser(layout, c + "GATE", gate[0], [(R["bias"], "above"), y_gate])
    riser(layout, c + "GATE", gate[1], [(R["loads"], "above"), y_gate])
    riser(layout, c + "GATE", gate[2], [(R["pass"], "below"), y_gate])
    riser(layout, c + "GATE", gate[3], [(R["off"], "above"), y_gate])

    # rails: the bias ring's VSS up to the middle row's VSS strap
    riser(layout, "VSS", gap + DROP_PITCH + 60, [(R["bias"], "above"), (R["pair"], "below")])

    # memory: tail, and the transconductor's outputs to its loads and the switches
    riser(layout, m + "TAIL", region_x(sense, m + "TAIL"), [(R["bias"], "above"), (R["sense"], "above")])
    riser(layout, m + "OUT", region_x(sense, m + "OUT"), [(R["sense"], "above"), (R["sense_loads"], "above")])
    riser(layout, m + "LEFT", region_x(sense, m + "LEFT"),
          [(R["sense"], "above"), (R["sense_loads"], "below"), (R["sense_loads"], "above")])
    R["switch"].reach.setdefault(("above", m + "LEFT"), []).append(region_x(park_strip, m + "LEFT"))
    R["sense"].reach.setdefault(("above", m + "OUT"), []).append(region_x(switches, m + "OUT", -1))

    # memory: storage gate from the switch up to the storage device, M from the cascode to its
    # trunk, and C from the pair's gate to the start switch through the gap between their rings
    riser(layout, m + "GATE", region_x(switches, m + "GATE"), [(R["switch"], "above"), (R["store"], "below")])
    held = [region_x(cascode, "M"), region_x(passing, "M")]
    riser(layout, "M", held[0], [(R["store"], "above"), y_m])
    riser(layout, "C", R["switch"].x - RING_GAP // 2, [(R["sense"], "below"), (R["switch"], "above")])
    riser(layout, "M", held[1], [(R["pass"], "above"), y_m])
    trunk(layout, "M", y_m, held)

    # compensation: capacitor, then the nulling resistor folded beside it, its GATE end on the trunk
    capm, column = capacitor(layout, comp, 0, y_first + 1200 - nm(comp.l), "right")
    zero_end, gate_end = resistor_ends(layout, null, null_x, y_gate)
    if null.nodes[:2] != [c + "ZERO", c + "GATE"] or comp.nodes != [c + "FIRST", c + "ZERO"]:
        raise ValueError("XCOMP and XNULL must run FIRST, ZERO, GATE")
    layout.rect("met3", capm[2] + 200, capm[1] - 200, capm[2] + 1400, capm[3] + 200)
    landing = (capm[2] + 900, min(zero_end[1], capm[3] - 1000))
    plate_landing(layout, *landing)
    resistor_end(layout, *zero_end, [])
    layout.rect("met2", landing[0], landing[1] - 200, zero_end[0] + 160, landing[1] + 200)
    if zero_end[1] != landing[1]:
        layout.rect("met2", zero_end[0] - 160, min(zero_end[1], landing[1]) - 200, zero_end[0] + 160, max(zero_end[1], landing[1]) + 200)
    resistor_end(layout, *gate_end, ["met3", "met4"])
    gate.append(gate_end[0])
    trunk(layout, c + "GATE", y_gate, gate)
    first.append(column)
    trunk(layout, c + "FIRST", y_first, first)

    # storage: zero resistor down from the switch's GATE strap, capacitor on the right
    zero_x = R["switch"].x + R["switch"].width + 1500
    y_held = R["switch"].level("above", m + "GATE")
    if zero.nodes[:2] != [m + "GATE", m + "STORE"] or hold.nodes != [m + "STORE", "VSS"]:
        raise ValueError("XZERO and XHOLD must run GATE, STORE, VSS")
    held_end, store_end = resistor_ends(layout, zero, zero_x, y_held)
    resistor_end(layout, *held_end, [])
    R["switch"].reach.setdefault(("above", m + "GATE"), []).append(held_end[0])
    resistor_end(layout, *store_end, ["met3", "met4"])
    hold_x0 = max(zero_x + RESISTOR_PITCH * (resistor_columns(zero) - 1) + 2400, R["store"].x + R["store"].width + 2700)
    plate, column = capacitor(layout, hold, hold_x0, store_end[1] - 1500, "left")
    layout.rect("met4", store_end[0] - 200, store_end[1] - 200, column + 170, store_end[1] + 200)
    layout.rect("met3", hold_x0 - 1200, plate[1] - 200, hold_x0 - 200, plate[3] + 200)
    for ring, side in ((R["switch"], "below"), (R["store"], "above")):
        plate_landing(layout, hold_x0 - 700, ring.level(side, "VSS"))
        ring.reach.setdefault((side, "VSS"), []).append(hold_x0 - 700)

    # straps, the joins between neighbouring rings, and the ports' labels
    for ring in rings.values():
        draw_straps(layout, ring)
    vdd = join(layout, top.rings[:4], "above", "VDD")
    vss = join(layout, middle.rings, "below", "VSS")
    join(layout, [R["sense"], R["switch"]], "above", m + "LEFT")
    join(layout, [R["sense"], R["switch"]], "above", m + "OUT")
    join(layout, [R["off"], R["sense_loads"]], "above", m + "LEFT")
    layout.label("VDD", "met2", R["loads"].x + 600, vdd)
    layout.label("VSS", "met2", R["pair"].x + 600, vss)
    layout.label("BUS", "met4", bus[0], y_bus)
    layout.label("M", "met4", held[0], y_m)
    for net, ring in (("NB", "bias"), ("VD", "pair"), ("C", "sense"), ("VREST", "sense"), ("AZ", "switch"),
                      ("AZ_B", "switch"), ("START", "switch"), ("NC", "store"), ("PD_B", "off")):
        layout.label(net, "met2", pin(R[ring], "below", net), R[ring].level("below", net))
    for index, net in enumerate(("PB", "PD")):
        x = R["bias"].x + 600 + 1500 * index
        layout.rect("met2", x - 400, bottom.top + 750, x + 400, bottom.top + 1050)
        layout.label(net, "met2", x, bottom.top + 900)
    check_wiring(layout)
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/core.gds")
    args = parser.parse_args()
    layout = draw()
    library = gdstk.Library("hakion", unit=1e-6, precision=1e-9)
    library.add(layout.cell)
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    print(f"core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    out.with_name(out.stem + "_fingers.json").write_text(json.dumps(layout.fingers, indent=1) + "\n")


if __name__ == "__main__":
    main()
