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
    # The inverters stand in columns, nfet under pfet, so that their gate heads line up.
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

    # Columns: MN1, MN2, MF with MG, and MN3 stand in a row, and MP1 and MP2 stand over MN1 and MN2
    # drain over drain. MS shares its ns column with MP1, and MP3 stands over MN3 with the spike
    # columns in line.
    x = {"mn1": 0}
    x["mn2"] = x["mn1"] + right("mn1") + sky130.DIFF_SPACE
    x["mf"] = x["mn2"] + right("mn2") + sky130.DIFF_SPACE
    x["mg"] = x["mf"] + shared("mf")
    x["mn3"] = x["mg"] + right("mg") + sky130.DIFF_SPACE
    x["mp1"] = x["mn1"]
    x["ms"] = x["mp1"] - shared("ms")
    x["mp2"] = x["mn2"]
    x["mp3"] = x["mn3"] + right("mn3") - right("mp3")
    if x["mp3"] < x["mp2"] + right("mp2") + sky130.DIFF_SPACE:
        raise SystemExit("driver_p is too long to sit over driver_n beside buffer_p")
    left = min(x.values())
    x = {name: value - left for name, value in x.items()}
    row_width = max(x[name] + right(name) for name in mos)

    # The vmem wire from MF's drain to MN1's gate runs under the nfets, 0.3 um below the poly ends.
    # We keep it out of the channel, because every fF between the starved node a and vmem widens
    # the spike.
    vmem_y = -(sky130.POLY_ENDCAP + 300 + sky130.VIA1_WIRE // 2)
    vss_y = vmem_y - sky130.VIA1_WIRE // 2 - sky130.MET1_SPACE - sky130.MET1_WIRE // 2

    # Rows: nfet heads face up and pfet heads down, towards the channel between the rings. Each ring
    # keeps the diffusion spacing from the devices and the poly contact spacing from the heads.
    def reach(name):
        space = sky130.POLY_LICON_NDIFF_SPACE if name in NFETS else sky130.POLY_LICON_PDIFF_SPACE
        return space + sky130.LICON

    ring_space = sky130.DIFF_SPACE
    ring_bottom = vss_y + sky130.TAP_WIDTH // 2
    n_head = max(devices[name]["w"] + reach(name) for name in NFETS)
    p_head = max(reach(name) for name in PFETS)
    p_ring_hole = (-ring_space, ring_bottom, row_width + ring_space,
                   n_head + sky130.POLY_LICON_PDIFF_SPACE)
    n_ring_bottom = p_ring_hole[3] + sky130.TAP_WIDTH + sky130.PTAP_NWELL_SPACE + sky130.NWELL_ENCLOSURE
    p_row = n_ring_bottom + sky130.TAP_WIDTH + sky130.POLY_LICON_NDIFF_SPACE + p_head
    n_ring_hole = (-ring_space, n_ring_bottom + sky130.TAP_WIDTH, row_width + ring_space,
                   p_row + max(devices[name]["w"] for name in PFETS) + ring_space)

    # Everything moves up and right so that the cell starts at the origin.
    shift_x = ring_space + sky130.TAP_WIDTH + sky130.NWELL_ENCLOSURE
    shift_y = sky130.TAP_WIDTH + sky130.IMPLANT_ENCLOSURE - ring_bottom

    def moved(box):
        return (box[0] + shift_x, box[1] + shift_y, box[2] + shift_x, box[3] + shift_y)

    for name in mos:
        y = p_row if name in PFETS else 0
        design.place(mos[name], placement, mn=placement.mn([x[name] + shift_x, y + shift_y]))
    p_ring_hole, n_ring_hole = moved(p_ring_hole), moved(n_ring_hole)
    vmem_y += shift_y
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

    def box(pin):
        (x0, y0), (x1, y1) = pin.xy.astype(int)
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def first_head(name):
        """Centre of a device's first gate contact."""
        return sky130.snap(sky130.element_box(mos[name], "g0_licon0")[0] + sky130.LICON / 2)

    def on(pin, x=None):
        """A contact on an S/D stripe or a gate bar, at its centre unless x is given."""
        return (sky130.center_x(pin) if x is None else x, sky130.center_y(pin), True)

    # Head lines: a and b run on li1 along the rows of gate heads, over the S/D columns that they
    # pass, so that a crosses the channel only once and nowhere runs beside b or vmem.
    n_line, p_line = box(gate("mn2")), box(gate("mp2"))

    def head_line(line, x0, x1):
        design.append(sky130.rect("li1", x0, line[1], x1, line[3]))

    def stub(pin, line):
        _, y0, _, y1 = box(pin)
        x = sky130.center_x(pin)
        design.append(sky130.rect("li1", x - sky130.LI_WIDTH // 2, min(y0, line[1]),
                                  x + sky130.LI_WIDTH // 2, max(y1, line[3])))
        return x

    a_nfets = stub(sd("mn1", 1), n_line)
    head_line(n_line, a_nfets - sky130.LI_WIDTH // 2, box(gate("mf"))[2])
    a_pfets = stub(sd("mp1", 1), p_line)
    head_line(p_line, a_pfets - sky130.LI_WIDTH // 2, box(gate("mp2"))[2])
    b_pfets = stub(sd("mp2", 1), p_line)
    head_line(p_line, b_pfets - sky130.LI_WIDTH // 2, box(gate("mp3"))[2])

    # MN3's bar is stretched left under MP3's first head contact, which keeps the b vertical
    # clear of the spike vertical beside it.
    mn3_bar = box(gate("mn3"))
    b_x = first_head("mp3")
    mn3_head = sky130.center_y(gate("mn3"))
    design.append(sky130.rect("li1", box(gate("mp3"))[0], mn3_head - sky130.LICON // 2,
                              mn3_bar[2], mn3_head + sky130.LICON // 2))

    # Each vertical joins its terminals on met2. The b vertical leaves MN2's drain under the a head
    # line, and vmem reaches down to its wire under the nfets.
    a_x, vmem_x, mf_drain = first_head("mn2"), first_head("mn1"), sd("mf", 0)
    verticals = [
        ("vmem", [(vmem_x, vmem_y, False), on(gate("mn1"), vmem_x), on(gate("mp1"), vmem_x)]),
        ("a", [on(gate("mn2"), a_x), on(gate("mp2"), a_x)]),
        ("b", [on(sd("mn2", 1)), on(gate("mp2"), sky130.center_x(sd("mp2", 1)))]),
        ("b", [on(gate("mn3"), b_x), on(gate("mp3"), b_x)]),
        ("spike", [on(sd("mn3", 1)), on(sd("mp3", 1))]),
    ]

    pitch = sky130.VIA1_WIRE + sky130.MET1_SPACE
    vertical_xs = sorted(terminals[0][0] for _, terminals in verticals)
    if min(b - a for a, b in zip(vertical_xs, vertical_xs[1:])) < pitch:
        raise SystemExit("two met2 verticals come too close for these sizes")

    # spike's pin is a met1 stretch in the channel, out to the right side of the rings
    n_top = max(sky130.center_y(gate(name)) for name in NFETS)
    p_bottom = min(sky130.center_y(gate(name)) for name in PFETS)
    spike_y = sky130.snap((n_top + p_bottom) / 2)
    spike_x = sky130.center_x(sd("mn3", 1))

    # vss and vdd columns run on li1 to the rings
    vss_columns = [sd("mn1", 0), sd("mn2", 0), sd("mg", 1), sd("mn3", 0)]
    vdd_columns = [sd("ms", 0), sd("mp2", 0), sd("mp3", 0)]

    # rn and vsp are drawn over their gate bars. A bar too short for a contact at each end gets
    # one in its middle, and the met1 reaches out past the bar to meet the area rule.
    def bar_ends(pin):
        (x0, _), (x1, _) = pin.xy.astype(int)
        if x1 - x0 >= 2 * sky130.MET1_WIRE_END + sky130.MCON + sky130.MCON_SPACE:
            return [x0 + sky130.MET1_WIRE_END, x1 - sky130.MET1_WIRE_END], None
        middle = sky130.snap((x0 + x1) / 2)
        return [middle - sky130.MET1_STUB // 2, middle + sky130.MET1_STUB // 2], middle

    bars = {"rn": ("mg", *bar_ends(gate("mg"))), "vsp": ("ms", *bar_ends(gate("ms")))}

    # grids
    points = [point for _, terminals in verticals for point in terminals]
    xs = [x for x, _, _ in points] + [sky130.center_x(pin) for pin in vss_columns + vdd_columns]
    xs += [x for _, ends, middle in bars.values() for x in ends + ([] if middle is None else [middle])] + rail_ends
    xs += [sky130.center_x(mf_drain)]
    ys = [y for _, y, _ in points] + [sky130.center_y(pin) for pin in vss_columns + vdd_columns]
    ys += [sky130.center_y(gate(name)) for name, _, _ in bars.values()]
    ys += [spike_y, vmem_y, vss_rail, vdd_rail]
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
    for net, terminals in verticals:
        x = terminals[0][0]
        ys_of = [y for _, y, _ in terminals]
        for _, y, contact in terminals:
            if contact:
                design.via(local, mn(local, x, y))
            design.via(upper, mn(upper, x, y))
        design.route(upper, [mn(upper, x, min(ys_of)), mn(upper, x, max(ys_of))])
        geometry.setdefault("verticals", []).append((net, x, min(ys_of), max(ys_of)))

    # spike
    spike_ends = [mn(upper, spike_x, spike_y), mn(upper, rail_ends[1], spike_y)]
    design.via(upper, spike_ends[0])
    design.route(upper, spike_ends)
    ports["spike"] = (upper, spike_ends)

    # vmem on met1 from MF's drain, down its stripe, to its vertical
    mf_x = sky130.center_x(mf_drain)
    design.route(local, [mn(local, mf_x, sky130.center_y(mf_drain)), mn(local, mf_x, vmem_y)])
    vmem_ends = [mn(local, vmem_x, vmem_y), mn(local, mf_x, vmem_y)]
    design.via(local, vmem_ends[1])
    design.route(local, vmem_ends)
    ports["vmem"] = (local, vmem_ends)

    # rn and vsp
    for net, (name, bar_xs, middle) in bars.items():
        ends = [mn(local, x, sky130.center_y(gate(name))) for x in bar_xs]
        design.route(local, ends)
        design.via(local, ends if middle is None else [mn(local, middle, sky130.center_y(gate(name)))])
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
