"""Layout of the lif_neuron membrane capacitor, an array of MOS gate capacitors."""

import sky130

CELL = "lif_membrane"


def draw(sizes_path):
    sizes = sky130.read_sizes(sizes_path, "membrane")
    columns, unit = sizes["columns"], sizes["device"]
    rows, leftover = divmod(sizes["units"], columns)
    if leftover:
        raise SystemExit("units must fill whole columns")
    library, design = sky130.new_design(CELL)
    templates, placement = sky130.TEMPLATES, sky130.placement_grid()

    # Each gate finger is one column and crosses every diffusion strip. The substrate taps stand
    # at both sides, since one tap would leave the far strips outside the 15 um latch-up reach.
    array = templates["mos"].generate(name="array", params=unit | {"fingers": columns, "rows": rows})
    tap_params = {"kind": sky130.TAP_FOR[unit["kind"]], "length": int(array.bbox[1][1]), "vertical": True}
    taps = [templates["tap"].generate(name=f"tap_{side}", params=tap_params) for side in ("left", "right")]
    gap = sky130.DIFF_SPACE // sky130.GRID
    design.place([taps[0], gap, array, gap, taps[1]], placement, mn=[0, 0])

    # tracks: every S/D column and tap, a vss strap on each strip, vmem over the gate bar
    sd = [[array.pins[f"sd{column}_{row}"] for row in range(rows)] for column in range(columns + 1)]
    tap_pins = [tap.pins["tap"] for tap in taps]
    verticals = tap_pins + [stack[0] for stack in sd]
    straps = [sky130.center_y(pin) for pin in sd[0]]
    gate_track = sky130.center_y(array.pins["gate"])
    grid = sky130.routing_grid("li1_met1", "li1", "met1", [sky130.center_x(pin) for pin in verticals],
                               straps + [gate_track])

    def mn(pin, y):
        return grid.mn([sky130.center_x(pin), y])

    # join each S/D column over the strips, then strap columns and taps on met1
    for stack in sd:
        if rows > 1:
            design.route(grid, [mn(stack[0], straps[0]), mn(stack[-1], straps[-1])])
    for y in straps:
        design.route(grid, [mn(tap_pins[0], y), mn(tap_pins[1], y)])
        design.via(grid, [mn(pin, y) for pin in verticals])

    # vmem over the gate bar, with contacts where the bar crosses the inner S/D columns
    inner = [stack[0] for stack in sd[1:-1]]
    vmem_ends = [mn(inner[0], gate_track), mn(inner[-1], gate_track)]
    design.route(grid, vmem_ends)
    design.via(grid, [mn(pin, gate_track) for pin in inner])

    # ports
    design.pin("vmem", grid, vmem_ends, netname="vmem")
    design.pin("vss", grid, [mn(tap_pins[0], straps[0]), mn(tap_pins[1], straps[0])], netname="vss")

    return library, design


def main():
    args = sky130.arguments(CELL)
    library, _ = draw(args.sizes)
    box = sky130.export(library, CELL, args.gds)
    print(f"{CELL}: {box.width():.3f} x {box.height():.3f} um, {box.area():.1f} um^2")


if __name__ == "__main__":
    main()
