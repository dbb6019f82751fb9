import argparse
import sys

import klayout.db as db

# the coil metals, their via, and the label layer on each metal
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
LABELS = {TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}

# the terminals that each winding of a block joins
WINDINGS = {"skirl_la": (("a", "b"),), "skirl_lt": (("dp", "vdd"), ("dn", "vdd"))}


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
            found.setdefault(net.cluster_id, set()).add(text.string)
    return found


def check(path, cell):
    """Each winding's terminals on one piece of metal; a label such as vdd may sit on several windings."""
    found = nets(path, cell)
    labelled = set().union(*found.values()) if found else set()
    for terminals in WINDINGS[cell]:
        missing = [name for name in terminals if name not in labelled]
        if missing:
            raise WindingError(f"{cell} has no label {', '.join(missing)} on its winding metals")
        if not any(set(terminals) <= names for names in found.values()):
            pieces = "; ".join(" ".join(sorted(names & set(terminals))) for names in found.values()
                               if names & set(terminals))
            raise WindingError(f"{cell}: the winding from {terminals[0]} to {terminals[1]} is open between its "
                               f"terminals, which lie on separate pieces of metal ({pieces})")
    return [terminal for terminals in WINDINGS[cell] for terminal in terminals]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.winding")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True, choices=sorted(WINDINGS))
    arguments = parser.parse_args(argv)
    try:
        terminals = check(arguments.gds, arguments.cell)
    except WindingError as error:
        print(f"winding: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.cell}: {', '.join(terminals)} joined by their windings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
