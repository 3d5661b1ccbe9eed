import math
import sys

import gdstk

GRID = 0.005

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "met3_label": (70, 5),
}

# finger row
GATE = 0.15
SD = 0.29
PITCH = SD + GATE
STRAP_GAP = 0.3
STRAP_MIN_WIDTH = 3.4

# block margins and channel
BLOCK_GAP = 6.0
MIN_BLOCK_WIDTH = 8.0
TRACK_GAP = 1.5

WIDE = 5.0
NARROW = 1.5
NETS = [
    ("vin", WIDE), ("x1", WIDE), ("x2", WIDE), ("lx", WIDE), ("y2", WIDE), ("y1", WIDE), ("gnd", WIDE),
    ("gt", WIDE), ("gm", WIDE), ("gb", WIDE), ("vm2", WIDE), ("vm1", WIDE),
    ("pa_on", NARROW), ("gm_down", NARROW), ("na_off", NARROW), ("gmy", WIDE), ("gmx", WIDE),
    ("gmcp", NARROW), ("gmcn", NARROW), ("gsense", NARROW), ("glow", NARROW), ("ghold", NARROW),
]
WIDTH = dict(NETS)

# name, kind, flavour, finger width, fingers per row, rows, drain, gate, source (also the body)
# the stacks and gmp have 10 um fingers: Magic extracts every finger as its own instance, and the kit's ff
# model of pfet_01v8_hvt between 4 and 6 um per instance gives twice the on-resistance of tt (nfet_01v8 at
# 5 um, 13 % more); rows stay within about 25 um so that every p diffusion is within 15 um of an n tap
DEVICES = [
    ("gtp", "p", "", 5, 50, 2, "gt", "pa_on", "vin"),
    ("gtn", "n", "dnw", 5, 12, 1, "gt", "pa_on", "vm2"),
    ("np1", "n", "dnw", 5, 20, 1, "x1", "gt", "vm2"),
    ("pa", "p", "hvt", 10, 29, 25, "x1", "gt", "vin"),
    ("pb", "p", "hvt", 10, 29, 25, "x2", "vm2", "x1"),
    ("np2", "n", "dnw", 5, 4, 1, "x2", "vm2", "gm"),
    ("pc", "p", "hvt", 10, 50, 19, "lx", "gm", "x2"),
    ("nc", "n", "dnw", 10, 50, 8, "lx", "gm", "y2"),
    ("pn2", "p", "", 5, 20, 1, "y2", "vm1", "gm"),
    ("nb", "n", "dnw", 10, 50, 8, "y2", "vm1", "y1"),
    ("pn1", "p", "", 5, 20, 1, "y1", "gb", "vm1"),
    ("na", "n", "", 10, 50, 8, "y1", "gb", "gnd"),
    ("gbp", "p", "", 5, 40, 2, "gb", "na_off", "vm1"),
    ("gbn", "n", "", 5, 40, 1, "gb", "na_off", "gnd"),
    ("guard", "n", "", 5, 50, 1, "gb", "ghold", "gnd"),
    ("grst", "n", "", 0.84, 1, 1, "gsense", "gb", "gnd"),
    ("gin", "n", "lvt", 4, 4, 1, "glow", "gsense", "gnd"),
    ("gip", "p", "", 4, 4, 1, "glow", "gsense", "vm1"),
    ("gon", "n", "", 5, 8, 1, "ghold", "glow", "gnd"),
    ("gop", "p", "", 5, 4, 1, "ghold", "glow", "vm1"),
    ("gmp", "p", "hvt", 10, 29, 4, "gmy", "gm_down", "vm2"),
    ("gmcp", "p", "", 5, 48, 6, "gm", "gmcp", "gmy"),
    ("gmn", "n", "dnw", 5, 48, 4, "gmx", "gm_down", "vm1"),
    ("gmcn", "n", "dnw", 5, 48, 4, "gm", "gmcn", "gmx"),
]

# name, top plate, bottom plate, side
CAPACITORS = [
    ("gsa", "lx", "gsense", 7.0),
    ("gsb", "gsense", "gnd", 8.7),
    ("track", "lx", "gm", 38.7),
    ("gdcn", "gmcn", "vm1", 70.7),
    ("gdcp", "gmcp", "vm1", 70.7),
]

# the clamp bias divider from vm2 to vm1, as segments in series: name, length, segments
RESISTORS = [("gbias1", 463.0, 12), ("gbias2", 154.0, 4), ("gbias3", 463.0, 12)]
RESISTOR_NODES = ["vm2", "gmcn", "gmcp", "vm1"]
RESISTOR_BODY = "vm2"
RESISTOR_PITCH = 1.5
RESISTOR_HEAD = 2.08


def snap(value):
    return round(value / GRID) * GRID


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def cut(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x, y, x + size, y + size)


def rect_box(cell, layer, box):
    rect(cell, layer, box.x0, box.y0, box.x1, box.y1)


def cut_array(cell, layer, box, size, space, margin):
    """Contacts or vias of one size filling a box, centred, with at least margin to its edges."""
    pitch = size + space
    columns = max(1, int((box.width - 2 * margin + space) // pitch))
    rows = max(1, int((box.height - 2 * margin + space) // pitch))
    x0 = math.ceil((box.x0 + (box.width - (columns * pitch - space)) / 2) / GRID - 1e-6) * GRID
    y0 = math.ceil((box.y0 + (box.height - (rows * pitch - space)) / 2) / GRID - 1e-6) * GRID
    for i in range(columns):
        for j in range(rows):
            cut(cell, layer, x0 + i * pitch, y0 + j * pitch, size)


def via_stack(cell, box, low, high):
    """Vias from metal low up to metal high over a box, with the metal of every level in between."""
    cuts = {1: ("via", 0.15, 0.17, 0.085), 2: ("via2", 0.2, 0.2, 0.085), 3: ("via3", 0.2, 0.2, 0.1)}
    for level in range(low, high):
        name, size, space, margin = cuts[level]
        cut_array(cell, name, box, size, space, margin)
    for level in range(low, high + 1):
        rect_box(cell, f"met{level}", box)


def tap_ring(cell, inner, width, implant):
    """A tap ring around a box, contacted up to metal1; returns its outer box."""
    outer = inner.grow(width)
    sides = [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
             Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
    for side in sides:
        rect_box(cell, "tap", side)
        rect_box(cell, "li", side)
        rect_box(cell, "met1", side)
        rect_box(cell, implant, side.grow(0.125))
        cut_array(cell, "licon", side, 0.17, 0.43, 0.12)
        cut_array(cell, "mcon", side, 0.17, 0.43, 0.06)
    return outer


def straps(finger, below):
    """Metal2 straps across a row, bottom to top, alternating source and drain."""
    span = finger + below
    count = max(2, int((span + STRAP_GAP) // 0.9))
    height = (span - (count - 1) * STRAP_GAP) / count
    result = []
    for index in range(count):
        y0 = snap(index * (height + STRAP_GAP))
        result.append(("s" if index % 2 == 0 else "d", y0, snap(y0 + height)))
    return result


ROW_CELLS = {}


def row_cell(kind, finger, count):
    """One row of fingers sharing a diffusion, with the source and drain straps on metal2."""
    key = (kind, finger, count)
    if key in ROW_CELLS:
        return ROW_CELLS[key]
    cell = gdstk.Cell(f"row_{kind}_{str(finger).replace('.', 'p')}_{count}")
    below = max(0.0, 2.7 - finger)
    base = below
    width = count * PITCH + SD
    rect(cell, "diff", 0, base, width, base + finger)

    # gates and their strap
    top = base + finger
    for index in range(count):
        x = index * PITCH + SD
        rect(cell, "poly", x, base - 0.13, x + GATE, top + 0.3)
        cut(cell, "licon", x - 0.01, top + 0.39, 0.17)
        cut(cell, "mcon", x - 0.01, top + 0.39, 0.17)
    strap_x0, strap_x1 = SD - 0.1, (count - 1) * PITCH + SD + GATE + 0.1
    rect(cell, "poly", strap_x0, top + 0.3, strap_x1, top + 0.65)
    rect(cell, "npc", strap_x0 - 0.1, top + 0.29, strap_x1 + 0.1, top + 0.66)
    rect(cell, "li", strap_x0, top + 0.31, strap_x1, top + 0.64)
    rect(cell, "met1", -1.4, top + 0.31, strap_x1, top + 0.64)

    # source and drain columns
    contacts = int((finger - 0.12 - 0.17) // 0.36) + 1
    first = snap(base + (finger - (0.17 + (contacts - 1) * 0.36)) / 2)
    strap_list = straps(finger, below)
    for column in range(count + 1):
        x = column * PITCH
        for index in range(contacts):
            y = first + index * 0.36
            cut(cell, "licon", x + 0.06, y, 0.17)
            cut(cell, "mcon", x + 0.06, y, 0.17)
        rect(cell, "li", x + 0.06, first - 0.08, x + 0.23, first + (contacts - 1) * 0.36 + 0.25)
        rect(cell, "met1", x + 0.015, 0, x + 0.275, top)
        net = "s" if column % 2 == 0 else "d"
        for strap_net, y0, y1 in strap_list:
            if strap_net == net:
                cut(cell, "via", x + 0.07, snap((y0 + y1) / 2 - 0.075), 0.15)
    strap_width = max(width, STRAP_MIN_WIDTH)
    for strap_net, y0, y1 in strap_list:
        rect(cell, "met2", 0, y0, strap_width, y1)
    result = (cell, width, top + 0.65, strap_list, strap_width)
    ROW_CELLS[key] = result
    return result


def draw_device(top, x, y, spec):
    """A device as rows of fingers in its own well and ring; returns its outer box and pads by net."""
    name, kind, flavour, finger, count, rows, drain, gate, source = spec
    cell, row_width, row_height, strap_list, strap_width = row_cell(kind, finger, count)
    pitch = snap(row_height + 0.6)
    rows_height = rows * pitch - 0.6
    block_width = max(strap_width, MIN_BLOCK_WIDTH)
    origin_x, origin_y = snap(x), snap(y)
    for row in range(rows):
        top.add(gdstk.Reference(cell, (origin_x, snap(origin_y + row * pitch))))

    def local(x0, y0, x1, y1):
        return Box(origin_x + x0, origin_y + y0, origin_x + x1, origin_y + y1)

    below = max(0.0, 2.7 - finger)
    diffusion = local(0, below, row_width, (rows - 1) * pitch + below + finger)
    rect_box(top, "nsdm" if kind == "n" else "psdm", diffusion.grow(0.125))
    if flavour == "hvt":
        rect_box(top, "hvtp", local(-0.2, below - 0.35, row_width + 0.2, rows_height + 0.2))
    if flavour == "lvt":
        rect_box(top, "lvtn", local(-0.2, below - 0.35, row_width + 0.2, rows_height + 0.2))

    # source and drain combs on metal3
    source_bar = local(0, -2.2, block_width, -1.0)
    drain_bar = local(0, rows_height + 1.0, block_width, rows_height + 2.2)
    rect_box(top, "met3", source_bar)
    rect_box(top, "met3", drain_bar)
    finger_x = 0.6
    index = 0
    while finger_x + 0.4 <= strap_width + 1e-9:
        net = "s" if index % 2 == 0 else "d"
        if net == "s":
            rect_box(top, "met3", local(finger_x - 0.4, -2.2, finger_x + 0.4, rows_height + 0.1))
        else:
            rect_box(top, "met3", local(finger_x - 0.4, -0.1, finger_x + 0.4, rows_height + 2.2))
        for row in range(rows):
            for strap_net, y0, y1 in strap_list:
                if strap_net != net:
                    continue
                middle = snap(row * pitch + (y0 + y1) / 2)
                for dx in (-0.3, 0.1):
                    cut(top, "via2", origin_x + finger_x + dx, origin_y + middle - 0.1, 0.2)
        finger_x += 1.6
        index += 1

    # gate spine up to its pad
    gate_pad = local(-2.2, rows_height + 1.0, -0.6, rows_height + 2.2)
    rect_box(top, "met1", local(-1.4, below + finger + 0.31, -0.9, rows_height + 2.2))
    via_stack(top, gate_pad, 1, 3)

    # tap ring tied to the source
    content = local(-2.2, -2.2, block_width, rows_height + 2.2)
    ring = tap_ring(top, content.grow(0.5), 0.6, "psdm" if kind == "n" else "nsdm")
    tie_x = 0.3
    while tie_x + 0.6 <= block_width:
        rect_box(top, "met2", local(tie_x, -3.3, tie_x + 0.6, -1.0))
        cut_array(top, "via", local(tie_x, -3.3, tie_x + 0.6, -2.7), 0.15, 0.17, 0.085)
        cut_array(top, "via2", local(tie_x, -1.9, tie_x + 0.6, -1.3), 0.2, 0.2, 0.085)
        tie_x += 3.0
    outer = ring.grow(0.125)
    pads = [(drain, drain_bar, Box(drain_bar.x0 + 0.3, 0, drain_bar.x0 + block_width / 2 - 0.3, 0)),
            (source, source_bar, Box(source_bar.x0 + block_width / 2 + 0.3, 0, source_bar.x1 - 0.3, 0)),
            (gate, gate_pad, Box(gate_pad.x0, 0, gate_pad.x1, 0))]
    if kind == "p":
        outer = ring.grow(0.3)
        rect_box(top, "nwell", outer)
    if flavour == "dnw":
        well_inner = ring.grow(0.7)
        rect_box(top, "dnwell", well_inner.grow(1.1))
        outer = well_inner.grow(1.6)
        for side in (Box(outer.x0, outer.y0, outer.x1, well_inner.y0), Box(outer.x0, well_inner.y1, outer.x1, outer.y1),
                     Box(outer.x0, well_inner.y0, well_inner.x0, well_inner.y1),
                     Box(well_inner.x1, well_inner.y0, outer.x1, well_inner.y1)):
            rect_box(top, "nwell", side)
        guard = tap_ring(top, well_inner.grow(0.45), 0.6, "nsdm")
        guard_pad = Box(ring.x1 + 0.3, guard.y1 - 0.6, guard.x1, guard.y1)
        via_stack(top, guard_pad, 1, 3)
        pads.append(("vin", guard_pad, Box(guard_pad.x0, 0, guard_pad.x1, 0)))
    return outer, pads


def draw_capacitor(top, x, y, spec):
    name, top_net, bottom_net, side = spec
    capm = Box(x, y, x + side, y + side)
    rect_box(top, "capm", capm)
    tab = min(4.0, side / 2 - 1.0)
    plate = capm.grow(0.2)
    rect_box(top, "met3", plate)
    bottom_pad = Box(capm.x1 - tab, capm.y1 + 1.5, capm.x1 + 0.2, capm.y1 + 3.0)
    rect_box(top, "met3", Box(bottom_pad.x0, plate.y1 - 0.1, bottom_pad.x1, bottom_pad.y1))
    rect_box(top, "met4", capm.grow(-0.2))
    cut_array(top, "via3", capm.grow(-0.4), 0.2, 1.0, 0.0)
    top_pad = Box(capm.x0 + 0.2, capm.y1 - 1.5, capm.x0 + 0.2 + tab, capm.y1 - 0.2)
    pads = [(top_net, top_pad, Box(top_pad.x0, 0, top_pad.x1, 0), False),
            (bottom_net, bottom_pad, Box(bottom_pad.x0 + 0.1, 0, bottom_pad.x1 - 0.1, 0), True)]
    return plate.union(bottom_pad), pads


def draw_resistors(top, x, y):
    segments = []
    for name, length, count in RESISTORS:
        segments += [snap(length / count)] * count
    ends = [0]
    total = 0
    for name, length, count in RESISTORS:
        total += count
        ends.append(total)
    head = RESISTOR_HEAD
    for index, body in enumerate(segments):
        cx = x + index * RESISTOR_PITCH
        y0, y1 = y, y + body
        rect(top, "polyres", cx - 0.175, y0, cx + 0.175, y1)
        rect(top, "poly", cx - 0.175, y0 - head, cx + 0.175, y1 + head)
        for inner in (y0 - 2.0, y1):
            rect(top, "licon", cx - 0.095, inner, cx + 0.095, inner + 2.0)
            rect(top, "li", cx - 0.175, inner - 0.08, cx + 0.175, inner + 2.08)
            cut_array(top, "mcon", Box(cx - 0.085, inner, cx + 0.085, inner + 2.0), 0.17, 0.19, 0.0)
            rect(top, "met1", cx - 0.125, inner - 0.055, cx + 0.125, inner + 2.05)
    tallest = max(segments)
    span = Box(x - 0.175, y - head, x + (len(segments) - 1) * RESISTOR_PITCH + 0.175, y + tallest + head)
    rect_box(top, "rpm", span.grow(0.46, 0.2))
    rect_box(top, "psdm", span.grow(0.11))
    rect_box(top, "npc", span.grow(0.095))

    # series links, alternately at the top and the bottom
    for index in range(len(segments) - 1):
        cx = x + index * RESISTOR_PITCH
        if index % 2 == 0:
            level = y + min(segments[index], segments[index + 1]) + head - 0.5
        else:
            level = y - head + 0.05
        rect(top, "met1", cx - 0.125, level, cx + RESISTOR_PITCH + 0.125, level + 0.45)

    # taps on metal2 risers to pads above
    ring_inner = span.grow(2.5)
    pads = []
    for node, end in zip(RESISTOR_NODES, ends):
        index = end - 1 if end == len(segments) else end
        cx = x + index * RESISTOR_PITCH
        riser_x = cx + 0.75 if end == len(segments) else cx - 0.75
        level = y - head + 0.05
        rect(top, "met1", min(cx, riser_x) - 0.3, level, max(cx, riser_x) + 0.3, level + 0.45)
        cut(top, "via", riser_x - 0.075, level + 0.15, 0.15)
        pad = Box(riser_x - 0.8, ring_inner.y1 + 2.5, riser_x + 0.8, ring_inner.y1 + 3.7)
        rect(top, "met2", riser_x - 0.2, level + 0.06, riser_x + 0.2, pad.y1)
        via_stack(top, Box(riser_x - 0.2, pad.y0, riser_x + 0.2, pad.y1), 2, 3)
        rect_box(top, "met3", pad)
        pads.append((node, pad, Box(riser_x - 0.6, 0, riser_x + 0.6, 0)))
    ring = tap_ring(top, ring_inner, 0.6, "nsdm")
    well = ring.grow(0.3)
    rect_box(top, "nwell", well)
    body_pad = Box(ring.x0, ring.y1 - 0.6, ring.x0 + 1.4, ring.y1)
    via_stack(top, body_pad, 1, 3)
    pads.append((RESISTOR_BODY, body_pad, Box(body_pad.x0, 0, body_pad.x1, 0)))
    outer = well
    for _, pad, _ in pads:
        outer = outer.union(pad)
    return outer, pads


def drop(top, pad, net, span, track, pad_vias=True):
    """A metal4 drop from a block's pad to its net's track, with via3 at the track and, unless the pad is on
    metal4, at the pad."""
    width = min(WIDTH[net], span.width)
    x0 = snap((span.x0 + span.x1) / 2 - width / 2)
    x1 = x0 + snap(width)
    y0 = min(pad.y0, track.y0)
    y1 = max(pad.y1, track.y1)
    rect(top, "met4", x0, y0, x1, y1)
    for end in (pad, track) if pad_vias else (track,):
        landing = Box(max(x0, end.x0), end.y0, min(x1, end.x1), end.y1)
        cut_array(top, "via3", landing, 0.2, 0.2, 0.1)


def build(path):
    library = gdstk.Library("tavstack", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("bridge")
    blocks = []
    x = 0.0
    for spec in DEVICES:
        extent, _ = draw_device(gdstk.Cell("extent"), 0.0, 0.0, spec)
        outer, pads = draw_device(top, x - extent.x0, -extent.y0, spec)
        blocks.append((outer, [pad + (True,) for pad in pads]))
        x = snap(outer.x1 + BLOCK_GAP)
    for spec in CAPACITORS:
        outer, pads = draw_capacitor(top, x + 0.2, 0.2, spec)
        blocks.append((outer, pads))
        x = snap(outer.x1 + BLOCK_GAP)
    outer, pads = draw_resistors(top, x + 4.0, 8.0)
    blocks.append((outer, [pad + (True,) for pad in pads]))
    right = outer.x1

    # channel of tracks above every block
    level = max(outer.y1 for outer, _ in blocks) + 4.0
    tracks = {}
    number, texttype = LAYER["met3_label"]
    for net, width in NETS:
        track = Box(-2.0, level, right + 2.0, level + width)
        rect_box(top, "met3", track)
        top.add(gdstk.Label(net, (snap(track.x0 + 1.0), snap(track.y0 + width / 2)), layer=number, texttype=texttype))
        tracks[net] = track
        level += width + TRACK_GAP

    for outer, pads in blocks:
        for net, pad, span, pad_vias in pads:
            drop(top, pad, net, span, tracks[net], pad_vias)

    library.add(top, *[entry[0] for entry in ROW_CELLS.values()])
    library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bridge.gds")
