#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from layers import lookup  # noqa: E402

LATCHUP_REACH = 20.0

# (layer, wider than, parallel run above, space), in um
WIDE_METAL = [
    ("Metal1.drawing", 0.3, 1.0, 0.22),
    ("Metal1.drawing", 10.0, 10.0, 0.6),
] + [
    (f"Metal{n}.drawing", width, run, space)
    for n in range(2, 6)
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2.drawing", 5.0, 50.0, 5.0),
]

FRONT = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing"]


class LayoutError(Exception):
    pass


def read(path, layer_file=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    names = FRONT + sorted({rule[0] for rule in WIDE_METAL})
    layers = lookup(names, layer_file)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"can't read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    regions = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    if regions["Activ.drawing"].is_empty() or regions["Metal1.drawing"].is_empty():
        raise LayoutError(f"{path} holds no Activ or no Metal1: not a drawn block")
    return layout.dbu, regions


def circle(radius, dbu, points=64):
    # The polygon lies inside the circle, so a reach measured with it is never generous.
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * i / points)),
                                round(r * math.sin(2 * math.pi * i / points)))
                       for i in range(points)])


def latchup_violations(dbu, regions):
    outside = regions["NWell.drawing"]
    active = regions["Activ.drawing"]
    n_plus = (active - regions["pSD.drawing"] - regions["nSD.block"]) - outside
    ties = (active & regions["pSD.drawing"]) - outside
    if n_plus.is_empty():
        return []
    reach = ties.minkowski_sum(circle(LATCHUP_REACH, dbu)).merged() if not ties.is_empty() \
        else db.Region()
    return list((n_plus - reach).merged().each())


def wide(region, width, dbu):
    half = round(width / 2 / dbu)
    return region.sized(-half).sized(half) & region


def wide_metal_violations(dbu, regions):
    found = []
    for name, width, run, space in WIDE_METAL:
        metal = regions[name]
        if metal.is_empty():
            continue
        polygons = list(metal.each())
        index = db.Region()
        for polygon in polygons:
            index.insert(polygon)
        pairs = set()
        reach = round(space / dbu)
        for i, polygon in enumerate(polygons):
            own = db.Region(polygon)
            broad = wide(own, width, dbu)
            if broad.is_empty():
                continue
            window = db.Region(polygon.bbox().enlarged(reach, reach))
            for j, other in enumerate(polygons):
                if j == i or not other.bbox().touches(polygon.bbox().enlarged(reach, reach)):
                    continue
                if (window & db.Region(other)).is_empty():
                    continue
                checked = broad.separation_check(
                    db.Region(other), reach, False, db.Metrics.Projection, None,
                    round(run / dbu) + 1, None)
                if not checked.is_empty():
                    pair = (min(i, j), max(i, j))
                    if pair not in pairs:
                        pairs.add(pair)
                        box = next(iter(checked.each())).bbox()
                        found.append((name, width, space, box.center().x * dbu,
                                      box.center().y * dbu))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("--layers", type=Path, help="the kit's layer properties file")
    arguments = parser.parse_args()
    try:
        dbu, regions = read(arguments.gds, arguments.layers)
    except (LayoutError, KeyError, OSError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    latchup = latchup_violations(dbu, regions)
    for polygon in latchup[:10]:
        box = polygon.bbox()
        print(f"LU.b: N+ beyond 20 um of a tie near ({box.center().x * dbu:.2f}, "
              f"{box.center().y * dbu:.2f})", file=sys.stderr)
    spacing = wide_metal_violations(dbu, regions)
    for name, width, space, x, y in spacing[:10]:
        print(f"wide metal: {name} wider than {width} um closer than {space} um near "
              f"({x:.2f}, {y:.2f})", file=sys.stderr)
    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_metal_violations = {len(spacing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
