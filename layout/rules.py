import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# figure, layer, line wider than, parallel run above, least space (um)
WIDE_SPACING = [
    ("metal1_wide", "Metal1", 0.3, 1.0, 0.22),
    ("metal1_very_wide", "Metal1", 10.0, 10.0, 0.6),
    ("metal2_wide", "Metal2", 0.39, 1.0, 0.24),
    ("metal2_very_wide", "Metal2", 10.0, 10.0, 0.6),
    ("metal3_wide", "Metal3", 0.39, 1.0, 0.24),
    ("metal3_very_wide", "Metal3", 10.0, 10.0, 0.6),
    ("metal4_wide", "Metal4", 0.39, 1.0, 0.24),
    ("metal4_very_wide", "Metal4", 10.0, 10.0, 0.6),
    ("metal5_wide", "Metal5", 0.39, 1.0, 0.24),
    ("metal5_very_wide", "Metal5", 10.0, 10.0, 0.6),
    ("topmetal2_wide", "TopMetal2", 5.0, 50.0, 5.0),
]

CIRCLE_SIDES = 128
DISTANCE_RESOLUTION = 0.01


class LayoutError(Exception):
    pass


def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {name}")

    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def layer_regions(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if all(region.is_empty() for region in regions.values()):
        raise LayoutError(f"cell {cell.name} has no shapes on the checked layers")
    return regions


def within(region, radius):
    # the polygon lies inside the circle, so the reach is short by at most 0.03 % and errs towards a violation
    if radius <= 0:
        return region.dup()
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    return region.minkowski_sum(circle).merged()


def farthest_from(region, targets, dbu):
    if region.is_empty():
        return 0.0
    if targets.is_empty():
        return math.inf

    box = (region + targets).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    step = max(1, round(DISTANCE_RESOLUTION / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (region - within(targets, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def centres(region, dbu):
    return [(box.center().x * dbu, box.center().y * dbu) for box in (polygon.bbox() for polygon in region.each())]


def latchup(regions, dbu):
    outside_pwell = regions["NWell"] + regions["PWell.block"]
    nplus = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - outside_pwell
    ties = (regions["Activ"] & regions["pSD"]) - outside_pwell

    uncovered = (nplus - within(ties, round(TIE_REACH / dbu))).merged()
    return centres(uncovered, dbu), farthest_from(nplus, ties, dbu)


def wide_spacing(metal, width, run, space, dbu):
    half = round(width / 2 / dbu)
    wide = metal & metal.sized(-half).sized(half)

    # keep shielding off: the wide lines lie inside the metal they are checked against, and
    # their own coinciding edges would otherwise hide every gap
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None, False)
    return centres(pairs.polygons().merged(), dbu)


def measure(layout, cell):
    dbu = layout.dbu
    regions = layer_regions(layout, cell)
    figures = {}
    places = []

    tie_places, distance = latchup(regions, dbu)
    figures["lu_b_violations"] = len(tie_places)
    figures["lu_b_max_distance_um"] = distance
    places += [("lu_b", "Activ", x, y) for x, y in tie_places]

    for figure, layer, width, run, space in WIDE_SPACING:
        found = wide_spacing(regions[layer], width, run, space, dbu)
        figures[f"{figure}_space_violations"] = len(found)
        places += [(figure, layer, x, y) for x, y in found]

    figures["violations"] = len(places)
    return figures, places


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules",
                                     description="Measure latch-up tie distance and wide-metal spacing on a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="top cell, needed when the file has several")
    options = parser.parse_args(arguments)

    try:
        layout, cell = read_cell(options.gds, options.cell)
        figures, places = measure(layout, cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        text = f"{value:.2f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    for rule, layer, x, y in places:
        print(f"{rule} violation at {layer} x = {x:.3f} y = {y:.3f}")
    return 1 if places else 0


if __name__ == "__main__":
    sys.exit(main())
