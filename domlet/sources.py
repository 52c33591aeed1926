"""Noise current sources for transient runs, shaped from the spectra of domlet noise."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from domlet import kit, noise, schematic

# Held white samples, 2% of the neuron's 1 ms interval; the hold takes 0.13% off at 1 kHz.
SAMPLE_TIME = 20e-6
# one first-order section a decade of 1/f noise
SECTION_CORNERS = (1.0, 10.0, 100.0, 1e3, 1e4)
SECTION_RESISTANCE = 1e6
# each section's drive swings its node by about a volt, far above ngspice's voltage tolerance
SECTION_DRIVE = 1e-6
WHITE_BAND = (10.0, 1e3)
FLICKER_BAND = (1.0, 1e3)
# a white level must be flat to this share over its band, and the flicker fit a power law to it
FLAT = 0.05
# the section weights converge for exponents between 0 and 2, and the kit's lie near 1
EXPONENTS = (0.5, 1.5)
ARRANGEMENTS = ("parallel", "series")
GENERATORS = ("trrandom", "trnoise")
TABLE = kit.ROOT / "designs" / "lif_neuron" / "noise_sources.toml"
LIBRARY = kit.ROOT / "benches" / "jitter_sources.lib"
BUILD = noise.BUILD
# the subcircuit whose lone held source shows that every held source took its new samples
SAMPLE_CHECK = "noise_sample_check"


class SourceError(noise.NoiseError):
    pass


@dataclass(frozen=True)
class Spectrum:
    """Drain-current density: white level and 1/f amplitude in A^2/Hz, the latter at 1 Hz."""
    white: float
    flicker: float
    exponent: float

    def density(self, frequency):
        return self.white + self.flicker * np.asarray(frequency, dtype=float) ** -self.exponent


# spectra

def device_spectrum(run):
    """White level, 1/f amplitude and exponent of a noise bench's drain current.

    The input-referred density times gm squared is the drain current's, also where the drain's
    own capacitance rolls the output voltage off.
    """
    frequency = run.frequency
    current = run.input * run.gm ** 2
    flicker = current * run.generators["1overf"] / run.output
    rest = current - flicker
    what = f"{run.bench.device.name} at {run.bench.current:.3g} A, {run.bench.corner.name}"

    band = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    white = float(np.median(rest[band]))
    if not white > 0 or np.ptp(rest[band]) > FLAT * white:
        raise SourceError(f"{what}: the drain current's noise without flicker is not flat within "
                          f"{100 * FLAT:g}% over {WHITE_BAND[0]:g} Hz to {WHITE_BAND[1]:g} Hz")

    keep = (frequency >= FLICKER_BAND[0]) & (frequency <= FLICKER_BAND[1])
    if np.any(flicker[keep] <= 0):
        raise SourceError(f"{what}: the flicker generator is not positive over "
                          f"{FLICKER_BAND[0]:g} Hz to {FLICKER_BAND[1]:g} Hz")
    x, y = np.log10(frequency[keep]), np.log10(flicker[keep])
    slope, intercept = np.polyfit(x, y, 1)
    if np.max(np.abs(y - (slope * x + intercept))) > math.log10(1 + FLAT):
        raise SourceError(f"{what}: the flicker density is not a power law of frequency within {100 * FLAT:g}%")
    return Spectrum(white, float(10 ** intercept), float(-slope))


def combine(unit, units, arrangement):
    """A part's spectrum from one unit's: parallel units each at the part's current over units,
    series units each at the whole current, which act as one device units times as long."""
    if arrangement == "parallel":
        return Spectrum(unit.white * units, unit.flicker * units, unit.exponent)
    if arrangement == "series":
        return Spectrum(unit.white, unit.flicker / units, unit.exponent)
    raise SourceError(f"unknown arrangement {arrangement!r}; the arrangements are {', '.join(ARRANGEMENTS)}")


# shaping

def section_weight(exponent):
    """Weight w of the sections, each w A f_k^-e up to its corner f_k, so that a ladder of them one a
    decade gives A f^-e on a log average over a decade (ripple of -6% to +5%)."""
    if not EXPONENTS[0] <= exponent <= EXPONENTS[1]:
        raise SourceError(f"flicker exponent {exponent:.3f} is outside {EXPONENTS[0]:g} to {EXPONENTS[1]:g}, "
                          "where one section a decade does not follow it")
    corners = 10.0 ** np.arange(-8, 9)
    frequency = np.logspace(0, 1, 201)
    ladder = sum(corner ** -exponent / (1 + (frequency / corner) ** 2) for corner in corners)
    return float(np.exp(-np.mean(np.log(ladder * frequency ** exponent))))


def section_levels(spectrum):
    weight = section_weight(spectrum.exponent)
    return [weight * spectrum.flicker * corner ** -spectrum.exponent for corner in SECTION_CORNERS]


def shaped_density(spectrum, frequency, sample_time=SAMPLE_TIME):
    """The density that the source lines of subcircuit() give: held samples and the sections."""
    frequency = np.asarray(frequency, dtype=float)
    hold = np.sinc(frequency * sample_time) ** 2
    sections = sum(level / (1 + (frequency / corner) ** 2)
                   for level, corner in zip(section_levels(spectrum), SECTION_CORNERS))
    return hold * (spectrum.white + sections)


def held(level, sample_time):
    """rms of held Gaussian samples whose one-sided density is level at low frequency."""
    return math.sqrt(level / (2 * sample_time))


def random_source(generator, sigma, sample_time):
    # every held source is a current source: a voltage trrandom beside a current one of the same
    # sample time stops the current one after its first sample (ngspice 45)
    if generator == "trrandom":
        return f"trrandom(2 {sample_time:g} 0 {sigma} 0)"
    if generator == "trnoise":
        return f"trnoise({sigma} {sample_time:g} 0 0)"
    raise SourceError(f"unknown generator {generator!r}; the generators are {', '.join(GENERATORS)}")


def subcircuit(name, spectrum, note, generator="trrandom", sample_time=SAMPLE_TIME):
    """A two-terminal noise current source from d to s, with white and flicker switches."""
    white = held(spectrum.white, sample_time)
    lines = [f".subckt {name} d s white=1 flicker=1", f"* {note}",
             f"* white {spectrum.white:.4g} A^2/Hz, 1/f {spectrum.flicker:.4g} A^2/Hz at 1 Hz, "
             f"exponent {spectrum.exponent:.3f}",
             f"Iw d s dc 0 {random_source(generator, f'{{white*{white:.6g}}}', sample_time)}"]
    for index, (level, corner) in enumerate(zip(section_levels(spectrum), SECTION_CORNERS)):
        gain = held(level, sample_time) / (SECTION_DRIVE * SECTION_RESISTANCE)
        lines += [f"If{index} 0 f{index} dc 0 {random_source(generator, f'{SECTION_DRIVE:g}', sample_time)}",
                  f"Rf{index} f{index} 0 {SECTION_RESISTANCE:g}",
                  f"Cf{index} f{index} 0 {1 / (2 * math.pi * SECTION_RESISTANCE * corner):.6g}",
                  f"Gf{index} d s f{index} 0 {{flicker*{gain:.6g}}}"]
    return lines + [".ends"]


def sample_check(generator="trrandom", sample_time=SAMPLE_TIME):
    return [f".subckt {SAMPLE_CHECK} n", f"Is 0 n dc 0 {random_source(generator, '1', sample_time)}",
            "Rs n 0 1", ".ends"]


def white_levels(text):
    """The white level of each subcircuit of a source library, read back from its held source."""
    levels, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            name = words[1]
        elif words[:1] == ["Iw"] and name is not None:
            found = re.search(r"\((?:2 (\S+) 0 \{white\*(\S+)\} 0|\{white\*(\S+)\} (\S+) 0 0)\)", line)
            if found is None:
                raise SourceError(f"cannot read the white source of {name}: {line.strip()}")
            time, sigma = (found[1], found[2]) if found[1] else (found[4], found[3])
            levels[name] = 2 * float(sigma) ** 2 * float(time)
    if not levels:
        raise SourceError("the library holds no white source")
    return levels


# the table of a design's noisy devices

@dataclass(frozen=True)
class Part:
    name: str
    device: str
    width: float
    length: float
    units: int
    arrangement: str
    currents: dict

    def unit_current(self, corner):
        current = self.currents[corner]
        return current / self.units if self.arrangement == "parallel" else current


def read_table(path=TABLE):
    """The table's parts, with their devices and sizes from the design's sizes file."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"no noise source table {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SourceError(f"{path} is not valid TOML: {error}") from None
    unknown = set(table) - {"sizes", "part"}
    if unknown:
        raise SourceError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    sizes_name = table.get("sizes", "designs/lif_neuron/sizes.toml")
    if not isinstance(sizes_name, str):
        raise SourceError(f"{path}: sizes must name the design's sizes file, got {sizes_name!r}")
    sizes_path = kit.ROOT / sizes_name
    try:
        sizes = schematic.load_sizes(sizes_path)
    except schematic.SchematicError as error:
        raise SourceError(f"{path}: {error}") from None
    entries = table.get("part")
    if not isinstance(entries, list) or not entries:
        raise SourceError(f"{path} names no [[part]]")

    parts, corners = [], None
    for number, entry in enumerate(entries, 1):
        where = f"{path}: part {number}"
        if not isinstance(entry, dict):
            raise SourceError(f"{where} is not a table")
        unknown = set(entry) - {"name", "sizes", "arrangement", "current"}
        missing = {"name", "sizes", "current"} - set(entry)
        if unknown or missing:
            raise SourceError(f"{where}: " + "; ".join(
                part for part in (unknown and f"unknown keys {', '.join(sorted(unknown))}",
                                  missing and f"missing {', '.join(sorted(missing))}") if part))
        name = entry["name"]
        if not isinstance(name, str) or not re.fullmatch(r"[a-z]\w*", name):
            raise SourceError(f"{where}: name {name!r} must be a lower-case word")
        if name in (part.name for part in parts):
            raise SourceError(f"{where}: {name} is named twice")
        where = f"{path}: part {name}"
        block = sizes.get(entry["sizes"])
        if not isinstance(block, dict) or "device" not in block:
            raise SourceError(f"{where}: {sizes_path} has no device [{entry['sizes']}]")
        kit.device(block["device"])
        arrangement = entry.get("arrangement", "parallel")
        if arrangement not in ARRANGEMENTS:
            raise SourceError(f"{where}: arrangement {arrangement!r} is not one of {', '.join(ARRANGEMENTS)}")
        currents = entry["current"]
        if not isinstance(currents, dict) or not currents:
            raise SourceError(f"{where}: current must be a table of corner = amperes")
        for corner, current in currents.items():
            kit.corner(corner)
            if isinstance(current, bool) or not isinstance(current, (int, float)) or not (
                    math.isfinite(current) and current > 0):
                raise SourceError(f"{where}: the current at {corner} must be a positive number, got {current!r}")
        if corners is not None and set(currents) != corners:
            raise SourceError(f"{where}: its corners {', '.join(currents)} differ from the first part's "
                              f"{', '.join(sorted(corners))}")
        corners = set(currents)
        parts.append(Part(name, block["device"], float(block["w"]), float(block["l"]),
                          int(block.get("units", 1)), arrangement, {key: float(value) for key, value in currents.items()}))
    return parts


# commands

def unit_spectrum(device, width, length, current, corner, build=BUILD):
    bench = noise.make_bench(device, width, length, current, corner)
    folder = Path(build) / "noise" / "sources" / bench.tag
    run = noise.measure(bench, 1e4, folder, noise.model_load(bench, build), noise.START)
    return device_spectrum(run)


def source_command(device, width, length, current, corner="tt", build=BUILD, out=None,
                   generator="trrandom", command="domlet noise --source"):
    """The source of one device, written as a subcircuit named after it."""
    spectrum = unit_spectrum(device, width, length, current, corner, build)
    name = "noise_" + re.sub(r"\W", "_", f"{device}_w{width:g}_l{length:g}")
    note = f"{device} W {width:g} um L {length:g} um at {current:.4g} A, {corner}"
    text = "\n".join([f"* Generated by {command} (commit {kit.commit()})",
                      *subcircuit(name, spectrum, note, generator), ""])
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(text)
    return spectrum, text


def library_command(table=TABLE, out=LIBRARY, build=BUILD, generator="trrandom",
                    command="domlet noise --sources"):
    """Writes one .lib section a corner, with a subcircuit noise_NAME for every part of the table."""
    parts = read_table(table)
    corners = [name for name in kit.CORNERS if name in parts[0].currents]
    lines = [f"* Generated by {command} (commit {kit.commit()}); regenerate with make sources, do not edit.",
             f"* Held samples every {SAMPLE_TIME * 1e6:g} us, flicker in one first-order section a decade "
             f"from {SECTION_CORNERS[0]:g} Hz to {SECTION_CORNERS[-1]:g} Hz.", ""]
    spectra = {}
    for corner in corners:
        lines.append(f".lib {corner}")
        for part in parts:
            unit = unit_spectrum(part.device, part.width, part.length, part.unit_current(corner), corner, build)
            spectrum = combine(unit, part.units, part.arrangement)
            spectra[corner, part.name] = spectrum
            note = (f"{part.name}: {part.device} W {part.width:g} um L {part.length:g} um, "
                    f"{part.units} in {part.arrangement}, {part.currents[corner]:.4g} A")
            lines += subcircuit(f"noise_{part.name}", spectrum, note, generator)
        lines += sample_check(generator) + [f".endl {corner}", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return spectra


def format_spectra(spectra):
    lines = ["| corner | part | white (A^2/Hz) | 1/f at 1 Hz (A^2/Hz) | exponent |", "|---|---|---|---|---|"]
    lines += [f"| {corner} | {part} | {spectrum.white:.4g} | {spectrum.flicker:.4g} | {spectrum.exponent:.3f} |"
              for (corner, part), spectrum in spectra.items()]
    return "\n".join(lines)


# checks of a transient against its spectrum

def welch_density(values, step, segment=1.0):
    """One-sided density of an evenly sampled transient, from Hann segments of segment seconds
    overlapping by half, each less its mean."""
    from scipy.signal import welch
    values = np.asarray(values, dtype=float)
    length = int(round(segment / step))
    if values.size < 2 * length:
        raise SourceError(f"{values.size} samples make fewer than two segments of {length}")
    return welch(values, fs=1 / step, window="hann", nperseg=length, detrend="constant")


def band_mean(frequency, density, low, high):
    """Mean of a density over the points from low to high."""
    inside = (np.asarray(frequency) >= low) & (np.asarray(frequency) <= high)
    if np.count_nonzero(inside) < 2:
        raise SourceError(f"fewer than two points between {low:g} Hz and {high:g} Hz")
    return float(np.mean(np.asarray(density)[inside]))


def section(text, corner):
    """The lines of one .lib section of a source library."""
    found = re.search(rf"(?ms)^\.lib {re.escape(corner)}\s*$(.*?)^\.endl\b", text)
    if found is None:
        raise SourceError(f"the library has no section {corner}")
    return found[1]
