"""Schematics of the drawn cells, written from jinja2 templates and the design's sizes."""

import re
import tomllib
from pathlib import Path

import jinja2

from domlet import views

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "cells" / "templates"
SIZES = ROOT / "designs" / "lif_neuron" / "sizes.toml"
SYNAPSE_SIZES = ROOT / "designs" / "dpi_synapse" / "sizes.toml"
PORTS = {
    "lif_mirror": ("iin", "vmem", "vss"),
    "lif_membrane": ("vmem", "vss"),
    "lif_leak": ("vdd", "vlk", "vmem"),
    "spike_generator": ("vdd", "vss", "vmem", "vsp", "rn", "spike"),
    "reset_refractory": ("vdd", "vss", "vmem", "vrf", "spike", "rn"),
    "lif_neuron": tuple(port.name for port in views.PORTS),
    "dpi_synapse": ("vdd", "vss", "pre", "vw", "vthr", "vtau", "out"),
}
CELLS = tuple(PORTS)
# the top cell's symbol is drawn from its port table (domlet symbol); the parts it places get theirs here
SYMBOLS = ("lif_mirror", "lif_membrane", "lif_leak", "spike_generator", "reset_refractory")
# Diffusion beyond the gate of an end strip and between two gates, as the layout's MOS
# templates draw them with one contact row (licon.11, licon.1, licon.5a).
END_STRIP_UM = 0.265
INNER_STRIP_UM = 0.28
# the bias reference currents of a design's benches, which the schematic does not use
NOT_DEVICES = ("bias",)


def sizes_of(cell):
    return SYNAPSE_SIZES if cell == "dpi_synapse" else SIZES


class SchematicError(Exception):
    pass


def load_sizes(path=SIZES):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"sizes file not found: {path}")
    try:
        sizes = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SchematicError(f"sizes file {path} is not valid TOML: {error}") from None

    for block, entries in sizes.items():
        if block in NOT_DEVICES:
            continue
        for key in ("w", "l"):
            value = entries.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise SchematicError(f"{path}: [{block}] {key} must be a positive number, got {value!r}")
        for key in ("units", "dummies", "columns", "fingers"):
            value = entries.get(key)
            if value is not None and (not isinstance(value, int) or isinstance(value, bool) or value < 1):
                raise SchematicError(f"{path}: [{block}] {key} must be a positive integer, got {value!r}")
    return sizes


def junctions(width, fingers=1):
    """Drain and source diffusion areas (um^2) and perimeters (um) as the layout templates draw them.

    Strips alternate source, drain, source from the first, as in the kit's own formulas, so a
    two-finger device has its drain on one inner strip. Perimeters count the gate edges too.
    """
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise SchematicError(f"fingers must be a positive integer, got {fingers!r}")
    finger = width / fingers
    totals = {"d": [0.0, 0.0], "s": [0.0, 0.0]}
    for strip in range(fingers + 1):
        length = END_STRIP_UM if strip in (0, fingers) else INNER_STRIP_UM
        total = totals["d" if strip % 2 else "s"]
        total[0] += finger * length
        total[1] += 2 * (finger + length)
    (drain_area, drain_perimeter), (source_area, source_perimeter) = totals["d"], totals["s"]
    return (f"ad={drain_area:.6g} as={source_area:.6g} pd={drain_perimeter:.6g} ps={source_perimeter:.6g}")


def environment():
    made = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    made.globals["junctions"] = junctions
    return made


def render(cell, sizes):
    if cell not in CELLS:
        raise SchematicError(f"unknown cell {cell!r}; the drawn cells are {', '.join(CELLS)}")
    try:
        text = environment().get_template(f"{cell}.sch.j2").render(sizes=sizes)
    except jinja2.UndefinedError as error:
        raise SchematicError(f"{cell}: the sizes file lacks a value the template needs ({error})") from None
    return text.strip() + "\n"


# what xschem's kit symbols add to every device line
XSCHEM_EXTRAS = "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1"
DEVICE_LINE = re.compile(r"^C \{sky130_fd_pr/\w+\.sym\} \S+ \S+ 0 0 \{name=(\w+) (.*) mult=1 model=(\w+) spiceprefix=X\}$")
PIN_LINE = re.compile(r"^C \{lab_pin\.sym\} .* \{name=l_(\w+)_([dgsb]) sig_type=std_logic lab=(\w+)\}$")


def subcircuit(cell, sizes):
    """The SPICE subcircuit of a cell drawn of kit devices alone, read off its rendered schematic.

    It is for decks that try sizes before they are committed (domlet size); the committed
    netlist is xschem's, which a test holds this one to.
    """
    text = render(cell, sizes)
    devices, pins = {}, {}
    for line in text.split("\n"):
        if line.startswith("C {sky130_fd_pr/"):
            found = DEVICE_LINE.match(line)
            if not found:
                raise SchematicError(f"{cell}: unread device line {line!r}")
            devices[found.group(1)] = (found.group(2), found.group(3))
        elif line.startswith("C {lab_pin.sym}"):
            found = PIN_LINE.match(line)
            if not found:
                raise SchematicError(f"{cell}: unread pin line {line!r}")
            pins.setdefault(found.group(1), {})[found.group(2)] = found.group(3)
        elif line.startswith("C {") and not re.match(r"C \{(?:i|o|io)pin\.sym\}", line):
            raise SchematicError(f"{cell}: {line.split('}')[0][3:]} is no kit device; subcircuit reads flat cells only")
    lines = [f".subckt {cell} {' '.join(PORTS[cell])}"]
    for name, (parameters, model) in devices.items():
        nets = pins.get(name, {})
        if set(nets) != set("dgsb"):
            raise SchematicError(f"{cell}: device {name} lacks a pin ({''.join(sorted(set('dgsb') - set(nets)))})")
        lines.append(f"X{name} {nets['d']} {nets['g']} {nets['s']} {nets['b']} sky130_fd_pr__{model} {parameters} {XSCHEM_EXTRAS}")
    return "\n".join(lines + [f".ends {cell}", ""])


def render_symbol(cell):
    if cell not in SYMBOLS:
        raise SchematicError(f"no symbol is made for {cell!r}; the placed cells are {', '.join(SYMBOLS)}")
    return environment().get_template("symbol.sym.j2").render(ports=PORTS[cell]).strip() + "\n"


def write(cell, sizes_path=None, out_dir=ROOT / "cells"):
    text = render(cell, load_sizes(sizes_path or sizes_of(cell)))
    target = Path(out_dir) / f"{cell}.sch"
    target.write_text(text)
    written = [target]
    if cell in SYMBOLS:
        symbol = Path(out_dir) / f"{cell}.sym"
        symbol.write_text(render_symbol(cell))
        written.append(symbol)
    return written
