"""Layout of the lif_neuron reset and its refractory node."""

import numpy as np

import sky130
from sky130 import rect

CELL = "reset_refractory"


def box(instance):
    return np.sort(instance.bbox, axis=0)


def bridge(design, layer, left, right, margin):
    """Fill the gap between the implants of two neighbours over the height they share."""
    (_, left_bottom), (left_right, left_top) = box(left)
    (right_left, right_bottom), (_, right_top) = box(right)
    design.append(rect(layer, left_right, max(left_bottom, right_bottom) - margin,
                       right_left, min(left_top, right_top) + margin))


def draw(sizes_path):
    sizes = {section: sky130.read_sizes(sizes_path, section)["device"]
             for section in ("reset", "refractory_source", "refractory_set", "refractory_cap")}
    kinds = {section: params["kind"] for section, params in sizes.items()}
    if (kinds["reset"], kinds["refractory_source"], kinds["refractory_set"]) != ("p", "p", "n"):
        raise SystemExit("the reset and the refractory source must be pfets and the set device an nfet")
    library, design = sky130.new_design(CELL)
    placement = sky130.placement_grid()

    mos = sky130.TEMPLATES["mos"]
    source = mos.generate(name="source", params=sizes["refractory_source"])
    reset = mos.generate(name="reset", params=sizes["reset"])
    setter = mos.generate(name="set", params=sizes["refractory_set"])
    capacitor = mos.generate(name="capacitor", params=sizes["refractory_cap"])
    pfet_capacitor = kinds["refractory_cap"] == "p"
    upper = [source, reset] + ([capacitor] if pfet_capacitor else [])
    lower = [setter] + ([] if pfet_capacitor else [capacitor])

    def width(instance):
        return int(instance.bbox[1][0] - instance.bbox[0][0])

    def place(instance, x, y):
        design.place(instance, placement, mn=placement.mn([x, y]))

    # pfet row in the well, tops aligned at y = 0 so that every gate head sits on one track
    x = 0
    for instance in upper:
        place(instance, x, -instance.params["w"])
        x += width(instance) + sky130.DIFF_SPACE

    # The nfet row hangs under the source with the set drain below the source drain, so one li1
    # column carries rn between them. Its gap to the pfets above is the largest of the poly, well
    # and lvtn spacings.
    nfet_head = sky130.POLY_LICON_NDIFF_SPACE + sky130.LICON + sky130.POLY_LICON_ENCLOSURE
    row_gap = max(nfet_head + sky130.POLY_SPACE + sky130.POLY_ENDCAP,
                  sky130.NDIFF_NWELL_SPACE + sky130.NWELL_ENCLOSURE,
                  2 * sky130.LVTN_GATE_ENCLOSURE + sky130.LVTN_SPACE)
    x = int(box(source)[1][0]) - width(setter)
    lower_left = x
    lower_right = x + sum(width(instance) for instance in lower) + sky130.DIFF_SPACE * (len(lower) - 1)
    reach = sky130.NWELL_ENCLOSURE + sky130.NDIFF_NWELL_SPACE
    above = [instance for instance in upper
             if box(instance)[0][0] < lower_right + reach and box(instance)[1][0] > lower_left - reach]
    lower_top = min(int(box(instance)[0][1]) for instance in above) - row_gap
    for instance in lower:
        place(instance, x, lower_top - instance.params["w"])
        x += width(instance) + sky130.DIFF_SPACE

    # implants merged across the diffusion gaps
    for left, right in zip(upper, upper[1:]):
        bridge(design, "psdm", left, right, sky130.IMPLANT_ENCLOSURE)
    for left, right in zip(lower, lower[1:]):
        bridge(design, "nsdm", left, right, sky130.IMPLANT_ENCLOSURE)

    # well tap over the pfet gate heads, clear of their contacts (licon.14) and of the rn track
    head_track = sky130.center_y(source.pins["gate"])
    upper_right = int(box(upper[-1])[1][0])
    well_tap = sky130.TEMPLATES["tap"].generate(name="well_tap", params={"kind": "n", "length": upper_right})
    well_tap_y = max(head_track + sky130.LICON // 2 + sky130.POLY_LICON_NDIFF_SPACE,
                     head_track + sky130.MET1_WIRE + sky130.MET1_SPACE - sky130.TAP_WIDTH // 2)
    place(well_tap, 0, well_tap_y)
    highest_bottom = max(int(box(instance)[0][1]) for instance in upper)
    design.append(rect("nwell", -sky130.NWELL_ENCLOSURE, highest_bottom - sky130.NWELL_ENCLOSURE,
                       upper_right + sky130.NWELL_ENCLOSURE,
                       well_tap_y + sky130.TAP_WIDTH + sky130.NWELL_ENCLOSURE))

    # substrate tap under the nfet row
    substrate_tap = sky130.TEMPLATES["tap"].generate(name="substrate_tap",
                                                     params={"kind": "p", "length": lower_right - lower_left})
    lowest_bottom = min(int(box(instance)[0][1]) for instance in lower)
    place(substrate_tap, lower_left, lowest_bottom - sky130.GATE_TAP_SPACE - sky130.TAP_WIDTH)

    # tracks
    def column(instance, index):
        return sky130.center_x(instance.pins[f"sd{index}_0"])

    def strip(instance):
        return sky130.center_y(instance.pins["sd0_0"])

    def gate_x(instance):
        return sky130.center_x(instance.pins["gate"])

    # the capacitor's S/D go to the rail of its own row
    capacitor_sd = [(capacitor, 0), (capacitor, 1)]
    vdd_sd = [(source, 0), (reset, 0)] + (capacitor_sd if pfet_capacitor else [])
    vss_sd = [(setter, 0)] + ([] if pfet_capacitor else capacitor_sd)
    rn_column = column(source, 1)
    xs = [column(instance, index) for instance in upper + lower for index in (0, 1)]
    xs += [gate_x(instance) for instance in upper + lower]
    vdd_track = sky130.center_y(well_tap.pins["tap"])
    vss_track = sky130.center_y(substrate_tap.pins["tap"])
    spike_track = sky130.center_y(setter.pins["gate"])
    vmem_track = strip(reset)
    ys = [vdd_track, head_track, vmem_track, spike_track, vss_track]
    ys += [strip(instance) for instance in upper + lower]
    grid = sky130.routing_grid("li1_met1", "li1", "met1", xs, ys)

    def mn(x, y):
        return grid.mn([x, y])

    def tie(terminals, track):
        for instance, index in terminals:
            x = column(instance, index)
            design.route(grid, [mn(x, strip(instance)), mn(x, track)])
            design.via(grid, mn(x, track))

    # rails: S/D columns to their tap, strapped over it from end to end
    tie(vdd_sd, vdd_track)
    vdd_ends = [mn(column(upper[0], 0), vdd_track), mn(column(upper[-1], 1), vdd_track)]
    design.route(grid, vdd_ends)
    tie(vss_sd, vss_track)
    vss_ends = [mn(column(lower[0], 0), vss_track), mn(column(lower[-1], 1), vss_track)]
    design.route(grid, vss_ends)

    # rn: one li1 column from the set drain through the source drain to the head track, where
    # met1 picks up the gates of the reset and of a pfet capacitor
    design.route(grid, [mn(rn_column, strip(setter)), mn(rn_column, head_track)])
    rn_gates = [reset] + ([capacitor] if pfet_capacitor else [])
    rn_ends = [mn(rn_column, head_track), mn(gate_x(rn_gates[-1]), head_track)]
    design.route(grid, rn_ends)
    design.via(grid, [mn(x, head_track) for x in [rn_column] + [gate_x(instance) for instance in rn_gates]])

    # An nfet capacitor sits right of the set drain with its head on the same row, so a short li1
    # bar reaches its gate from the rn column.
    if not pfet_capacitor:
        head = box(capacitor.pins["gate"])
        design.append(rect("li1", rn_column, head[0][1], head[0][0], head[1][1]))

    # vrf over the source gate, reaching left over the source's vdd column. It shares the head
    # track with rn, so its pad clears the rn pad on the source drain only for a source of 0.58 um
    # or longer.
    vrf_ends = [mn(column(source, 0), head_track), mn(gate_x(source), head_track)]
    design.route(grid, vrf_ends)
    design.via(grid, mn(gate_x(source), head_track))

    # spike over the set gate, reaching left over its vss column
    spike_ends = [mn(column(setter, 0), spike_track), mn(gate_x(setter), spike_track)]
    design.route(grid, spike_ends)
    design.via(grid, mn(gate_x(setter), spike_track))

    # vmem on the reset drain, strapped across the reset for the met1 area rule
    vmem_ends = [mn(column(reset, 0), vmem_track), mn(column(reset, 1), vmem_track)]
    design.route(grid, vmem_ends)
    design.via(grid, mn(column(reset, 1), vmem_track))

    # ports
    design.pin("vdd", grid, vdd_ends, netname="vdd")
    design.pin("vss", grid, vss_ends, netname="vss")
    design.pin("vmem", grid, vmem_ends, netname="vmem")
    design.pin("vrf", grid, vrf_ends, netname="vrf")
    design.pin("spike", grid, spike_ends, netname="spike")
    design.pin("rn", grid, rn_ends, netname="rn")

    return library, design


def main():
    args = sky130.arguments(CELL)
    library, _ = draw(args.sizes)
    box_um = sky130.export(library, CELL, args.gds)
    print(f"{CELL}: {box_um.width():.3f} x {box_um.height():.3f} um, {box_um.area():.1f} um^2")


if __name__ == "__main__":
    main()
