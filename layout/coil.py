import argparse
import json
import os
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

KIT_PYTHON = "ihp-sg13g2/libs.tech/klayout/python"
KIT_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc"
DECKS = ("ihp-sg13g2.drc", "rule_decks/sg13g2_maximal.drc")
LIBRARY = "SG13_dev"
GRID = 0.01
TEXT = 25

METALS = {"TopMetal1": 126, "TopMetal2": 134}

# substrate tie: Activ, pSD, Cont and Metal1, placed this far west of the winding
TIE_LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0)}
TIE_LABEL = (8, TEXT)
TIE_SIZE = 4.0
TIE_DISTANCE = 30.0

# the generators' own terminals: pin name, metal
TERMINALS = {
    "inductor2": {"LA": "TopMetal1", "LB": "TopMetal1"},
    "inductor3": {"LA": "TopMetal1", "LB": "TopMetal1", "LC": "TopMetal2"},
}


class CoilError(Exception):
    pass


@dataclass(frozen=True)
class Coil:
    generator: str
    turns: int
    width: float
    space: float
    diameter: float

    @property
    def outer(self):
        """Outer size across flats, from the generator's own step of one turn."""
        return round(self.diameter + 2 * self.width + 2 * (self.turns - 1) * (self.width + self.space + GRID), 3)

    def parameters(self):
        return {**asdict(self), "outer": self.outer}


COILS = {
    "la": Coil("inductor2", turns=2, width=8.0, space=2.1, diameter=171.0),
    "lt_tapped": Coil("inductor3", turns=6, width=8.0, space=2.1, diameter=180.0),
    "lt_side": Coil("inductor2", turns=4, width=12.0, space=2.1, diameter=191.0),
}

# edge-to-edge gap between the two halves of a tank drawn as two coils
HALF_GAP = 100.0

# block, its coils with their origins in um and whether each is mirrored about its y axis, and its labels
# with the coil and generator terminal under each
BLOCKS = {
    "skirl_la": ((("la", (0.0, 0.0), False),), (("a", 0, "LA"), ("b", 0, "LB"))),
    "skirl_lt": ((("lt_side", (-(COILS["lt_side"].outer + HALF_GAP) / 2, 0.0), False),
                  ("lt_side", ((COILS["lt_side"].outer + HALF_GAP) / 2, 0.0), True)),
                 (("dp", 0, "LA"), ("vdd", 0, "LB"), ("dn", 1, "LA"), ("vdd", 1, "LB"))),
}


def load_kit():
    if db.Library.library_by_name(LIBRARY) is not None:
        return
    if not os.environ.get("PDK_ROOT"):
        raise CoilError("PDK_ROOT is not set, so the kit's inductor generators cannot be loaded")
    kit = Path(os.environ["PDK_ROOT"]) / KIT_PYTHON
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name(LIBRARY) is None:
        raise CoilError(f"the kit's PCell library {LIBRARY} did not register")


def instance(layout, coil):
    """The generator's cell, checked against the size asked, since the generator clamps the diameter silently."""
    cell = layout.create_cell(coil.generator, LIBRARY, {
        "w": f"{coil.width}u", "s": f"{coil.space}u", "d": f"{coil.diameter}u", "nr_r": coil.turns})
    if cell is None:
        raise CoilError(f"the kit has no generator {coil.generator}")
    winding = db.Region(cell.begin_shapes_rec(layout.layer(METALS["TopMetal2"], 0))).bbox()
    drawn = winding.width() * layout.dbu
    if abs(drawn - coil.outer) > GRID:
        raise CoilError(f"{coil.generator} with {coil.turns} turns of {coil.width} um at {coil.diameter} um inside "
                        f"is drawn {drawn:.2f} um across, not {coil.outer:.2f} um: the diameter is under the "
                        f"generator's minimum for these turns and width")
    return cell


def terminals(layout, cell, generator):
    """Centre of each generator pin on its metal, in um."""
    found = {}
    for name, metal in TERMINALS[generator].items():
        pins = db.Region(cell.begin_shapes_rec(layout.layer(METALS[metal], 2)))
        marks = db.Region(cell.begin_shapes_rec(layout.layer(27, 2)))
        for box in (pins & marks).each():
            centre = box.bbox().center()
            x = centre.x * layout.dbu
            if (name == "LA" and x < -GRID) or (name == "LB" and x > GRID) or (name == "LC" and abs(x) <= GRID):
                found[name] = (x, centre.y * layout.dbu, metal)
    missing = set(TERMINALS[generator]) - set(found)
    if missing:
        raise CoilError(f"{generator} has no pin {', '.join(sorted(missing))}")
    return found


def assemble(name, placed, labels):
    """Layout of coils flattened into one top cell, with a label on metal at each terminal named in labels."""
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    pins = []
    for coil, (x, y), mirror in placed:
        cell = instance(layout, coil)
        found = terminals(layout, cell, coil.generator)
        sign = -1 if mirror else 1
        pins.append({key: (sign * px + x, py + y, metal) for key, (px, py, metal) in found.items()})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))))
    top.flatten(True)

    for label, index, terminal in labels:
        x, y, metal = pins[index][terminal]
        top.shapes(layout.layer(METALS[metal], TEXT)).insert(db.DText(label, db.DTrans(db.DVector(x, y))))
    return layout, top


def tie(layout, top):
    """A ptap labelled vss beside the winding, which gives the kit device's substrate terminal a net for LVS."""
    winding = top.dbbox()
    x, y = winding.left - TIE_DISTANCE, winding.center().y
    half = TIE_SIZE / 2
    for name, (number, datatype) in TIE_LAYERS.items():
        if name == "Cont":
            for i in range(4):
                for j in range(4):
                    cx, cy = x - 1.5 + i, y - 1.5 + j
                    top.shapes(layout.layer(number, datatype)).insert(db.DBox(cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))
            continue
        grow = 0.2 if name == "pSD" else 0.0
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x - half - grow, y - half - grow, x + half + grow,
                                                                   y + half + grow))
    top.shapes(layout.layer(*TIE_LABEL)).insert(db.DText("vss", db.DTrans(db.DVector(x, y))))


def draw(block):
    placed, labels = BLOCKS[block]
    layout, top = assemble(block, [(COILS[name], origin, mirror) for name, origin, mirror in placed], labels)
    # the tie is left out of the EM model, which takes its ground from SUBGND
    tie(layout, top)
    return layout, top


def labels(layout, top):
    """Each label of a layout, with its place in um and its metal."""
    found = {}
    for metal, number in {**METALS, "Metal1": TIE_LABEL[0]}.items():
        for shape in top.shapes(layout.layer(number, TEXT)).each():
            text = shape.dtext
            found[text.string] = (text.x, text.y, metal)
    return found


def violations(report):
    """Rule of each item in a KLayout report database."""
    database = rdb.ReportDatabase("")
    database.load(str(report))
    return [database.category_by_id(item.category_id()).name() for item in database.each_item()]


def drc(path, top, folder):
    """Violations of the kit's main and extra KLayout decks, flat on one thread, without the density rules."""
    kit = Path(os.environ["PDK_ROOT"]) / KIT_DRC
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for deck in DECKS:
        report = folder / f"{top}_{Path(deck).stem}.lyrdb"
        report.unlink(missing_ok=True)
        switches = {"input": Path(path).resolve(), "report": report.resolve(), "topcell": top, "top_cell": top,
                    "run_mode": "flat", "thr": 1, "threads": 1, "no_recommended": "false"}
        command = ["klayout", "-b", "-r", str(kit / deck), *(word for key, value in switches.items()
                                                              for word in ("-rd", f"{key}={value}"))]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0 or not report.exists():
            raise CoilError(f"{deck} did not run on {path}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        found += [f"{deck}: {rule}" for rule in violations(report)]
    return found


def parameters():
    blocks = {block: [{"name": name, "origin": list(origin), "mirror": mirror, **COILS[name].parameters()}
                      for name, origin, mirror in placed]
              for block, (placed, _) in BLOCKS.items()}
    return {"coils": {name: coil.parameters() for name, coil in COILS.items()}, "blocks": blocks}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m layout.coil")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    parser.add_argument("--out", default="build")
    parser.add_argument("--params", action="store_true", help="print the drawn parameters as JSON and draw nothing")
    parser.add_argument("--drc", action="store_true", help="run the kit's DRC on the blocks' GDS in --out")
    arguments = parser.parse_args()
    if arguments.params:
        print(json.dumps(parameters(), indent=2))
        return
    try:
        if arguments.drc:
            for block in arguments.blocks:
                found = drc(Path(arguments.out) / f"{block}.gds", block, Path(arguments.out) / "drc")
                print(f"{block}: {len(found)} DRC violations")
                for violation in found:
                    print(f"  {violation}")
                if found:
                    sys.exit(1)
            return
        for block in arguments.blocks:
            layout, _ = draw(block)
            path = Path(arguments.out) / f"{block}.gds"
            path.parent.mkdir(parents=True, exist_ok=True)
            layout.write(str(path))
            print(f"{path}: {', '.join(f'{name} {COILS[name].outer:.2f} um' for name, *_ in BLOCKS[block][0])}")
    except CoilError as error:
        sys.exit(f"coil: {error}")


if __name__ == "__main__":
    main()
