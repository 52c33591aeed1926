"""Wiring capacitance of a net: read from an extracted netlist, and worked out from its drawn wires."""

from pathlib import Path

# aF per um^2 of wire and aF per um of its edge to the substrate, the defaultareacap and
# defaultperimeter of each layer in the kit's Magic technology file (poly over field, where it
# is wiring rather than a gate)
TO_SUBSTRATE = {"poly": (106.13, 55.27), "li1": (36.99, 40.70), "met1": (25.78, 40.57), "met2": (17.5, 37.76)}
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20),
          "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}


class WiringError(ValueError):
    pass


def net_ff(netlist, net):
    """Wiring capacitance from one net to every other net in an extracted netlist, in fF.

    Under wire resistance Magic splits a net into pieces named NET__..., so those count as the
    net, and capacitors between two pieces of it are left out.
    """
    path = Path(netlist)
    if not path.is_file():
        raise WiringError(f"no extracted netlist {path}")

    def ours(node):
        return node == net or node.startswith(f"{net}__")

    total, found = 0.0, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(("C", "c")):
            continue
        fields = line.split()
        try:
            first, second, value = fields[1], fields[2], float(fields[3])
        except (IndexError, ValueError):
            raise WiringError(f"{path}:{number}: unreadable capacitor line {line!r}") from None
        if ours(first) != ours(second):
            total += value
            found = True
    if not found:
        raise WiringError(f"{path}: no wiring capacitor on net {net}")
    return total * 1e15


def drawn_net_ff(gds, cell, label):
    """Wires of a labelled net of a GDS, worked out to the substrate from their drawn shapes.

    The net is traced from its label through poly (outside the diffusion, where it is wiring
    rather than a gate), li1, met1 and met2 and their contacts. Returns the capacitance in fF of
    each layer's merged shapes (area and edge) and their sum.
    """
    import klayout.db as kdb

    path = Path(gds)
    if not path.is_file():
        raise WiringError(f"no GDS {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WiringError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise WiringError(f"no cell {cell} in {path}")
    places = []
    for name, pair in LABELS.items():
        shapes = top.begin_shapes_rec(layout.layer(*pair))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == label:
                places.append((name, shapes.dtrans() * kdb.DPoint(shape.text_dpos.x, shape.text_dpos.y)))
            shapes.next()
    if len(places) != 1:
        raise WiringError(f"{cell} has {len(places)} labels {label!r}, where one is needed")
    layer, where = places[0]

    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    drawn = {name: extractor.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    field_poly = drawn["poly"] - drawn["diff"]
    extractor.register(field_poly, "field_poly")
    chain = [field_poly, drawn["licon1"], drawn["li1"], drawn["mcon"], drawn["met1"], drawn["via"], drawn["met2"]]
    for region in chain:
        extractor.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    extractor.extract_netlist()
    net = extractor.probe_net(drawn[layer], where)
    if net is None:
        raise WiringError(f"the label {label!r} of {cell} stands on no {layer} shape")

    regions = {"poly": field_poly, "li1": drawn["li1"], "met1": drawn["met1"], "met2": drawn["met2"]}
    dbu = layout.dbu
    found = {}
    for name, (area, edge) in TO_SUBSTRATE.items():
        shapes = extractor.shapes_of_net(net, regions[name], True).merged()
        found[name] = (area * shapes.area() * dbu * dbu + edge * shapes.perimeter() * dbu) / 1000
    return found, sum(found.values())
