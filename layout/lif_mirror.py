"""Layout of the lif_neuron input current mirror."""

import sky130

CELL = "lif_mirror"


def draw(sizes_path):
    sizes = sky130.read_sizes(sizes_path, "mirror")
    units, unit = sizes["units"], sizes["device"]
    if units % 2:
        raise SystemExit("the ABBA row needs an even number of units per side")
    if sizes.get("dummies", 2) != 2:
        raise SystemExit("the row is drawn with one dummy at each end")
    library, design = sky130.new_design(CELL)
    templates, placement = sky130.TEMPLATES, sky130.placement_grid()

    # dummy, ABBA row, dummy
    left = templates["mos"].generate(name="dummy_left", params=unit | {"fingers": 1})
    row = templates["mos"].generate(name="abba", params=unit | {"fingers": 2 * units})
    right = templates["mos"].generate(name="dummy_right", params=unit | {"fingers": 1})
    gap = sky130.DIFF_SPACE // sky130.GRID
    design.place([left, gap, row, gap, right], placement, mn=[0, 0])
    sky130.cover(design, "nsdm", [left, row, right], sky130.IMPLANT_ENCLOSURE)

    # substrate tap along the bottom
    tap_params = {"kind": sky130.TAP_FOR[unit["kind"]], "length": int(right.bbox[1][0])}
    tap = templates["tap"].generate(name="tap", params=tap_params)
    design.place(tap, placement, mn=placement.mn([0, -(sky130.GATE_TAP_SPACE + sky130.TAP_WIDTH)]))

    # The S/D columns of the ABBA row repeat iin, vss, vmem, vss, so the two halves of A share
    # iin at the row ends and every A/B boundary is a grounded source.
    columns = [row.pins[f"sd{index}_0"] for index in range(2 * units + 1)]
    role = ["iin", "vss", "vmem", "vss"]
    dummy_columns = [dummy.pins[name] for dummy in (left, right) for name in ("sd0_0", "sd1_0")]
    dummy_gates = [dummy.pins["gate"] for dummy in (left, right)]

    xs = [sky130.center_x(pin) for pin in columns + dummy_columns + dummy_gates]
    tap_track = sky130.center_y(tap.pins["tap"])
    middle = sky130.center_y(columns[0])
    gate_track = sky130.center_y(row.pins["gate"])
    grid = sky130.routing_grid("li1_met1", "li1", "met1", xs, [tap_track, middle, gate_track])

    def mn(pin, y):
        return grid.mn([sky130.center_x(pin), y])

    # li1 from the columns up to the gate track (iin, dummies) or down to the tap (vss, dummies)
    for index, pin in enumerate(columns):
        if role[index % 4] == "iin":
            design.route(grid, [mn(pin, middle), mn(pin, gate_track)])
        elif role[index % 4] == "vss":
            design.route(grid, [mn(pin, middle), mn(pin, tap_track)])
    for pin in dummy_columns:
        design.route(grid, [mn(pin, tap_track), mn(pin, gate_track)])

    # met1 straps: iin over the gate bar, each dummy gate to its columns, vss over the tap
    design.route(grid, [mn(columns[0], gate_track), mn(columns[-1], gate_track)])
    design.via(grid, [mn(pin, gate_track) for pin in columns])
    for dummy in (left, right):
        design.route(grid, [mn(dummy.pins["sd0_0"], gate_track), mn(dummy.pins["sd1_0"], gate_track)])
        design.via(grid, [mn(dummy.pins[name], gate_track) for name in ("sd0_0", "gate", "sd1_0")])
    grounded = [pin for index, pin in enumerate(columns) if role[index % 4] == "vss"] + dummy_columns
    design.route(grid, [mn(dummy_columns[0], tap_track), mn(dummy_columns[-1], tap_track)])
    design.via(grid, [mn(pin, tap_track) for pin in grounded])

    # vmem strap reaches over the neighbouring vss columns to meet the met1 area rule
    outputs = [index for index in range(len(columns)) if role[index % 4] == "vmem"]
    vmem_ends = [mn(columns[outputs[0] - 1], middle), mn(columns[outputs[-1] + 1], middle)]
    design.route(grid, vmem_ends)
    design.via(grid, [mn(columns[index], middle) for index in outputs])

    # ports
    design.pin("iin", grid, [mn(columns[0], gate_track), mn(columns[-1], gate_track)], netname="iin")
    design.pin("vmem", grid, vmem_ends, netname="vmem")
    vss_ends = [mn(dummy_columns[0], tap_track), mn(dummy_columns[-1], tap_track)]
    design.pin("vss", grid, vss_ends, netname="vss")

    return library, design


def main():
    args = sky130.arguments(CELL)
    library, _ = draw(args.sizes)
    box = sky130.export(library, CELL, args.gds)
    print(f"{CELL}: {box.width():.3f} x {box.height():.3f} um, {box.area():.1f} um^2")


if __name__ == "__main__":
    main()
