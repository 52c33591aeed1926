"""Guard-ring check of a drawn cell, by default the spike generator."""

import argparse
import os
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

import sky130

CELL = "spike_generator"


class Unreadable(Exception):
    pass


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


@dataclass
class Ring:
    name: str
    devices: str
    rail: str
    pieces: int = 0
    holes: int = 0
    contacts: int = 0
    device_total: int = 0
    devices_inside: int = 0
    least_enclosure: int | None = None
    well_enclosure: int | None = None
    tap_outside_well: bool = False
    rails: list = field(default_factory=list)

    @property
    def closed(self):
        return self.pieces == 1 and self.holes == 1


@dataclass
class Result:
    cell: str
    dbu: float
    rings: list
    straddling: int = 0

    def um(self, value):
        return "not measured" if value is None else f"{value * self.dbu:.3f} um"

    def misses(self):
        found = []
        for ring in self.rings:
            if ring.pieces == 0:
                found.append(f"{ring.name} ring missing")
            elif ring.holes == 0:
                found.append(f"{ring.name} ring not closed")
            elif not ring.closed:
                found.append(f"{ring.name} ring not a single loop")
            if ring.pieces and not ring.contacts:
                found.append(f"no licon on the {ring.name} ring")
            if not ring.device_total:
                found.append(f"no {ring.devices}s in the cell")
            elif ring.closed and ring.devices_inside < ring.device_total:
                outside = ring.device_total - ring.devices_inside
                found.append(f"{count(outside, ring.devices)} outside the {ring.name} ring")
            if ring.tap_outside_well:
                found.append(f"{ring.name} ring tap leaves the n-well")
            elif ring.well_enclosure is not None and ring.well_enclosure < self.well_limit:
                found.append(f"n-well encloses the {ring.name} ring by {self.um(ring.well_enclosure)}")
            others = [rail for rail in ring.rails if rail != ring.rail]
            if ring.pieces and (ring.rail not in ring.rails or "none" in others):
                found.append(f"{ring.name} ring not tied to {ring.rail}")
            elif others:
                found.append(f"{ring.name} ring shorted to {', '.join(others)}")
        if self.straddling:
            found.append(f"{count(self.straddling, 'device')} across the n-well edge")
        return found

    @property
    def well_limit(self):
        return round(sky130.NWELL_ENCLOSURE / 1000 / self.dbu)

    def lines(self):
        lines = [f"cell {self.cell}, flattened"]
        for ring in self.rings:
            if ring.closed:
                shape = "closed"
            elif ring.pieces == 0:
                shape = "missing"
            else:
                shape = f"not closed ({count(ring.pieces, 'polygon')}, {count(ring.holes, 'hole')})"
            lines += [f"{ring.name} ring: {shape}",
                      f"{ring.name} ring contacts: {ring.contacts} licon",
                      f"{ring.name} ring {ring.devices}s inside: {ring.devices_inside} of {ring.device_total}",
                      f"{ring.name} ring least enclosure of its {ring.devices}s: {self.um(ring.least_enclosure)}"]
            if ring.name == "n+":
                well = "tap leaves the well" if ring.tap_outside_well else self.um(ring.well_enclosure)
                lines.append(f"{ring.name} ring n-well enclosure: {well}")
            lines.append(f"{ring.name} ring rail: {', '.join(ring.rails) or 'none'}")
        misses = self.misses()
        lines.append(f"guard rings: FAIL ({', '.join(misses)})" if misses else "guard rings: PASS")
        return lines


# Geometry

def outline_points(polygon):
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    return points


def outline_distance(first, second):
    """Least distance between the outlines (hull and holes) of two polygons that do not cross.

    The nearest pair of points always has a vertex of one outline at one end, so we take every
    vertex of each polygon against every edge of the other.
    """
    return min(min(edge.euclidian_distance(point) for edge in one.each_edge() for point in outline_points(other))
               for one, other in ((first, second), (second, first)))


def inside_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return kdb.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


# Reading

def read_cell(path, cell_name):
    if not os.path.isfile(path):
        raise Unreadable(f"no GDS at {path}")

    # KLayout reads other formats too, so we look for the GDS header record first.
    with open(path, "rb") as file:
        if file.read(4) != b"\x00\x06\x00\x02":
            raise Unreadable(f"{path} is not a GDS stream")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(" in Layout.read")[0]
        raise Unreadable(f"cannot read {path}: {reason}") from None
    if not layout.has_cell(cell_name):
        raise Unreadable(f"no cell {cell_name} in {path}")
    return layout, layout.cell(cell_name)


def layer_index(layout, layer, purpose="drawing"):
    number, datatype = sky130.LAYERS[layer][purpose]
    return layout.find_layer(kdb.LayerInfo(number, datatype))


def flat_region(layout, top, layer):
    index = layer_index(layout, layer)
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def flat_labels(layout, top):
    index = layer_index(layout, "met1", "label")
    return kdb.Texts() if index is None else kdb.Texts(top.begin_shapes_rec(index))


# Rail tie

def rail_labels(dbu, rings, regions, labels):
    """Labels on the net of each ring piece, from the ring's tap through licon1, li1 and mcon to met1.

    The tap, cut and metal regions are copied into a scratch layout, because LayoutToNetlist reads
    its layers from a layout and the rings are derived shapes.
    """
    scratch = kdb.Layout()
    scratch.dbu = dbu
    top = scratch.create_cell("nets")
    stack = [("ring", rings), ("licon1", regions["licon1"]), ("li1", regions["li1"]),
             ("mcon", regions["mcon"]), ("met1", regions["met1"])]
    indexes = {}
    for number, (name, region) in enumerate(stack):
        indexes[name] = scratch.layer(kdb.LayerInfo(1000 + number, 0))
        top.shapes(indexes[name]).insert(region)
    indexes["label"] = scratch.layer(kdb.LayerInfo(1000 + len(stack), 0))
    top.shapes(indexes["label"]).insert(labels)

    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(scratch, top, []))
    layers = {name: netlist.make_polygon_layer(index, name) for name, index in indexes.items() if name != "label"}
    layers["label"] = netlist.make_text_layer(indexes["label"], "label")
    for (lower, _), (upper, _) in zip(stack, stack[1:]):
        netlist.connect(layers[lower])
        netlist.connect(layers[lower], layers[upper])
    netlist.connect(layers["met1"])
    netlist.connect(layers["met1"], layers["label"])
    netlist.extract_netlist()

    names = set()
    for polygon in rings.each():
        net = netlist.probe_net(layers["ring"], inside_point(polygon))
        texts = netlist.texts_of_net(net, netlist.layer_of(layers["label"])) if net else kdb.Texts()
        names |= {text.string for text in texts.each()} or {"none"}
    return sorted(names)


# Ring measurement

def measure_ring(ring, tap, diffusions, gates, regions, labels, dbu):
    pieces = list(tap.each())
    ring.pieces = len(pieces)
    ring.holes = sum(polygon.holes() for polygon in pieces)
    ring.contacts = regions["licon1"].overlapping(tap).count()
    ring.device_total = gates.count()
    if ring.pieces:
        ring.rails = rail_labels(dbu, tap, regions, labels)
    if not ring.closed:
        return

    # A diffusion counts as inside when nothing of it is left outside the hole, and its enclosure
    # is the least outline distance between the diffusion and the hole.
    hole = kdb.Polygon(list(pieces[0].each_point_hole(0)))
    hole_region = kdb.Region(hole)
    distances = []
    for diffusion in diffusions.each():
        if (kdb.Region(diffusion) - hole_region).is_empty():
            ring.devices_inside += gates.interacting(kdb.Region(diffusion)).count()
            distances.append(outline_distance(diffusion, hole))
    ring.least_enclosure = min(distances, default=None)


def measure_well(ring, tap, nwell):
    if tap.is_empty():
        return
    if not (tap - nwell).is_empty():
        ring.tap_outside_well = True
        return
    wells = list(nwell.overlapping(tap).each())
    ring.well_enclosure = min(outline_distance(piece, well) for piece in tap.each() for well in wells)


def check(path, cell_name=CELL):
    layout, top = read_cell(path, cell_name)
    regions = {layer: flat_region(layout, top, layer)
               for layer in ("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm")}
    labels = flat_labels(layout, top)
    nwell = regions["nwell"]

    # devices, split by the well
    gates = regions["poly"] & regions["diff"]
    nfet_gates = gates.outside(nwell)
    pfet_gates = gates.inside(nwell)
    straddling = gates.count() - nfet_gates.count() - pfet_gates.count()

    # rings
    p_tap = (regions["tap"] & regions["psdm"]) - nwell
    n_tap = regions["tap"] & regions["nsdm"]
    p_ring = Ring("p+", "nfet", "vss")
    n_ring = Ring("n+", "pfet", "vdd")
    measure_ring(p_ring, p_tap, regions["diff"].interacting(nfet_gates), nfet_gates, regions, labels, layout.dbu)
    measure_ring(n_ring, n_tap, regions["diff"].interacting(pfet_gates), pfet_gates, regions, labels, layout.dbu)
    measure_well(n_ring, n_tap, nwell)
    return Result(cell_name, layout.dbu, [p_ring, n_ring], straddling)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the guard rings of a drawn cell.")
    parser.add_argument("gds", help="GDS to check")
    parser.add_argument("--cell", default=CELL, help=f"cell to check (default {CELL})")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.cell)
    except Unreadable as error:
        print(f"guard rings: FAIL ({error})")
        return 1
    lines = result.lines()
    print("\n".join(lines))
    return 0 if lines[-1] == "guard rings: PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
