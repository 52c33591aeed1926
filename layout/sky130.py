"""The project's sky130 technology for laygo2, with layers, rules, device templates, grids and GDS export."""

import argparse
import os
import tempfile
import tomllib

import klayout.db as kdb
import laygo2
import laygo2.interface
import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate
from laygo2.util import transform

LIBRARY = "domlet"

LAYERS = {
    "nwell": {"drawing": (64, 20)},
    "diff": {"drawing": (65, 20)},
    "tap": {"drawing": (65, 44)},
    "poly": {"drawing": (66, 20)},
    "licon1": {"drawing": (66, 44)},
    "npc": {"drawing": (95, 20)},
    "li1": {"drawing": (67, 20), "pin": (67, 16), "label": (67, 5)},
    "mcon": {"drawing": (67, 44)},
    "met1": {"drawing": (68, 20), "pin": (68, 16), "label": (68, 5)},
    "via": {"drawing": (68, 44)},
    "met2": {"drawing": (69, 20), "pin": (69, 16), "label": (69, 5)},
    "nsdm": {"drawing": (93, 44)},
    "psdm": {"drawing": (94, 20)},
    "lvtn": {"drawing": (125, 44)},
    "prboundary": {"drawing": (235, 4)},
}

# Rule values in nm, as the kit's Magic and KLayout decks give them
GRID = 5
DIFF_SPACE = 270                  # diff/tap.3
GATE_TAP_SPACE = 300              # poly.6
POLY_ENDCAP = 130                 # poly.8
LICON = 170                       # licon.1
LICON_SPACE = 170                 # licon.2
LICON_GATE_SPACE = 55             # licon.11
DIFF_LICON_ENCLOSURE = 40         # licon.5a
DIFF_LICON_END_ENCLOSURE = 60     # licon.5c
TAP_LICON_END_ENCLOSURE = 120     # licon.7
POLY_LICON_ENCLOSURE = 50         # licon.8
POLY_LICON_NDIFF_SPACE = 190      # licon.14
POLY_LICON_PDIFF_SPACE = 235      # licon.9
NPC_LICON_ENCLOSURE = 100         # licon.15
LI_WIDTH = 170                    # li.1
LI_SPACE = 170                    # li.3
LI_LICON_END_ENCLOSURE = 80       # li.5
MCON = 170                        # ct.1
MET1_MCON_ENCLOSURE = 30          # met1.4
MET1_MCON_END_ENCLOSURE = 60      # met1.5
MET1_SPACE = 140                  # met1.2
VIA = 150                         # via.1a
MET_VIA_ENCLOSURE = 55            # via.4a, met2.4
MET_VIA_END_ENCLOSURE = 85        # via.5a, met2.5
IMPLANT_ENCLOSURE = 125           # nsd/psd.5a
LVTN_GATE_ENCLOSURE = 180         # lvtn.4b
NWELL_ENCLOSURE = 180             # diff/tap.8, diff/tap.10
PTAP_NWELL_SPACE = 130            # diff/tap.11
NDIFF_NWELL_SPACE = 340           # diff/tap.9
POLY_SPACE = 210                  # poly.2
LVTN_SPACE = 380                  # lvtn.2

# Derived device pitches
SD_END = LICON_GATE_SPACE + LICON + DIFF_LICON_ENCLOSURE
SD_GAP = 2 * LICON_GATE_SPACE + LICON
SD_CENTER = SD_END - LICON_GATE_SPACE - LICON // 2
TAP_WIDTH = LICON + 2 * DIFF_LICON_END_ENCLOSURE
GATE_PAD_INSET = LI_SPACE - LICON_GATE_SPACE
MET1_WIRE = MCON + 2 * MET1_MCON_ENCLOSURE
MET1_WIRE_END = MCON // 2 + MET1_MCON_END_ENCLOSURE
MCON_SPACE = 190                  # ct.2
# a met1 wire this long between its end points, with its ends, covers the met1.6 area
MET1_STUB = 200
VIA1_WIRE = VIA + 2 * MET_VIA_ENCLOSURE
VIA1_WIRE_END = VIA // 2 + MET_VIA_END_ENCLOSURE


def snap(value):
    return int(GRID * round(value / GRID))


def rect(layer, x0, y0, x1, y1, purpose="drawing"):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])


def cut_row(start, stop, size=LICON, space=LICON_SPACE, margin=0):
    """Lower edges of as many cuts as fit between start and stop, centred."""
    count = (stop - start - 2 * margin + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {size} nm cut fits between {start} and {stop}")
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2)
    return [first + index * (size + space) for index in range(count)]


# Device drawings

def draw_mos(params):
    """A row of gate fingers over one or more stacked diffusion strips.

    Every finger crosses every strip, so a finger gives one device per strip. Each source/drain
    column has one li1 stripe per strip (pin sdCOLUMN_ROW), and the gate heads on top are joined
    by one li1 bar (pin gate).
    """
    kind, width, length = params["kind"], params["w"], params["l"]
    fingers, rows = params.get("fingers", 1), params.get("rows", 1)
    pitch = length + SD_GAP
    right = 2 * SD_END + fingers * length + (fingers - 1) * SD_GAP
    top = rows * width + (rows - 1) * DIFF_SPACE
    head_space = POLY_LICON_NDIFF_SPACE if kind == "n" else POLY_LICON_PDIFF_SPACE
    head_top = top + head_space + LICON + POLY_LICON_ENCLOSURE
    elements, pins = {}, {}

    # diffusion strips
    strip_bottoms = [row * (width + DIFF_SPACE) for row in range(rows)]
    for row, bottom in enumerate(strip_bottoms):
        elements[f"diff{row}"] = rect("diff", 0, bottom, right, bottom + width)

    # source and drain contacts, one li1 stripe per column and strip
    for row, bottom in enumerate(strip_bottoms):
        licon_ys = cut_row(bottom, bottom + width, margin=DIFF_LICON_END_ENCLOSURE)
        for column in range(fingers + 1):
            center = SD_CENTER + column * pitch
            name = f"sd{column}_{row}"
            for index, y in enumerate(licon_ys):
                elements[f"{name}_licon{index}"] = rect("licon1", center - LICON // 2, y,
                                                        center + LICON // 2, y + LICON)
            stripe = rect("li1", center - LI_WIDTH // 2, licon_ys[0] - LI_LICON_END_ENCLOSURE,
                          center + LI_WIDTH // 2, licon_ys[-1] + LICON + LI_LICON_END_ENCLOSURE)
            elements[name] = stripe
            pins[name] = Pin(xy=stripe.xy, layer=["li1", "pin"], netname=name)

    # gate fingers and their contact heads
    head_bottom = top + head_space
    head_licons = []
    narrow = length - 2 * GATE_PAD_INSET < LICON + 2 * LI_LICON_END_ENCLOSURE
    if narrow and (fingers > 1 or length - 2 * GATE_PAD_INSET < LICON):
        raise ValueError(f"no gate contact head drawn for {fingers} fingers of {length} nm")
    for finger in range(fingers):
        left = SD_END + finger * pitch
        elements[f"poly{finger}"] = rect("poly", left, -POLY_ENDCAP, left + length, head_top)
        if narrow:
            xs = [snap(left + (length - LICON) / 2)]
        else:
            xs = cut_row(left + GATE_PAD_INSET, left + length - GATE_PAD_INSET, margin=LI_LICON_END_ENCLOSURE)
        for index, x in enumerate(xs):
            elements[f"g{finger}_licon{index}"] = rect("licon1", x, head_bottom,
                                                       x + LICON, head_bottom + LICON)
        head_licons += xs

    # A gate too short for the li1 end margin beside its contact gets the margin above and below,
    # with the bar as wide as the spacing to the S/D stripes allows.
    if narrow:
        gate = rect("li1", SD_END + GATE_PAD_INSET, head_bottom - LI_LICON_END_ENCLOSURE,
                    SD_END + length - GATE_PAD_INSET, head_bottom + LICON + LI_LICON_END_ENCLOSURE)
    else:
        gate = rect("li1", head_licons[0] - LI_LICON_END_ENCLOSURE, head_bottom,
                    head_licons[-1] + LICON + LI_LICON_END_ENCLOSURE, head_bottom + LICON)
    elements["gate"] = gate
    pins["gate"] = Pin(xy=gate.xy, layer=["li1", "pin"], netname="gate")
    elements["npc"] = rect("npc", head_licons[0] - NPC_LICON_ENCLOSURE, head_bottom - NPC_LICON_ENCLOSURE,
                           head_licons[-1] + LICON + NPC_LICON_ENCLOSURE,
                           head_bottom + LICON + NPC_LICON_ENCLOSURE)

    # implant, threshold and well
    implant = "nsdm" if kind == "n" else "psdm"
    elements[implant] = rect(implant, -IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE,
                             right + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
    if params.get("lvt", True):
        elements["lvtn"] = rect("lvtn", SD_END - LVTN_GATE_ENCLOSURE, -LVTN_GATE_ENCLOSURE,
                                right - SD_END + LVTN_GATE_ENCLOSURE, top + LVTN_GATE_ENCLOSURE)
    if kind == "p":
        elements["nwell"] = rect("nwell", -NWELL_ENCLOSURE, -NWELL_ENCLOSURE,
                                 right + NWELL_ENCLOSURE, top + NWELL_ENCLOSURE)
    if params.get("flip", False):
        elements = {name: flipped(shape, top) for name, shape in elements.items()}
        pins = {name: flipped(pin, top) for name, pin in pins.items()}
    return elements, pins, np.array([right, top])


def flipped(shape, top):
    """The shape mirrored about the middle of a device's diffusion, so its gate heads point down."""
    (x0, y0), (x1, y1) = np.sort(shape.xy, axis=0)
    xy = [[x0, top - y1], [x1, top - y0]]
    if isinstance(shape, Pin):
        return Pin(xy=xy, layer=shape.layer, netname=shape.netname)
    return Rect(xy=xy, layer=shape.layer)


TAP_FOR = {"n": "p", "p": "n"}


def draw_tap(params):
    """A contacted substrate (p) or well (n) tap strip with its li1 stripe."""
    kind, length, vertical = params["kind"], params["length"], params.get("vertical", False)
    along = cut_row(0, length, margin=TAP_LICON_END_ENCLOSURE)
    across = (TAP_WIDTH - LICON) // 2
    stripe = (along[0] - LI_LICON_END_ENCLOSURE, along[-1] + LICON + LI_LICON_END_ENCLOSURE)

    def box(layer, a0, b0, a1, b1):
        return rect(layer, b0, a0, b1, a1) if vertical else rect(layer, a0, b0, a1, b1)

    elements = {"tap": box("tap", 0, 0, length, TAP_WIDTH)}
    for index, a in enumerate(along):
        elements[f"licon{index}"] = box("licon1", a, across, a + LICON, across + LICON)
    elements["li"] = box("li1", stripe[0], across, stripe[1], across + LICON)
    implant = "psdm" if kind == "p" else "nsdm"
    elements[implant] = box(implant, -IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE,
                            length + IMPLANT_ENCLOSURE, TAP_WIDTH + IMPLANT_ENCLOSURE)
    if kind == "n":
        elements["nwell"] = box("nwell", -NWELL_ENCLOSURE, -NWELL_ENCLOSURE,
                                length + NWELL_ENCLOSURE, TAP_WIDTH + NWELL_ENCLOSURE)
    pins = {"tap": Pin(xy=elements["li"].xy, layer=["li1", "pin"], netname="tap")}
    size = [TAP_WIDTH, length] if vertical else [length, TAP_WIDTH]
    return elements, pins, np.array(size)


def draw_ring(params):
    """A closed, contacted tap ring around a hole of width x height, with an li1 loop over it.

    The four sides overlap at the corners, so the tap has exactly one hole. The origin is the outer
    lower left corner of the tap. A well ring (n) stands in an n-well that fills the ring.
    """
    kind, width, height = params["kind"], params["width"], params["height"]
    outer_width, outer_height = width + 2 * TAP_WIDTH, height + 2 * TAP_WIDTH
    across = (TAP_WIDTH - LICON) // 2
    sides = {"bottom": (0, 0, outer_width, TAP_WIDTH),
             "top": (0, outer_height - TAP_WIDTH, outer_width, outer_height),
             "left": (0, 0, TAP_WIDTH, outer_height),
             "right": (outer_width - TAP_WIDTH, 0, outer_width, outer_height)}
    implant = "psdm" if kind == "p" else "nsdm"
    elements, pins = {}, {}
    for side, (x0, y0, x1, y1) in sides.items():
        elements[f"{side}_tap"] = rect("tap", x0, y0, x1, y1)
        elements[f"{side}_{implant}"] = rect(implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE,
                                             x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
        stripe = rect("li1", x0 + across, y0 + across, x1 - across, y1 - across)
        elements[f"{side}_li"] = stripe
        pins[side] = Pin(xy=stripe.xy, layer=["li1", "pin"], netname=side)

    # Contacts along the horizontal sides keep the li.5 end margin inside the li1 loop's corners;
    # those of the vertical sides keep the contact spacing from them.
    margin = across + LI_LICON_END_ENCLOSURE
    for side in ("bottom", "top"):
        x0, y0, x1, _ = sides[side]
        for index, x in enumerate(cut_row(x0, x1, margin=margin)):
            elements[f"{side}_licon{index}"] = rect("licon1", x, y0 + across, x + LICON, y0 + across + LICON)
    for side in ("left", "right"):
        x0, y0, _, y1 = sides[side]
        for index, y in enumerate(cut_row(y0 + TAP_WIDTH, y1 - TAP_WIDTH, margin=LICON_SPACE - across)):
            elements[f"{side}_licon{index}"] = rect("licon1", x0 + across, y, x0 + across + LICON, y + LICON)

    if kind == "n":
        elements["nwell"] = rect("nwell", -NWELL_ENCLOSURE, -NWELL_ENCLOSURE,
                                 outer_width + NWELL_ENCLOSURE, outer_height + NWELL_ENCLOSURE)
    return elements, pins, np.array([outer_width, outer_height])


def draw_via(cut, size, lower, lower_pad, upper, upper_pad):
    """A cut centred on the origin with its pads, each pad given as (x, y) size."""

    def centred(layer, dx, dy):
        return rect(layer, -dx // 2, -dy // 2, dx // 2, dy // 2)

    def draw(params):
        elements = {"cut": centred(cut, size, size),
                    "lower": centred(lower, *lower_pad),
                    "upper": centred(upper, *upper_pad)}
        return elements, {}, np.array([0, 0])
    return draw


def template(template_name, draw):
    """Wrap a drawing function as a laygo2 template whose instances carry plain rectangles."""

    def bbox(params):
        return np.array([[0, 0], draw(params)[2]])

    def pins(params):
        return draw(params)[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements, pin_shapes, size = draw(params)
        return VirtualInstance(name=name, libname=LIBRARY, cellname=template_name, xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch, unit_size=size,
                               pins=pin_shapes, transform=transform, params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=template_name)


def flatten(design):
    """Every rectangle of a design as its GDS holds it, with instances resolved and wire ends applied."""
    if design.instances or design.paths:
        raise ValueError(f"{design.name} holds shapes that only its own GDS export resolves")
    shapes = []

    def add(shape, origin=(0, 0), orientation="R0"):
        ends = np.array([[-shape.hextension, -shape.vextension], [shape.hextension, shape.vextension]])
        xy = np.asarray(origin) + np.dot(np.sort(shape.xy, axis=0) + ends, transform.Mt(orientation).T)
        shapes.append(Rect(xy=np.sort(xy, axis=0), layer=shape.layer))

    for shape in design.rects.values():
        add(shape)
    for instance in design.virtual_instances.values():
        if instance.shape is not None:
            raise ValueError(f"{design.name}: arrayed instance {instance.name} is not resolved here")
        for element in instance.native_elements.values():
            if isinstance(element, Rect):
                add(element, instance.xy, instance.transform)
    return shapes


def part_template(design):
    """A part's drawing as one template, with its origin at the part's lower left corner.

    The part's pins become the instance's pins, but they are not drawn, so the part's own pin
    shapes and labels stay out of any cell that places it.
    """
    shapes = flatten(design)
    boxes = np.array([shape.xy for shape in shapes])
    lower, upper = boxes[:, 0].min(axis=0), boxes[:, 1].max(axis=0)
    elements = {f"{shape.layer[0]}_{index}": Rect(xy=shape.xy - lower, layer=shape.layer)
                for index, shape in enumerate(shapes)}
    pins = {name: Pin(xy=np.sort(pin.xy, axis=0) - lower, layer=pin.layer, netname=pin.netname)
            for name, pin in design.pins.items()}
    return template(design.name, lambda params: (elements, pins, upper - lower)), lower


def load_templates():
    library = laygo2.object.database.TemplateLibrary(name=LIBRARY)
    library.append(template("mos", draw_mos))
    library.append(template("tap", draw_tap))
    library.append(template("ring", draw_ring))
    # via pads are long along the horizontal met1 wire, where the enclosure rule wants its end margin
    library.append(template("mcon", draw_via("mcon", MCON, "li1", (MCON, MCON),
                                              "met1", (2 * MET1_WIRE_END, MET1_WIRE))))
    library.append(template("via1", draw_via("via", VIA, "met1", (2 * VIA1_WIRE_END, VIA1_WIRE),
                                             "met2", (VIA1_WIRE, 2 * VIA1_WIRE_END))))
    return library


TEMPLATES = load_templates()


# Grids

def placement_grid():
    """Manufacturing-grid placement, so instances go exactly where the rules put them."""
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="placement_x", scope=[0, GRID], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, GRID], elements=[0]))


ROUTING = {
    # (vertical layer, horizontal layer): via, vertical width and end, horizontal width and end
    ("li1", "met1"): ("mcon", LI_WIDTH, MCON // 2, MET1_WIRE, MET1_WIRE_END),
    ("met2", "met1"): ("via1", VIA1_WIRE, VIA1_WIRE_END, VIA1_WIRE, VIA1_WIRE_END),
}


def routing_grid(name, vertical, horizontal, xs, ys):
    """A routing grid with vertical wires at xs and horizontal wires at ys.

    The tracks follow the placed devices rather than a fixed pitch. The scope spans the whole
    cell, so laygo2's circular grid never repeats inside it.
    """
    via, vwidth, vend, hwidth, hend = ROUTING[(vertical, horizontal)]
    xs, ys = sorted(set(xs)), sorted(set(ys))
    span = max(xs[-1], ys[-1]) - min(xs[0], ys[0]) + 1

    def mapping(values, dtype=int):
        return CircularMapping(elements=values, dtype=dtype)

    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[xs[0], xs[0] + span], elements=xs),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[ys[0], ys[0] + span], elements=ys),
        vwidth=mapping([vwidth] * len(xs)), hwidth=mapping([hwidth] * len(ys)),
        vextension=mapping([vend] * len(xs)), hextension=mapping([hend] * len(ys)),
        vextension0=mapping([vend] * len(xs)), hextension0=mapping([hend] * len(ys)),
        vlayer=mapping([[vertical, "drawing"]] * len(xs), object),
        hlayer=mapping([[horizontal, "drawing"]] * len(ys), object),
        pin_vlayer=mapping([[vertical, "pin"]] * len(xs), object),
        pin_hlayer=mapping([[horizontal, "pin"]] * len(ys), object),
        viamap=CircularMappingArray(elements=[[TEMPLATES[via]]], dtype=object),
        primary_grid="horizontal")


def center_x(shape):
    return int((shape.xy[0][0] + shape.xy[1][0]) // 2)


def center_y(shape):
    return int((shape.xy[0][1] + shape.xy[1][1]) // 2)


def cover(design, layer, instances, margin):
    """One rectangle over the instances' footprints and a margin, to merge implants of neighbours."""
    boxes = np.array([np.sort(instance.bbox, axis=0) for instance in instances])
    lower, upper = boxes[:, 0].min(axis=0) - margin, boxes[:, 1].max(axis=0) + margin
    design.append(rect(layer, *lower, *upper))


def element_box(instance, name):
    """Corners (x0, y0, x1, y1) of one of a placed instance's drawn rectangles."""
    (x0, y0), (x1, y1) = np.sort(instance.native_elements[name].xy, axis=0) + instance.xy
    return int(x0), int(y0), int(x1), int(y1)


def cover_elements(design, layer, instances, name, margin=0):
    """One rectangle over the named rectangle of every instance, to merge layers such as NPC."""
    boxes = np.array([element_box(instance, name) for instance in instances])
    design.append(rect(layer, boxes[:, 0].min() - margin, boxes[:, 1].min() - margin,
                       boxes[:, 2].max() + margin, boxes[:, 3].max() + margin))


# Command line, sizes and export

def arguments(cell):
    parser = argparse.ArgumentParser(description=f"Draw the {cell} layout.")
    parser.add_argument("--sizes", required=True, help="sizes TOML (um)")
    parser.add_argument("--gds", required=True, help="GDS to write")
    return parser.parse_args()


def read_sizes(path, section):
    """One section of the sizes file, lengths in nm and the device as template parameters."""
    with open(path, "rb") as file:
        sizes = tomllib.load(file)[section]
    for key in ("w", "l"):
        sizes[key] = snap(sizes[key] * 1000)
    device = sizes.get("device", "")
    if device not in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        raise SystemExit(f"[{section}] device {device!r} has no template here")
    sizes["device"] = {"kind": device[0], "lvt": device.endswith("_lvt"), "w": sizes["w"], "l": sizes["l"]}
    return sizes


def new_design(cell):
    library = laygo2.object.database.Library(name=LIBRARY)
    design = laygo2.object.database.Design(name=cell, libname=LIBRARY)
    library.append(design)
    return library, design


def export(library, cell, path, labels=()):
    """Write the GDS through laygo2, then fix units and labels with klayout.db.

    laygo2's gdspy export writes its integer coordinates as um and puts pin text on layer 0,
    so we scale by 1/1000 (our coordinates are nm) and move each pin's text to the label
    purpose of its layer, where Magic and the sign-off read it. Labels of inner nets, given as
    (net, layer, x, y), get text only and no pin shape. We also draw the boundary over
    everything drawn, since Magic leaves NPC out of the LEF size unless a boundary sets it.
    """
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        layermap = os.path.join(folder, "sky130.layermap")
        with open(layermap, "w") as file:
            for name, purposes in LAYERS.items():
                for purpose, (number, datatype) in purposes.items():
                    file.write(f"{name} {purpose} {number} {datatype}\n")
        raw = os.path.join(folder, f"{cell}.gds")
        laygo2.interface.gds.export(library, filename=raw, cellname=cell, layermapfile=layermap)
        layout = kdb.Layout()
        layout.read(raw)

    top = layout.cell(cell)
    layout.transform(kdb.ICplxTrans(1 / 1000))
    for index in layout.layer_indexes():
        top.shapes(index).clear(kdb.Shapes.STexts)
    top.shapes(layout.layer(*LAYERS["prboundary"]["drawing"])).insert(top.bbox())
    for pin in library[cell].pins.values():
        layer, _ = pin.layer
        box = kdb.DBox(*(np.sort(pin.xy, axis=0).flatten() / 1000))
        label = layout.layer(*LAYERS[layer]["label"])
        top.shapes(label).insert(kdb.DText(pin.netname, box.center().x, box.center().y))
    for net, layer, x, y in labels:
        top.shapes(layout.layer(*LAYERS[layer]["label"])).insert(kdb.DText(net, x / 1000, y / 1000))
    layout.write(path)
    return top.dbbox()
