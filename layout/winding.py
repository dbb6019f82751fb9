import argparse
import sys

import klayout.db as db

# the coil metals, their via, and the label layer on each metal
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
LABELS = {TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}

# the winding's own terminals of each block, which one piece of metal must join
TERMINALS = {"skirl_la": ("a", "b"), "skirl_lt": ("dp", "dn", "vdd")}


class WindingError(Exception):
    pass


def nets(path, cell):
    """The net of each labelled winding terminal, from the metals and the via between them alone.

    The kit's LVS deck recognises a coil from its marker and pin shapes, so an open winding still matches;
    this check follows the metal."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise WindingError(f"{path} has no cell {cell}")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = {}
    for name, (number, datatype) in (("topmetal1", TOPMETAL1), ("topvia2", TOPVIA2), ("topmetal2", TOPMETAL2)):
        metals[name] = extractor.make_layer(layout.layer(number, datatype), name)
        extractor.connect(metals[name])
    extractor.connect(metals["topmetal1"], metals["topvia2"])
    extractor.connect(metals["topvia2"], metals["topmetal2"])
    extractor.extract_netlist()

    found = {}
    for metal, name in ((TOPMETAL1, "topmetal1"), (TOPMETAL2, "topmetal2")):
        for shape in top.shapes(layout.layer(*LABELS[metal])).each():
            text = shape.dtext
            net = extractor.probe_net(metals[name], db.DPoint(text.x, text.y))
            if net is None:
                raise WindingError(f"label {text.string} at ({text.x:g}, {text.y:g}) sits on no {name}")
            found[text.string] = net.cluster_id
    return found


def check(path, cell):
    found = nets(path, cell)
    terminals = TERMINALS[cell]
    missing = [name for name in terminals if name not in found]
    if missing:
        raise WindingError(f"{cell} has no label {', '.join(missing)} on its winding metals")
    groups = {}
    for name in terminals:
        groups.setdefault(found[name], []).append(name)
    if len(groups) > 1:
        pieces = "; ".join(" ".join(names) for names in groups.values())
        raise WindingError(f"{cell}: the winding is open between its terminals, which lie on {len(groups)} "
                           f"separate pieces of metal ({pieces})")
    return terminals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.winding")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True, choices=sorted(TERMINALS))
    arguments = parser.parse_args(argv)
    try:
        terminals = check(arguments.gds, arguments.cell)
    except WindingError as error:
        print(f"winding: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.cell}: {', '.join(terminals)} joined by the winding")
    return 0


if __name__ == "__main__":
    sys.exit(main())
