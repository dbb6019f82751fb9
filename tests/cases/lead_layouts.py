import klayout.db as db

# kept apart from the product table, so that a wrong number there shows up here
LAYERS = {
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "MIM": (36, 0),
}
TEXT = 25
CELL = "skirl_macro"
CHILD = "skirl_core"

# half sides of the pads and cuts of a via stack, um
PADS = {"TopMetal2": 0.9, "TopMetal1": 0.5, "Metal5": 0.3, "Metal4": 0.3}
CUTS = {"TopVia2": 0.45, "TopVia1": 0.21, "Via4": 0.1, "Via3": 0.1}

STRIP_WIDTH = 1.0
STRIP_END = 52.0
MIM_START = 42.0
# the pin reaches 1 um either side of its label, so the drawn length runs from x = 2 to the plate
STRIP_LENGTH = MIM_START - 2.0


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.child = self.layout.create_cell(CHILD)
        self.top.insert(db.DCellInstArray(self.child.cell_index(), db.DTrans(5.0, 0.0)))

    def box(self, layer, x1, y1, x2, y2, child=False):
        cell = self.child if child else self.top
        cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, name, x, y, child=False):
        cell = self.child if child else self.top
        number = LAYERS[layer][0]
        cell.shapes(self.layout.layer(number, TEXT)).insert(db.DText(name, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def strip(drawing, lead, y, pin=True, gap=False):
    """TopMetal1 from a top-cell pin at x = 1 to an end covered by MIM."""
    if gap:
        drawing.box("TopMetal1", 0, y, 20, y + STRIP_WIDTH)
        drawing.box("TopMetal1", 20.5, y, STRIP_END, y + STRIP_WIDTH)
    else:
        drawing.box("TopMetal1", 0, y, STRIP_END, y + STRIP_WIDTH)
    drawing.box("MIM", MIM_START, y - 0.5, STRIP_END + 0.5, y + STRIP_WIDTH + 0.5)
    if pin:
        drawing.label("TopMetal1", lead, 1.0, y + STRIP_WIDTH / 2)


def stack(drawing, lead, x, y, cuts=tuple(CUTS), pin=True, node=True):
    """A TopMetal2 pin over one cut of each via down to a Metal3 bus that the child cell labels."""
    for layer, half in PADS.items():
        drawing.box(layer, x - half, y - half, x + half, y + half)
    for layer in cuts:
        half = CUTS[layer]
        drawing.box(layer, x - half, y - half, x + half, y + half)
    if pin:
        drawing.label("TopMetal2", lead, x, y)

    # the bus in the child's own coordinates, which sit 5 um to the right
    drawing.box("Metal3", x - 5.5, y - 0.5, x + 15.0, y + 0.5, child=True)
    if node:
        drawing.label("Metal3", lead, x + 10.0, y, child=True)


def macro(path, **changes):
    """All four leads: sp and sn through via stacks, dp and dn along TopMetal1 strips."""
    drawing = Drawing()
    strip(drawing, "dp", 0.0, **changes.get("dp", {}))
    strip(drawing, "dn", 10.0, **changes.get("dn", {}))
    stack(drawing, "sp", 80.05, 0.05, **changes.get("sp", {}))
    stack(drawing, "sn", 80.05, 20.05, **changes.get("sn", {}))
    return drawing.write(path)
