"""Layout of the lif_neuron leak, a series stack of pMOS devices from vdd to vmem."""

import sky130

CELL = "lif_leak"


def main():
    args = sky130.arguments(CELL)
    sizes = sky130.read_sizes(args.sizes, "leak")
    units = sizes.get("units", 1)
    library, design = sky130.new_design(CELL)
    templates, placement = sky130.TEMPLATES, sky130.placement_grid()

    # One finger over a stack of strips, one device per strip. The chain runs up the stack as a
    # serpentine, so the strips join at alternate ends and the row pitch stays at the diff spacing.
    stack = templates["mos"].generate(
        name="stack", params={"kind": "p", "w": sizes["w"], "l": sizes["l"], "fingers": 1, "rows": units})
    design.place(stack, placement, mn=[0, 0])
    length = int(stack.bbox[1][0])
    tap = templates["tap"].generate(name="tap", params={"kind": "n", "length": length})
    tap_y = -(sky130.GATE_TAP_SPACE + sky130.TAP_WIDTH)
    design.place(tap, placement, mn=placement.mn([0, tap_y]))

    # tracks: both S/D columns, the ends and middle of the gate bar; tap, strips and gate bar
    sd = [[stack.pins[f"sd{column}_{row}"] for row in range(units)] for column in (0, 1)]
    gate = stack.pins["gate"]
    gate_left, gate_right = int(gate.xy[0][0]) + sky130.MCON // 2, int(gate.xy[1][0]) - sky130.MCON // 2
    xs = [sky130.center_x(sd[0][0]), sky130.center_x(sd[1][0]), gate_left, sky130.center_x(gate), gate_right]
    tap_track = sky130.center_y(tap.pins["tap"])
    strips = [sky130.center_y(pin) for pin in sd[0]]
    gate_track = sky130.center_y(gate)
    grid = sky130.routing_grid("li1_met1", "li1", "met1", xs, [tap_track] + strips + [gate_track])

    def mn(x, y):
        return grid.mn([x, y])

    # serpentine joints, alternating right and left
    for row in range(units - 1):
        column = sd[1 - row % 2]
        x = sky130.center_x(column[row])
        design.route(grid, [mn(x, strips[row]), mn(x, strips[row + 1])])
    vdd_x = xs[0]
    vmem_x = xs[(units - 1) % 2 == 0]

    # vdd: first strip down to the well tap, strapped on met1
    design.route(grid, [mn(vdd_x, strips[0]), mn(vdd_x, tap_track)])
    design.route(grid, [mn(xs[0], tap_track), mn(xs[1], tap_track)])
    design.via(grid, [mn(xs[0], tap_track), mn(xs[1], tap_track)])

    # vmem: last strip's free end, on a met1 strap long enough for the area rule
    design.route(grid, [mn(xs[0], strips[-1]), mn(xs[1], strips[-1])])
    design.via(grid, mn(vmem_x, strips[-1]))

    # vlk over the gate bar
    design.route(grid, [mn(gate_left, gate_track), mn(gate_right, gate_track)])
    design.via(grid, [mn(x, gate_track) for x in xs[2:]])

    # ports
    design.pin("vdd", grid, [mn(xs[0], tap_track), mn(xs[1], tap_track)], netname="vdd")
    design.pin("vlk", grid, [mn(gate_left, gate_track), mn(gate_right, gate_track)], netname="vlk")
    design.pin("vmem", grid, [mn(xs[0], strips[-1]), mn(xs[1], strips[-1])], netname="vmem")

    box = sky130.export(library, CELL, args.gds)
    print(f"{CELL}: {box.width():.3f} x {box.height():.3f} um, {box.area():.1f} um^2")


if __name__ == "__main__":
    main()
