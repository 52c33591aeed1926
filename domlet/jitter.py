"""The jitter bench's runner, which signoff runs once a corner: the noise levels differ by corner,
and a deck of signoff's cannot pick a .lib section."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from domlet import kit, noise, sources, spice

DECK = kit.ROOT / "benches" / "jitter.sp"
# the first intervals start from rest and the flicker sections from zero
SETTLE = 2
LEAST = 100
VDD = noise.VDD
# every held sample must have been taken, less a few at the run's ends
SAMPLES_TAKEN = 0.99
# two measures of one edge from the same points; ngspice keeps a measure to seven digits,
# 50 ns at 130 ms, far under the 1 us that the noise moves an edge
SAME_TIME = 1e-7


class JitterError(Exception):
    pass


@dataclass(frozen=True)
class Intervals:
    count: int
    mean: float
    sigma: float

    @property
    def cv_pct(self):
        return 100 * self.sigma / self.mean

    @property
    def rate(self):
        return 1 / self.mean


# measurement

def rising_times(time, voltage, level):
    """Times at which voltage rises through level, interpolated between points."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if time.size != voltage.size or time.size < 2:
        raise JitterError("a waveform needs two or more points, as many times as values")
    if np.any(np.diff(time) <= 0):
        raise JitterError("the waveform's time does not rise at every point")
    up = np.flatnonzero((voltage[:-1] < level) & (voltage[1:] >= level))
    share = (level - voltage[up]) / (voltage[up + 1] - voltage[up])
    return time[up] + share * (time[up + 1] - time[up])


def intervals(times, settle=SETTLE, least=LEAST):
    """Mean and sample sigma of the intervals after the first settle ones."""
    spans = np.diff(np.asarray(times, dtype=float))[settle:]
    if spans.size < least:
        raise JitterError(f"{spans.size} intervals after the first {settle}, where the bench needs {least}")
    if np.any(spans <= 0):
        raise JitterError("the spike times do not rise")
    return Intervals(int(spans.size), float(np.mean(spans)), float(np.std(spans, ddof=1)))


def read_waveforms(path):
    """time, v(spike) and v(sample) of the bench's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(spike)", "v(sample)"]:
        raise JitterError(f"{path}: the header is not time, v(spike), v(sample)")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise JitterError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise JitterError(f"{path}: the rows are not three finite numbers each")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def samples_taken(time, sample):
    """Share of the held samples that the run took: ngspice draws a new one only on a time
    point that falls on its sample time, and leaves it held where a point misses."""
    expected = (time[-1] - time[0]) / sources.SAMPLE_TIME
    changes = np.count_nonzero(np.diff(sample))
    return changes / expected


# the hand figure

def hand_cv_pct(white, rate, net_current):
    """sigma_T/T of an ideal integrator firing at rate with white current noise white (A^2/Hz)."""
    for name, value in (("white level", white), ("rate", rate), ("net current", net_current)):
        if not (math.isfinite(value) and value > 0):
            raise JitterError(f"the {name} must be a positive number, got {value!r}")
    return 100 * math.sqrt(white * rate / 2) / net_current


def white_at_vmem(levels, gain):
    """White current density into vmem: the mirror's output and the leak directly, the mirror's
    input through the mirror's gain squared. The inverter's source sits on the starved node."""
    try:
        return levels["noise_mirror_output"] + gain ** 2 * levels["noise_mirror_input"] + levels["noise_leak"]
    except KeyError as error:
        raise JitterError(f"the library has no source {error.args[0]}") from None


# the run

def corner_of(process, temperature):
    """The kit corner of a process section and a temperature."""
    for name, corner in kit.CORNERS.items():
        if corner.section == process and math.isclose(corner.temp, temperature, abs_tol=0.01):
            return name
    raise JitterError(f"no corner has process {process} at {temperature:g} C")


def flat_nodes(deck, netlist):
    """An extracted top cell has flat inner nets, so xdut.xspike.a is xdut.xspike_a there."""
    body = re.search(r"(?ims)^\.subckt\s+lif_neuron\b(.*?)^\.ends", netlist)
    if body is None:
        raise JitterError("the netlist holds no subcircuit lif_neuron")
    if re.search(r"(?im)^x\S*\s.*\sspike_generator\s*$", body[1]):
        return deck
    return re.sub(r"(?i)\b(xdut\.)(x\w+)\.(\w+)", r"\1\2_\3", deck)


def run_deck(header, netlist, corner, library=sources.LIBRARY, flicker=True, deck=DECK):
    """The bench's deck for one corner: models, cells and the corner's sources ahead of the bench."""
    header, netlist, library, deck = (Path(path).resolve() for path in (header, netlist, library, deck))
    for path in (header, netlist, library, deck):
        if not path.is_file():
            raise JitterError(f"no {path}")
    if not re.search(rf"(?im)^\.lib\s+{re.escape(corner)}\s*$", library.read_text()):
        raise JitterError(f"{library} has no section {corner}; add its currents to the table and run make sources")
    lines = deck.read_text().splitlines()
    body = flat_nodes("\n".join(lines[1:]), netlist.read_text())
    if not flicker:
        body = re.sub(r"(?m)^\.param flicker=1$", ".param flicker=0", body)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".lib {library} {corner}", body, ""])


def check_samples(taken):
    if not taken >= SAMPLES_TAKEN:
        raise JitterError(f"the noise sources took {100 * taken:.1f}% of their samples, under "
                          f"{100 * SAMPLES_TAKEN:g}%, so their noise is not the library's")


def check_last(times, last):
    """The last rising edge found in the waveform against ngspice's own measure of it."""
    if len(times) == 0 or not abs(times[-1] - last) <= SAME_TIME:
        found = f"{times[-1]:.9g} s" if len(times) else "none"
        raise JitterError(f"the last spike in the waveform ({found}) is not ngspice's, {last:.9g} s")


def measure(folder, deck_text):
    output = spice.run(deck_text, folder, "jitter")
    last = spice.read_prints(output, ["last_spike"])["last_spike"]
    time, spike, sample = read_waveforms(Path(folder) / "jitter.txt")
    check_samples(samples_taken(time, sample))
    times = rising_times(time, spike, VDD / 2)
    check_last(times, last)
    return intervals(times)


def header_text(corner, seed=1):
    """Models, temperature and options as signoff's header gives them, for runs outside it."""
    entry = kit.corner(corner)
    return "\n".join([f"* {corner}", f".include {kit.write_header(entry.section, sources.BUILD / 'models')}",
                      f".option seed={seed} gmin={noise.GMIN:g}", f".temp {entry.temp:g}", f".param vdd={VDD:g}", ""])


def plot(runs, target):
    """Plots the intervals of every corner folder under runs, as signoff leaves them."""
    from domlet import plots
    series = {}
    for corner in kit.CORNERS:
        path = Path(runs) / corner / "jitter.txt"
        if path.is_file():
            time, spike, _ = read_waveforms(path)
            spans = np.diff(rising_times(time, spike, VDD / 2))[SETTLE:]
            series[corner] = spans
    if not series:
        raise JitterError(f"no corner folder under {runs} holds a jitter.txt")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    plots.plot_intervals(series, target)
    return series


def main(words=None):
    parser = argparse.ArgumentParser(prog="python -m domlet.jitter", description=(
        "Runs the jitter bench. With no options it is signoff's command bench, and reads $SIGNOFF_*."))
    parser.add_argument("--netlist", help="the cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="kit corner (default from $SIGNOFF_PROCESS and $SIGNOFF_TEMP)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--library", default=str(sources.LIBRARY), help="the noise sources")
    parser.add_argument("--white-only", action="store_true", help="flicker sections off")
    parser.add_argument("--plot", metavar="RUNS", help="plot the intervals of the corner folders under RUNS "
                                                      "(such as build/signoff/lif_neuron/spec/jitter) into --out")
    parser.add_argument("--out", default="doc/lif_neuron_jitter.png", help="the plot's file")
    arguments = parser.parse_args(words)
    environment = os.environ
    try:
        if arguments.plot:
            plot(arguments.plot, arguments.out)
            print(f"wrote {arguments.out}")
            return 0
        if arguments.netlist:
            corner = arguments.corner or "tt"
            folder = Path(arguments.folder or sources.BUILD / "jitter" / corner)
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(header_text(corner))
            netlist = arguments.netlist
        else:
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS",
                                         "SIGNOFF_TEMP") if not environment.get(name)]
            if missing:
                raise JitterError(f"give --netlist, or run under signoff ({', '.join(missing)} not set)")
            corner = arguments.corner or corner_of(environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_TEMP"]))
            header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
            folder = Path(environment["SIGNOFF_DIR"])
        text = run_deck(header, netlist, corner, arguments.library, not arguments.white_only)
        found = measure(folder, text)
    except (JitterError, spice.SpiceError, kit.KitError, sources.SourceError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print(f"isi_cv_pct = {found.cv_pct:.6g}")
    print(f"rate_hz = {found.rate:.6g}")
    print(f"intervals = {found.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
