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
                reached = metals[layer].overlapping(landed)
                if reached.count() > joined[layer].count():
                    joined[layer] = reached
                    grown = True
        if not grown:
            return joined


def pin_shapes(layout, cell, metals, net, reach=None):
    """The top cell's own labels of the net, all on one layer: that layer and the whole polygon under each label,
    or the metal within the reach of each label when one is given."""
    found = {}
    for layer, ((number, _), _) in METALS.items():
        for x, y in leads.labels(layout, cell, (number, 0), net, recursive=False):
            shapes = found.setdefault(layer, db.Region())
            if reach is None:
                point = db.DPoint(x, y).to_itype(layout.dbu)
                shapes.insert([polygon for polygon in metals[layer].each()
                               if polygon.inside(point) or polygon.bbox().contains(point)])
            else:
                shapes.insert(metals[layer] & db.Region(leads.dbox(x - reach, y - reach, x + reach, y + reach,
                                                                   layout.dbu)))
    if len(found) != 1:
        raise LeadError(f"the top cell labels {net} on {len(found)} metals ({', '.join(found) or 'none'}), not one")
    (layer, shapes), = found.items()
    if shapes.is_empty():
        raise LeadError(f"no {layer} lies under the top cell's label {net}")
    return layer, shapes.merged()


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


def resistances(layout, cell, kit, net, reach=None):
    """Resistance from the net's pin to the supply label of each block, every pin shape held at one potential."""
    metals = {name: leads.region(layout, cell, layer) for name, (layer, _) in METALS.items()}
    cuts = leads.cut_regions(layout, cell, CUTS)
    pin = pin_shapes(layout, cell, metals, net, reach)
    # the solve is kept to the net's own metal, which the whole macro's grid would otherwise hold many times over
    joined = joined_metal(metals, cuts, pin)
    net_cuts = {name: (shapes.overlapping(joined[below]).overlapping(joined[above]), below, above)
                for name, (shapes, below, above) in cuts.items()}
    window = db.Box()
    for shapes in joined.values():
        window += shapes.bbox()
    figures = {}
    for block in BLOCKS:
        layer, node = block_node(layout, cell, block, net)
        node &= joined[layer]
        if node.is_empty():
            raise LeadError(f"the pin {net} is not joined to the {net} of {block}")
        figures[block] = leads.flow(layout.dbu, joined, net_cuts, pin, (layer, node), kit, f"{net} to {block}",
                                    window.enlarged(1, 1))
    return figures


def main(arguments=None):
    parser = leads.command_line("layout.supplies", "Resistance of the macro's supply pins to each block's supply, "
                                                   "from its GDS.")
    parser.add_argument("--reach", type=float,
                        help="take the pin as the metal within this many um of its label, not its whole polygon")
    options = parser.parse_args(arguments)

    try:
        kit, layout, cell = leads.load(options.gds, options.cell, METALS, CUTS)
        figures = {net: resistances(layout, cell, kit, net, options.reach) for net in SUPPLIES}
    except (LeadError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for net, blocks in figures.items():
        for block, ohm in blocks.items():
            print(f"supply_{net}_{block}_ohm = {ohm:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
