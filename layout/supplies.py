import sys
from pathlib import Path

import klayout.db as db

from layout import leads
from layout.leads import LeadError

METALS = {"Metal1": ((8, 0), "allm1"), "Metal2": ((10, 0), "allm2"), **leads.METALS}
CUTS = {"Via1": ((19, 0), "Metal1", "Metal2", "via1"), "Via2": ((29, 0), "Metal2", "Metal3", "via2"), **leads.CUTS}

SUPPLIES = ("vdd", "vss")
BLOCKS = ("skirl_core", "skirl_tank", "skirl_buffer")


def joined_metal(metals, cuts, seeds):
    """The shapes of each metal that the seeds, a layer and a region, reach through metal and cuts."""
    seed_layer, seed_shapes = seeds
    joined = {name: db.Region() for name in metals}
    joined[seed_layer] = metals[seed_layer].interacting(seed_shapes)
    while True:
        grown = False
        for shapes, below, above in cuts.values():
            landed = shapes.overlapping(joined[below]) + shapes.overlapping(joined[above])
            for layer in (below, above):
                reached = metals[layer].overlapping(landed + joined[layer])
                if reached.count() > joined[layer].count():
                    joined[layer] = reached
                    grown = True
        if not grown:
            return joined


def ports(layout, cell, metals, net):
    """The net's ports: the whole polygon under each of the top cell's own labels of the net, all on one metal."""
    found = []
    for layer, ((number, _), _) in METALS.items():
        for x, y in leads.labels(layout, cell, (number, 0), net, recursive=False):
            point = db.DPoint(x, y).to_itype(layout.dbu)
            shapes = db.Region([polygon for polygon in metals[layer].each() if polygon.inside(point)])
            if shapes.is_empty():
                raise LeadError(f"no {layer} lies under the top cell's label {net} at ({x:g}, {y:g})")
            found.append((layer, shapes))
    layers = sorted({layer for layer, _ in found})
    if len(layers) != 1:
        raise LeadError(f"the top cell labels {net} on {len(layers)} metals ({', '.join(layers) or 'none'}), not one")
    return found


def port_name(shapes):
    """A port that runs along x is a stripe, one that runs along y a column."""
    box = shapes.bbox()
    return "stripe" if box.width() >= box.height() else "column"


def block_node(layout, cell, block, net):
    """The block's own metal within the pin reach of its label of the net, in the top cell's coordinates."""
    instances = [instance for instance in cell.each_inst() if instance.cell.name == block]
    if len(instances) != 1:
        raise LeadError(f"the top cell places {block} {len(instances)} times, not once")
    instance = instances[0]
    places = [(layer, x, y) for layer, ((number, _), _) in METALS.items()
              for x, y in leads.labels(layout, instance.cell, (number, 0), net, recursive=False)]
    if len(places) != 1:
        raise LeadError(f"{block} labels {net} {len(places)} times, not once")
    layer, x, y = places[0]
    reach = leads.PIN_REACH
    box = leads.dbox(x - reach, y - reach, x + reach, y + reach, layout.dbu)
    own = leads.region(layout, instance.cell, METALS[layer][0]) & db.Region(box)
    return layer, own.transformed(instance.trans)


def resistances(layout, cell, kit, net):
    """Resistance from each port of the net alone, and from all its ports held at one potential, to the supply of
    each block, by port and block, and each port's layer and box in um."""
    metals = {name: leads.region(layout, cell, layer) for name, (layer, _) in METALS.items()}
    cuts = leads.cut_regions(layout, cell, CUTS)
    found = ports(layout, cell, metals, net)
    layer = found[0][0]
    whole = db.Region()
    for _, shapes in found:
        whole += shapes
    # the solve is kept to the net's own metal, which the whole macro's grid would otherwise hold many times over
    joined = joined_metal(metals, cuts, (layer, whole))
    net_cuts = {name: (shapes.overlapping(joined[below]).overlapping(joined[above]), below, above)
                for name, (shapes, below, above) in cuts.items()}
    window = db.Box()
    for shapes in joined.values():
        window += shapes.bbox()
    window = window.enlarged(1, 1)

    sinks = {}
    for block in BLOCKS:
        block_layer, node = block_node(layout, cell, block, net)
        node &= joined[block_layer]
        if node.is_empty():
            raise LeadError(f"the pin {net} is not joined to the {net} of {block}")
        sinks[block] = (block_layer, node)

    sources = {}
    for _, shapes in found:
        name = port_name(shapes)
        if name in sources:
            raise LeadError(f"the top cell has more than one {name} of {net}, which this record cannot name apart")
        sources[name] = shapes
    if len(sources) > 1:
        sources["all ports"] = whole.merged()
    boxes = {name: (layer, shapes.bbox().to_dtype(layout.dbu)) for name, shapes in sources.items()}
    return boxes, {name: {block: leads.flow(layout.dbu, joined, net_cuts, (layer, shapes), sink, kit,
                                     f"{net} ({name}) to {block}", window)
                   for block, sink in sinks.items()}
            for name, shapes in sources.items()}


def record(path, gds, corner, figures, kit, current):
    """The figures as a record under runs/, with the commit, kit and tools it was made with."""
    from skirl.records import heading

    lines = [*heading("Supply pin resistance, generated by python3 -m layout.supplies (make supply-pins)"),
             f"From {gds}: the resistance of each supply port of the macro to the supply of each block, from a "
             f"solution of the current flow through the net's drawn metal and cuts, Metal1 to TopMetal2, on a "
             f"{leads.PITCH:g} um grid with the kit's typical sheet and cut resistances. The port's whole shape is "
             f"held at one potential, and the block's supply is its own metal within {leads.PIN_REACH:g} um of its "
             f"supply label. A port alone leaves the other port's metal in place and unfed, as a grid that straps "
             f"only that port would. The drop is the whole supply current of {current:g} mA through that "
             f"resistance, a bound, since each block draws only its own part of that current.", "",
             "Ports, in um from the macro's lower left corner:", "",
             "| supply | port | layer | x | y | width |", "|---|---|---|---|---|---|"]
    for net, (boxes, _) in figures.items():
        for name, (layer, box) in boxes.items():
            if name == "all ports":
                continue
            box = box.moved(-corner.x, -corner.y)
            lines.append(f"| {net} | {name} | {layer} | {box.left:.2f} to {box.right:.2f} | "
                         f"{box.bottom:.2f} to {box.top:.2f} | {min(box.width(), box.height()):.2f} |")
    for net, (_, by_port) in figures.items():
        names = list(by_port)
        heads = [name if name == "all ports" else f"{name} alone" for name in names]
        lines += ["", f"Resistance of {net} in ohm, and the drop at {current:g} mA in mV:", "",
                  "| block | " + " | ".join(f"{head} (ohm)" for head in heads) + " | "
                  + " | ".join(f"{head} (mV)" for head in heads) + " |",
                  "|---|" + "---|" * 2 * len(names)]
        for block in BLOCKS:
            ohms = [by_port[name][block] for name in names]
            lines.append(f"| {block} | " + " | ".join(f"{ohm:.4f}" for ohm in ohms) + " | "
                         + " | ".join(f"{ohm * current:.2f}" for ohm in ohms) + " |")
    lines += ["", "Sheet resistance of each metal (ohm per square) and resistance of one cut of each via (ohm), the "
              "kit's typical values:", "", "| layer | resistance (ohm) |", "|---|---|"]
    lines += [f"| {name} | {value:g} |" for name, value in kit.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = leads.command_line("layout.supplies", "Resistance of the macro's supply pins to each block's supply, "
                                                   "from its GDS.")
    # fast_cold's supply current: the row power_fast, 4.191 mW at 1.32 V, rounded up
    parser.add_argument("--current", type=float, default=3.2, help="supply current for the drop, mA")
    parser.add_argument("--record", type=Path, help="write the figures as a record to this path")
    options = parser.parse_args(arguments)

    from skirl.records import RecordError

    try:
        kit, layout, cell = leads.load(options.gds, options.cell, METALS, CUTS)
        figures = {net: resistances(layout, cell, kit, net) for net in SUPPLIES}
        if options.record:
            record(options.record, options.gds, cell.dbbox().p1, figures, kit, options.current)
    except (LeadError, RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for net, (_, by_port) in figures.items():
        for port, blocks in by_port.items():
            for block, ohm in blocks.items():
                print(f"supply {net} {block} {port}: {ohm:.4f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
