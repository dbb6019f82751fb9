import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import spsolve

METALS = {
    "Metal3": ((30, 0), "allm3"),
    "Metal4": ((50, 0), "allm4"),
    "Metal5": ((67, 0), "allm5"),
    "TopMetal1": ((126, 0), "allm6"),
    "TopMetal2": ((134, 0), "allm7"),
}

# cut layer, the metals below and above it, and its name in the kit's extraction rules
CUTS = {
    "Via3": ((49, 0), "Metal3", "Metal4", "via3"),
    "Via4": ((66, 0), "Metal4", "Metal5", "via4"),
    "TopVia1": ((125, 0), "Metal5", "TopMetal1", "via5"),
    "TopVia2": ((133, 0), "TopMetal1", "TopMetal2", "via6"),
}

MIM = (36, 0)
TEXT = 25

# each lead runs from the macro's coil pin to its node: the source bus of the core, or the plate of a drain capacitor
LEADS = {
    "sp": ("TopMetal2", ("label", "Metal3")),
    "sn": ("TopMetal2", ("label", "Metal3")),
    "dp": ("TopMetal1", ("capacitor", "TopMetal1")),
    "dn": ("TopMetal1", ("capacitor", "TopMetal1")),
}

PITCH = 0.1
PIN_REACH = 1.0
MARGIN = 3.0

EXTRACTION = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
TOP_LEVEL = Path(__file__).resolve().parent.parent / "cells" / "skirl.spice"


class LeadError(Exception):
    pass


def kit_resistances(path, metals=METALS, cuts=CUTS):
    """Sheet resistance of each metal and resistance of one cut of each via, in ohm, at the typical corner."""
    try:
        text = path.read_text()
    except OSError as error:
        raise LeadError(f"cannot read the kit's extraction rules: {error}") from None

    # the first variant block of the plain corner that gives resistances holds the typical values, in milliohm
    blocks = re.split(r"(?m)^\s*variants\s+", text)
    typical = next((block for block in blocks[1:]
                    if block.startswith("()") and re.search(r"(?m)^\s*resist\s", block)), None)
    if typical is None:
        raise LeadError(f"{path} has no typical variant block with resistances")
    sheets = dict(re.findall(r"(?m)^\s*resist\s+\((\w+)\)/\w+\s+(\d+)", typical))
    contacts = dict(re.findall(r"(?m)^\s*contact\s+(\w+)\s+(\d+)", typical))

    values = {}
    for name, (_, magic) in metals.items():
        if magic not in sheets:
            raise LeadError(f"{path} gives no sheet resistance for {magic}")
        values[name] = int(sheets[magic]) / 1000.0
    for name, (*_, magic) in cuts.items():
        if magic not in contacts:
            raise LeadError(f"{path} gives no contact resistance for {magic}")
        values[name] = int(contacts[magic]) / 1000.0
    return values


def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LeadError(f"cannot read {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LeadError(f"{path} has no cell {name}")
    return layout, cell


def load(gds, name, metals=METALS, cuts=CUTS):
    """The kit's resistances of the metals and cuts, and the named cell of the GDS."""
    kit = kit_resistances(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / EXTRACTION, metals, cuts)
    return (kit, *read_cell(gds, name))


def region(layout, cell, layer, recursive=True):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    return db.Region(shapes).merged()


def labels(layout, cell, layer, name, recursive):
    """Places of the text name on a metal's text layer, in um: the top cell's own, or those of the cells below."""
    index = layout.find_layer(layer[0], TEXT)
    if index is None:
        return []
    found = []
    if recursive:
        for item in cell.begin_shapes_rec(index).each():
            shape = item.shape()
            if shape.is_text() and shape.text.string == name and item.path():
                found.append(item.trans() * shape.text.position())
    else:
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == name:
                found.append(shape.text.position())
    return [(point.x * layout.dbu, point.y * layout.dbu) for point in found]


def dbox(x1, y1, x2, y2, dbu):
    return db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))


class Grid:
    """Square cells of PITCH over a window, a node for each cell that holds metal of a layer."""

    def __init__(self, window, dbu):
        self.window = window
        self.dbu = dbu
        self.columns = int(np.ceil(window.width() * dbu / PITCH))
        self.rows = int(np.ceil(window.height() * dbu / PITCH))
        self.filled = {}

    def cells_of(self, shapes):
        mask = np.zeros((self.rows, self.columns), bool)
        origin_x = self.window.left * self.dbu
        origin_y = self.window.bottom * self.dbu
        for polygon in (shapes & db.Region(self.window)).each():
            for piece in polygon.decompose_trapezoids():
                box = piece.bbox()
                # a cell counts when its centre lies inside the piece
                x1 = int(np.ceil((box.left * self.dbu - origin_x) / PITCH - 0.5))
                x2 = int(np.floor((box.right * self.dbu - origin_x) / PITCH - 0.5))
                y1 = int(np.ceil((box.bottom * self.dbu - origin_y) / PITCH - 0.5))
                y2 = int(np.floor((box.top * self.dbu - origin_y) / PITCH - 0.5))
                if x2 >= x1 and y2 >= y1:
                    mask[max(y1, 0):y2 + 1, max(x1, 0):x2 + 1] = True
        return mask

    def cell_at(self, x, y):
        column = int((x - self.window.left * self.dbu) / PITCH)
        row = int((y - self.window.bottom * self.dbu) / PITCH)
        if 0 <= column < self.columns and 0 <= row < self.rows:
            return row, column
        return None


def cut_regions(layout, cell, cuts=CUTS):
    """Each via's cuts with the metals they join, less the topvia1 cuts that land on a capacitor's top plate."""
    plates = region(layout, cell, MIM)
    found = {}
    for name, (layer, below, above, _) in cuts.items():
        shapes = region(layout, cell, layer)
        if name == "TopVia1":
            shapes = shapes.not_overlapping(plates)
        found[name] = (shapes, below, above)
    return found


def resistance(layout, cell, lead, kit):
    """Resistance of one lead, from a solution of the current flow through its drawn metal and cuts."""
    dbu = layout.dbu
    pin_layer, (sink_kind, sink_layer) = LEADS[lead]
    metals = {name: region(layout, cell, layer) for name, (layer, _) in METALS.items()}

    pins = labels(layout, cell, METALS[pin_layer][0], lead, recursive=False)
    if len(pins) != 1:
        raise LeadError(f"the top cell labels {lead} on {pin_layer} {len(pins)} times, not once")
    pin_x, pin_y = pins[0]
    pin_box = dbox(pin_x - PIN_REACH, pin_y - PIN_REACH, pin_x + PIN_REACH, pin_y + PIN_REACH, dbu)
    source_shapes = metals[pin_layer] & db.Region(pin_box)
    if source_shapes.is_empty():
        raise LeadError(f"no {pin_layer} lies under the pin {lead}")

    if sink_kind == "label":
        places = labels(layout, cell, METALS[sink_layer][0], lead, recursive=True)
        if len(places) != 1:
            raise LeadError(f"the blocks label {lead} on {sink_layer} {len(places)} times, not once")
        point = db.Point(round(places[0][0] / dbu), round(places[0][1] / dbu))
        sink_shapes = db.Region([polygon for polygon in metals[sink_layer].each()
                                 if polygon.inside(point) or polygon.bbox().contains(point)])
    else:
        sink_shapes = metals[sink_layer] & region(layout, cell, MIM)
    if sink_shapes.is_empty():
        raise LeadError(f"no {sink_layer} sink found for {lead}")

    return flow(dbu, metals, cut_regions(layout, cell), (pin_layer, source_shapes), (sink_layer, sink_shapes),
                kit, lead)


def flow(dbu, metals, cuts, source, sink, kit, name, window=None):
    """Resistance from the source shapes to the sink shapes, each a layer and a region, through the metals given
    (name to region, in the order of the stack) and the cuts (name to region and the metals below and above),
    within the window, by default the two shapes' box and a margin."""
    (source_layer, source_shapes), (sink_layer, sink_shapes) = source, sink
    if window is None:
        window = (source_shapes.bbox() + sink_shapes.bbox()).enlarged(round(MARGIN / dbu), round(MARGIN / dbu))
    grid = Grid(window, dbu)
    names = list(metals)
    masks = [grid.cells_of(metals[layer]) for layer in names]
    count = grid.rows * grid.columns

    def node(layer, row, column):
        return layer * count + row * grid.columns + column

    rows, columns, values = [], [], []

    # in-layer links, one square between neighbouring cells
    for layer, mask in enumerate(masks):
        index = np.arange(count).reshape(grid.rows, grid.columns) + layer * count
        right = mask[:, :-1] & mask[:, 1:]
        up = mask[:-1, :] & mask[1:, :]
        for first, second in ((index[:, :-1][right], index[:, 1:][right]), (index[:-1, :][up], index[1:, :][up])):
            rows += [first, second]
            columns += [second, first]
            values.append(np.full(2 * len(first), 1.0 / kit[names[layer]]))

    # each cut joins the cells at its centre on the metals below and above
    for cut, (shapes, below, above) in cuts.items():
        lower, upper = names.index(below), names.index(above)
        ends = []
        for polygon in (shapes & db.Region(window)).each():
            centre = polygon.bbox().center()
            place = grid.cell_at(centre.x * dbu, centre.y * dbu)
            if place is not None and masks[lower][place] and masks[upper][place]:
                ends.append((node(lower, *place), node(upper, *place)))
        if ends:
            first, second = np.array(ends).T
            rows += [first, second]
            columns += [second, first]
            values.append(np.full(2 * len(ends), 1.0 / kit[cut]))

    if not values:
        raise LeadError(f"the pin {name} is not joined to its node")
    size = len(names) * count
    conductances = sparse.coo_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(columns))),
                                     shape=(size, size)).tocsr()

    source_mask = grid.cells_of(source_shapes) & masks[names.index(source_layer)]
    sink_mask = grid.cells_of(sink_shapes) & masks[names.index(sink_layer)]
    source = np.flatnonzero(source_mask) + names.index(source_layer) * count
    sink = np.flatnonzero(sink_mask) + names.index(sink_layer) * count
    if not len(source) or not len(sink):
        raise LeadError(f"the pin or the sink of {name} falls between the grid's cells")

    # only the metal joined to the pin carries the lead's current
    # every piece of the source is held, so each piece's own metal is solved too
    _, component = csgraph.connected_components(conductances, directed=False)
    joined = np.isin(component, component[source])
    if not joined[sink].any():
        raise LeadError(f"the pin {name} is not joined to its node")
    sink = sink[joined[sink]]

    fixed = np.zeros(size, bool)
    fixed[source] = True
    fixed[sink] = True
    free = np.flatnonzero(joined & ~fixed)
    voltage = np.zeros(size)
    voltage[source] = 1.0
    laplacian = sparse.diags(np.asarray(conductances.sum(axis=1)).ravel()) - conductances
    if len(free):
        voltage[free] = spsolve(laplacian[free][:, free].tocsc(), -laplacian[free][:, source] @ voltage[source])
    current = (laplacian[source] @ voltage).sum()
    if not current > 0:
        raise LeadError(f"no current flows from the pin {name} to its node")
    return 1.0 / current


def command_line(module, description):
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="skirl_macro")
    return parser


def top_level_leads(path):
    text = path.read_text()
    found = dict(re.findall(r"(?m)^rlead(\w+)\s+\S+\s+\S+\s+(\S+)\s*$", text))
    return {name: float(value) for name, value in found.items()}


def main(arguments=None):
    parser = command_line("layout.leads", "Resistance of the macro's coil leads from its GDS, held to a limit and "
                                          "to the top level's lead resistors.")
    parser.add_argument("--limit", type=float, default=0.3, help="largest lead resistance, ohm")
    parser.add_argument("--top-level", type=Path, default=TOP_LEVEL,
                        help="netlist whose rlead resistors must equal the leads, to 5 milliohm")
    options = parser.parse_args(arguments)

    failures = []
    try:
        kit, layout, cell = load(options.gds, options.cell)
        figures = {lead: resistance(layout, cell, lead, kit) for lead in LEADS}
        placed = top_level_leads(options.top_level)
    except (LeadError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for lead, ohm in figures.items():
        print(f"lead_{lead}_ohm = {ohm:.4f}")
        if ohm > options.limit:
            failures.append(f"lead {lead} is {ohm:.4f} ohm, over {options.limit} ohm")
        if lead not in placed:
            failures.append(f"{options.top_level} places no resistor rlead{lead}")
        elif abs(placed[lead] - ohm) > 0.005:
            failures.append(f"rlead{lead} is {placed[lead]} ohm in {options.top_level}, the layout gives {ohm:.4f}")
    for failure in failures:
        print(f"violation: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
