"""Layout of the lif_neuron top cell, with the five parts as their own generators draw them."""

import numpy as np
from laygo2.object.physical import Pin

import lif_leak
import lif_membrane
import lif_mirror
import reset_refractory
import sky130
import spike_generator

CELL = "lif_neuron"
PORTS = {"vdd": ("spike", "vdd"), "vss": ("spike", "vss"), "iin": ("mirror", "iin"), "spike": ("spike", "spike"),
         "vlk": ("leak", "vlk"), "vrf": ("reset", "vrf"), "vsp": ("spike", "vsp")}

# the flat name that signoff extract gives the spike generator's starved node
STARVED_NODE = "xspike_a"

# The leak's p+ implant faces the membrane's p+ tap across the gap (nsd/psd.2).
IMPLANT_SPACE = 380
ROW_SPACE = 300


def draw(sizes_path):
    library, design = sky130.new_design(CELL)
    placement = sky130.placement_grid()

    drawn = {"mirror": lif_mirror.draw(sizes_path)[1], "membrane": lif_membrane.draw(sizes_path)[1],
             "leak": lif_leak.draw(sizes_path)[1], "reset": reset_refractory.draw(sizes_path)[1]}
    _, drawn["spike"], spike_geometry = spike_generator.draw(sizes_path)
    templates, origins = {}, {}
    for name, part in drawn.items():
        templates[name], origins[name] = sky130.part_template(part)
    parts = {name: template.generate(name=f"x{name}") for name, template in templates.items()}

    def size(name):
        return parts[name].unit_size.astype(int)

    def pin_box(name, pin):
        (x0, y0), (x1, y1) = np.sort(parts[name].pins[pin].xy, axis=0).astype(int)
        return x0, y0, x1, y1

    def at(name, pin):
        pin = parts[name].pins[pin]
        return sky130.center_x(pin), sky130.center_y(pin)

    # The spike generator's own vmem vertical continues down through the mirror to the membrane,
    # so the spike generator stands where that vertical meets the mirror's vmem strap.
    # The trunk lands on the mirror's and the membrane's vmem straps, so a mirror whose strap
    # starts left of the membrane's moves right until the two overlap, and one whose strap starts
    # past the membrane's moves left until they start together.
    spike_vmem_x = next(x for net, x, _, _ in spike_geometry["verticals"] if net == "vmem")
    spike_vmem_x -= int(origins["spike"][0])
    mirror_x = pin_box("membrane", "vmem")[0] - pin_box("mirror", "vmem")[0]
    if mirror_x < 0 and pin_box("mirror", "vmem")[0] + 2 * sky130.VIA1_WIRE_END <= pin_box("membrane", "vmem")[2]:
        mirror_x = 0
    trunk_x = pin_box("mirror", "vmem")[0] + mirror_x + sky130.VIA1_WIRE_END
    if trunk_x + sky130.VIA1_WIRE_END > min(pin_box("mirror", "vmem")[2] + mirror_x, pin_box("membrane", "vmem")[2]):
        raise SystemExit("the mirror's and the membrane's vmem straps do not overlap for these sizes")

    # a mirror or spike generator left of the membrane moves everything right, so the cell starts at 0
    shift = -min(0, mirror_x, trunk_x - spike_vmem_x)
    mirror_x += shift
    trunk_x += shift

    # The leak stands beside the membrane and the mirror over both. The spike generator and the
    # reset stand on top with their vdd rails in line, and the leak's vmem strap is level with
    # the membrane's.
    xy = {"membrane": (shift, 0)}
    xy["leak"] = (shift + size("membrane")[0] + IMPLANT_SPACE, at("membrane", "vmem")[1] - at("leak", "vmem")[1])
    mirror_y = max(size("membrane")[1], xy["leak"][1] + size("leak")[1]) + ROW_SPACE
    xy["mirror"] = (mirror_x, mirror_y)
    spike_x = trunk_x - spike_vmem_x
    xy["spike"] = (spike_x, mirror_y + size("mirror")[1] + ROW_SPACE)
    xy["reset"] = (spike_x + size("spike")[0] + ROW_SPACE,
                   xy["spike"][1] + at("spike", "vdd")[1] - at("reset", "vdd")[1])
    for name, part in parts.items():
        design.place(part, placement, mn=placement.mn(xy[name]))

    # The n-wells of the spike generator and the reset are joined, because the gap between them
    # is narrower than the well spacing.
    def wells(name):
        x0, y0 = xy[name]
        return [(x0 + int(shape.xy[0][0]), y0 + int(shape.xy[0][1]), x0 + int(shape.xy[1][0]),
                 y0 + int(shape.xy[1][1]))
                for shape in parts[name].native_elements.values() if shape.layer[0] == "nwell"]

    spike_well = max(wells("spike"), key=lambda well: well[2])
    reset_wells = [well for well in wells("reset") if well[0] == min(well[0] for well in wells("reset"))]
    well_bottom = max(spike_well[1], min(well[1] for well in reset_wells))
    well_top = min(spike_well[3], max(well[3] for well in reset_wells))
    design.append(sky130.rect("nwell", spike_well[2], well_bottom, reset_wells[0][0], well_top))

    # wire positions
    membrane_vmem, mirror_vmem, leak_vmem = at("membrane", "vmem"), at("mirror", "vmem"), at("leak", "vmem")
    reset_vmem = at("reset", "vmem")
    spike_vmem_y = at("spike", "vmem")[1]
    reset_drop = reset_vmem[0]
    # the vss trunk lands where the spike generator's, the mirror's and the membrane's vss straps overlap
    vss_left = max(pin_box(name, "vss")[0] for name in ("spike", "mirror", "membrane"))
    vss_right = min(pin_box(name, "vss")[2] for name in ("spike", "mirror", "membrane"))
    vss_x = vss_left + sky130.VIA1_WIRE_END
    if vss_x + sky130.VIA1_WIRE_END > vss_right:
        raise SystemExit("the vss straps of the spike generator, the mirror and the membrane do not overlap")
    # the vdd vertical drops from the rail on top to the leak's tap where both reach
    vdd_x = min(pin_box("reset", "vdd")[2], pin_box("leak", "vdd")[2]) - 2 * sky130.VIA1_WIRE_END
    if vdd_x - sky130.VIA1_WIRE_END < max(pin_box("spike", "vdd")[0], pin_box("leak", "vdd")[0]):
        raise SystemExit("the leak's tap lies outside the vdd rail for these sizes")
    spike_rn = at("spike", "rn")
    reset_rn = (pin_box("reset", "rn")[0], at("reset", "rn")[1])
    rn_y = reset_rn[1]
    reset_vss = at("reset", "vss")
    reset_spike = at("reset", "spike")
    spike_out = at("spike", "spike")

    # The spike wire turns up before the reset's vss strap, which lies just below its track.
    spike_turn = pin_box("reset", "vss")[0] - sky130.MET1_WIRE_END - sky130.MET1_SPACE - 2 * sky130.VIA1_WIRE_END

    xs = [trunk_x, reset_drop, vss_x, vdd_x, spike_rn[0], reset_rn[0], reset_vss[0], spike_turn,
          membrane_vmem[0], mirror_vmem[0], leak_vmem[0], reset_spike[0], spike_out[0],
          pin_box("membrane", "vmem")[2], pin_box("leak", "vmem")[0], pin_box("mirror", "vmem")[2],
          pin_box("spike", "vss")[2], pin_box("spike", "vdd")[2], pin_box("reset", "vdd")[0],
          pin_box("reset", "spike")[0], pin_box("spike", "spike")[2]]
    ys = [membrane_vmem[1], mirror_vmem[1], leak_vmem[1], reset_vmem[1], spike_vmem_y, spike_rn[1], rn_y,
          at("spike", "vss")[1], at("spike", "vdd")[1], at("membrane", "vss")[1], at("mirror", "vss")[1],
          at("leak", "vdd")[1], reset_vss[1], reset_spike[1], spike_out[1]]
    strap = sky130.routing_grid("li1_met1", "li1", "met1", xs, ys)
    upper = sky130.routing_grid("met2_met1", "met2", "met1", xs, ys)

    def mn(grid, x, y):
        return grid.mn([x, y])

    def vertical(x, y0, y1, vias=None):
        design.route(upper, [mn(upper, x, y0), mn(upper, x, y1)])
        for y in (y0, y1) if vias is None else vias:
            design.via(upper, mn(upper, x, y))

    def horizontal(grid, y, x0, x1):
        design.route(grid, [mn(grid, x0, y), mn(grid, x1, y)])

    # vmem trunk, leak and reset
    vertical(trunk_x, membrane_vmem[1], spike_vmem_y, vias=[membrane_vmem[1], mirror_vmem[1], spike_vmem_y])
    horizontal(strap, membrane_vmem[1], pin_box("membrane", "vmem")[2], pin_box("leak", "vmem")[0])
    horizontal(strap, mirror_vmem[1], pin_box("mirror", "vmem")[2], reset_drop)
    vertical(reset_drop, mirror_vmem[1], reset_vmem[1])

    # vss trunk and the reset
    vertical(vss_x, at("membrane", "vss")[1], at("spike", "vss")[1],
             vias=[at("membrane", "vss")[1], at("mirror", "vss")[1], at("spike", "vss")[1]])
    horizontal(strap, at("spike", "vss")[1], pin_box("spike", "vss")[2], reset_vss[0])
    vertical(reset_vss[0], at("spike", "vss")[1], reset_vss[1])

    # vdd rail and the leak
    horizontal(strap, at("spike", "vdd")[1], pin_box("spike", "vdd")[2], pin_box("reset", "vdd")[0])
    vertical(vdd_x, at("leak", "vdd")[1], at("reset", "vdd")[1])

    # spike to the set gate
    horizontal(upper, spike_out[1], pin_box("spike", "spike")[2], spike_turn)
    vertical(spike_turn, spike_out[1], reset_spike[1])
    horizontal(strap, reset_spike[1], spike_turn, pin_box("reset", "spike")[0])

    # The rn wire crosses the reset's head track on met2, because vrf shares that track.
    vertical(spike_rn[0], spike_rn[1], rn_y, vias=[spike_rn[1]])
    design.append(sky130.rect("met2", spike_rn[0] - sky130.VIA1_WIRE // 2, rn_y - sky130.VIA1_WIRE // 2,
                              reset_rn[0] + sky130.VIA1_WIRE_END, rn_y + sky130.VIA1_WIRE // 2))
    design.via(upper, mn(upper, *reset_rn))

    # ports on the parts' met1 pins
    for net, (name, pin) in PORTS.items():
        design.append(Pin(xy=np.sort(parts[name].pins[pin].xy, axis=0), layer=["met1", "pin"], name=net,
                          netname=net))

    # inner nets for the benches
    starved = next((x, (y0 + y1) // 2) for net, x, y0, y1 in spike_geometry["verticals"] if net == "a")
    starved = (starved[0] - int(origins["spike"][0]) + xy["spike"][0],
               starved[1] - int(origins["spike"][1]) + xy["spike"][1])
    labels = [("vmem", "met1", *membrane_vmem), ("rn", "met1", *at("reset", "rn")),
              (STARVED_NODE, "met2", *starved)]
    return library, design, labels


def main():
    args = sky130.arguments(CELL)
    library, _, labels = draw(args.sizes)
    box_um = sky130.export(library, CELL, args.gds, labels=labels)
    print(f"{CELL}: {box_um.width():.3f} x {box_um.height():.3f} um, {box_um.area():.1f} um^2")


if __name__ == "__main__":
    main()
