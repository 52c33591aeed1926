"""Writes the bias branches of the synapse benches from the synapse's sizes."""

import argparse
import tomllib
from pathlib import Path

SIZES = Path(__file__).resolve().parent.parent / "designs" / "dpi_synapse" / "sizes.toml"
MARKER = "* the bias branches below are written by python3 benches/synapse_bias.py"
PREFIXES = ((1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def amount(value, space=""):
    """A current in the largest SPICE prefix that keeps it at 1 or more."""
    for scale, prefix in PREFIXES:
        if value >= scale * (1 - 1e-9):
            return f"{value / scale:.6g}{space}{prefix}"
    raise ValueError(f"current {value!r} A is below a femtoampere")


def copy(name, drain_gate, supply, entry):
    # a copy has the fingers of its device too, since the kit bins its models by finger width
    fingers = entry.get("fingers", 1)
    return (f"{name} {drain_gate} {drain_gate} {supply} {supply} sky130_fd_pr__{entry['device']} "
            f"W={entry['w']:g} L={entry['l']:g}" + (f" nf={fingers}" if fingers > 1 else ""))


def block(sizes):
    bias = sizes["bias"]
    weight, output, tau = sizes["weight"], sizes["output"], sizes["tau"]
    lines = [
        "Vbias vbias 0 dc {vdd}",
        f"* vw: diode copy of the weight device, fed by {amount(bias['weight_a'], ' ')}A",
        f"Iw vbias vw dc {amount(bias['weight_a'])}",
        copy("Xwd", "vw", "0", weight),
        f"* vthr: {bias['threshold_diodes']} diode copies of the output device, fed by "
        f"{amount(bias['threshold_a'], ' ')}A together",
        f"Ithr vthr 0 dc {amount(bias['threshold_a'])}",
    ]
    lines += [copy(f"Xthd{index}", "vthr", "vbias", output) for index in range(1, bias["threshold_diodes"] + 1)]
    lines += [f"* vtau: {bias['tau_diodes']} diode copies of the time-constant device, fed by "
              f"{amount(bias['tau_a'], ' ')}A together",
              f"Itau vtau 0 dc {amount(bias['tau_a'])}"]
    lines += [copy(f"Xtad{index}", "vtau", "vbias", tau) for index in range(1, bias["tau_diodes"] + 1)]
    return "\n".join(lines)


def rewrite(deck, text):
    """The deck with the lines after the marker, up to the next blank line, replaced by text."""
    lines = deck.split("\n")
    if MARKER not in lines:
        raise ValueError(f"no line {MARKER!r}")
    start = lines.index(MARKER) + 1
    end = lines.index("", start)
    return "\n".join(lines[:start] + text.split("\n") + lines[end:])


def main():
    parser = argparse.ArgumentParser(description="bias branches of the synapse benches")
    parser.add_argument("--sizes", default=str(SIZES), help="the synapse's sizes (default: its design)")
    parser.add_argument("--write", nargs="*", metavar="DECK",
                        help="rewrite the branches in these decks in place, after their marker line")
    arguments = parser.parse_args()
    text = block(tomllib.loads(Path(arguments.sizes).read_text()))
    if arguments.write is None:
        print(text)
        return
    for deck in map(Path, arguments.write):
        deck.write_text(rewrite(deck.read_text(), text))
        print(f"wrote {deck}")


if __name__ == "__main__":
    main()
