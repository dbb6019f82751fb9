import klayout.db as db

# kept apart from the product table, so that a wrong number there shows up here
LAYERS = {"Metal1": (8, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
TEXT = 25
CELL = "skirl_macro"
BLOCKS = {"skirl_core": 40.0, "skirl_tank": 60.0, "skirl_buffer": 80.0}

STRIP_WIDTH = 4.0
STRIP_END = 100.0
CUT = 0.45


def macro(path, column=True, gap=False, block_labels=True, metal1_label=False):
    """A TopMetal1 strip along x with a pad of each block on it, fed from a TopMetal2 stripe over its west end
    through a row of cuts and from a TopMetal2 column over its east end through one cut, both labelled vdd."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    def box(cell, layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(cell, layer, x, y, name="vdd"):
        cell.shapes(layout.layer(layer[0], TEXT)).insert(db.DText(name, db.DTrans(x, y)))

    middle = STRIP_WIDTH / 2
    if gap:
        box(top, "TopMetal1", 0, 0, 70, STRIP_WIDTH)
        box(top, "TopMetal1", 70.5, 0, STRIP_END, STRIP_WIDTH)
    else:
        box(top, "TopMetal1", 0, 0, STRIP_END, STRIP_WIDTH)

    box(top, "TopMetal2", 0, 0, 12, STRIP_WIDTH)
    for x in range(1, 12, 2):
        box(top, "TopVia2", x - CUT, middle - CUT, x + CUT, middle + CUT)
    label(top, LAYERS["TopMetal2"], 6, middle)
    if metal1_label:
        box(top, "Metal1", 2, middle - 0.5, 4, middle + 0.5)
        label(top, LAYERS["Metal1"], 3, middle)

    if column:
        box(top, "TopMetal2", STRIP_END - STRIP_WIDTH, 0, STRIP_END, 20)
        box(top, "TopVia2", STRIP_END - middle - CUT, middle - CUT, STRIP_END - middle + CUT, middle + CUT)
        label(top, LAYERS["TopMetal2"], STRIP_END - middle, 10)

    for name, x in BLOCKS.items():
        child = layout.create_cell(name)
        box(child, "TopMetal1", x, 0, x + 2, STRIP_WIDTH)
        if block_labels:
            label(child, LAYERS["TopMetal1"], x + 1, middle)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))

    layout.write(str(path))
    return path
