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
GRID = 17
CENTRE = GRID // 2
FRACTION_ROWS = 4
SLOT = 29200
END = 340
GAP = 180
INNER = 380
NARROW_END = 370
NARROW_INNER = 440
CONTACT = 160
CONTACT_PITCH = 340
PAD = 130
SPINE_GAP = 200
SPINE = 300
TRACK_BASE = 1100
TRACK_PITCH = 600
TRACK = 300
RAIL_TOP = 500
RAIL_BOTTOM = 1300
ROW_MARGIN = 500
TRUNK_PITCH = 600
DEVICE_SPACE = 1000

Run = namedtuple("Run", "top bottom lengths columns")


def nm(value_um):
    return int(round(value_um * 1000))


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

    def stub(self, net, x, y_bottom, row):
        """M1 from a pad up to the row's track of its net, with the via onto it."""
        self.stubs.setdefault((row, net), []).append((x, y_bottom))

    def series(self, x0, y0, lengths, top, bottom, row):
        """Unit-width active strip with series gates and no contact between them."""
        width = nm(gen_array.UNIT_WIDTH)
        x1 = x0 + 2 * END + sum(lengths) + GAP * (len(lengths) - 1)
        self.box("Activ.drawing", x0, y0, x1, y0 + width)
        spine = y0 + width + SPINE_GAP
        gate = x0 + END
        for length in lengths:
            self.box("GatPoly.drawing", gate, y0 - 180, gate + length, spine)
            gate += length + GAP
        self.box("GatPoly.drawing", x0 + END, spine, x1 - END, spine + SPINE)
        for cx in (x0 + 150, x1 - 150):
            self.contact_column(cx, y0, y0 + width)
        self.box("Metal1.drawing", x0 + 20, y0 + 30, x0 + 280, y0 + width - 30)
        self.box("Metal1.drawing", x1 - 280, y0 + 30, x1 - 20, y0 + width - 30)
        centre = (x0 + x1) // 2
        self.box("Cont.drawing", centre - 80, spine + 70, centre + 80, spine + 230)
        self.stub("vbn", centre, spine + 20, row)
        if top is not None:
            self.stub(top, x1 - 150, y0 + 30, row)
        if bottom == "VSS":
            self.box("Metal1.drawing", x0 + 20, y0 - RAIL_TOP, x0 + 280, y0 + width - 30)
        elif bottom is not None:
            self.stub(bottom, x0 + 150, y0 + 30, row)
        return x0, x1

    def fingers(self, x0, y0, width, lengths, nets, gate_net=None, dummy=False, row=None):
        """Active strip with a contact in every diffusion; nets name each diffusion."""
        narrow = width < 300
        end = NARROW_END if narrow else END
        inner = NARROW_INNER if narrow else INNER
        x1 = x0 + 2 * end + sum(lengths) + inner * (len(lengths) - 1)
        middle = y0 + width // 2
        self.box("Activ.drawing", x0, y0, x1, y0 + width)
        top = y0 + max(width, width // 2 + 150)
        spine = top + SPINE_GAP
        diffusion = [x0 + 150]
        gate = x0 + end
        for i, length in enumerate(lengths):
            self.box("GatPoly.drawing", gate, y0 - 180, gate + length, spine)
            gate += length
            if i < len(lengths) - 1:
                diffusion.append(gate + inner // 2)
                gate += inner
        diffusion.append(x1 - 150)
        spine_end = x1 - end if dummy else x1 + 600
        self.box("GatPoly.drawing", x0 + end, spine, spine_end, spine + SPINE)
        for cx in diffusion:
            if narrow:
                self.box("Activ.drawing", cx - 150, middle - 150, cx + 150, middle + 150)
                bottom, upper = middle - 80, middle + 80
                self.box("Cont.drawing", cx - 80, bottom, cx + 80, upper)
            else:
                bottom, upper = self.contact_column(cx, y0, y0 + width)
            self.box("Metal1.drawing", cx - PAD, bottom - 50, cx + PAD, upper + 50)
        if dummy:
            centre = (x0 + x1) // 2
            self.box("Cont.drawing", centre - 80, spine + 70, centre + 80, spine + 230)
            self.box("Metal1.drawing", x0 + 20, y0 - RAIL_TOP, x1 - 20, spine + SPINE + 50)
            return x0, x1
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

    def dummy(self, xc, y0):
        length = nm(gen_array.UNIT_LENGTH)
        total = 2 * END + gen_array.UNIT_STACK * length + INNER * (gen_array.UNIT_STACK - 1)
        self.fingers(xc - total // 2, y0, nm(gen_array.UNIT_WIDTH),
                     [length] * gen_array.UNIT_STACK, None, dummy=True)

    def rail(self, x0, x1, y0):
        self.box("Metal1.drawing", x0, y0 - RAIL_BOTTOM, x1, y0 - RAIL_TOP)
        self.box("Activ.drawing", x0 + 200, y0 - 1050, x1 - 200, y0 - 750)
        self.box("pSD.drawing", x0 + 100, y0 - 1150, x1 - 100, y0 - 650)
        for x in range(x0 + 400, x1 - 400, 1000):
            self.box("Cont.drawing", x, y0 - 980, x + CONTACT, y0 - 820)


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


def main_grid(row_pitch):
    """Cell of each slot of the unit grid; every cell is point-symmetric about the centre."""
    units = {str(k): count for k, count in enumerate(gen_array.BINARY_UNITS)}
    slots = {(CENTRE, CENTRE): "0"}
    units["0"] -= 1
    pairs = [(r, c) for r in range(GRID) for c in range(GRID)
             if (r, c) < (GRID - 1 - r, GRID - 1 - c)]
    pairs.sort(key=lambda p: (math.hypot((p[0] - CENTRE) * row_pitch, (p[1] - CENTRE) * SLOT),
                              math.atan2(p[0] - CENTRE, p[1] - CENTRE)))
    wanted = {cell: count // 2 for cell, count in units.items() if count}
    assigned = spread(wanted, pairs[:sum(wanted.values())])
    for (r, c), cell in assigned.items():
        slots[r, c] = cell
        slots[GRID - 1 - r, GRID - 1 - c] = cell
    return slots


def split(source, parts):
    """Gate lengths of each half of a stack, in segments of at most three gates."""
    length = nm(source.length)
    counts = [source.count // parts + (1 if i < source.count % parts else 0)
              for i in range(parts)]
    halves = []
    for count in counts:
        segments = [min(3, count - i) for i in range(0, count, 3)]
        if count == 4:
            segments = [2, 2]
        halves.append([[length] * n for n in segments])
    return halves


def fraction_rows(sources):
    """Runs of the fractional group: one centred stack per row, the rest mirrored in pairs."""
    by_name = {source.name: source for source in sources}
    plan = [("trim7_0", ["half5", "trim6_1", "trim5_2", "trim7_3"]),
            ("trim6_0", ["half7", "trim5_1", "trim7_2", "trim6_3"]),
            ("trim5_0", ["half6", "trim7_1", "trim6_2", "trim5_3"]),
            ("unitcal_0", ["round"])]
    rows = []
    for centred, mirrored in plan:
        runs = []
        source = by_name.pop(centred)
        segments = split(source, 1)[0]
        first = CENTRE - len(segments) // 2
        runs.append(Run(source.top, "VSS", segments,
                        list(range(first, first + len(segments)))))
        column = first + len(segments)
        for name in mirrored:
            source = by_name.pop(name)
            right, left = split(source, 2)
            columns = list(range(column, column + len(right)))
            link = f"{source.name}_link"
            runs.append(Run(source.top, link, right, columns))
            runs.append(Run(link, "VSS", left, [GRID - 1 - c for c in reversed(columns)]))
            column += len(right)
        rows.append(runs)
    assert not by_name, f"fractional sources not placed: {sorted(by_name)}"
    return rows


def draw(output):
    sources = gen_array.stacks()
    units = [source for source in sources if source.kind == "unit"
             and source.top != "tailcal"]
    fractional = [source for source in sources if source not in units]
    drawing = Drawing("lc_array")
    width = nm(gen_array.UNIT_WIDTH)
    unit_lengths = [nm(gen_array.UNIT_LENGTH)] * gen_array.UNIT_STACK

    main_nets = ["vbn"] + [f"tail{k}" for k in range(len(gen_array.BINARY_UNITS))]
    fraction_plan = fraction_rows(fractional)
    fraction_nets = []
    for runs in fraction_plan:
        nets = ["vbn"]
        for run in runs:
            for net in (run.top, run.bottom):
                if net != "VSS" and net not in nets:
                    nets.append(net)
        fraction_nets.append(nets)
    fraction_tracks = max(len(nets) for nets in fraction_nets)

    def pitch(tracks):
        return (RAIL_BOTTOM + width + TRACK_BASE + TRACK_PITCH * (tracks - 1) + TRACK // 2
                + ROW_MARGIN)

    columns = GRID + 2
    x_left = 0
    x_right = columns * SLOT
    slot_centre = [x_left + SLOT // 2 + c * SLOT for c in range(columns)]

    # rows from the bottom: switch row, dummy row, fractional group, unit grid, dummy row
    rows = []
    y = 0
    switch_nets = (["SUM", "DUMP", "vcas", "common"]
                   + [f"tail{k}" for k in range(8)] + ["tailcal", "tailrnd"]
                   + [f"trim{k}_{j}" for k in gen_array.TRIMMED_CELLS
                      for j in range(gen_array.TRIM_BITS)])
    switch_width = max(nm(device.width) if device.fingers == 1
                       else nm(device.width / device.fingers)
                       for device in gen_array.switch_devices())
    y += RAIL_BOTTOM + 2000
    switch_row = ("switch", y, switch_nets)
    y += switch_width + TRACK_BASE + TRACK_PITCH * (len(switch_nets) - 1) + TRACK // 2
    y += ROW_MARGIN + RAIL_BOTTOM
    rows.append(("dummy", y, []))
    y += pitch(1)
    for index, nets in enumerate(fraction_nets):
        rows.append((f"fraction{index}", y, nets + [None] * (fraction_tracks - len(nets))))
        y += pitch(fraction_tracks)
    grid_pitch = pitch(len(main_nets))
    for r in range(GRID):
        rows.append((f"grid{r}", y, main_nets))
        y += grid_pitch
    rows.append(("dummy", y, []))

    track_y = {}
    for name, y0, nets in rows + [switch_row]:
        base = y0 + (switch_width if name == "switch" else width) + TRACK_BASE
        for k, net in enumerate(nets):
            if net is not None:
                track_y[name, net] = base + k * TRACK_PITCH

    # sources
    slots = main_grid(grid_pitch)
    counts = {}
    for name, y0, _ in rows:
        drawing.rail(x_left - 3000, x_right, y0)
        drawing.dummy(slot_centre[0], y0)
        drawing.dummy(slot_centre[-1], y0)
        if name == "dummy":
            for c in range(1, columns - 1):
                drawing.dummy(slot_centre[c], y0)
        elif name.startswith("grid"):
            r = int(name[4:])
            for c in range(GRID):
                cell = slots.get((r, c))
                if cell is None:
                    drawing.dummy(slot_centre[c + 1], y0)
                    continue
                counts[cell] = counts.get(cell, 0) + 1
                total = 2 * END + sum(unit_lengths) + GAP * (len(unit_lengths) - 1)
                top = f"tail{cell}"
                drawing.series(slot_centre[c + 1] - total // 2, y0, unit_lengths, top, "VSS",
                               name)
        else:
            runs = fraction_plan[int(name[8:])]
            used = set()
            for run in runs:
                ends = []
                for i, (lengths, c) in enumerate(sorted(zip(run.lengths, run.columns),
                                                        key=lambda item: -item[1])):
                    total = 2 * END + sum(lengths) + GAP * (len(lengths) - 1)
                    last = i == len(run.lengths) - 1
                    ends.append(drawing.series(
                        slot_centre[c + 1] - total // 2, y0, lengths,
                        run.top if i == 0 else None, run.bottom if last else None, name))
                    used.add(c)
                for (x0, _), (_, x1) in zip(ends, ends[1:]):
                    drawing.box("Metal1.drawing", x1 - 280, y0 + 30, x0 + 280, y0 + width - 30)
            for c in range(GRID):
                if c not in used:
                    drawing.dummy(slot_centre[c + 1], y0)
    expected = {str(k): count for k, count in enumerate(gen_array.BINARY_UNITS)}
    assert counts == expected, f"grid holds {counts}, the netlist {expected}"

    # cascodes and switches in a row along the bottom edge
    _, y0, _ = switch_row
    drawing.rail(x_left - 3000, x_right, y0)
    x = x_left + 2000
    for device in gen_array.switch_devices():
        fingers = device.fingers
        finger = nm(device.width / fingers)
        nets = [device.source if i % 2 == 0 else device.drain for i in range(fingers + 1)]
        _, x_end = drawing.fingers(x, y0, finger, [nm(device.length)] * fingers, nets,
                                   gate_net=device.gate, row="switch")
        x = x_end + DEVICE_SPACE
    assert x < x_right, "the switch row is wider than the array"

    # stubs and tracks
    trunk_nets = (["vbn"] + [f"tail{k}" for k in range(8)] + ["tailcal", "tailrnd"]
                  + [f"trim{k}_{j}" for k in gen_array.TRIMMED_CELLS
                     for j in range(gen_array.TRIM_BITS)])
    trunk_x = {net: x_right + 2000 + i * TRUNK_PITCH for i, net in enumerate(trunk_nets)}
    trunk_span = {}
    for (row, net), stubs in drawing.stubs.items():
        # every cell's common node shares one track level in pieces that do not overlap
        level = "common" if net.startswith("common") else net
        y_track = track_y[row, level]
        xs = [x for x, _ in stubs]
        for x, y_bottom in stubs:
            drawing.box("Metal1.drawing", x - PAD, y_bottom, x + PAD, y_track + 150)
            drawing.via1(x, y_track)
        if net in trunk_x:
            xs.append(trunk_x[net])
            drawing.via2(trunk_x[net], y_track)
            low, high = trunk_span.get(net, (y_track, y_track))
            trunk_span[net] = (min(low, y_track), max(high, y_track))
        x0 = min(xs) - 150
        if row == "switch" and net in ("SUM", "DUMP", "vcas"):
            x0 = x_left - 2000
            drawing.box("Metal2.pin", x0, y_track - TRACK // 2, x0 + 600, y_track + TRACK // 2)
            drawing.label("Metal2.pin", net, x0 + 300, y_track)
        drawing.box("Metal2.drawing", x0, y_track - TRACK // 2, max(xs) + 150,
                    y_track + TRACK // 2)
    # trunks, supply and gate pins
    y_pin = -2500
    for net, (low, high) in trunk_span.items():
        x = trunk_x[net]
        bottom = y_pin if net == "vbn" else low - 150
        drawing.box("Metal3.drawing", x - 150, bottom, x + 150, high + 150)
    x = trunk_x["vbn"]
    drawing.box("Metal3.pin", x - 150, y_pin, x + 150, y_pin + 600)
    drawing.label("Metal3.pin", "vbn", x, y_pin + 300)
    for net, x, y_high in drawing.gate_pins:
        drawing.box("Metal3.drawing", x - 150, y_pin, x + 150, y_high)
        drawing.box("Metal3.pin", x - 150, y_pin, x + 150, y_pin + 600)
        drawing.label("Metal3.pin", net, x, y_pin + 300)
    rails = [y0 for _, y0, _ in rows + [switch_row]]
    drawing.box("Metal1.drawing", x_left - 3000, min(rails) - RAIL_BOTTOM, x_left - 1000,
                max(rails) - RAIL_TOP)
    drawing.box("Metal1.pin", x_left - 3000, min(rails) - RAIL_BOTTOM, x_left - 1000,
                min(rails) - RAIL_BOTTOM + 2000)
    drawing.label("Metal1.pin", "VSS", x_left - 2000, min(rails) - RAIL_BOTTOM + 1000)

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
