import klayout.db as db

# kept apart from the product table, so that a wrong number there shows up here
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
    "Other": (99, 0),
}

CELL = "skirl_core"


def write(path, shapes, cell=CELL, children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    add(layout, top, shapes)

    # children: (name, shapes, x, y) placed once in the top cell
    for name, child_shapes, x, y in children:
        child = layout.create_cell(name)
        add(layout, child, child_shapes)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    layout.write(str(path))
    return path


def add(layout, cell, shapes):
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))


# substrate pieces

def tie(x, y, size=1.0):
    return [("Activ", (x, y, x + size, y + size)), ("pSD", (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2))]


def nplus(x, y, length=1.0, height=1.0):
    return [("Activ", (x, y, x + length, y + height))]


def covered(layer, x, y, length=1.0):
    return [(layer, (x - 0.5, y - 0.5, x + length + 0.5, y + 1.5))]


def tie_gap(path, gap, length=1.0):
    return write(path, tie(0, 0) + nplus(1 + gap, 0, length))


def tie_diagonal(path, gap):
    return write(path, tie(0, 0) + nplus(1 + gap, 1 + gap))


def strip_from_tie(path, near, far):
    return write(path, tie(0, 0) + nplus(1 + near, 0, far - near))


def nplus_in(path, layer, gap):
    return write(path, tie(0, 0) + nplus(1 + gap, 0) + covered(layer, 1 + gap, 0))


def tie_in_nwell(path, gap):
    return write(path, tie(0, 0) + covered("NWell", 0, 0) + nplus(1 + gap, 0))


def tie_without_psd(path, gap):
    return write(path, nplus(0, 0) + nplus(1 + gap, 0))


def tie_in_child(path, gap):
    return write(path, nplus(0, 0), children=[("tap", tie(0, 0), -1 - gap, 0)])


# metal pairs

def line_pair(path, layer, width, space, run, second_width=None):
    # the lines overlap by run along x and stick out by run on either end
    second_width = width if second_width is None else second_width
    first = (layer, (0, 0, 2 * run, width))
    second = (layer, (run, width + space, 3 * run, width + space + second_width))
    return write(path, [first, second])


def clean(path):
    shapes = tie(0, 0) + nplus(6, 0, 2) + tie(40, 0) + nplus(25, 0, 3)
    shapes += [("Metal1", (0, 10, 20, 10.5)), ("Metal1", (0, 10.72, 20, 11.2)),
               ("Metal1", (0, 12, 20, 12.16)), ("Metal1", (0, 12.34, 20, 12.5))]
    shapes += [("Metal2", (0, 20, 30, 32)), ("Metal2", (0, 32.6, 30, 45))]
    shapes += [("Metal3", (0, 10, 20, 10.5)), ("Metal3", (0, 10.74, 20, 11.2))]
    shapes += [("TopMetal2", (0, 50, 80, 56)), ("TopMetal2", (0, 61, 80, 67))]
    return write(path, shapes)


# files that cannot be checked

def truncated(path):
    clean(path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def garbled(path):
    path.write_bytes(bytes((7 * k + 3) % 256 for k in range(4096)))
    return path


def empty(path):
    return write(path, [])


def other_layers_only(path):
    return write(path, [("Other", (0, 0, 10, 10))])


def two_tops(path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 5, 0.5))
    layout.write(str(path))
    return path
