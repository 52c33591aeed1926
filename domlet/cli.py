"""The domlet command."""

import argparse
import shlex
import sys

from pathlib import Path

from domlet import build, char, kit, match, noise, schematic, size, size_synapse, sources, spice, verilog_a, views


def run_schematic(arguments):
    cells = arguments.cells or list(schematic.CELLS)
    for cell in cells:
        for target in schematic.write(cell, arguments.sizes, arguments.out):
            print(f"wrote {target}")
    return 0


def number_list(text):
    values = []
    for word in text.split(","):
        try:
            values.append(float(word))
        except ValueError:
            raise argparse.ArgumentTypeError(f"{word!r} is not a number") from None
    return values


def name_list(text):
    return [word for word in text.split(",") if word]


def run_char(arguments):
    if arguments.l and len(arguments.device) > 1:
        raise char.CharError("--l goes with one device; each device has its own default L list")
    command = "domlet " + " ".join(shlex.quote(word) for word in arguments.words)
    if arguments.jobs is not None and arguments.jobs < 1:
        raise char.CharError(f"--jobs must be at least 1, got {arguments.jobs}")
    written = char.characterise(
        arguments.device, arguments.l, arguments.corners, arguments.off_corners,
        out=arguments.out, build=arguments.build, jobs=arguments.jobs,
        lib_load=arguments.lib_load, command=command)
    for folder in written:
        print(f"wrote {folder}")
    return 0


def run_noise(arguments):
    command = "domlet " + " ".join(shlex.quote(word) for word in arguments.words)
    if arguments.sources:
        out = arguments.out or str(sources.LIBRARY)
        spectra = sources.library_command(arguments.sources, out, arguments.build, arguments.generator, command)
        print(sources.format_spectra(spectra))
        print(f"\nwrote {out}")
        return 0
    missing = [f"--{name}" for name in ("device", "w", "l", "id") if getattr(arguments, name) is None]
    if missing:
        raise noise.NoiseError(f"{', '.join(missing)} must be given, or --sources TABLE")
    current = noise.parse_amount(arguments.id, "A")
    if arguments.source:
        spectrum, text = sources.source_command(arguments.device, arguments.w, arguments.l, current,
                                                arguments.corner, arguments.build, arguments.out,
                                                arguments.generator, command)
        print(text, end="")
        return 0
    band = noise.parse_amount(arguments.band, "Hz")
    if arguments.sweep:
        result, target = noise.sweep_command(arguments.sweep, arguments.device, arguments.w, arguments.l,
                                             current, band, arguments.corner, arguments.build, arguments.out, command)
        print(noise.format_sweep(result))
    else:
        _, result, target = noise.noise_command(arguments.device, arguments.w, arguments.l, current, band,
                                                arguments.corner, arguments.build, out=arguments.out, command=command)
        print(noise.format_report(result))
    print(f"\nwrote {target}.json, .txt and .png")
    return 0


def run_match(arguments):
    command = "domlet " + " ".join(shlex.quote(word) for word in arguments.words)
    result, target = match.match_command(arguments.device, arguments.areas, arguments.build,
                                         arguments.out, command, arguments.jobs)
    print(match.format_result(result))
    print(f"\nwrote {target}.json, .txt and .png")
    return 0


def run_size(arguments):
    command = "domlet " + " ".join(shlex.quote(word) for word in arguments.words)
    if arguments.cell == "neuron":
        size.size_neuron(arguments.use, arguments.build, arguments.out, command)
    elif arguments.cell == "synapse":
        size_synapse.size_synapse(arguments.use, arguments.build, arguments.out, command)
    else:
        raise size.SizeError(f"domlet size sizes the neuron or the synapse, not {arguments.cell!r}")
    return 0


def run_build(arguments):
    command = "domlet " + " ".join(shlex.quote(word) for word in arguments.words)
    build.build(arguments.block, arguments.kit, arguments.skip_signoff, command=command)
    return 0


def run_symbol(arguments):
    if arguments.block not in build.BLOCKS:
        raise build.BuildError(f"unknown block {arguments.block!r}; domlet symbol knows {', '.join(build.BLOCKS)}")
    target = Path(arguments.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(views.symbol(build.BLOCKS[arguments.block].cell))
    print(f"wrote {target}")
    return 0


def run_check_va(arguments):
    simulated, comparisons, failed = verilog_a.check(arguments.model, arguments.values, arguments.build)
    print(verilog_a.report(comparisons))
    if failed:
        print(f"domlet check-va: the committed model misses the extracted rates by more than "
              f"{verilog_a.TOLERANCE:.0%} at {', '.join(result.corner for result in failed)}; "
              f"run domlet build neuron again", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    words = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="domlet", description="Sizes SKY130 neuromorphic cells.")
    commands = parser.add_subparsers(dest="command", required=True)

    drawn = commands.add_parser("schematic", help="write the xschem schematics of the drawn cells")
    drawn.add_argument("cells", nargs="*", help=f"cells to write (default: {' '.join(schematic.CELLS)})")
    drawn.add_argument("--sizes", help="sizes file (default: the cell's design, designs/lif_neuron or designs/dpi_synapse)")
    drawn.add_argument("--out", default=str(schematic.ROOT / "cells"), help="folder for the .sch files")
    drawn.set_defaults(handler=run_schematic)

    measured = commands.add_parser("char", help="gm/ID, ID/W, gm/gds, fT and off-current tables")
    measured.add_argument("--device", type=name_list, required=True,
                          help=f"one or more of {', '.join(kit.DEVICES)}, comma-separated")
    measured.add_argument("--l", type=number_list, help="lengths in um (default: the device's own list)")
    measured.add_argument("--corners", type=name_list, default=["tt", "ss", "ff"],
                          help="corners of the sweeps (default tt,ss,ff)")
    measured.add_argument("--off-corners", type=name_list, default=list(kit.CORNERS),
                          help=f"corners of the off-current table (default {','.join(kit.CORNERS)})")
    measured.add_argument("--out", default=str(char.DATA), help="folder of the tables")
    measured.add_argument("--build", default=str(char.BUILD), help="folder of the run folders and model headers")
    measured.add_argument("--jobs", type=int, help="parallel ngspice runs (default: the cores)")
    measured.add_argument("--lib-load", action="store_true",
                          help="load each run through .lib of the combined library (for timing only)")
    measured.set_defaults(handler=run_char)

    bench = commands.add_parser("noise", help="common-source noise bench of one device, and its report")
    bench.add_argument("--device", help=f"one of {', '.join(kit.DEVICES)}")
    bench.add_argument("--w", type=float, help="width in um")
    bench.add_argument("--l", type=float, help="length in um")
    bench.add_argument("--id", help="drain current, such as 1n")
    bench.add_argument("--band", default="10k", help="upper edge of the integrated band, such as 10k (Hz)")
    bench.add_argument("--corner", default="tt", help="corner (default tt)")
    bench.add_argument("--sweep", choices=["bias", "size"], help="repeat over ID/10 to 10 ID, or over W and L")
    bench.add_argument("--build", default=str(noise.BUILD), help="folder of the run folders")
    bench.add_argument("--out", help="folder of the report (default: noise/ under the build folder); "
                                     "with --source, the file of the source; with --sources, the library "
                                     "(default benches/jitter_sources.lib)")
    bench.add_argument("--source", action="store_true",
                       help="write the device's noise current source for a transient run instead of the report")
    bench.add_argument("--sources", metavar="TABLE",
                       help="write the sources of every part of a table, one .lib section a corner")
    bench.add_argument("--generator", default="trrandom", choices=sources.GENERATORS,
                       help="random source of the held samples (default trrandom, which repeats under a seed)")
    bench.set_defaults(handler=run_noise)

    pairs = commands.add_parser("match", help="pair Monte Carlo over areas, and the Pelgrom fit")
    pairs.add_argument("--device", required=True, help=f"one of {', '.join(kit.DEVICES)}")
    pairs.add_argument("--areas", type=number_list, default=[1.0, 4.0, 16.0],
                       help="pair device areas in um^2, comma-separated (default 1,4,16)")
    pairs.add_argument("--build", default=str(match.BUILD), help="folder of the run folders")
    pairs.add_argument("--out", help="folder of the report (default: match/ under the build folder)")
    pairs.add_argument("--jobs", type=int, help="parallel ngspice runs (default: the cores)")
    pairs.set_defaults(handler=run_match)

    sizing = commands.add_parser("size", help="size the neuron or the synapse for a use profile from the "
                                              "characterisation data")
    sizing.add_argument("cell", help="the cell to size: neuron or synapse")
    sizing.add_argument("--use", default=size.DEFAULT_PROFILE,
                        help="use profile: a name under designs/lif_neuron/uses/ or designs/dpi_synapse/uses/, "
                             "or a path (default sensor-hub)")
    sizing.add_argument("--out", help="folder for sizes.toml and sizing.json (default: by profile)")
    sizing.add_argument("--build", default=str(size.BUILD), help="folder of the run folders")
    sizing.set_defaults(handler=run_size)

    making = commands.add_parser("build", help="cells, sign-off, Verilog-A and datasheet of a block, "
                                               "replacing the committed views together")
    making.add_argument("block", help=f"the block to build: {', '.join(build.BLOCKS)}")
    making.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    making.add_argument("--skip-signoff", action="store_true",
                        help="reuse the last sign-off run's figures while designing (said so in the stamps)")
    making.set_defaults(handler=run_build)

    drawing = commands.add_parser("symbol", help="write a block's xschem symbol from its port table")
    drawing.add_argument("block", help=f"one of {', '.join(build.BLOCKS)}")
    drawing.add_argument("--out", required=True, help="the .sym file to write")
    drawing.set_defaults(handler=run_symbol)

    model = commands.add_parser("check-va", help="run the committed Verilog-A model against the sign-off's rates")
    model.add_argument("--model", default=str(kit.ROOT / build.MODEL), help="Verilog-A source")
    model.add_argument("--values", default=str(kit.ROOT / "build/signoff/lif_neuron/spec/values.csv"),
                       help="the sign-off's values.csv")
    model.add_argument("--build", default=str(kit.ROOT / "build/views/check"), help="folder of the runs")
    model.set_defaults(handler=run_check_va)

    arguments, unknown = parser.parse_known_args(words)
    arguments.words = words
    if unknown:
        parser.error(f"unrecognized arguments: {' '.join(unknown)}")
    try:
        return arguments.handler(arguments)
    except (schematic.SchematicError, char.CharError, kit.KitError, spice.SpiceError,
            noise.NoiseError, match.MatchError, size.SizeError, build.BuildError,
            verilog_a.ModelError) as error:
        print(f"domlet {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
