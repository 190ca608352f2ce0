"""Draws the first OTA (ota1) and its switched-capacitor CMFB (cmfb) on sky130A and writes their GDS."""

import argparse
from pathlib import Path

import gdstk

# Device sizes: (kind, finger width, length, fingers) in um. Each unit of the kit's m is one finger.
SIZES = {
    # ota1 bias
    "XMB0": ("nfet", 11, 10, 1),
    "XMB1": ("nfet", 11, 10, 1),
    "XMB2": ("pfet", 7, 1, 2),
    "XMB3": ("pfet", 7, 1, 1),
    "XMB4": ("nfet", 0.6, 2, 1),
    "XMB5": ("nfet", 5.5, 10, 1),
    "XMB6": ("pfet_lvt", 1.8, 0.35, 1),
    "XMB7": ("nfet", 5.5, 10, 1),
    "XMB8": ("pfet_lvt", 7.7, 0.5, 1),
    "XMB9": ("pfet_lvt", 9.3, 0.5, 1),
    "XMB10": ("pfet", 7, 1, 1),
    "XMB11": ("nfet_lvt", 0.83, 0.5, 1),
    "XMB12": ("nfet_lvt", 2.5, 0.5, 1),
    "XMB13": ("nfet", 11, 10, 1),
    "XMB14": ("pfet", 20, 3, 5),
    "XMC": ("nfet", 0.6, 2, 7),
    "XMPD": ("pfet", 2.5, 1, 7),
    # ota1 signal path, p side then n side
    "XM0": ("pfet", 7, 1, 14),
    "XM1": ("pfet_lvt", 11.4, 1.5, 7),
    "XM2": ("pfet_lvt", 11.4, 1.5, 7),
    "XM3": ("nfet", 11, 10, 7),
    "XM4": ("nfet", 11, 10, 7),
    "XM5": ("nfet_lvt", 5, 0.5, 2),
    "XM6": ("nfet_lvt", 5, 0.5, 2),
    "XMFN": ("nfet_lvt", 2.9, 0.5, 1),
    "XMFN2": ("nfet_lvt", 2.9, 0.5, 1),
    "XMFP": ("pfet_lvt", 9, 0.5, 3),
    "XMFP2": ("pfet_lvt", 9, 0.5, 3),
    "XM7": ("pfet_lvt", 9, 0.35, 12),
    "XM8": ("pfet_lvt", 9, 0.35, 12),
    "XM9A": ("pfet", 20, 3, 14),
    "XM10A": ("pfet", 20, 3, 14),
    "XM9B": ("pfet", 2.5, 1, 7),
    "XM10B": ("pfet", 2.5, 1, 7),
    "XMOP1": ("pfet_lvt", 8, 0.5, 4),
    "XMOP2": ("pfet_lvt", 8, 0.5, 4),
    "XMON1": ("nfet_lvt", 4.4, 0.5, 2),
    "XMON2": ("nfet_lvt", 4.4, 0.5, 2),
    # cmref replica, a seventh of the outp half
    "XRT": ("pfet", 7, 1, 2),
    "XRIP": ("pfet_lvt", 11.4, 1.5, 1),
    "XRIN": ("pfet_lvt", 11.4, 1.5, 1),
    "XRS": ("nfet", 11, 10, 1),
    "XR5": ("nfet_lvt", 1.43, 0.5, 1),
    "XRFN": ("nfet_lvt", 0.42, 0.5, 1),
    "XRFP": ("pfet_lvt", 3.86, 0.5, 1),
    "XR7": ("pfet_lvt", 15.4, 0.35, 1),
    "XR9A": ("pfet", 20, 3, 2),
    "XR9B": ("pfet", 2.5, 1, 1),
    "XRPD": ("pfet", 2.5, 1, 1),
    "XRC": ("nfet", 0.6, 2, 1),
    "XROP": ("pfet_lvt", 4.57, 0.5, 1),
    "XRON": ("nfet_lvt", 1.26, 0.5, 1),
    # ota1 compensation: (kind, width, length)
    "XRZ1": ("res_high_po", 1, 3),
    "XRZ2": ("res_high_po", 1, 3),
    "XRRZ": ("res_high_po", 1, 21),
    "XCC1": ("cap_mim_m3_1", 31.5, 31.5),
    "XCC2": ("cap_mim_m3_1", 31.5, 31.5),
    "XRCC": ("cap_mim_m3_1", 11.9, 11.9),
    "XRCL": ("cap_mim_m3_1", 12, 12),
    # cmfb
    "XCS": ("cap_mim_m3_1", 7, 7),
    "XCR": ("cap_mim_m3_1", 7, 7),
    "XN": ("nfet", 0.5, 0.15, 1),
    "XP": ("pfet", 1, 0.15, 1),
}

PORTS = {
    "ota1": "vdd vss inp inn outp outn cmc cmref ibias",
    "cmfb": "vdd vss outp outn cmc cmref vcm ph1 ph1b ph2 ph2b",
}

# GDS layers of sky130A
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN, NPC, RPM, POLYRES, CAPM = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13), (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
STRIP = 0.33          # source and drain strip between gates
GATE_GAP = 0.35       # diffusion edge to the gate contact bar, clears the other side's end caps
BAR = 0.33            # gate contact bar height
TRACK = 0.3           # met2 track width
TRACK_PITCH = 0.7
TRUNK = 0.34          # met3 trunk width


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One flat cell with the wiring helpers that every block of this script shares."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.stubs = []
        self.trunks = []

    def check(self):
        """Stubs and trunks of different nets must keep apart."""
        for kind, wires, reach in (("stub", self.stubs, 0.40), ("trunk", self.trunks, 0.7)):
            for i, (x, low, high, net) in enumerate(wires):
                for other_x, other_low, other_high, other_net in wires[i + 1:]:
                    if low > other_high + 0.4 or other_low > high + 0.4:
                        continue
                    gap = abs(x - other_x)
                    if net != other_net and gap < reach:
                        raise ValueError(f"{kind}s of {net} and {other_net} at x = {x:.3f} and {other_x:.3f}")

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many square cuts as fit in the box, centred in it."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        cx0 = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
        cy0 = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(cx0 + i * pitch), snap(cy0 + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, x, y, text):
        text_layer = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=text_layer[0], texttype=text_layer[1]))

    # vias, centred on (x, y)
    def via1(self, x, y):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.box(MET3, x - TRUNK / 2, y - 0.17, x + TRUNK / 2, y + 0.17)

    def via3(self, x, y):
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET3, x - TRUNK / 2, y - 0.19, x + TRUNK / 2, y + 0.19)
        self.box(MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


class Pin:
    """A vertical met1 stub end: net, x, the y where it starts and the way it leaves (+1 up, -1 down)."""

    def __init__(self, net, x, y, way):
        self.net, self.x, self.y, self.way = net, x, y, way


class Channel:
    """Horizontal met2 tracks, one a net, stacked upward from y."""

    def __init__(self, drawing, y, nets, wide=()):
        self.drawing = drawing
        self.tracks = {}
        self.spans = {}
        self.vias = {}
        for net in nets:
            width = 0.5 if net in wide else TRACK
            self.tracks[net] = (snap(y + width / 2), width)
            y += width + TRACK_PITCH - TRACK
        self.top = y
        self.bottom = min(center - width / 2 for center, width in self.tracks.values())

    @staticmethod
    def height(nets, wide=()):
        return sum(0.5 if net in wide else TRACK for net in nets) + (len(nets) - 1) * (TRACK_PITCH - TRACK)

    @classmethod
    def below(cls, drawing, top, nets, wide=()):
        return cls(drawing, top - cls.height(nets, wide), nets, wide)

    def y(self, net):
        return self.tracks[net][0]

    def tie(self, net, x):
        """A via onto met1 already at x, such as a ring's side."""
        self.drawing.via1(x, self.y(net))
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def connect(self, pin):
        """A met1 stub from the pin to its net's track, with a via."""
        y = self.y(pin.net)
        if (y - pin.y) * pin.way < 0:
            raise ValueError(f"track {pin.net} lies behind the pin at x = {pin.x}")
        self.drawing.box(MET1, pin.x - 0.115, pin.y, pin.x + 0.115, y)
        self.drawing.stubs.append((pin.x, min(pin.y, y), max(pin.y, y), pin.net))
        vias = self.vias.setdefault(pin.net, [])
        near = [x for x in vias if abs(x - pin.x) < 0.45]
        if near:
            # Stubs from both sides of a channel can land too close for two vias: share the via.
            self.drawing.box(MET1, min(near[0], pin.x) - 0.13, y - 0.16, max(near[0], pin.x) + 0.13, y + 0.16)
        else:
            self.drawing.via1(pin.x, y)
            vias.append(pin.x)
        self.reach(pin.net, pin.x)

    def draw(self):
        for net, (low, high) in self.spans.items():
            center, width = self.tracks[net]
            self.drawing.box(MET2, low - 0.3, center - width / 2, high + 0.3, center + width / 2)


def link(pins, *channels):
    """Every pin to the first channel that holds its net on its side."""
    for pin in pins:
        for channel in channels:
            if pin.net in channel.tracks and (channel.y(pin.net) - pin.y) * pin.way > 0:
                channel.connect(pin)
                break
        else:
            raise ValueError(f"no channel for {pin.net} at x = {pin.x}")


def trunk(drawing, net, x, *channels, reach=None):
    """A met3 trunk through the named net's tracks, with a via2 on each."""
    ys = [channel.y(net) for channel in channels]
    if reach is not None:
        ys.append(reach)
    drawing.box(MET3, x - TRUNK / 2, min(ys) - 0.17, x + TRUNK / 2, max(ys) + 0.17)
    drawing.trunks.append((x, min(ys), max(ys), net))
    for channel in channels:
        drawing.via2(x, channel.y(net))
        channel.reach(net, x)


def fingers(drawing, x0, y0, kind, width, length, strips, gates, stub=None):
    """One diffusion of fingers.

    strips: (net, way) for each source or drain strip, way +1 to the channel above, -1 below.
    gates: (net, side) for each gate, side +1 for a contact bar above the diffusion, -1 below.
    stub: where a net's bar leaves in met1, 'left' or 'right' past the diffusion; a gate centre
    otherwise, which a short gate can't use because the strips' stubs pass too close.
    Returns the pins.
    """
    pitch = length + STRIP
    count = len(gates)
    x1 = x0 + count * pitch + STRIP
    y1 = y0 + width
    pins = []

    drawing.box(DIFF, x0, y0, x1, y1)
    implant = PSDM if kind.startswith("pfet") else NSDM
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind.endswith("lvt"):
        drawing.box(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # source and drain strips
    for i, (net, way) in enumerate(strips):
        center = x0 + STRIP / 2 + i * pitch
        drawing.cuts(LICON, center - 0.085, y0 + 0.06, center + 0.085, y1 - 0.06, 0.17, 0.17)
        drawing.box(LI, center - 0.085, y0 - 0.02, center + 0.085, y1 + 0.02)
        drawing.cuts(MCON, center - 0.085, y0 + 0.06, center + 0.085, y1 - 0.06, 0.17, 0.19)
        drawing.box(MET1, center - 0.115, y0, center + 0.115, y1)
        pins.append(Pin(net, center, y1 if way > 0 else y0, way))

    # gates, and a contact bar for each run of one net on one side
    runs = []
    for i, (net, side) in enumerate(gates):
        left = x0 + STRIP + i * pitch
        low, high = (y0 - 0.13, y1 + GATE_GAP + BAR) if side > 0 else (y0 - GATE_GAP - BAR, y1 + 0.13)
        drawing.box(POLY, left, low, left + length, high)
        same_side = [run for run in runs if run[1] == side]
        if same_side and same_side[-1][0] == net:
            same_side[-1][3] = i
        else:
            runs.append([net, side, i, i])
    npc = {}
    for net, side, first, last in runs:
        left = x0 + STRIP + first * pitch
        right = x0 + STRIP + last * pitch + length
        pad = max(0.0, (0.33 - length) / 2)
        left, right = left - pad, right + pad
        way = (stub or {}).get(net)
        if way == "left":
            left = min(left, x0 - 0.6)
        elif way == "right":
            right = max(right, x1 + 0.6)
        bar_low = y1 + GATE_GAP if side > 0 else y0 - GATE_GAP - BAR
        bar_high = bar_low + BAR
        drawing.box(POLY, left, bar_low, right, bar_high)
        drawing.box(LI, left, bar_low, right, bar_high)
        # licon.15: NPC encloses every poly licon by 0.1 um; the cuts lie within 0.05 um of the
        # bar's ends and 0.08 um of its sides
        npc_box = (left - 0.05, bar_low - 0.02, right + 0.05, bar_high + 0.02)
        drawing.box(NPC, *npc_box)
        npc.setdefault(side, []).append(npc_box)
        drawing.cuts(LICON, left + 0.05, bar_low + 0.08, right - 0.05, bar_high - 0.08, 0.17, 0.17)
        if way == "left":
            x = x0 - 0.4
        elif way == "right":
            x = x1 + 0.4
        else:
            centers = [x0 + STRIP + i * pitch + length / 2 for i in range(first, last + 1)
                       if gates[i] == (net, side)]
            x = centers[len(centers) // 2]
        middle = (bar_low + bar_high) / 2
        drawing.box(MCON, x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
        drawing.box(MET1, x - 0.115, middle - 0.145, x + 0.115, middle + 0.145)
        pins.append(Pin(net, x, middle, side))
    # npc.2: NPC of neighbouring bars on one side closer than 0.27 um is filled in between
    for boxes in npc.values():
        boxes.sort()
        for (_, low, end, high), (start, _, _, _) in zip(boxes, boxes[1:]):
            if 0 < start - end < 0.27:
                drawing.box(NPC, end, low, start, high)
    return pins


def extent(count, length):
    """Width of a diffusion of count fingers."""
    return count * (length + STRIP) + STRIP


def span(name):
    return extent(SIZES[name][3], SIZES[name][2])


def outward(widths, start, gap):
    """Centres of diffusions packed away from the axis, the first one gap beyond start."""
    centres, edge = [], start
    for width in widths:
        centres.append(edge + gap + width / 2)
        edge += gap + width
    return centres


def plain(name, source, drain, gate, source_way=-1, drain_way=1, side=1):
    """Strips and gates of one device, sources at both ends of an even count of fingers."""
    fingers_count = SIZES[name][3]
    strips = [(source, source_way) if i % 2 == 0 else (drain, drain_way) for i in range(fingers_count + 1)]
    return strips, [(gate, side)] * fingers_count


def shared(drains, common, gate_of, drain_way=1, side=1, lead=False, trail=False):
    """Strips and gates of units that share one diffusion and their common strips.

    drains: the drain strip of each pair of units, in order; an end strip serves one unit, every
    other strip two. gate_of: the gate of each drain's units. lead, trail: a common strip at
    that end instead of a single unit's drain."""
    nets = [common] if lead else []
    for net in drains:
        nets += [net, common]
    if not trail:
        nets.pop()
    strips = [(net, -drain_way if net == common else drain_way) for net in nets]
    gates = [(gate_of[left if left != common else right], side) for left, right in zip(nets, nets[1:])]
    return strips, gates


def centroid_pair(count):
    """Strips and gates of the input pair, count units a side (an odd count), as A BB AA .. BB AA B
    between a shorted dummy at each end.

    Seven units a side cannot share one centroid in a row of shared drains, so A sits a seventh of a
    finger pitch left of B."""
    order = ["A"] + ["B", "B", "A", "A"] * ((count - 1) // 2) + ["B"]
    drains = {"A": "foldp", "B": "foldn"}
    inputs = {"A": ("inp", 1), "B": ("inn", -1)}
    strips = [(drains[order[0]], -1)] * 2
    for left, right in zip(order, order[1:]):
        strips.append((drains[left], -1) if left == right else ("tail", 1))
    strips += [(drains[order[-1]], -1)] * 2
    gates = [(drains[order[0]], -1)] + [inputs[unit] for unit in order] + [(drains[order[-1]], -1)]
    return strips, gates


def place(drawing, name, x, y0, strips, gates, mirrored=False, stub=None):
    """A diffusion of the named device's fingers centred on x, from y0 up; mirrored reverses the strips.

    Returns its pins and its diffusion's box."""
    kind, width, length, _ = SIZES[name]
    if mirrored:
        strips, gates = strips[::-1], gates[::-1]
    x0 = x - extent(len(gates), length) / 2
    pins = fingers(drawing, x0, y0, kind, width, length, strips, gates, stub)
    return pins, (x0, y0, x0 + extent(len(gates), length), y0 + width)


def around(boxes, dx=0.6, dy=1.05):
    """A box around diffusion boxes, with room for the gate bars."""
    return (min(b[0] for b in boxes) - dx, min(b[1] for b in boxes) - dy,
            max(b[2] for b in boxes) + dx, max(b[3] for b in boxes) + dy)


def ring(drawing, x0, y0, x1, y1, kind, net):
    """A tap ring around the box, li all round and met1 on its left and right sides; nwell under
    an n ring. Stubs cross the top and bottom sides in met1, over the li.

    Returns pins at the four corners of the met1 sides, leaving up from the top and down from the bottom."""
    width = 0.29
    implant = NSDM if kind == "n" else PSDM
    left, right = (x0 - width, y0 - width, x0, y1 + width), (x1, y0 - width, x1 + width, y1 + width)
    bottom, top = (x0, y0 - width, x1, y0), (x0, y1, x1, y1 + width)
    for side in (left, right, bottom, top):
        drawing.box(TAP, *side)
        drawing.box(LI, *side)
        drawing.box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    for sx0, sy0, sx1, sy1 in (left, right):
        drawing.box(MET1, sx0 - 0.03, sy0, sx1 + 0.03, sy1)
        drawing.cuts(LICON, sx0 + 0.06, sy0 + 0.3, sx1 - 0.06, sy1 - 0.3, 0.17, 0.17)
        drawing.cuts(MCON, sx0 + 0.06, sy0 + 0.3, sx1 - 0.06, sy1 - 0.3, 0.17, 0.19)
    for sx0, sy0, sx1, sy1 in (bottom, top):
        drawing.cuts(LICON, sx0 + 0.2, sy0 + 0.06, sx1 - 0.2, sy1 - 0.06, 0.17, 0.17)
    if kind == "n":
        drawing.box(NWELL, x0 - width - 0.18, y0 - width - 0.18, x1 + width + 0.18, y1 + width + 0.18)
    pins = []
    for x in (x0 - width / 2, x1 + width / 2):
        pins.append(Pin(net, x, y1 + width, 1))
        pins.append(Pin(net, x, y0 - width, -1))
    return pins


def strap(drawing, x0, x1, y, kind):
    """A horizontal tap strip with li and met1 on it, centred on y, inside a ring of the same kind."""
    implant = NSDM if kind == "n" else PSDM
    drawing.box(TAP, x0, y - 0.205, x1, y + 0.205)
    drawing.box(implant, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    drawing.box(LI, x0, y - 0.205, x1, y + 0.205)
    drawing.box(MET1, x0, y - 0.205, x1, y + 0.205)
    drawing.cuts(LICON, x0 + 0.25, y - 0.085, x1 - 0.25, y + 0.085, 0.17, 0.17)
    drawing.cuts(MCON, x0 + 0.25, y - 0.085, x1 - 0.25, y + 0.085, 0.17, 0.19)


def enclose(drawing, boxes, top, kind, net, channel):
    """A supply ring around two rows of devices, its inner top edge at top, tied to the supply
    track of the channel between the rows. Returns the ring's inner box.

    The tall diffusions sit up to 15 um from the ring, so a strap under that track keeps them
    inside the latch-up distance. Only the supply's own stubs cross it."""
    box = around(boxes, dx=1.5)
    box = (box[0], box[1], box[2], top)
    ring(drawing, *box, kind, net)
    strap(drawing, box[0], box[2], channel.y(net), kind)
    for x in (box[0] - 0.145, box[2] + 0.145):
        channel.tie(net, x)
    return box


def mim(drawing, x0, y0, name):
    """A cap_mim_m3_1 with its capm corner at (x0, y0); met4 covers the top plate.

    Returns the capm box."""
    _, width, length = SIZES[name]
    x1, y1 = x0 + width, y0 + length
    drawing.box(CAPM, x0, y0, x1, y1)
    drawing.box(MET3, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    drawing.box(MET4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    drawing.cuts(VIA3, x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 0.6)
    return (x0, y0, x1, y1)


def hipo(drawing, x0, y0, name, top_net, bottom_net):
    """A vertical res_high_po with its body's lower left at (x0, y0); returns the two head pins."""
    _, width, length = SIZES[name]
    head = 2.16
    body_low, body_high = y0, y0 + length
    x1 = x0 + width
    drawing.box(POLY, x0, body_low - head, x1, body_high + head)
    drawing.box(POLYRES, x0, body_low, x1, body_high)
    drawing.box(RPM, x0 - 0.2, body_low - head - 0.2, x1 + 0.2, body_high + head + 0.2)
    drawing.box(PSDM, x0 - 0.2, body_low - head - 0.2, x1 + 0.2, body_high + head + 0.2)
    drawing.box(NPC, x0 - 0.095, body_low - head - 0.095, x1 + 0.095, body_high + head + 0.095)
    center = (x0 + x1) / 2
    pins = []
    for net, start, way in ((top_net, body_high, 1), (bottom_net, body_low, -1)):
        end = start + way * 2.0
        drawing.box(LICON, center - 0.095, start, center + 0.095, end)
        drawing.box(LI, center - 0.345, start - way * 0.08, center + 0.345, end + way * 0.08)
        drawing.cuts(MCON, center - 0.265, min(start, end) + 0.05, center + 0.265, max(start, end) - 0.05, 0.17, 0.19)
        drawing.box(MET1, center - 0.295, start - way * 0.055, center + 0.295, end + way * 0.05)
        pins.append(Pin(net, center, end, way))
    return pins


def cmfb():
    drawing = Drawing("cmfb")
    unit = SIZES["XCS"][1]
    gap = 2.4
    columns = [
        (["vcm", "rtp", "outp"], ["ph1", "ph2"], False),
        (["cmref", "rbp", "cmc"], ["ph1", "ph2"], False),
        (["cmc", "rbn", "cmref"], ["ph2", "ph1"], True),
        (["outn", "rtn", "vcm"], ["ph2", "ph1"], True),
    ]

    # capacitors: sense at the ends, refresh inside
    caps = [("XCS", "outp", "cmc"), ("XCR", "rtp", "rbp"), ("XCR", "rtn", "rbn"), ("XCS", "outn", "cmc")]
    plates = []
    for i, (name, top, bottom) in enumerate(caps):
        plates.append((mim(drawing, i * (unit + gap), 0, name), top, bottom))

    # rows from the bottom: ph2 and vss channel, nfets, shared channel, pfets, ph1b and vdd channel
    low = Channel(drawing, unit + 2.6, ["vss", "ph2"], wide=["vss"])
    nfet_y = low.top + 2.2
    nfet_width = SIZES["XN"][1]
    nfet_box = (-1.2, nfet_y - 1.2, plates[-1][0][2] + 1.2, nfet_y + nfet_width + 1.2)
    middle = Channel(drawing, nfet_box[3] + 0.9,
                     ["ph1", "outp", "rtp", "vcm", "rbp", "cmref", "cmc", "rbn", "rtn", "outn", "ph2b"])
    pfet_y = middle.top + 0.9 + 1.2
    pfet_box = (-1.2, pfet_y - 1.2, nfet_box[2], pfet_y + SIZES["XP"][1] + 1.2)
    high = Channel(drawing, pfet_box[3] + 0.9, ["ph1b", "vdd"], wide=["vdd"])

    # transmission gates, each column's two switches sharing the middle strip
    pins = []
    for (box, _, _), (strips, phases, mirrored) in zip(plates, columns):
        x = (box[0] + box[2]) / 2
        near, far = ("left", "right") if mirrored else ("right", "left")
        first, second = phases
        nfet_gates = [(first, 1 if first == "ph1" else -1), (second, 1 if second == "ph1" else -1)]
        pfet_gates = [(net + "b", side) for net, side in nfet_gates]
        pins += place(drawing, "XN", x, nfet_y, [(net, 1) for net in strips], nfet_gates,
                      stub={"ph1": far, "ph2": far})[0]
        pins += place(drawing, "XP", x, pfet_y, [(net, -1) for net in strips], pfet_gates,
                      stub={"ph1b": near, "ph2b": near})[0]
    pins += [pin for pin in ring(drawing, *nfet_box, "p", "vss") if pin.way < 0]
    pins += [pin for pin in ring(drawing, *pfet_box, "n", "vdd") if pin.way > 0]
    link(pins, middle, low, high)

    # plates up to the shared channel: bottom plates in met3, top plates through met4 and a via3
    for box, top, bottom in plates:
        trunk(drawing, bottom, box[0] + 1.0, middle, reach=box[3])
        x = box[2] - 1.0
        drawing.box(MET4, x - 0.3, box[3] - 0.5, x + 0.3, box[3] + 1.95)
        drawing.via3(x, box[3] + 1.8)
        trunk(drawing, top, x, middle, reach=box[3] + 1.8)

    drawing.check()
    for channel in (low, middle, high):
        channel.draw()
    for net in PORTS["cmfb"].split():
        channel = next(channel for channel in (low, middle, high) if net in channel.tracks)
        drawing.label(MET2, channel.spans[net][0], channel.y(net), net)
    return drawing.cell


def stack(drawing, x, y, top=MET3):
    """Vias from met1 at (x, y) up to met3, or to met4."""
    drawing.via1(x, y)
    drawing.via2(x, y)
    if top == MET4:
        drawing.via3(x, y)
        drawing.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def ota1():
    drawing = Drawing("ota1")
    pfet_pins = []

    # channels and rows from the top down: pfets on vdd, their own-well pfets, nfets on vss, compensation
    top_channel = Channel.below(drawing, 0, ["outp", "gpp", "qp", "vbn2", "vbp1", "tail", "rtail", "vfn",
                                             "vbp2", "rgp", "cmref", "gpn", "outn"])
    pfet_ring_top = top_channel.bottom - 0.9
    upper = ["XMOP1", "XMB9", "XM0", "XMB6", "XROP", "XMOP2"]
    upper_y = pfet_ring_top - 0.29 - 1.05 - max(SIZES[name][1] for name in upper)

    # vdd pfets, sources down to the vdd channel. Every 7/1 unit on vbp1 is in one diffusion: the
    # tail on the axis, cmref's tail and the bias units at its ends.
    mirror_drains = ["vbn2", "vbp1"] + ["tail"] * 7 + ["rtail", "vfn"]
    mirror = shared(mirror_drains, "vdd", dict.fromkeys(mirror_drains, "vbp1"))
    half = extent(len(mirror[1]), SIZES["XM0"][2]) / 2
    left = outward([span("XMB9"), span("XMOP1")], half, 2.0)
    right = outward([span("XMB6"), span("XROP"), span("XMOP2")], half, 2.0)
    output = max(left[-1], right[-1])
    row = [
        ("XMOP1", -output, plain("XMOP1", "vdd", "outp", "gpp")),
        ("XMB9", -left[0], plain("XMB9", "vdd", "qp", "qp")),
        ("XM0", 0, mirror),
        ("XMB6", right[0], plain("XMB6", "vdd", "vbp2", "vbp2")),
        ("XROP", right[1], plain("XROP", "vdd", "cmref", "rgp")),
        ("XMOP2", output, plain("XMOP2", "vdd", "outn", "gpn")),
    ]
    boxes = []
    for name, x, (strips, gates) in row:
        found, box = place(drawing, name, x, upper_y, strips, gates, stub={"vbp2": "left"})
        pfet_pins += found
        boxes.append(box)
    vdd_channel = Channel.below(drawing, upper_y - 0.8, ["vdd"], wide=["vdd"])

    # top sources, sources up. The fixed units share one diffusion with their bias diode and the
    # replica's two units, topp and topn about a common centre; the controlled units sit beside it.
    lower_top = vdd_channel.bottom - 0.8
    fixed_drains = ["vbpf", "vbpf", "topn", "topn", "topp", "topp", "topp", "topp", "topn", "rtop",
                    "topp", "topn", "topn", "topn", "topn", "topp", "topp", "vbpf"]
    fixed = shared(fixed_drains, "vdd", dict.fromkeys(fixed_drains, "vbpf"), drain_way=-1, side=-1, trail=True)
    controlled = shared(["topp", "topn"] * 4, "vdd", {"topp": "vbpc", "topn": "vbpc"}, drain_way=-1, side=-1)
    copy = shared(["rtop"], "vdd", {"rtop": "rvbpc"}, drain_way=-1, side=-1, trail=True)
    diode = shared(["vbpc"] * 4 + ["rvbpc"], "vdd", {"vbpc": "vbpc", "rvbpc": "rvbpc"}, drain_way=-1, side=-1)
    half = extent(len(fixed[1]), SIZES["XM9A"][2]) / 2
    left = outward([extent(len(controlled[1]), 1), extent(1, 1)], half, 2.0)
    right = outward([extent(len(diode[1]), 1)], half, 2.0)
    row = [
        ("XR9B", -left[1], copy),
        ("XM9B", -left[0], controlled),
        ("XM9A", 0, fixed),
        ("XMPD", right[0], diode),
    ]
    for name, x, (strips, gates) in row:
        found, box = place(drawing, name, x, lower_top - SIZES[name][1], strips, gates)
        pfet_pins += found
        boxes.append(box)
    pfet_box = enclose(drawing, boxes, pfet_ring_top - 0.29, "n", "vdd", vdd_channel)
    source_channel = Channel.below(drawing, pfet_box[1] - 0.29 - 0.18 - 0.7,
                                   ["vbpf", "vbpc", "rvbpc", "topp", "topn", "rtop"])
    link(pfet_pins, top_channel, vdd_channel, source_channel)

    # pfets in wells of their own, each with its body ring: cascodes, floating pair, input pair and
    # the replica's pair halves beside it
    well_top = Channel.below(drawing, source_channel.bottom - 1.0,
                             ["qp", "vfp", "gpp", "topp", "vbp2", "tail", "inp", "rtail", "topn", "gpn",
                              "rtop", "rgp"])
    well_high = well_top.bottom - 0.7 - 0.18 - 0.29 - 1.05
    pair_strips, pair_gates = centroid_pair(SIZES["XM1"][3])
    # 4.5 um between diffusions holds two rings and the well spacing
    start = extent(len(pair_gates), SIZES["XM1"][2]) / 2
    side = outward([span(name) for name in ("XRIP", "XM7", "XMFP", "XMB8")], start, 4.5)
    far = outward([span("XR7"), span("XRFP")], side[2] + span("XMFP2") / 2, 4.5)
    wells = [
        ("XMB8", -side[3], plain("XMB8", "qp", "vfp", "vfp", source_way=1, drain_way=-1), "qp", False),
        ("XMFP", -side[2], plain("XMFP", "gpp", "gnp", "vfp", source_way=1, drain_way=-1), "gpp", False),
        ("XM7", -side[1], plain("XM7", "topp", "gpp", "vbp2", source_way=1, drain_way=-1), "topp", False),
        ("XRIP", -side[0], plain("XRIP", "rtail", "rfold", "inp", source_way=1, drain_way=-1), "rtail", False),
        ("XM1", 0, (pair_strips, pair_gates), "tail", False),
        ("XRIN", side[0], plain("XRIN", "rtail", "vss", "inn", source_way=1, drain_way=-1, side=-1), "rtail", True),
        ("XM8", side[1], plain("XM8", "topn", "gpn", "vbp2", source_way=1, drain_way=-1), "topn", True),
        ("XMFP2", side[2], plain("XMFP2", "gpn", "gnn", "vfp", source_way=1, drain_way=-1), "gpn", True),
        ("XR7", far[0], plain("XR7", "rtop", "rgp", "vbp2", source_way=1, drain_way=-1), "rtop", False),
        ("XRFP", far[1], plain("XRFP", "rgp", "rgn", "vfp", source_way=1, drain_way=-1), "rgp", False),
    ]
    well_low = well_high
    well_pins = []
    for name, x, (strips, gates), body, mirrored in wells:
        # the short cascodes' gate bars leave past the diffusion's outer end
        stub = {"vbp2": "right" if x > 0 else "left"}
        found, box = place(drawing, name, x, well_high - SIZES[name][1], strips, gates, mirrored, stub)
        inner = around([box], dx=1.0)
        well_low = min(well_low, inner[1])
        well_pins += found + [pin for pin in ring(drawing, *inner, "n", body) if pin.way > 0]
    well_bottom = Channel.below(drawing, well_low - 0.29 - 0.18 - 0.7,
                                ["vfp", "gnp", "gpp", "foldp", "rfold", "inn", "vss", "foldn", "gpn", "gnn",
                                 "rgp", "rgn"])
    link(well_pins, well_top, well_bottom)

    # nfets: bias, output, floating and cascode devices, sources down to the vss channel
    nfet_top = Channel.below(drawing, well_bottom.bottom - 1.0,
                             ["outp", "gnp", "gpp", "vfn", "foldp", "rfold", "rgn", "rgp", "vbn2", "qn", "vbpc",
                              "cmc", "rvbpc", "cmref", "ibias", "vbp1", "vbp2", "vfp", "vbpf", "foldn", "gpn",
                              "gnn", "outn"])
    nfet_ring_top = nfet_top.bottom - 0.7
    middle_y = nfet_ring_top - 0.29 - 1.05 - SIZES["XMB0"][1]
    control = shared(["rvbpc"] + ["vbpc"] * 4, "vss", {"rvbpc": "cmref", "vbpc": "cmc"})
    widths = [span("XMB4"), span("XMB12"), span("XMB11"), extent(len(control[1]), SIZES["XMC"][2])]
    bias = outward(widths, -1.5, 1.5)
    half = (bias[-1] + widths[-1] / 2) / 2
    bias = [x - half for x in bias]
    side = outward([span(name) for name in ("XM5", "XMFN", "XMON1")], half, 2.0)
    start = side[2] + span("XMON1") / 2
    left = outward([span(name) for name in ("XMB0", "XMB5", "XRON", "XR5", "XRFN")], start, 2.0)
    right = outward([span(name) for name in ("XMB1", "XMB7", "XMB13")], start, 2.0)
    row = [
        ("XRFN", -left[4], plain("XRFN", "rgn", "rgp", "vfn", source_way=1), False),
        ("XR5", -left[3], plain("XR5", "rfold", "rgn", "vbn2", source_way=1), False),
        ("XRON", -left[2], plain("XRON", "vss", "cmref", "rgn"), False),
        ("XMB5", -left[1], plain("XMB5", "vss", "vbp2", "ibias"), False),
        ("XMB0", -left[0], plain("XMB0", "vss", "ibias", "ibias"), False),
        ("XMON1", -side[2], plain("XMON1", "vss", "outp", "gnp"), False),
        ("XMFN", -side[1], plain("XMFN", "gnp", "gpp", "vfn", source_way=1), False),
        ("XM5", -side[0], plain("XM5", "foldp", "gnp", "vbn2", source_way=1), False),
        ("XMB4", bias[0], plain("XMB4", "vss", "vbn2", "vbn2"), False),
        ("XMB12", bias[1], plain("XMB12", "vss", "qn", "qn"), False),
        ("XMB11", bias[2], plain("XMB11", "qn", "vfn", "vfn", source_way=1), False),
        ("XMC", bias[3], control, False),
        ("XM6", side[0], plain("XM6", "foldn", "gnn", "vbn2", source_way=1), True),
        ("XMFN2", side[1], plain("XMFN2", "gnn", "gpn", "vfn", source_way=1), True),
        ("XMON2", side[2], plain("XMON2", "vss", "outn", "gnn"), True),
        ("XMB1", right[0], plain("XMB1", "vss", "vbp1", "ibias"), False),
        ("XMB7", right[1], plain("XMB7", "vss", "vfp", "ibias"), False),
        ("XMB13", right[2], plain("XMB13", "vss", "vbpf", "ibias"), False),
    ]
    boxes = []
    nfet_pins = []
    for name, x, (strips, gates), mirrored in row:
        found, box = place(drawing, name, x, middle_y, strips, gates, mirrored)
        nfet_pins += found
        boxes.append(box)
    vss_channel = Channel.below(drawing, middle_y - 0.8, ["vss"], wide=["vss"])

    # fold sinks interdigitated about the axis, the replica's sink at their end
    sink_y = vss_channel.bottom - 0.8 - SIZES["XM3"][1]
    sinks = shared(["foldp", "foldn"] * 4, "vss", {"foldp": "ibias", "foldn": "ibias"}, drain_way=-1, side=-1)
    half = extent(len(sinks[1]), SIZES["XM3"][2]) / 2
    sink = shared(["rfold"], "vss", {"rfold": "ibias"}, drain_way=-1, side=-1, lead=True)
    for name, x, (strips, gates) in (("XM3", 0, sinks), ("XRS", outward([span("XRS")], half, 1.0)[0], sink)):
        found, box = place(drawing, name, x, sink_y, strips, gates)
        nfet_pins += found
        boxes.append(box)
    nfet_box = enclose(drawing, boxes, nfet_ring_top - 0.29, "p", "vss", vss_channel)
    sink_channel = Channel.below(drawing, nfet_box[1] - 0.29 - 0.7, ["foldp", "foldn", "ibias", "rfold"])
    link(nfet_pins, nfet_top, vss_channel, sink_channel)

    # Miller capacitors beside the axis, nulling resistors outside them
    cap_top = sink_channel.bottom - 3.0
    inner = 12.5
    resistor_pins = {}
    for name, resistor, out, zero, gate, away in (("XCC1", "XRZ1", "outp", "zp", "gnp", -1),
                                                  ("XCC2", "XRZ2", "outn", "zn", "gnn", 1)):
        _, width, length = SIZES[name]
        box = mim(drawing, inner if away > 0 else -inner - width, cap_top - length, name)
        center = away * (inner + width + 4.5)
        head_top, head_bottom = hipo(drawing, center - 0.5, cap_top - 2.16 - SIZES[resistor][2], resistor, out, zero)
        resistor_pins[out] = head_top
        stack(drawing, head_top.x, head_top.y - 1.0)
        stack(drawing, head_bottom.x, head_bottom.y + 1.0, top=MET4)
        edge = box[0] + 0.1 if away > 0 else box[2] - 0.1
        drawing.box(MET4, head_bottom.x, head_bottom.y + 0.7, edge, head_bottom.y + 1.3)
        trunk(drawing, gate, away * (inner + 15.5), well_bottom, nfet_top, reach=box[3])

    # the replica's load and Miller capacitor between them, its nulling resistor beside them. The
    # Miller capacitor sits left of the load, so that its rgn trunk keeps the 1.34 um from the
    # load's MIM that unrelated metal3 needs.
    load = mim(drawing, -6.0, cap_top - SIZES["XRCL"][2], "XRCL")
    miller = mim(drawing, -8.2, load[1] - 2.5 - SIZES["XRCC"][2], "XRCC")
    head_top, head_bottom = hipo(drawing, 8.5, cap_top - 2.16 - SIZES["XRRZ"][2], "XRRZ", "cmref", "rz")
    stack(drawing, head_top.x, head_top.y - 1.0, top=MET4)
    drawing.box(MET4, load[2] - 0.1, head_top.y - 1.3, head_top.x, head_top.y - 0.7)
    stack(drawing, head_bottom.x, head_bottom.y + 1.0, top=MET4)
    drawing.box(MET4, miller[2] - 0.1, head_bottom.y + 0.7, head_bottom.x, head_bottom.y + 1.3)
    trunk(drawing, "rgn", miller[0] + 0.3, well_bottom, nfet_top, reach=miller[3])
    trunk(drawing, "vss", -3.5, well_bottom, vss_channel, reach=load[3])
    trunk(drawing, "cmref", head_top.x, top_channel, nfet_top, reach=head_top.y - 1.0)

    # trunks between channels; the p side's x mirrored for the n side
    paired = [
        ("gpp", "gpn", 20, [top_channel, well_top, well_bottom, nfet_top]),
        ("topp", "topn", 11, [source_channel, well_top]),
        ("foldp", "foldn", 6, [well_bottom, nfet_top, sink_channel]),
    ]
    for left_net, right_net, x, channels in paired:
        trunk(drawing, left_net, -x, *channels)
        trunk(drawing, right_net, x, *channels)
    for net in ("outp", "outn"):
        x = resistor_pins[net].x
        trunk(drawing, net, x, top_channel, nfet_top, reach=resistor_pins[net].y - 1.0)
    shared_trunks = [
        ("vbp2", -36, [top_channel, well_top, nfet_top]),
        ("vfp", -31, [well_top, well_bottom, nfet_top]),
        ("qp", -14, [top_channel, well_top]),
        ("rfold", -9, [well_bottom, nfet_top, sink_channel]),
        ("vbn2", -5, [top_channel, nfet_top]),
        ("vbpc", -2, [source_channel, nfet_top]),
        ("tail", 1, [top_channel, well_top]),
        ("ibias", 2.5, [nfet_top, sink_channel]),
        ("vfn", 4, [top_channel, nfet_top]),
        ("rtop", 13, [source_channel, well_top]),
        ("rtail", 15, [top_channel, well_top]),
        ("vbpf", 17, [source_channel, nfet_top]),
        ("rvbpc", 24, [source_channel, nfet_top]),
        ("vbp1", 30, [top_channel, nfet_top]),
        ("rgp", 34, [top_channel, well_top, well_bottom, nfet_top]),
    ]
    for net, x, channels in shared_trunks:
        trunk(drawing, net, x, *channels)

    drawing.check()
    channels = [top_channel, vdd_channel, source_channel, well_top, well_bottom, nfet_top, vss_channel,
                sink_channel]
    for channel in channels:
        channel.draw()
    # vbpc keeps its name in the extracted netlist, where the stability benches probe it
    for net in PORTS["ota1"].split() + ["vbpc"]:
        channel = next(channel for channel in channels if net in channel.tracks)
        drawing.label(MET2, channel.spans[net][0], channel.y(net), net)
    return drawing.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for build in (cmfb, ota1):
        cell = build()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(folder / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
