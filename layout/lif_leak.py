"""Layout of the lif_neuron leak, a series stack of pMOS devices from vdd to vmem."""

import sky130

CELL = "lif_leak"


def draw(sizes_path):
    sizes = sky130.read_sizes(sizes_path, "leak")
    units, unit = sizes.get("units", 1), sizes["device"]
    library, design = sky130.new_design(CELL)
    templates, placement = sky130.TEMPLATES, sky130.placement_grid()

    # One finger over a stack of strips gives one device per strip. The chain climbs the stack as
    # a serpentine, joining strips at alternate ends, so the strips sit at the bare diff spacing.
    stack = templates["mos"].generate(name="stack", params=unit | {"fingers": 1, "rows": units})
    design.place(stack, placement, mn=[0, 0])
    tap_params = {"kind": sky130.TAP_FOR[unit["kind"]], "length": int(stack.bbox[1][0])}
    tap = templates["tap"].generate(name="tap", params=tap_params)
    design.place(tap, placement, mn=placement.mn([0, -(sky130.GATE_TAP_SPACE + sky130.TAP_WIDTH)]))

    # tracks: both S/D columns and three points on the gate bar; tap, strips and gate bar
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
        x = xs[1 - row % 2]
        design.route(grid, [mn(x, strips[row]), mn(x, strips[row + 1])])

    # vdd: first strip down to the well tap, strapped on met1
    design.route(grid, [mn(xs[0], strips[0]), mn(xs[0], tap_track)])
    vdd_ends = [mn(xs[0], tap_track), mn(xs[1], tap_track)]
    design.route(grid, vdd_ends)
    design.via(grid, vdd_ends)

    # vmem at the last strip's free end, on a strap long enough for the met1 area rule
    vmem_ends = [mn(xs[0], strips[-1]), mn(xs[1], strips[-1])]
    design.route(grid, vmem_ends)
    design.via(grid, mn(xs[1 - (units - 1) % 2], strips[-1]))

    # vlk over the gate bar
    vlk_ends = [mn(gate_left, gate_track), mn(gate_right, gate_track)]
    design.route(grid, vlk_ends)
    design.via(grid, [mn(x, gate_track) for x in xs[2:]])

    # ports
    design.pin("vdd", grid, vdd_ends, netname="vdd")
    design.pin("vlk", grid, vlk_ends, netname="vlk")
    design.pin("vmem", grid, vmem_ends, netname="vmem")

    return library, design


def main():
    args = sky130.arguments(CELL)
    library, _ = draw(args.sizes)
    box = sky130.export(library, CELL, args.gds)
    print(f"{CELL}: {box.width():.3f} x {box.height():.3f} um, {box.area():.1f} um^2")


if __name__ == "__main__":
    main()
