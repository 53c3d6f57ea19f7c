#!/usr/bin/env python3
import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "layout"))

import gen_array  # noqa: E402
from layers import lookup  # noqa: E402

LAYERS = lookup(["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing",
                 "Metal1.drawing", "Metal1.pin", "Via1.drawing", "Metal2.drawing",
                 "Metal2.pin", "Via2.drawing", "Metal3.drawing", "Metal3.pin"])

# all sizes in nm
COLUMNS = 5
ROWS = 83
CENTRE_ROW = ROWS // 2
CENTRE_COLUMN = COLUMNS // 2
GAP = 180
BOUNDARY = 900
SLOT = 3 * 9000 + 2 * GAP + BOUNDARY
STRIP = 1000
REGION = 1000
ROW_PITCH = STRIP + REGION
SIDE_GATE = 9000
CONTACT = 160
CONTACT_PITCH = 340
PAD = 130
LINE = 260
LINE_PITCH = 500
EDGE_LINE = 700
BAR = 2000
TRACK_BASE = 1100
TRACK_PITCH = 600
TRACK = 300
RAIL_TOP = 500
RAIL_BOTTOM = 1300
DEVICE_SPACE = 800
CHANNEL_MARGIN = 1500

# Each row of the fractional group above the centre holds first halves, listed as
# (stack, first column, gates per column of the first half, gates per mirrored column of
# the second half). A stack with an odd count puts its odd gate in the centre column, so its
# centroid is exact across the array and off by one gate's share vertically.
FRACTION_PLAN = [
    [("half5", 0, [2, 1], [2, 1]), ("trim5_0", 2, [2, 3, 3], [1, 3, 3])],
    [("half6", 0, [2, 1], [2, 1]), ("trim6_0", 2, [2, 3, 3], [1, 3, 3])],
    [("half7", 0, [2, 1], [2, 1]), ("trim7_0", 2, [2, 3, 3], [1, 3, 3])],
    [("trim5_1", 0, [2, 2], [2, 2]), ("trim6_1", 3, [2, 2], [2, 2])],
    [("trim7_1", 0, [2, 2], [2, 2]), ("trim5_2", 2, [2], [2])],
    [("trim6_2", 2, [2], [2])],
    [("trim7_2", 2, [2], [2])],
    [("trim5_3", 2, [1], [1])],
    [("trim6_3", 2, [1], [1])],
    [("trim7_3", 2, [1], [1])],
    [("round", 0, [3, 3, 3, 3, 3], [3, 3, 3, 3, 3])],
]
FRACTION_FIRST_ROW = 2

Segment = namedtuple("Segment", "left right lengths owner width", defaults=[STRIP])


def nm(value_um):
    return int(round(value_um * 1000))


def snap(value):
    return int(5 * round(value / 5))


def mirror(row, column):
    return ROWS - 1 - row, COLUMNS - 1 - column


def gap_x(gap):
    return gap * SLOT


def link_net(name):
    return f"{name}_link"


def fraction_slots():
    """Segments of the fractional group, every first half point-symmetric to its second."""
    sources = {source.name: source for source in gen_array.stacks()
               if source.kind not in ("unit", "string", "dummy")}
    slots = {}
    for offset, runs in enumerate(FRACTION_PLAN):
        row = CENTRE_ROW + FRACTION_FIRST_ROW + offset
        for name, first, counts, second in runs:
            source = sources.pop(name)
            assert sum(counts) + sum(second) == source.count, name
            columns = list(range(first, first + len(counts)))
            length = nm(source.length)
            # the link sits at the end nearest the centre column, the top at the far end
            inner_right = columns[-1] < CENTRE_COLUMN or len(columns) == COLUMNS
            order = columns if inner_right else list(reversed(columns))
            count_of = dict(zip(columns, counts))
            second_of = dict(zip(columns, second))
            nodes = [source.top] + [f"{name}_a{i}" for i in range(1, len(order))] \
                + [link_net(name)]
            back = [link_net(name)] + [f"{name}_b{i}" for i in range(1, len(order))] + ["VSS"]
            for i, column in enumerate(order):
                near, far = nodes[i], nodes[i + 1]
                left, right = (near, far) if inner_right else (far, near)
                slots[row, column] = Segment(left, right, [length] * count_of[column], name,
                                             nm(source.width))
                # the second half runs from the link back out, rotated half a turn
                near, far = back[len(order) - 1 - i], back[len(order) - i]
                mirrored_left, mirrored_right = (near, far) if inner_right else (far, near)
                slots[mirror(row, column)] = Segment(mirrored_left, mirrored_right,
                                                     [length] * second_of[column], name,
                                                     nm(source.width))
    assert not sources, f"fractional sources not placed: {sorted(sources)}"
    return slots


def spread(pairs_per_cell, positions):
    """Hands out symmetric pairs so that each cell's share grows evenly with radius."""
    total = sum(pairs_per_cell.values())
    given = {cell: 0 for cell in pairs_per_cell}
    order = []
    for i in range(total):
        lag = {cell: count * (i + 1) / total - given[cell]
               for cell, count in pairs_per_cell.items() if given[cell] < count}
        cell = max(lag, key=lambda c: (lag[c], pairs_per_cell[c]))
        given[cell] += 1
        order.append(cell)
    return dict(zip(positions, order))


def string_slots(taken):
    """Segments of the strings of cells 0 to 4. A unit puts one string across columns 0 and 1
    of a row and the other, turned half a turn, across columns 3 and 4 of the mirrored row,
    so every unit is point-symmetric on its own."""
    rows = [r for r in range(ROWS) if (r, 0) not in taken and (r, 1) not in taken]
    rows.sort(key=lambda r: (abs(r - CENTRE_ROW), r))
    units = {str(k): gen_array.BINARY_UNITS[k] for k in gen_array.STRING_CELLS}
    positions = {CENTRE_ROW: "0"}
    units["0"] -= 1
    rows.remove(CENTRE_ROW)
    count = sum(units.values())
    assert len(rows) >= count, "too few free rows for the strings"
    positions.update(spread({cell: n for cell, n in units.items() if n}, rows[:count]))

    half = gen_array.STRING_STACK // 2
    length = [nm(gen_array.STRING_LENGTH)] * half
    index = {cell: 0 for cell in positions.values()}
    slots = {}
    for row, cell in sorted(positions.items()):
        tail = f"tail{cell}"
        first, second = (f"{string.name}_{half}"
                         for string in gen_array.strings(cell, index[cell]))
        index[cell] += 1
        slots[row, 0] = Segment(tail, first, length, cell)
        slots[row, 1] = Segment(first, "VSS", length, cell)
        slots[ROWS - 1 - row, 3] = Segment("VSS", second, length, cell)
        slots[ROWS - 1 - row, 4] = Segment(second, tail, length, cell)
    return slots


def main_grid(taken=None):
    """Cell of each single-stack slot; every cell is point-symmetric about the centre slot,
    which holds the calibration unit, and the outermost slots hold the grid's dummies."""
    if taken is None:
        taken = fraction_slots()
        taken.update(string_slots(taken))
    units = {str(k): count for k, count in enumerate(gen_array.BINARY_UNITS)
             if k not in gen_array.STRING_CELLS}
    slots = {(CENTRE_ROW, CENTRE_COLUMN): "cal"}
    pairs = [(r, c) for r in range(ROWS) for c in range(COLUMNS)
             if (r, c) < mirror(r, c) and (r, c) not in taken]
    pairs.sort(key=lambda p: (math.hypot((p[0] - CENTRE_ROW) * ROW_PITCH,
                                         (p[1] - CENTRE_COLUMN) * SLOT),
                              math.atan2(p[0] - CENTRE_ROW, p[1] - CENTRE_COLUMN)))
    wanted = {cell: count // 2 for cell, count in units.items()}
    dummies = gen_array.GRID_DUMMIES // 2
    assert sum(wanted.values()) + dummies == len(pairs), "unit slots and units differ in number"
    placed = spread(wanted, pairs[:len(pairs) - dummies])
    placed.update({pair: "dummy" for pair in pairs[len(pairs) - dummies:]})
    for (r, c), cell in placed.items():
        slots[r, c] = cell
        slots[mirror(r, c)] = cell
    return slots


def tail_on_left(row, column):
    """Neighbouring units of a row share their source; the centre column turns with the row."""
    if column == CENTRE_COLUMN:
        return row <= CENTRE_ROW
    return column in (0, 3)


def plan():
    """Segment of every slot of the grid."""
    slots = fraction_slots()
    slots.update(string_slots(slots))
    unit = [nm(gen_array.UNIT_LENGTH)] * gen_array.UNIT_STACK
    for (r, c), cell in main_grid(slots).items():
        tail = "VSS" if cell == "dummy" else f"tail{cell}"
        ends = (tail, "VSS") if tail_on_left(r, c) else ("VSS", tail)
        slots[r, c] = Segment(*ends, unit, cell)
    return slots


def centroid(segments):
    """Gate-area centroid of segments given as ((row, column), Segment), in um from the centre."""
    total = x_sum = y_sum = 0.0
    for (r, c), segment in segments:
        for x, length in gate_positions(c, segment.lengths):
            total += length
            x_sum += length * (x + length / 2 - gap_x(CENTRE_COLUMN) - SLOT / 2)
            y_sum += length * (r - CENTRE_ROW) * ROW_PITCH
    return x_sum / total / 1000, y_sum / total / 1000


def gate_positions(column, lengths):
    total = sum(lengths) + GAP * (len(lengths) - 1)
    x = snap(gap_x(column) + SLOT / 2 - total / 2)
    found = []
    for length in lengths:
        found.append((x, length))
        x += length + GAP
    return found


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.stubs = {}
        self.gate_pins = []

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.Text(text, db.Trans(x, y)))

    def contact_column(self, cx, y0, y1):
        count = max(1, (y1 - y0 - 140 + 180) // CONTACT_PITCH)
        span = count * CONTACT + (count - 1) * 180
        start = (y0 + y1 - span) // 2
        for i in range(count):
            bottom = start + i * CONTACT_PITCH
            self.box("Cont.drawing", cx - 80, bottom, cx + 80, bottom + CONTACT)
        return start, start + span

    def via1(self, x, y):
        self.box("Via1.drawing", x - 95, y - 95, x + 95, y + 95)

    def via2(self, x, y):
        self.box("Via2.drawing", x - 95, y - 95, x + 95, y + 95)

    def poly_contact(self, x, y):
        self.box("Cont.drawing", x - 80, y - 80, x + 80, y + 80)

    def stub(self, net, x, y_bottom, row):
        """M1 from a pad up to the row's track of its net, with the via onto it."""
        self.stubs.setdefault((row, net), []).append((x, y_bottom))

    def fingers(self, x0, y0, width, lengths, nets, gate_net=None, row=None):
        """Active strip with a contact in every diffusion; nets name each diffusion."""
        narrow = width < 300
        end = 370 if narrow else 340
        inner = 440 if narrow else 380
        x1 = x0 + 2 * end + sum(lengths) + inner * (len(lengths) - 1)
        middle = y0 + width // 2
        self.box("Activ.drawing", x0, y0, x1, y0 + width)
        top = y0 + max(width, width // 2 + 150)
        spine = top + 200
        diffusion = [x0 + 150]
        gate = x0 + end
        for i, length in enumerate(lengths):
            self.box("GatPoly.drawing", gate, y0 - 180, gate + length, spine)
            gate += length
            if i < len(lengths) - 1:
                diffusion.append(gate + inner // 2)
                gate += inner
        diffusion.append(x1 - 150)
        self.box("GatPoly.drawing", x0 + end, spine, x1 + 600, spine + 300)
        for cx in diffusion:
            if narrow:
                self.box("Activ.drawing", cx - 150, middle - 150, cx + 150, middle + 150)
                bottom, upper = middle - 80, middle + 80
                self.box("Cont.drawing", cx - 80, bottom, cx + 80, upper)
            else:
                bottom, upper = self.contact_column(cx, y0, y0 + width)
            self.box("Metal1.drawing", cx - PAD, bottom - 50, cx + PAD, upper + 50)
        for cx, net in zip(diffusion, nets):
            self.stub(net, cx, y0 + 30 if not narrow else middle - 130, row)
        gx = x1 + 380
        self.box("Cont.drawing", gx - 80, spine + 70, gx + 80, spine + 230)
        if gate_net == "vcas":
            self.stub("vcas", gx, spine + 20, row)
        else:
            # pads sized for the minimum areas of Metal1 and Metal2
            self.box("Metal1.drawing", gx - PAD, spine + 20, gx + PAD, spine + 420)
            self.via1(gx, spine + 220)
            self.box("Metal2.drawing", gx - 150, spine - 30, gx + 150, spine + 470)
            self.via2(gx, spine + 220)
            self.gate_pins.append((gate_net, gx, spine + 470))
        return x0, gx + PAD

    def rail(self, x0, x1, y0):
        self.box("Metal1.drawing", x0, y0 - RAIL_BOTTOM, x1, y0 - RAIL_TOP)
        self.box("Activ.drawing", x0 + 200, y0 - 1050, x1 - 200, y0 - 750)
        self.box("pSD.drawing", x0 + 100, y0 - 1150, x1 - 100, y0 - 650)
        for x in range(x0 + 400, x1 - 400, 1000):
            self.box("Cont.drawing", x, y0 - 980, x + CONTACT, y0 - 820)

    def tie(self, x0, x1, y):
        """Substrate tie across the array in a region starting at y, with its Metal1 rail."""
        self.box("pSD.drawing", x0 - 50, y + 300, x1 + 50, y + 700)
        self.box("Activ.drawing", x0, y + 350, x1, y + 650)
        self.box("Metal1.drawing", x0, y + 350, x1, y + 650)
        for x in range(x0 + 200, x1 - 300, 1000):
            self.box("Cont.drawing", x, y + 420, x + CONTACT, y + 580)


def stack_regions():
    """Regions from the bottom: ties, strips (grid rows or dummy rows) and gate spines."""
    regions = [("spine", "dummy"), ("strip", "bottom"), ("tie", None)]
    groups = [[r, r + 1] for r in range(0, CENTRE_ROW - 1, 2)]
    groups.append([CENTRE_ROW - 1, CENTRE_ROW, CENTRE_ROW + 1])
    groups += [[r, r + 1] for r in range(CENTRE_ROW + 2, ROWS, 2)]
    for group in groups:
        for i, row in enumerate(group):
            if i:
                regions.append(("spine", "vbn"))
            regions.append(("strip", row))
        regions.append(("tie", None))
    regions += [("strip", "top"), ("spine", "dummy")]
    return regions, groups


def draw(output):
    segments = plan()
    drawing = Drawing("lc_array")
    box = drawing.box
    grid_right = COLUMNS * SLOT
    side = SIDE_GATE + BOUNDARY // 2 + 340
    x_left = -side - 300
    x_right = grid_right + side + 300
    bar = (x_left - BAR, x_left)

    # switch row, channel tracks above it
    channel_nets = (["SUM", "DUMP", "vcas", "common"]
                    + [f"tail{k}" for k in range(8)] + ["tailcal", "tailrnd"]
                    + [f"trim{k}_{j}" for k in gen_array.TRIMMED_CELLS
                       for j in range(gen_array.TRIM_BITS)] + ["vbn"])
    switch_width = max(nm(device.width) if device.fingers == 1
                       else nm(device.width / device.fingers)
                       for device in gen_array.switch_devices())
    switch_y = RAIL_BOTTOM + 2000
    track_base = switch_y + switch_width + TRACK_BASE
    track_y = {net: track_base + k * TRACK_PITCH for k, net in enumerate(channel_nets)}
    drawing.rail(bar[0], x_right, switch_y)
    x = x_left + 500
    for device in gen_array.switch_devices():
        fingers = device.fingers
        finger = nm(device.width / fingers)
        nets = [device.source if i % 2 == 0 else device.drain for i in range(fingers + 1)]
        _, x_end = drawing.fingers(x, switch_y, finger, [nm(device.length)] * fingers, nets,
                                   gate_net=device.gate, row="switch")
        x = x_end + DEVICE_SPACE
    assert x < x_right, f"the switch row ends at {x}, past the array's {x_right}"
    switch_end = x

    # regions of the grid
    regions, groups = stack_regions()
    base = track_y["vbn"] + TRACK // 2 + CHANNEL_MARGIN
    region_y = [base + i * REGION for i in range(len(regions))]
    strip_y, spine_y, tie_y = {}, [], []
    for (kind, what), y in zip(regions, region_y):
        if kind == "strip":
            strip_y[what] = y
        elif kind == "spine":
            spine_y.append((y, what))
        else:
            tie_y.append(y)
    top_y = region_y[-1] + REGION

    for y in tie_y:
        drawing.tie(bar[0], x_right - 200, y)
    box("Metal1.drawing", bar[0], switch_y - RAIL_BOTTOM, bar[1], top_y - 350)
    box("Metal1.pin", bar[0], switch_y - RAIL_BOTTOM, bar[1], switch_y - RAIL_BOTTOM + 2000)
    drawing.label("Metal1.pin", "VSS", (bar[0] + bar[1]) // 2, switch_y - RAIL_BOTTOM + 1000)

    def spine_of(y_strip, above):
        return y_strip + STRIP if above else y_strip - REGION

    def has_spine(row, above):
        y = spine_of(strip_y[row], above)
        return any(s == y for s, _ in spine_y)

    def tie_side(row):
        """+1 when the strip's tie lies above it, -1 below, 0 for the centre strip."""
        y = strip_y[row]
        if y + STRIP in tie_y:
            return 1
        if y - REGION in tie_y:
            return -1
        return 0

    # dummy rows: every gate, diffusion and spine on VSS
    dummy_lengths = [nm(gen_array.UNIT_LENGTH)] * gen_array.UNIT_STACK
    for name in ("bottom", "top"):
        y = strip_y[name]
        above = has_spine(name, True)
        spine = spine_of(y, above)
        box("Activ.drawing", -side, y, grid_right + side, y + STRIP)
        gates = [(-BOUNDARY // 2 - SIDE_GATE, SIDE_GATE),
                 (grid_right + BOUNDARY // 2, SIDE_GATE)]
        # one gate over each slot, so that every dummy has both ends on VSS
        for c in range(COLUMNS):
            gates += gate_positions(c, [sum(dummy_lengths) + GAP * (len(dummy_lengths) - 1)])
        for gx, length in gates:
            low, high = (y - 180, spine + 700) if above else (spine + 300, y + STRIP + 180)
            box("GatPoly.drawing", gx, low, gx + length, high)
        box("GatPoly.drawing", -BOUNDARY // 2 - SIDE_GATE, spine + 300,
            grid_right + BOUNDARY // 2 + SIDE_GATE, spine + 700)
        contacts = [-side + 150, grid_right + side - 150]
        contacts += [gap_x(g) for g in range(COLUMNS + 1)]
        rail = y + STRIP + 500 if not above else y - REGION + 500
        for cx in contacts:
            drawing.contact_column(cx, y, y + STRIP)
            box("Metal1.drawing", cx - PAD, min(y + 30, rail), cx + PAD, max(y + 970, rail))
        for gx in range(-SIDE_GATE, grid_right + SIDE_GATE, 2000):
            drawing.poly_contact(gx, spine + 500)
        box("Metal1.drawing", bar[0], spine + 350, grid_right + SIDE_GATE, spine + 650)

    # grid strips
    pads = {}
    for row in range(ROWS):
        y = strip_y[row]
        below, above = has_spine(row, False), has_spine(row, True)
        low = spine_of(y, False) + 300 if below else y - 180
        high = spine_of(y, True) + 700 if above else y + STRIP + 180
        row_segments = [segments[row, c] for c in range(COLUMNS)]
        for c, segment in enumerate(row_segments):
            for gx, length in gate_positions(c, segment.lengths):
                box("GatPoly.drawing", gx, low, gx + length, high)

        # A wider segment grows toward its spine, where the gates run on anyway.
        grow_low = 0 if above else 1

        # actives merge where neighbouring ends carry one net and one width
        def merged(c):
            return (row_segments[c].right == row_segments[c + 1].left
                    and row_segments[c].width == row_segments[c + 1].width)

        start = 0
        for c in range(COLUMNS):
            if c == COLUMNS - 1 or not merged(c):
                extra = row_segments[c].width - STRIP
                box("Activ.drawing", gap_x(start) + 110, y - extra * grow_low,
                    gap_x(c + 1) - 110, y + STRIP + extra * (1 - grow_low))
                start = c + 1
        for g in range(COLUMNS + 1):
            left = row_segments[g - 1].right if g > 0 else None
            right = row_segments[g].left if g < COLUMNS else None
            if left is not None and right is not None and merged(g - 1):
                ends = [(gap_x(g), left, "merged")]
            else:
                ends = [(gap_x(g) - 260, left, "left"), (gap_x(g) + 260, right, "right")]
            for cx, net, where in ends:
                if net is None:
                    continue
                drawing.contact_column(cx, y, y + STRIP)
                box("Metal1.drawing", cx - PAD, y + 30, cx + PAD, y + 970)
                pads[row, g, where] = (cx, net)

    # side dummies: one gate of unit length at each end of every strip, on VSS
    for group in groups:
        y0 = strip_y[group[0]]
        y1 = strip_y[group[-1]] + STRIP
        for x_gate, x_active in ((-BOUNDARY // 2 - SIDE_GATE, -side),
                                 (grid_right + BOUNDARY // 2, grid_right + 110)):
            box("GatPoly.drawing", x_gate, y0 - 180, x_gate + SIDE_GATE, y1 + 180)
            for row in group:
                y = strip_y[row]
                box("Activ.drawing", x_active, y, x_active + side - 110, y + STRIP)
                for cx in (x_active + 150, x_active + side - 110 - 150):
                    drawing.contact_column(cx, y, y + STRIP)
            for row in group[1:]:
                drawing.poly_contact(x_gate + SIDE_GATE // 2, strip_y[row] - 500)
            box("Metal1.drawing", x_active + 20, y0 - REGION + 350,
                x_active + side - 110 - 20, y1 + 650)

    # gate spines of the grid, strapped on Metal1
    # The centre strip has no tie of its own, so its VSS pads cross the spine below on
    # Metal1 to the pads of the strip underneath, which are VSS at the same places.
    first_spine = strip_y[CENTRE_ROW] - REGION
    crossings = [cx for (row, _, _), (cx, net) in pads.items()
                 if row == CENTRE_ROW and net == "VSS"]
    underneath = {cx for (row, _, _), (cx, net) in pads.items()
                  if row == CENTRE_ROW - 1 and net == "VSS"}
    assert set(crossings) <= underneath, "a VSS pad of the centre strip has no VSS below it"
    grid_spines = [y for y, what in spine_y if what == "vbn"]
    for y in grid_spines:
        box("GatPoly.drawing", BOUNDARY // 2, y + 300, grid_right - BOUNDARY // 2, y + 700)
        cuts = sorted(crossings) if y == first_spine else []
        pieces, x = [], BOUNDARY // 2
        for cut in cuts:
            pieces.append((x, cut - PAD - 180))
            x = cut + PAD + 180
        pieces.append((x, grid_right - BOUNDARY // 2))
        for x0, x1 in pieces:
            box("Metal1.drawing", x0, y + 350, x1, y + 650)
            for cx in range(x0 + 300, x1 - 200, SLOT // 4):
                drawing.poly_contact(cx, y + 500)
        for cut in cuts:
            box("Metal1.drawing", cut - PAD, y - 500, cut + PAD, y + REGION + 500)

    # VSS pads run on Metal1 to their strip's tie
    for (row, g, where), (cx, net) in pads.items():
        if net != "VSS":
            continue
        y = strip_y[row]
        direction = tie_side(row)
        if direction > 0:
            box("Metal1.drawing", cx - PAD, y + 30, cx + PAD, y + STRIP + 650)
        elif direction < 0:
            box("Metal1.drawing", cx - PAD, y - REGION + 350, cx + PAD, y + 970)

    # jogs from pads to lines: links to the centre zone, the rest to the line bundles
    wired = {source.top for source in gen_array.stacks() if source.kind != "dummy"}
    wired |= {segment.left for segment in segments.values() if segment.left.endswith("_link")}
    jogs = []
    for (row, g, where), (cx, net) in sorted(pads.items()):
        if net in wired:
            jogs.append((row, g, cx, net))
    bundles = {}
    for row, g, cx, net in jogs:
        if not net.endswith("_link"):
            bundles.setdefault(g, set()).add(net)

    def line_x(g, index, count):
        if g == 0:
            return EDGE_LINE - index * LINE_PITCH
        if g == COLUMNS:
            return grid_right - EDGE_LINE + index * LINE_PITCH
        return gap_x(g) + (index - (count - 1) / 2) * LINE_PITCH

    line_of = {}
    for g, nets in bundles.items():
        order = ["vbn"] + sorted(nets)
        for index, net in enumerate(order):
            line_of[g, net] = snap(line_x(g, index, len(order)))
    link_order = sorted({net for _, _, _, net in jogs if net.endswith("_link")})
    link_x = {net: snap(gap_x(CENTRE_COLUMN) + SLOT / 2
                        + (i - (len(link_order) - 1) / 2) * LINE_PITCH)
              for i, net in enumerate(link_order)}

    # two Metal2 levels over each strip, handed out left to right
    runs = []
    for row, g, cx, net in jogs:
        target = link_x[net] if net.endswith("_link") else line_of[g, net]
        x0, x1 = min(cx, target) - 145, max(cx, target) + 145
        if x1 - x0 < 600:
            x1 = x0 + 600
        runs.append((row, x0, x1, cx, target, net, g))
    vias = {}
    free = {}
    for row, x0, x1, cx, target, net, g in sorted(runs):
        ends = free.setdefault(row, [None, None])
        level = next((i for i, end in enumerate(ends) if end is None or end + 300 <= x0), None)
        assert level is not None, f"row {row} needs a third Metal2 level at {x0} nm"
        ends[level] = x1
        y = strip_y[row] + (250, 750)[level]
        box("Metal2.drawing", x0, y - 130, x1, y + 130)
        drawing.via1(cx, y)
        drawing.via2(target, y)
        key = ("link", net) if net.endswith("_link") else (g, net)
        vias.setdefault(key, []).append(y)

    # vbn: every grid spine reaches each bundle's vbn line through a stacked via
    for y in grid_spines:
        # the centre strip's gates join this spine to the next, which has the vias
        if y == first_spine:
            continue
        for g in bundles:
            x = line_of[g, "vbn"]
            box("Metal2.drawing", x - 300, y + 370, x + 300, y + 630)
            drawing.via1(x, y + 500)
            drawing.via2(x, y + 500)
            vias.setdefault((g, "vbn"), []).append(y + 500)

    # lines on Metal3 down to the channel
    for (g, net), x in line_of.items():
        levels = vias.get((g, net), [])
        y_top = max(levels) + 145 if levels else track_y[net] + 145
        box("Metal3.drawing", x - LINE // 2, track_y[net] - 145, x + LINE // 2, y_top)
        drawing.via2(x, track_y[net])
        drawing.stubs.setdefault(("channel", net), []).append((x, None))
    for net, x in link_x.items():
        levels = vias[("link", net)]
        assert len(levels) == 2, f"{net} has {len(levels)} ends"
        box("Metal3.drawing", x - LINE // 2, min(levels) - 145, x + LINE // 2, max(levels) + 145)

    # channel tracks
    spans = {}
    for (row, net), stubs in drawing.stubs.items():
        level = "common" if net.startswith("common") else net
        y_track = track_y[level]
        xs = []
        for x, y_bottom in stubs:
            xs.append(x)
            if y_bottom is None:
                continue
            box("Metal1.drawing", x - PAD, y_bottom, x + PAD, y_track + 150)
            drawing.via1(x, y_track)
        spans.setdefault(net, []).extend(xs)
    vbn_pin = max(switch_end, x_right) + 1000
    spans["vbn"].append(vbn_pin)
    for net, xs in spans.items():
        y_track = track_y["common" if net.startswith("common") else net]
        x0 = min(xs) - 150
        if net in ("SUM", "DUMP", "vcas"):
            x0 = bar[0] - 2000
            box("Metal2.pin", x0, y_track - TRACK // 2, x0 + 600, y_track + TRACK // 2)
            drawing.label("Metal2.pin", net, x0 + 300, y_track)
        box("Metal2.drawing", x0, y_track - TRACK // 2, max(xs) + 150, y_track + TRACK // 2)

    # pins on Metal3 along the bottom edge
    y_pin = -2500
    drawing.via2(vbn_pin, track_y["vbn"])
    box("Metal3.drawing", vbn_pin - 150, y_pin, vbn_pin + 150, track_y["vbn"] + 150)
    box("Metal3.pin", vbn_pin - 150, y_pin, vbn_pin + 150, y_pin + 600)
    drawing.label("Metal3.pin", "vbn", vbn_pin, y_pin + 300)
    for net, x, y_high in drawing.gate_pins:
        box("Metal3.drawing", x - 150, y_pin, x + 150, y_high)
        box("Metal3.pin", x - 150, y_pin, x + 150, y_pin + 600)
        drawing.label("Metal3.pin", net, x, y_pin + 300)

    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    return drawing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", type=Path,
                        default=ROOT / "build" / "gds" / "lc_array.gds")
    arguments = parser.parse_args()
    draw(arguments.output)


if __name__ == "__main__":
    main()
