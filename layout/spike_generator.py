"""Layout of the lif_neuron spike generator, with its nfets and its pfets each inside a guard ring."""

import sky130

CELL = "spike_generator"
PORTS = ["vdd", "vss", "vmem", "vsp", "rn", "spike"]
PFETS = {"ms": "starve", "mp1": "spike_input_p", "mp2": "buffer_p", "mp3": "driver_p"}
NFETS = {"mn1": "spike_input_n", "mf": "feedback", "mg": "gating", "mn2": "buffer_n", "mn3": "driver_n"}


def read_devices(sizes_path):
    devices = {}
    for name, section in (PFETS | NFETS).items():
        device = sky130.read_sizes(sizes_path, section)["device"]
        if device["kind"] != ("p" if name in PFETS else "n"):
            raise SystemExit(f"[{section}] must be a {'pfet' if name in PFETS else 'nfet'} here")
        devices[name] = device
    # The inverters stand in columns, nfet under pfet, joined by straight met2 verticals.
    for upper, lower in (("mp1", "mn1"), ("mp2", "mn2")):
        if devices[upper]["l"] != devices[lower]["l"]:
            raise SystemExit(f"{PFETS[upper]} and {NFETS[lower]} must have the same length to stack")
    return devices


def draw(sizes_path):
    devices = read_devices(sizes_path)
    library, design = sky130.new_design(CELL)
    templates, placement = sky130.TEMPLATES, sky130.placement_grid()
    mos = {name: templates["mos"].generate(name=name, params=device | {"flip": name in PFETS})
           for name, device in devices.items()}

    def right(name):
        return int(mos[name].bbox[1][0])

    def shared(name):
        return right(name) - 2 * sky130.SD_CENTER

    # Columns: MS and MP1 share their ns column, MF and MG their nf column and MG and MN1 their vss
    # column. MN1 and MN2 stand under MP1 and MP2, drain under drain, and MN3 under MP3 with the
    # spike columns in line.
    x = {"ms": 0}
    x["mp1"] = x["ms"] + shared("ms")
    x["mp2"] = x["mp1"] + right("mp1") + sky130.DIFF_SPACE
    x["mp3"] = x["mp2"] + right("mp2") + sky130.DIFF_SPACE
    x["mn1"] = x["mp1"]
    x["mg"] = x["mn1"] - shared("mg")
    x["mf"] = x["mg"] - shared("mf")
    x["mn2"] = x["mp2"]
    x["mn3"] = x["mp3"] + right("mp3") - right("mn3")
    if x["mn3"] < x["mn2"] + right("mn2") + sky130.DIFF_SPACE:
        raise SystemExit("driver_n is too long to sit under driver_p beside buffer_n")
    left = min(x.values())
    x = {name: value - left for name, value in x.items()}
    row_width = max(x[name] + right(name) for name in mos)

    # Rows: nfet heads face up and pfet heads down, towards the channel between the rings. Each ring
    # keeps the diffusion spacing from the devices and the poly contact spacing from the heads.
    def reach(name):
        space = sky130.POLY_LICON_NDIFF_SPACE if name in NFETS else sky130.POLY_LICON_PDIFF_SPACE
        return space + sky130.LICON

    ring_space = sky130.DIFF_SPACE
    n_head = max(devices[name]["w"] + reach(name) for name in NFETS)
    p_head = max(reach(name) for name in PFETS)
    p_ring_hole = (-ring_space, -ring_space, row_width + ring_space,
                   n_head + sky130.POLY_LICON_PDIFF_SPACE)
    n_ring_bottom = p_ring_hole[3] + sky130.TAP_WIDTH + sky130.PTAP_NWELL_SPACE + sky130.NWELL_ENCLOSURE
    p_row = n_ring_bottom + sky130.TAP_WIDTH + sky130.POLY_LICON_NDIFF_SPACE + p_head
    n_ring_hole = (-ring_space, n_ring_bottom + sky130.TAP_WIDTH, row_width + ring_space,
                   p_row + max(devices[name]["w"] for name in PFETS) + ring_space)

    # Everything moves up and right so that the cell starts at the origin.
    shift_x = ring_space + sky130.TAP_WIDTH + sky130.NWELL_ENCLOSURE
    shift_y = ring_space + sky130.TAP_WIDTH + sky130.IMPLANT_ENCLOSURE

    def moved(box):
        return (box[0] + shift_x, box[1] + shift_y, box[2] + shift_x, box[3] + shift_y)

    for name in mos:
        y = p_row if name in PFETS else 0
        design.place(mos[name], placement, mn=placement.mn([x[name] + shift_x, y + shift_y]))
    p_ring_hole, n_ring_hole = moved(p_ring_hole), moved(n_ring_hole)
    nfets, pfets = [mos[name] for name in NFETS], [mos[name] for name in PFETS]

    # implants, threshold and poly contact layers merged over each row
    sky130.cover(design, "nsdm", nfets, sky130.IMPLANT_ENCLOSURE)
    sky130.cover(design, "psdm", pfets, sky130.IMPLANT_ENCLOSURE)
    for row in (nfets, pfets):
        sky130.cover_elements(design, "lvtn", row, "lvtn")
        sky130.cover_elements(design, "npc", row, "npc")

    geometry = {"nfet_diffusions": [sky130.element_box(instance, "diff0") for instance in nfets],
                "pfet_diffusions": [sky130.element_box(instance, "diff0") for instance in pfets]}

    # guard rings
    for kind, hole in (("p", p_ring_hole), ("n", n_ring_hole)):
        ring = templates["ring"].generate(name=f"{kind}_ring", params={
            "kind": kind, "width": hole[2] - hole[0], "height": hole[3] - hole[1]})
        corner = [hole[0] - sky130.TAP_WIDTH, hole[1] - sky130.TAP_WIDTH]
        design.place(ring, placement, mn=placement.mn(corner))
        geometry[f"{kind}_ring_inner"] = hole

    # The rails run over the outer sides of the rings, on the rings' li1 centre lines.
    vss_rail = p_ring_hole[1] - sky130.TAP_WIDTH // 2
    vdd_rail = n_ring_hole[3] + sky130.TAP_WIDTH // 2
    rail_ends = [p_ring_hole[0] - sky130.TAP_WIDTH // 2, p_ring_hole[2] + sky130.TAP_WIDTH // 2]

    def sd(name, column):
        return mos[name].pins[f"sd{column}_0"]

    def gate(name):
        return mos[name].pins["gate"]

    def on(pin, x=None):
        """A contact on an S/D stripe or a gate bar, at its centre unless x is given."""
        return (sky130.center_x(pin) if x is None else x, sky130.center_y(pin), True)

    # MN3's bar is stretched left under MP3's first head contact, which keeps the b vertical
    # clear of the spike vertical beside it.
    mp3_left, mn3_right = int(gate("mp3").xy[0][0]), int(gate("mn3").xy[1][0])
    b_x = mp3_left + sky130.LI_LICON_END_ENCLOSURE + sky130.LICON // 2
    mn3_head = sky130.center_y(gate("mn3"))
    design.append(sky130.rect("li1", mp3_left, mn3_head - sky130.LICON // 2,
                              mn3_right, mn3_head + sky130.LICON // 2))

    # Each vertical joins its terminals on met2, and its net's channel track if it has one. The
    # vmem vertical lands without a contact on the met1 wire from MF's drain.
    vmem_x, mf_drain = sky130.center_x(gate("mn1")), sd("mf", 0)
    verticals = [
        ("a", [on(gate("mf"))]),
        ("vmem", [(vmem_x, sky130.center_y(mf_drain), False), on(gate("mn1")), on(gate("mp1"), vmem_x)]),
        ("a", [on(sd("mn1", 1)), on(sd("mp1", 1))]),
        ("b", [on(sd("mn2", 0)), on(sd("mp2", 0))]),
        ("a", [on(gate("mn2")), on(gate("mp2"), sky130.center_x(gate("mn2")))]),
        ("b", [on(gate("mn3"), b_x), on(gate("mp3"), b_x)]),
        ("spike", [on(sd("mn3", 1)), on(sd("mp3", 1))]),
    ]

    # two channel tracks between the rows, over the facing sides of the two rings
    n_top = max(sky130.center_y(gate(name)) for name in NFETS)
    p_bottom = min(sky130.center_y(gate(name)) for name in PFETS)
    middle = sky130.snap((n_top + p_bottom) / 2)
    pitch = sky130.VIA1_WIRE + sky130.MET1_SPACE
    tracks = {"a": middle - pitch // 2, "b": middle + pitch // 2}
    tracks["spike"] = tracks["a"]
    if min(tracks["a"] - n_top, p_bottom - tracks["b"]) < pitch:
        raise SystemExit("no room for the channel tracks between the rows")

    vertical_xs = sorted(terminals[0][0] for _, terminals in verticals)
    if min(b - a for a, b in zip(vertical_xs, vertical_xs[1:])) < pitch:
        raise SystemExit("two met2 verticals come too close for these sizes")

    # vss and vdd columns run on li1 to the rings
    vss_columns = [sd("mg", 1), sd("mn2", 1), sd("mn3", 0)]
    vdd_columns = [sd("ms", 0), sd("mp2", 1), sd("mp3", 0)]

    # rn and vsp are drawn over their gate bars, spike on a stretch of the a track past its end
    def bar_ends(pin):
        (x0, _), (x1, _) = pin.xy.astype(int)
        return [x0 + sky130.MET1_WIRE_END, x1 - sky130.MET1_WIRE_END]

    bars = {"rn": ("mg", bar_ends(gate("mg"))), "vsp": ("ms", bar_ends(gate("ms")))}
    spike_start = sky130.center_x(sd("mp2", 1))

    # grids
    points = [point for _, terminals in verticals for point in terminals]
    xs = [x for x, _, _ in points] + [sky130.center_x(pin) for pin in vss_columns + vdd_columns]
    xs += [x for _, ends in bars.values() for x in ends] + rail_ends
    xs += [spike_start, sky130.center_x(mf_drain)]
    ys = [y for _, y, _ in points] + [sky130.center_y(pin) for pin in vss_columns + vdd_columns]
    ys += [sky130.center_y(gate(name)) for name, _ in bars.values()]
    ys += list(tracks.values()) + [vss_rail, vdd_rail]
    local = sky130.routing_grid("li1_met1", "li1", "met1", xs, ys)
    upper = sky130.routing_grid("met2_met1", "met2", "met1", xs, ys)

    def mn(grid, x, y):
        return grid.mn([x, y])

    # rails
    ports = {}
    for columns, rail, net in ((vss_columns, vss_rail, "vss"), (vdd_columns, vdd_rail, "vdd")):
        for pin in columns:
            x = sky130.center_x(pin)
            design.route(local, [mn(local, x, sky130.center_y(pin)), mn(local, x, rail)])
            design.via(local, mn(local, x, rail))
        ends = [mn(local, x, rail) for x in rail_ends]
        design.route(local, ends)
        ports[net] = (local, ends)

    # verticals
    on_track = {net: [] for net in tracks}
    for net, terminals in verticals:
        x = terminals[0][0]
        ys_of = [y for _, y, _ in terminals]
        for _, y, contact in terminals:
            if contact:
                design.via(local, mn(local, x, y))
            design.via(upper, mn(upper, x, y))
        if net in tracks:
            design.via(upper, mn(upper, x, tracks[net]))
            on_track[net].append(x)
            ys_of.append(tracks[net])
        design.route(upper, [mn(upper, x, min(ys_of)), mn(upper, x, max(ys_of))])

    # channel tracks, with spike's stretch as its pin
    on_track["spike"].append(spike_start)
    for net, track_xs in on_track.items():
        ends = [mn(upper, min(track_xs), tracks[net]), mn(upper, max(track_xs), tracks[net])]
        design.route(upper, ends)
        if net == "spike":
            ports[net] = (upper, ends)

    # vmem on met1 from MF's drain to its vertical
    vmem_ends = [mn(local, sky130.center_x(mf_drain), sky130.center_y(mf_drain)),
                 mn(local, vmem_x, sky130.center_y(mf_drain))]
    design.via(local, vmem_ends[0])
    design.route(local, vmem_ends)
    ports["vmem"] = (local, vmem_ends)

    # rn and vsp
    for net, (name, bar_xs) in bars.items():
        ends = [mn(local, x, sky130.center_y(gate(name))) for x in bar_xs]
        design.route(local, ends)
        design.via(local, ends)
        ports[net] = (local, ends)

    for net in PORTS:
        design.pin(net, *ports[net], netname=net)
    return library, design, geometry


def main():
    args = sky130.arguments(CELL)
    library, _, _ = draw(args.sizes)
    box = sky130.export(library, CELL, args.gds)
    print(f"{CELL}: {box.width():.3f} x {box.height():.3f} um, {box.area():.1f} um^2")


if __name__ == "__main__":
    main()
