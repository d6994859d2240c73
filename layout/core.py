#!/usr/bin/env python3
"""Draw the hakion core (conveyor and memory) in SKY130 as a GDS with top cell core."""

import argparse
import pathlib
from dataclasses import dataclass

import gdstk


@dataclass
class Mos:
    kind: str
    w: float
    l: float
    d: str
    g: str
    s: str
    fingers: int = 1
    m: int = 1


@dataclass
class Mim:
    w: float
    l: float
    top: str
    bottom: str


@dataclass
class Res:
    w: float
    l: float
    a: str
    b: str


# device tables, sizes in um as in cells/conveyor.spice and cells/memory.spice
# A copy is drawn as `fingers` gates of w/fingers each, and there are m copies. Resistors
# longer than MAX_SEGMENT are drawn as equal segments in series.
CONVEYOR = {
    "XPAIRBUS": Mos("nfet", 8, 1, "MIRROR", "BUS", "TAIL", fingers=2),
    "XPAIRVD": Mos("nfet", 8, 1, "FIRST", "VD", "TAIL", fingers=2),
    "XTAIL": Mos("nfet", 2, 2, "TAIL", "NB", "VSS", m=4),
    "XLOADDIODE": Mos("pfet_lvt", 4, 1, "MIRROR", "MIRROR", "VDD", fingers=2),
    "XLOADOUT": Mos("pfet_lvt", 4, 1, "FIRST", "MIRROR", "VDD", fingers=2),
    "XDRIVE": Mos("pfet_lvt", 4, 1, "GATE", "FIRST", "VDD", m=4),
    "XSINK": Mos("nfet", 2, 2, "GATE", "NB", "VSS", m=8),
    "XPASS": Mos("pfet", 20, 0.35, "M", "GATE", "BUS", fingers=4),
    "XOFFGATE": Mos("pfet", 0.42, 0.15, "GATE", "PD_B", "VDD"),
    "XOFFFIRST": Mos("pfet", 0.42, 0.15, "FIRST", "PD_B", "VDD"),
    "XOFFBUS": Mos("pfet", 0.42, 0.15, "BUS", "PD_B", "VDD"),
    "XCOMP": Mim(17, 17, "FIRST", "ZERO"),
    "XNULL": Res(0.35, 20, "ZERO", "GATE"),
}

MEMORY = {
    "XCASCODE": Mos("nfet", 8, 0.5, "M", "NC", "SOURCE", fingers=2),
    "XSTORE": Mos("nfet", 1, 2, "SOURCE", "GATE", "VSS"),
    "XSWITCH": Mos("nfet", 0.84, 0.15, "GATE", "AZ", "OUT", fingers=2),
    "XDUMMY": Mos("nfet", 0.42, 0.15, "GATE", "AZ_B", "GATE"),
    "XSTART": Mos("nfet", 0.42, 0.15, "GATE", "START", "M"),
    "XSENSEC": Mos("nfet", 4, 2, "LEFT", "C", "TAIL", fingers=2),
    "XSENSEREF": Mos("nfet", 4, 2, "OUT", "VREST", "TAIL", fingers=2),
    "XTAIL": Mos("nfet", 2, 10, "TAIL", "NB", "VSS"),
    "XLOADLEFT": Mos("pfet", 0.5, 4, "LEFT", "LEFT", "VDD"),
    "XLOADOUT": Mos("pfet", 0.5, 4, "OUT", "LEFT", "VDD"),
    "XPARK": Mos("nfet", 0.42, 0.15, "OUT", "AZ_B", "LEFT"),
    "XOFFLEFT": Mos("pfet", 0.42, 0.15, "LEFT", "PD_B", "VDD"),
    "XHOLD": Mim(32, 32, "STORE", "VSS"),
    "XZERO": Res(0.35, 6, "GATE", "STORE"),
}

PORTS = ["VDD", "VSS", "BUS", "VD", "M", "C", "VREST", "AZ", "AZ_B",
         "NB", "PB", "NC", "PD", "PD_B", "START"]

# The memory's storage node sits behind 6 kOhm on about 2 pF, so a femtofarad from a net
# that swings a volt moves the held current by about an LSB. It gets its own routing.
HELD = "memory.GATE"

# Rail-to-rail logic nets, and the bias and signal nets they must not kick. An AZ edge
# coupled onto NB or NC moves the held current for a few hundred ns, so the two sets never
# share a neighbouring track, and their trunks sit on either side of the VSS trunk.
SWITCHING = ["AZ", "AZ_B", "PD", "PD_B", "START"]
QUIET = ["NB", "NC", "VD", "VREST", "C", "M"]

# The transconductor's output steps by about 0.2 V when the switch opens and the park
# switch ties it to LEFT, and LEFT takes tens of ns to settle. M and SOURCE pass any current
# coupled from either straight to the mirror's input.
STEPPING = ["memory.OUT", "memory.LEFT"]

# Nets kept off the trunks. Where one of them needs two channels, it crosses the row between
# them through a gap between two groups.
GAP_CROSSING = ["memory.OUT", "memory.LEFT"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "met1.label": (68, 5),
}

# All geometry below is in integer nanometres, so every edge lands on the 5 nm grid.
GRID = 5


def nm(value_um):
    value = round(value_um * 1000)
    assert value % GRID == 0, f"{value_um} um is off the {GRID} nm grid"
    return value


# design rule values used by the drawing, nm
CONTACT = 170          # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 360
REGION = 290           # source/drain region: 60 to the gate, licon, 60 to the next edge
GATE_CONTACT = 500     # gate contact centre below the diffusion
HEAD = 330             # poly head and li1 pad width at a gate contact
ENDCAP = 130
WIRE = 260             # met1 stubs and trunks, met2 tracks
VIA = 150
PITCH = 500            # routing grid
STRIP_GAP = 600        # diffusion to diffusion inside a ring
RING = 340             # guard ring tap width
RING_MARGIN = 600      # ring inner edge to the devices
GROUP_GAP = 2000       # ring to ring
MAX_SEGMENT = 20000    # longest straight resistor segment
RESISTOR_PITCH = 3000
JOG = 450              # stub shift away from the held node, leaving met1 spacing to the next strip
SHIELD_OFFSET = 440    # VSS stubs either side of the held node's stubs


class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("core")

    def rect(self, layer, x0, y0, x1, y1):
        for v in (x0, y0, x1, y1):
            assert v % GRID == 0, (layer, x0, y0, x1, y1)
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, text, x, y):
        layer_number, datatype = LAYERS["met1.label"]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer_number,
                                  texttype=datatype))

    def via(self, x, y):
        self.square("via", x, y, VIA)


def contact_column(y0, y1, pitch):
    """Centres of a column of 170 nm cuts filling y0..y1, centred."""
    count = max(1, (y1 - y0 - CONTACT) // pitch + 1)
    span = CONTACT + (count - 1) * pitch
    first = y0 + (y1 - y0 - span) // 2 + CONTACT // 2
    first -= first % GRID
    return [first + index * pitch for index in range(count)]


# strips

@dataclass
class Strip:
    """One diffusion strip: len(gates) gates between len(gates) + 1 regions."""
    kind: str
    w: int
    l: int
    regions: list
    gates: list

    @property
    def region(self):
        """Source/drain width, wider where neighbouring gate heads would crowd."""
        if len(self.gates) > 1:
            return max(REGION, HEAD + 210 - self.l)
        return REGION

    @property
    def width(self):
        return len(self.regions) * self.region + len(self.gates) * self.l


def chain(table, names):
    """Devices of equal w and l in one strip, each sharing a region with the next."""
    first = table[names[0]]
    finger = nm(first.w / first.fingers)
    regions = [first.s]
    gates = []
    for name in names:
        device = table[name]
        assert nm(device.w / device.fingers) == finger and device.l == first.l, name
        if regions[-1] == device.s:
            ends = [device.d, device.s]
        elif regions[-1] == device.d:
            ends = [device.s, device.d]
        else:
            raise ValueError(f"{name} shares no region with the strip")
        for index in range(device.fingers * device.m):
            gates.append(device.g)
            regions.append(ends[index % 2])
    return Strip(first.kind, finger, nm(first.l), regions, gates)


def abba(table, a, b):
    """Two devices as A B B A, sharing their source if they can."""
    one, two = table[a], table[b]
    if one.fingers == two.fingers == 1:
        # Under twice the minimum width a device cannot be split, so the pair is only A B
        # on its shared source, the dummies giving both gates the same surroundings.
        assert one.m == two.m == 1 and one.s == two.s and (one.w, one.l) == (two.w, two.l)
        return [Strip(one.kind, nm(one.w), nm(one.l), [one.d, one.s, two.d], [one.g, two.g])]
    assert one.fingers == two.fingers == 2 and one.m == two.m == 1
    finger = nm(one.w / 2)
    if one.s == two.s:
        return [Strip(one.kind, finger, nm(one.l), [one.d, one.s, two.d, one.s, one.d],
                      [one.g, two.g, two.g, one.g])]
    return [Strip(one.kind, finger, nm(one.l), [one.s, one.d], [one.g]),
            Strip(two.kind, finger, nm(two.l), [two.d, two.s], [two.g]),
            Strip(two.kind, finger, nm(two.l), [two.s, two.d], [two.g]),
            Strip(one.kind, finger, nm(one.l), [one.d, one.s], [one.g])]


def dummy(kind, w, l):
    rail = "VSS" if kind == "nfet" else "VDD"
    return Strip(kind, w, l, [rail, rail], [rail])


def single(table, name):
    return chain(table, [name])


def with_dummies(strips):
    first, last = strips[0], strips[-1]
    return ([dummy(first.kind, first.w, first.l)] + strips
            + [dummy(last.kind, last.w, last.l)])


# rows

@dataclass
class Group:
    well: str            # "p" for nfets in the substrate, "n" for pfets in an nwell
    strips: list


def ring_sides(x0, y0, x1, y1, width):
    """The four sides of a ring of the given width inside the box."""
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]


class Row:
    """Groups side by side, each in its own guard ring, with every diffusion bottom on one line."""

    def __init__(self, groups, held=None, flush_right=False):
        self.groups = groups
        self.held = held
        self.flush_right = flush_right
        self.top_pins = []       # (x, net, y where the met1 stub starts upwards)
        self.bottom_pins = []    # (x, net, y where the met1 stub starts downwards)
        self.shield_pins = set() # (x, y where a VSS stub beside the held node starts upwards)
        tallest = max(strip.w for group in groups for strip in group.strips)
        self.inner_bottom = -(GATE_CONTACT + CONTACT // 2 + 80) - RING_MARGIN
        self.inner_top = tallest + ENDCAP + RING_MARGIN
        self.height = self.inner_top - self.inner_bottom + 2 * RING

    @property
    def width(self):
        groups = [2 * (RING + RING_MARGIN) + sum(strip.width for strip in group.strips)
                  + STRIP_GAP * (len(group.strips) - 1) for group in self.groups]
        return sum(groups) + GROUP_GAP * (len(groups) - 1)

    def draw(self, layout, x, y):
        """Draw with the ring's outer bottom left corner at (x, y); return the right edge."""
        self.base = y - self.inner_bottom + RING
        self.gaps = []
        for group in self.groups:
            x = self.draw_group(layout, group, x) + GROUP_GAP
            self.gaps.append((x - GROUP_GAP, x))
        self.gaps.pop()
        self.bottom = y
        self.top = y + self.height
        return x - GROUP_GAP

    def draw_group(self, layout, group, x0):
        base = self.base
        inner_x0 = x0 + RING
        x = inner_x0 + RING_MARGIN
        low_threshold = []
        for strip in group.strips:
            self.draw_strip(layout, strip, x, base)
            if strip.kind == "pfet_lvt":
                if low_threshold and low_threshold[-1][1] == x - STRIP_GAP:
                    low_threshold[-1][1] = x + strip.width
                else:
                    low_threshold.append([x, x + strip.width])
            x += strip.width + STRIP_GAP

        # one lvtn over neighbouring lvt strips, since the gap between them is under lvtn spacing
        for lx0, lx1 in low_threshold:
            layout.rect("lvtn", lx0 - 180, base + self.inner_bottom + RING_MARGIN - 180,
                        lx1 + 180, base + max(s.w for s in group.strips) + ENDCAP + 180)
        inner_x1 = x - STRIP_GAP + RING_MARGIN
        inner_y0 = base + self.inner_bottom
        inner_y1 = base + self.inner_top
        x1 = inner_x1 + RING
        y0, y1 = inner_y0 - RING, inner_y1 + RING

        # implants and well
        ring_implant, body_implant = ("psdm", "nsdm") if group.well == "p" else ("nsdm", "psdm")
        for rx0, ry0, rx1, ry1 in ring_sides(x0 - 125, y0 - 125, x1 + 125, y1 + 125, RING + 250):
            layout.rect(ring_implant, rx0, ry0, rx1, ry1)
        layout.rect(body_implant, inner_x0 + 125, inner_y0 + 125, inner_x1 - 125, inner_y1 - 125)
        if group.well == "n":
            layout.rect("nwell", x0 - 180, y0 - 180, x1 + 180, y1 + 180)

        # ring: tap, licons and li1 on each side
        for rx0, ry0, rx1, ry1 in ring_sides(x0, y0, x1, y1, RING):
            layout.rect("tap", rx0, ry0, rx1, ry1)
            layout.rect("li", rx0, ry0, rx1, ry1)
        centre = RING // 2
        for cx in contact_column(x0 + RING + 120, x1 - RING - 120, LICON_PITCH):
            layout.square("licon", cx, y0 + centre, CONTACT)
            layout.square("licon", cx, y1 - centre, CONTACT)
        for cy in contact_column(inner_y0 + 120, inner_y1 - 120, LICON_PITCH):
            layout.square("licon", x0 + centre, cy, CONTACT)
            layout.square("licon", x1 - centre, cy, CONTACT)

        # ring tie: one mcon at the top left corner, stub upwards
        tie_x = x0 + centre
        layout.square("mcon", tie_x, y1 - centre, CONTACT)
        self.top_pins.append((tie_x, "VSS" if group.well == "p" else "VDD", y1 - centre - 145))
        return x1

    def jog(self, strip, index):
        """Sideways shift of a region's stub just above the diffusion, moving the held node's
        stubs and their neighbours apart. Two held regions side by side share one stub
        between them."""
        regions = strip.regions
        pitch = strip.region + strip.l
        held = [other for other in (index - 1, index + 1)
                if 0 <= other < len(regions) and regions[other] == self.held]
        others = [other for other in (index - 1, index + 1)
                  if 0 <= other < len(regions) and regions[other] != self.held]
        if regions[index] == self.held:
            if held:
                return (held[0] - index) * pitch // 2
            assert len(others) == 1
            return (index - others[0]) * JOG
        if held:
            assert len(held) == 1
            return (index - held[0]) * JOG
        return 0

    def draw_strip(self, layout, strip, x0, y0):
        w, l = strip.w, strip.l
        x1 = x0 + strip.width
        layout.rect("diff", x0, y0, x1, y0 + w)

        # source and drain regions
        licons = contact_column(y0 + 60, y0 + w - 60, LICON_PITCH)
        li_y0 = licons[0] - CONTACT // 2 - 85
        li_y1 = licons[-1] + CONTACT // 2 + 85
        mcons = contact_column(li_y0, li_y1, MCON_PITCH)
        x = x0
        gate_centres = []
        for index, net in enumerate(strip.regions):
            cx = x + strip.region // 2
            for cy in licons:
                layout.square("licon", cx, cy, CONTACT)
            layout.rect("li", cx - CONTACT // 2, li_y0, cx + CONTACT // 2, li_y1)
            for cy in mcons:
                layout.square("mcon", cx, cy, CONTACT)
            stub_y = mcons[0] - CONTACT // 2 - 60
            shift = self.jog(strip, index)
            if shift:
                jog_y = mcons[-1] + 20
                layout.rect("met1", cx - WIRE // 2, stub_y, cx + WIRE // 2, jog_y + WIRE // 2)
                layout.rect("met1", min(cx, cx + shift) - WIRE // 2, jog_y - WIRE // 2,
                            max(cx, cx + shift) + WIRE // 2, jog_y + WIRE // 2)
                cx, stub_y = cx + shift, jog_y - WIRE // 2
                if net == self.held:
                    for side in (-SHIELD_OFFSET, SHIELD_OFFSET):
                        self.shield_pins.add((cx + side, jog_y + WIRE // 2 + 200))
            self.top_pins.append((cx, net, stub_y))
            x += strip.region
            if index < len(strip.gates):
                gate_centres.append(x + l // 2)
                x += l

        # gates, each contacted below the diffusion
        cy = y0 - GATE_CONTACT
        head_half = max(l // 2, HEAD // 2)
        for cx, net in zip(gate_centres, strip.gates):
            layout.rect("poly", cx - l // 2, cy, cx + l // 2, y0 + w + ENDCAP)
            layout.rect("poly", cx - head_half, cy - CONTACT // 2 - 80,
                        cx + head_half, cy + CONTACT // 2 + 50)
            layout.square("licon", cx, cy, CONTACT)
            layout.rect("li", cx - HEAD // 2, cy - 100, cx + HEAD // 2, cy + 100)
            layout.square("mcon", cx, cy, CONTACT)
            self.bottom_pins.append((cx, net, cy + CONTACT // 2 + 60))
        layout.rect("npc", gate_centres[0] - head_half - 100, cy - CONTACT // 2 - 100,
                    gate_centres[-1] + head_half + 100, cy + CONTACT // 2 + 100)


# halves

def local(half, net):
    return net if net in PORTS else f"{half}.{net}"


def conveyor():
    table = CONVEYOR
    pair = with_dummies(abba(table, "XPAIRBUS", "XPAIRVD"))
    bias = [chain(table, ["XTAIL", "XSINK"])]
    load = with_dummies(abba(table, "XLOADDIODE", "XLOADOUT"))
    drive = [single(table, "XDRIVE"), single(table, "XPASS"), single(table, "XOFFGATE"),
             single(table, "XOFFFIRST"), single(table, "XOFFBUS")]
    rows = [Row([Group("p", pair), Group("p", bias)]),
            Row([Group("n", load), Group("n", drive)])]
    return "conveyor", table, rows


def memory():
    table = MEMORY
    tail = [single(table, "XTAIL")]
    load = [single(table, "XOFFLEFT")] + with_dummies(abba(table, "XLOADLEFT", "XLOADOUT"))
    switch = switch_around_dummy(table, "XSWITCH", "XDUMMY")
    # Without the dummy after the switch, AZ put 0.1 fF more than AZ_B onto the storage gate.
    sense = (with_dummies(abba(table, "XSENSEC", "XSENSEREF")) + [single(table, "XPARK")]
             + [switch, dummy(switch.kind, switch.w, switch.l)])
    store = with_dummies([single(table, "XSTORE")])
    storage = [single(table, "XCASCODE")] + store + [single(table, "XSTART")]

    # When the switch closes, the storage gate supplies the charge that lifts OUT about 0.2 V
    # from the park level. The transconductor, its loads and both switches therefore share the
    # top row, and OUT stays in the one channel above it, away from M and SOURCE. The switching
    # gates come last in the row, so no quiet track runs over their stubs, and the storage row
    # sits under the switch.
    rows = [Row([Group("p", storage)], held="GATE", flush_right=True),
            Row([Group("p", tail), Group("n", load), Group("p", sense)], held="GATE")]
    return "memory", table, rows


def switch_around_dummy(table, switch_name, dummy_name):
    """The switch's two fingers on either side of its dummy, all sharing the held node."""
    switch, compensation = table[switch_name], table[dummy_name]
    finger = nm(compensation.w)
    assert switch.fingers == 2 and switch.m == 1 and nm(switch.w) == 2 * finger
    assert switch.l == compensation.l and compensation.s == compensation.d == switch.d
    return Strip(switch.kind, finger, nm(switch.l), [switch.s, switch.d, switch.d, switch.s],
                 [switch.g, compensation.g, switch.g])


# passives

def passive_nets():
    nets = []
    for device in CONVEYOR.values():
        if isinstance(device, Mim):
            nets += [local("conveyor", device.top), local("conveyor", device.bottom)]
        elif isinstance(device, Res):
            nets += [local("conveyor", device.a), local("conveyor", device.b)]
    return unique(nets)


class Bands:
    """Free heights for passive links: inside the rows, where no met2 track runs."""

    def __init__(self, bands):
        self.free = [y for y0, y1 in bands for y in range(y0 - y0 % PITCH + PITCH, y1, PITCH)]

    def claim(self, low, high, near):
        candidates = [y for y in self.free if low <= y <= high]
        if not candidates:
            raise ValueError(f"no free link height between {low} and {high}")
        y = min(candidates, key=lambda value: abs(value - near))
        self.free = [value for value in self.free if abs(value - y) >= PITCH]
        return y


def link(layout, trunk_x, net, x, y, from_met1=True):
    """met2 from (x, y) to the net's trunk, starting on a via from met1 unless told otherwise."""
    if from_met1:
        layout.via(x, y)
        layout.rect("met1", x - WIRE // 2, y - 160, x + WIRE // 2, y + 160)
    layout.via(trunk_x[net], y)
    layout.rect("met2", x - 160, y - WIRE // 2, trunk_x[net] + 160, y + WIRE // 2)
    return net, y


def via2(layout, x, y):
    layout.square("via2", x, y, 200)
    layout.rect("met2", x - 185, y - 145, x + 185, y + 145)


def resistor(layout, w, l, cx, y0):
    """Vertical high-resistance poly segment, body from y0 up; returns its top and bottom ends."""
    y1 = y0 + l
    half_width = w // 2
    layout.rect("poly", cx - half_width, y0 - 2080, cx + half_width, y1 + 2080)
    layout.rect("polyres", cx - half_width, y0, cx + half_width, y1)
    layout.rect("psdm", cx - half_width - 110, y0 - 2190, cx + half_width + 110, y1 + 2190)
    layout.rect("npc", cx - half_width - 95, y0 - 2175, cx + half_width + 95, y1 + 2175)
    layout.rect("rpm", cx - half_width - 460, y0 - 2280, cx + half_width + 460, y1 + 2280)
    for end, sign in ((y1, 1), (y0, -1)):
        far = end + sign * 2000
        layout.rect("licon", cx - 95, min(end, far), cx + 95, max(end, far))
        layout.rect("li", cx - half_width, min(end - sign * 80, far + sign * 80),
                    cx + half_width, max(end - sign * 80, far + sign * 80))
        for index in range(6):
            layout.square("mcon", cx, end + sign * (95 + index * 360), CONTACT)
        layout.rect("met1", cx - 125, min(end - sign * 55, end + sign * 2050),
                    cx + 125, max(end - sign * 55, end + sign * 2050))
    return y1 + 1900, y0 - 1900


def run_up(layout, cx, y, bands, high=10 ** 9):
    """met1 on from a resistor end up to the next free link height."""
    target = bands.claim(y + 200, high, y + 200)
    layout.rect("met1", cx - WIRE // 2, y - 100, cx + WIRE // 2, target)
    return target


def run_down(layout, cx, y, bands, low=-10 ** 9):
    target = bands.claim(low, y - 200, y - 200)
    layout.rect("met1", cx - WIRE // 2, target, cx + WIRE // 2, y + 100)
    return target


def capacitor(layout, device, x0, y0, y_top, y_bottom):
    """MIM capacitor, capm corner at (x0, y0); both plates leave on the right, on met2
    landings at the given heights. Returns the landings, top plate first."""
    width, length = nm(device.w), nm(device.l)
    x1, y1 = x0 + width, y0 + length
    layout.rect("capm", x0, y0, x1, y1)
    layout.rect("met3", x0 - 200, y0 - 200, x1 + 800, y1 + 200)
    layout.rect("met4", x0 + 195, y0 + 195, x1 - 195, y1 - 195)
    for cx in range(x0 + 500, x1 - 400, 400):
        for cy in range(y0 + 500, y1 - 400, 400):
            layout.square("via3", cx, cy, 200)

    # top plate: met4 out to its own met3, 1.34 um clear of the capm
    layout.rect("met4", x1 - 1000, y_top - 200, x1 + 1850, y_top + 200)
    layout.rect("met3", x1 + 1400, y_top - 300, x1 + 2350, y_top + 300)
    layout.square("via3", x1 + 1600, y_top, 200)
    via2(layout, x1 + 2050, y_top)

    # bottom plate: via2 on the met3 margin
    via2(layout, x1 + 500, y_bottom)
    return (x1 + 2050, y_top), (x1 + 500, y_bottom)


def resistor_chain(layout, device, half, x, top, trunk_x, bands):
    """A resistor as equal vertical segments leftwards from x, joined alternately at the
    bottom and the top; netgen merges them in series. Returns its links and left edge."""
    count = -(-nm(device.l) // MAX_SEGMENT)
    length = nm(device.l) // count
    assert length * count == nm(device.l) and length % GRID == 0, device
    y0 = (top - length) // 2
    y0 -= y0 % GRID
    columns = [x - index * RESISTOR_PITCH for index in range(count)]
    ends = [resistor(layout, nm(device.w), length, cx, y0) for cx in columns]
    for index in range(count - 1):
        y = ends[index][1] if index % 2 == 0 else ends[index][0]
        layout.rect("met1", columns[index + 1] - WIRE // 2, y - 150, columns[index] + WIRE // 2, y + 150)

    first = link(layout, trunk_x, local(half, device.a), columns[0],
                 run_up(layout, columns[0], ends[0][0], bands))
    if count % 2:
        y = run_down(layout, columns[-1], ends[-1][1], bands)
    else:
        y = run_up(layout, columns[-1], ends[-1][0], bands)
    last = link(layout, trunk_x, local(half, device.b), columns[-1], y)
    return [first, last], columns[-1] - RESISTOR_PITCH


def passives(layout, trunk_x, bands, top):
    """The conveyor's resistors in columns left of the trunks, then its capacitors stacked
    further left."""
    bands = Bands(bands)
    links = []
    devices = [("conveyor", device) for device in CONVEYOR.values()]

    x = -2500
    for half, device in devices:
        if isinstance(device, Res):
            new_links, x = resistor_chain(layout, device, half, x, top, trunk_x, bands)
            links += new_links

    right, y, widest = x - 500, 1000, 0
    for half, device in devices:
        if isinstance(device, Mim):
            width, length = nm(device.w), nm(device.l)
            if y + length > top - 1000:
                right -= widest + 2350 + 3000
                y, widest = 1000, 0
            x0 = right - width - 2350
            y_top = bands.claim(y + 1000, y + length - 1000, y + length // 2)
            y_bottom = bands.claim(y + 1000, y + length - 1000, y + 1000)
            landings = capacitor(layout, device, x0, y, y_top, y_bottom)
            for net, (lx, ly) in zip((device.top, device.bottom), landings):
                links.append(link(layout, trunk_x, local(half, net), lx, ly, False))
            y += length + 1800
            widest = max(widest, width)
    return links


def hold(layout, spine_x, gate_y, shield_y):
    """The memory's zero resistor and hold capacitor right of the spine. GATE joins the
    resistor's top end at gate_y, STORE runs from its bottom end to the capacitor's top
    plate, and the bottom plate lands on the VSS shield at shield_y. Returns how far right
    that shield must reach."""
    zero, store = MEMORY["XZERO"], MEMORY["XHOLD"]
    assert (zero.a, zero.b, store.top, store.bottom) == ("GATE", "STORE", "STORE", "VSS")

    # resistor, GATE end up
    cx = spine_x + 1500
    body = gate_y - 1000 - nm(zero.l)
    _, store_y = resistor(layout, nm(zero.w), nm(zero.l), cx, body)
    layout.via(cx, gate_y)
    layout.rect("met1", cx - WIRE // 2, gate_y - 160, cx + WIRE // 2, gate_y + 160)
    layout.rect("met2", spine_x - 160, gate_y - WIRE // 2, cx + 160, gate_y + WIRE // 2)

    # capacitor, its met3 margin up to the shield's top edge
    x0 = cx + 1500
    y1 = shield_y + 300
    y0 = y1 - nm(store.l)
    assert y0 + 1000 <= store_y <= y1 - 1000
    (top_x, _), (bottom_x, _) = capacitor(layout, store, x0, y0, store_y, shield_y)
    layout.via(cx, store_y)
    layout.rect("met1", cx - WIRE // 2, store_y - 160, cx + WIRE // 2, store_y + 160)
    layout.rect("met2", cx - 160, store_y - WIRE // 2, top_x + 160, store_y + WIRE // 2)
    return bottom_x + 185


# routing: met1 stubs and trunks run vertically, met2 tracks horizontally

def row_nets(half, row):
    """Nets of a row's regions (top) and gates (bottom), in track order from the row out.
    Regions beside the held node come first, so that their stubs alongside its own stay
    short."""
    beside, top, bottom = [], [], []
    for group in row.groups:
        top.append("VSS" if group.well == "p" else "VDD")
        for strip in group.strips:
            regions = [local(half, net) for net in strip.regions]
            for index, net in enumerate(regions):
                if net == HELD:
                    beside += [regions[other] for other in (index - 1, index + 1)
                               if 0 <= other < len(regions) and regions[other] != HELD]
            top += regions
            bottom += [local(half, net) for net in strip.gates]
    return unique(beside + top), unique(bottom)


def unique(items):
    return list(dict.fromkeys(items))


class Channel:
    """Tracks between two rows: the lower row's drains and sources, then the upper row's gates.
    The held node's track goes between the two, with a VSS shield track on either side, so
    that no other net's stub crosses it."""

    def __init__(self, lower, upper):
        up = keys("up", [net for net in apart(lower, upper, above=False) if net != HELD])
        down = keys("down", [net for net in apart(upper, lower, above=True) if net != HELD])
        middle = []
        if HELD in lower or HELD in upper:
            assert not (HELD in lower and HELD in upper)
            middle = [("shield", 0), ("up" if HELD in lower else "down", HELD), ("shield", 1)]
        self.nets = up + middle + down
        self.pins = {}
        self.height = max(2000, PITCH * (len(self.nets) + 1))

    def place(self, y):
        self.y = y
        self.track = {key: y + PITCH * (index + 1) for index, key in enumerate(self.nets)}


def keys(side, nets):
    """Track keys of one side; a repeated net, such as a second VSS track, gets a count."""
    result = []
    for net in nets:
        count = sum(1 for key in result if key[1] == net)
        result.append((side, net) if count == 0 else (side, net, count))
    return result


def apart(nets, facing, above):
    """One side's nets in track order, bottom up. Where switching and quiet nets share the
    side, the switching tracks go furthest from their row with a VSS track between them and
    the rest, so the quiet nets' stubs stay short and cross no switching track. A stepping
    net instead keeps the track nearest its row, with a VSS track beside it, and where all
    three kinds share the side the quiet nets go between the other two. Where the quiet nets
    are only on the facing side, a VSS track goes between the two sides."""
    switching = [net for net in nets if net in SWITCHING]
    stepping = [net for net in nets if net in STEPPING]
    rest = [net for net in nets if net not in SWITCHING + STEPPING and net != "VSS"]
    if any(net in QUIET for net in rest):
        if stepping and switching:
            order = guarded(stepping) + ["VSS"] + rest + ["VSS"] + switching
            return order[::-1] if above else order
        if stepping:
            return guarded(rest + ["VSS"] + stepping if above else stepping + ["VSS"] + rest)
        if switching:
            return switching + ["VSS"] + rest if above else rest + ["VSS"] + switching
    elif (switching or stepping) and any(net in QUIET for net in facing):
        others = [net for net in nets if net != "VSS"]
        return guarded(["VSS"] + others if above else others + ["VSS"])
    elif stepping and not switching:
        order = guarded(stepping) + ["VSS"] + rest
        return order[::-1] if above else order
    return nets


def guarded(nets):
    """A VSS track between two stepping nets. OUT and LEFT step apart when the park switch
    opens, and LEFT, the loads' gate, carries any kick it takes into the output current."""
    result = []
    for net in nets:
        if result and net in STEPPING and result[-1] in STEPPING:
            result.append("VSS")
        result.append(net)
    return result


def gap_crossing(row, lower, upper):
    """Where a net crosses the row between its two tracks: the middle of the gap between
    groups that adds the least track."""
    def added(x):
        return sum(max(0, x - max(xs)) + max(0, min(xs) - x) for xs in (lower, upper))
    middles = [(x0 + x1) // (2 * GRID) * GRID for x0, x1 in row.gaps]
    return min(middles, key=added)


def draw():
    layout = Layout()
    rows = []
    for half, table, half_rows in (conveyor(), memory()):
        rows += [(half, row) for row in half_rows]

    nets = [row_nets(half, row) for half, row in rows]
    channels = [Channel([], nets[0][1])]
    channels += [Channel(nets[index][0], nets[index + 1][1]) for index in range(len(rows) - 1)]
    channels.append(Channel(nets[-1][0], []))

    # nets that leave their channel get a trunk
    seen = {}
    for index, channel in enumerate(channels):
        for kind, net, *_ in channel.nets:
            if kind != "shield" and net != HELD:
                seen.setdefault(net, set()).add(index)
    passive = passive_nets()
    crossing = {net: sorted(seen[net]) for net in GAP_CROSSING if len(seen.get(net, ())) > 1}
    trunked = unique(PORTS + [net for net, where in seen.items()
                              if len(where) > 1 and net not in GAP_CROSSING] + passive)

    # The VSS trunk stands between the other ports' trunks and the switching ones, and the
    # labels keep the port order, which Magic takes for the subcircuit's.
    quiet_ports = [net for net in PORTS if net not in SWITCHING and net != "VSS"]
    order = quiet_ports + ["VSS"] + SWITCHING + [net for net in trunked if net not in PORTS]
    trunk_x = {net: order.index(net) * PITCH for net in trunked}
    rows_x = len(trunked) * PITCH + 1500

    # rows and channels, bottom up
    y = 0
    right = rows_x
    widest = max(row.width for _, row in rows)
    for index, (half, row) in enumerate(rows):
        channels[index].place(y)
        y += channels[index].height
        x = rows_x + widest - row.width if row.flush_right else rows_x
        right = max(right, row.draw(layout, x, y))
        y = row.top
    channels[-1].place(y)
    top = y + channels[-1].height
    spine_x = right + 1000

    # stubs and tracks
    reach = {net: [] for net in trunked}
    for index, (half, row) in enumerate(rows):
        above, below = channels[index + 1], channels[index]
        for x, net, y0 in row.top_pins:
            key = ("up", local(half, net))
            track = above.track[key]
            layout.rect("met1", x - WIRE // 2, y0, x + WIRE // 2, track + 160)
            layout.via(x, track)
            above.pins.setdefault(key, []).append(x)
        for x, net, y0 in row.bottom_pins:
            key = ("down", local(half, net))
            track = below.track[key]
            layout.rect("met1", x - WIRE // 2, track - 160, x + WIRE // 2, y0)
            layout.via(x, track)
            below.pins.setdefault(key, []).append(x)
    for index, (half, row) in enumerate(rows):
        for x, y0 in sorted(row.shield_pins):
            track = channels[index + 1].track[("shield", 0)]
            layout.rect("met1", x - WIRE // 2, y0, x + WIRE // 2, track + 160)
            layout.via(x, track)

    # nets that cross a row in a gap between its groups
    for net, where in crossing.items():
        assert len(where) == 2 and where[1] == where[0] + 1, net
        below, above = channels[where[0]], channels[where[1]]
        low, high = [next(key for key in channel.nets if key[1] == net) for channel in (below, above)]
        x = gap_crossing(rows[where[0]][1], below.pins[low], above.pins[high])
        layout.rect("met1", x - WIRE // 2, below.track[low] - 160, x + WIRE // 2, above.track[high] + 160)
        for channel, key in ((below, low), (above, high)):
            layout.via(x, channel.track[key])
            channel.pins[key].append(x)

    held = []
    for channel in channels:
        separated = any(key[1] in SWITCHING + STEPPING for key in channel.nets)
        for key in channel.nets:
            net = key[1]
            if key[0] == "shield":
                continue
            xs = channel.pins.get(key, [])
            if net == "VSS" and separated:
                xs = xs + [x for pins in channel.pins.values() for x in pins]
            track = channel.track[key]
            if net in trunk_x:
                xs = xs + [trunk_x[net]]
                layout.via(trunk_x[net], track)
                reach[net].append(track)
            if net == HELD:
                xs = xs + [spine_x]
                layout.via(spine_x, track)
                held.append(track)
            layout.rect("met2", min(xs) - 160, track - WIRE // 2, max(xs) + 160, track + WIRE // 2)

    # held node: spine right of the rows, then its resistor and capacitor
    layout.rect("met1", spine_x - WIRE // 2, min(held) - 160, spine_x + WIRE // 2, max(held) + 160)
    shields = [channel.track[key] for channel in channels for key in channel.track
               if key[0] == "shield"]
    outermost = max(shields)
    plate_x = hold(layout, spine_x, max(held), outermost)
    for track in shields:
        end = plate_x if track == outermost else spine_x + 500
        layout.via(trunk_x["VSS"], track)
        layout.rect("met2", trunk_x["VSS"] - 160, track - WIRE // 2, end, track + WIRE // 2)
        reach["VSS"].append(track)

    # passives on the left, linked to their trunks inside the row bands
    bands = [(row.bottom + 500, row.top - 500) for _, row in rows]
    for net, y in passives(layout, trunk_x, bands, top):
        reach[net].append(y)

    # trunks and port labels
    for net, x in trunk_x.items():
        ys = reach[net] or [top // 2]
        y0, y1 = min(ys) - 160, max(max(ys) + 160, min(ys) + 2000)
        if net in SWITCHING:
            # a short switching trunk grows downwards, clear of the quiet tracks above it
            y0, y1 = min(min(ys) - 160, max(ys) + 160 - 2000), max(ys) + 160
        layout.rect("met1", x - WIRE // 2, y0, x + WIRE // 2, y1)
        if net in PORTS:
            layout.label(net, x, y1 - 200)
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/core.gds")
    args = parser.parse_args()
    layout = draw()
    library = gdstk.Library("hakion", unit=1e-6, precision=1e-9)
    library.add(layout.cell)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
