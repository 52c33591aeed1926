"""Datasheet of the neuron, written from the staged views, the sign-off's figures and the sizing."""

import csv
import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import klayout.lay  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib import pyplot  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from domlet import signed  # noqa: E402
from domlet.views import PORTS  # noqa: E402

CELL = "lif_neuron"
CORNERS = ("tt", "ss", "ff", "tt_cold", "tt_hot")
LEVELS = {"100p": 1e-10, "200p": 2e-10, "500p": 5e-10, "1n": 1e-9, "2n": 2e-9, "5n": 5e-9, "10n": 1e-8}
SOURCES = ("schematic", "extracted", "verilog_a")
DPI = 100
LAYOUT_WIDTH = 800
PNG_METADATA = {"Software": None}

RUN_KEYS = {"commit": str, "command": str, "signoff_command": str, "verdict": str, "signoff_skipped": bool,
            "sizes_sha256": str}
SIZING_KEYS = ("charge_pc", "energy_pj", "quiescent_na", "rate_at_1na_hz", "rate_hz", "rate_mismatch", "span",
               "switching_point_v")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VERILOG_A_HEADER = ["corner", "q_pc", "gain", "ileak_pa", "tdead_us", "treset_ns", "iquiet_na", "worst_error_pct",
                    "worst_level_a"]

SKIPPED = "The sign-off was not run for this build, so the figures are those of the last run's values.csv."

DESIGN = (
    "lif_neuron is a current-mode leaky integrate-and-fire neuron. "
    "The input current enters a standard-threshold nfet_01v8 mirror, which discharges a MOS-gate membrane capacitor "
    "from vdd. When the membrane comes down to the switching point of a current-starved spike generator, "
    "the cell fires. A standard-threshold pfet reset then restores the membrane to vdd, and a refractory "
    "node holds it there for a dead time. The leak is a long pfet_01v8_lvt stack biased by vlk. It pulls "
    "the membrane back towards vdd, and an input weaker than the leak current never brings the membrane "
    "down to the switching point."
)


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    about: str
    low: float | None
    high: float | None
    unit: str
    origin: Path


@dataclass
class Inputs:
    run: dict
    origins: tuple
    specs: dict
    values: dict
    netlists: dict
    statuses: dict
    curves: dict
    samples: dict
    fits: dict
    pending: list
    sizing: dict
    gds: Path


# reading

def read_text(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None


def read_csv(path, header):
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: the header must read {','.join(header)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields where {len(header)} are expected")
        rows.append((number, dict(zip(header, (field.strip() for field in fields)))))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def to_number(text, path, number, field):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path} line {number}: {field} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path} line {number}: {field} {text!r} is not a finite number")
    return value


def to_level(text, path, number):
    value = to_number(text, path, number, "level")
    for level in LEVELS.values():
        if math.isclose(value, level, rel_tol=1e-6):
            return level
    raise DatasheetError(f"{path} line {number}: {text} A is none of the transfer levels")


def read_run(path):
    run = read_toml(path)
    for key, kind in RUN_KEYS.items():
        if key not in run:
            raise DatasheetError(f"{path}: no key {key}")
        if not isinstance(run[key], kind):
            raise DatasheetError(f"{path}: {key} must be a {kind.__name__}")
    return run


def read_specs(paths):
    specs = {}
    for path in paths:
        entries = read_toml(path).get("spec")
        if not isinstance(entries, list) or not entries:
            raise DatasheetError(f"{path} holds no [[spec]] entries")
        for index, entry in enumerate(entries, start=1):
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise DatasheetError(f"{path}: [[spec]] number {index} has no name")
            if name in specs:
                raise DatasheetError(f"{path}: the row {name} is specified twice")
            for key in ("min", "max"):
                if key in entry and (isinstance(entry[key], bool) or not isinstance(entry[key], (int, float))):
                    raise DatasheetError(f"{path}: {key} of {name} is not a number")
            specs[name] = Spec(name, entry.get("about", ""), entry.get("min"), entry.get("max"), entry.get("unit", ""),
                               path)
    return specs


def bound(specs, name, key):
    spec = specs.get(name)
    value = None if spec is None else (spec.low if key == "min" else spec.high)
    if value is None:
        raise DatasheetError(f"the specification files give no {key} for {name}, which the plots draw")
    return value


def read_values(path, specs):
    try:
        entries = signed.read_values(path).entries
    except signed.SignedError as error:
        raise DatasheetError(str(error)) from None
    if not entries:
        raise DatasheetError(f"{path} holds no rows")
    values, netlists = {}, {}
    for entry in entries:
        name, where, at = entry.row, entry.where, f"{path}:{entry.line}"
        if name not in specs:
            raise DatasheetError(f"{at}: the row {name!r} is in neither specification file")
        if entry.unit != specs[name].unit:
            raise DatasheetError(f"{at}: {name} is in {entry.unit!r} where the specification says {specs[name].unit!r}")
        if not entry.netlist:
            raise DatasheetError(f"{at}: {name} at {where} names no netlist")
        found = values.setdefault(name, {})
        if where in found:
            raise DatasheetError(f"{at}: {name} at {where} is given twice")
        found[where] = entry.value
        netlists.setdefault(name, set()).add(entry.netlist)
    return values, netlists


def limit_numbers(text):
    low = re.search(r"at least (\S+?)(?:,|$)", text)
    high = re.search(r"at most (\S+?)(?:,|$)", text)
    if not (low or high) and text != "no limit":
        return None
    try:
        return (float(low[1]) if low else None), (float(high[1]) if high else None)
    except ValueError:
        return None


def same_limit(table, toml):
    if (table is None) != (toml is None):
        return False
    return table is None or math.isclose(table, toml, rel_tol=1e-9)


def read_statuses(path, specs):
    lines = read_text(path).splitlines()
    header = "| " + " | ".join(TABLE_HEADER) + " |"
    if not lines or lines[0].strip() != header:
        raise DatasheetError(f"{path}: the first line must be the header {header}")
    by_text = {(spec.about or spec.name): spec for spec in specs.values()}
    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        line = line.strip()
        if not line:
            continue
        cells = [cell.strip() for cell in line[1:-1].split("|")] if line.startswith("|") and line.endswith("|") else []
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number}: not a row of {len(TABLE_HEADER)} cells")
        row = dict(zip(TABLE_HEADER, cells))
        spec = by_text.get(row["Row"])
        if spec is None:
            raise DatasheetError(f"{path} line {number}: {row['Row']!r} is no row of the specification files")
        limits = limit_numbers(row["Limit"])
        if limits is None:
            raise DatasheetError(f"{path} line {number}: cannot read the limit {row['Limit']!r}")
        if not (same_limit(limits[0], spec.low) and same_limit(limits[1], spec.high)) or row["Unit"] != spec.unit:
            raise DatasheetError(f"{path} line {number}: the limit or unit of {spec.name} differs from its "
                                 f"specification file")
        if not row["Status"]:
            raise DatasheetError(f"{path} line {number}: {spec.name} has no status")
        if spec.name in statuses:
            raise DatasheetError(f"{path} line {number}: {spec.name} is listed twice")
        statuses[spec.name] = row["Status"]
    missing = [name for name in specs if name not in statuses]
    if missing:
        raise DatasheetError(f"{path}: no status for {', '.join(missing)}")
    return statuses


def read_pending(path):
    items = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path} line {number}: {parts[0]} has no reason")
        items.append((parts[0], parts[1]))
    return items


def read_sizing(path):
    try:
        sizing = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None
    for key in ("command", "commit"):
        if not isinstance(sizing.get(key), str):
            raise DatasheetError(f"{path}: no {key}")
    if not is_number(sizing.get("area_um2")):
        raise DatasheetError(f"{path}: no area_um2")
    corners = sizing.get("corners")
    if not isinstance(corners, dict):
        raise DatasheetError(f"{path}: no corners")
    for corner in CORNERS:
        figures = corners.get(corner)
        if not isinstance(figures, dict):
            raise DatasheetError(f"{path}: no corner {corner}")
        for key in SIZING_KEYS:
            if key != "rate_hz" and not is_number(figures.get(key)):
                raise DatasheetError(f"{path}: corners.{corner}.{key} is missing or not a number")
        rates = figures.get("rate_hz")
        if not isinstance(rates, dict):
            raise DatasheetError(f"{path}: corners.{corner}.rate_hz is missing")
        by_level = {}
        for text, rate in rates.items():
            try:
                level = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: corners.{corner}.rate_hz has a level {text!r}") from None
            for known in LEVELS.values():
                if math.isclose(level, known, rel_tol=1e-6) and is_number(rate):
                    by_level[known] = rate
        missing = [current(level) for level in LEVELS.values() if level not in by_level]
        if missing:
            raise DatasheetError(f"{path}: corners.{corner}.rate_hz has no rate at {', '.join(missing)}")
        figures["rate_hz"] = by_level
    return sizing


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_curves(path):
    curves = {}
    for number, fields in read_csv(path, ["source", "corner", "level_a", "rate_hz"]):
        source, corner = fields["source"], fields["corner"]
        if source not in SOURCES:
            raise DatasheetError(f"{path} line {number}: unknown source {source!r}")
        if corner not in (("tt",) if source == "schematic" else CORNERS):
            raise DatasheetError(f"{path} line {number}: no {source} curve is expected at {corner!r}")
        level = to_level(fields["level_a"], path, number)
        rate = to_number(fields["rate_hz"], path, number, "rate")
        if rate <= 0:
            raise DatasheetError(f"{path} line {number}: rate {rate:g} Hz is not positive")
        points = curves.setdefault((source, corner), {})
        if level in points:
            raise DatasheetError(f"{path} line {number}: {source} at {corner} and {current(level)} is given twice")
        points[level] = rate
    for source in SOURCES:
        for corner in ("tt",) if source == "schematic" else CORNERS:
            points = curves.get((source, corner), {})
            missing = [current(level) for level in LEVELS.values() if level not in points]
            if missing:
                raise DatasheetError(f"{path}: the {source} curve at {corner} has no rate at {', '.join(missing)}")
    return curves


def read_samples(path):
    samples = {}
    for number, fields in read_csv(path, ["corner", "sample", "rate_hz"]):
        corner = fields["corner"]
        if corner not in CORNERS:
            raise DatasheetError(f"{path} line {number}: unknown corner {corner!r}")
        if not fields["sample"].isdigit() or int(fields["sample"]) < 1:
            raise DatasheetError(f"{path} line {number}: sample {fields['sample']!r} is not a sample number")
        index = int(fields["sample"])
        rate = to_number(fields["rate_hz"], path, number, "rate")
        found = samples.setdefault(corner, {})
        if index in found:
            raise DatasheetError(f"{path} line {number}: sample {index} at {corner} is given twice")
        found[index] = rate
    counts = set()
    for corner in CORNERS:
        found = samples.get(corner, {})
        if sorted(found) != list(range(1, len(found) + 1)) or not found:
            raise DatasheetError(f"{path}: the samples at {corner} are not numbered 1 to n")
        counts.add(len(found))
    if len(counts) != 1:
        raise DatasheetError(f"{path}: the corners hold different numbers of samples")
    return {corner: [samples[corner][index] for index in sorted(samples[corner])] for corner in CORNERS}


def read_verilog_a(path):
    fits = {}
    for number, fields in read_csv(path, VERILOG_A_HEADER):
        corner = fields["corner"]
        if corner not in CORNERS:
            raise DatasheetError(f"{path} line {number}: unknown corner {corner!r}")
        if corner in fits:
            raise DatasheetError(f"{path} line {number}: {corner} is given twice")
        fit = {key: to_number(fields[key], path, number, key) for key in VERILOG_A_HEADER[1:-1]}
        fit["worst_level_a"] = to_level(fields["worst_level_a"], path, number)
        fits[corner] = fit
    missing = [corner for corner in CORNERS if corner not in fits]
    if missing:
        raise DatasheetError(f"{path}: no fit at {', '.join(missing)}")
    return fits


# formatting

def significant(value):
    if value is None:
        return "not measured"
    if value == int(value) and abs(value) < 1e4:
        return f"{value:.0f}"
    digits = 3 - math.floor(math.log10(abs(value)))
    if digits <= 0:
        return f"{round(value, digits):.0f}"
    return f"{value:.{digits}f}"


def current(level):
    return f"{level * 1e12:g} pA" if level < 1e-9 else f"{level * 1e9:g} nA"


def limit_text(spec):
    if spec.low is not None and spec.high is not None:
        return f"{spec.low:g} to {spec.high:g}"
    if spec.low is not None:
        return f"at least {spec.low:g}"
    if spec.high is not None:
        return f"at most {spec.high:g}"
    return "none"


def table(header, rows):
    def cell(text):
        return str(text).replace("|", "\\|").replace("\n", " ")

    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(text) for text in row) + " |" for row in rows]
    return lines


def crossing(place):
    """A corner with its changed conditions, in words ("ss at -40 C")."""
    if place.corner is None or not place.changes or place.sample is not None or place.statistic:
        return place.text
    units = {"temp": "C", "vdd": "V"}
    settings = [f"{value} {units[key]}" if key in units else f"{key} {value}" for key, value in place.changes]
    return f"{place.corner} at {', '.join(settings)}"


def sampled(spec, values):
    """One figure for a row's samples at one place, the worst against its bound or else their range,
    and the note that says so."""
    measured = [value for value in values if value is not None]
    if not measured:
        figure = "not measured"
    elif spec.high is not None:
        figure = significant(max(measured))
    elif spec.low is not None:
        figure = significant(min(measured))
    else:
        figure = f"{significant(min(measured))} to {significant(max(measured))}"
    note = f"{'worst' if spec.low is not None or spec.high is not None else 'range'} of {len(values)} samples"
    if len(measured) < len(values):
        note += f", {len(values) - len(measured)} not measured"
    return figure, note


def spec_cells(spec, found):
    corners = {corner: [] for corner in CORNERS}
    samples = {corner: [] for corner in CORNERS}
    # samples at a crossing, by the crossing in words
    crossed = {}
    notes = []
    for where, value in found.items():
        place = signed.place(where)
        plain = place.corner in CORNERS and not place.changes
        if plain and place.sample is not None and not place.statistic:
            samples[place.corner].append(value)
        elif plain and place.sample is None:
            corners[place.corner].append(significant(value))
            if place.statistic and place.statistic not in notes:
                notes.append(place.statistic)
        elif place.corner in CORNERS and place.sample is not None and not place.statistic:
            crossed.setdefault(crossing(replace(place, sample=None)), []).append(value)
        else:
            notes.append(f"{significant(value)} ({crossing(place)})")
    for corner, values in samples.items():
        if values:
            figure, note = sampled(spec, values)
            corners[corner].append(figure)
            if note not in notes:
                notes.append(note)
    for label, values in crossed.items():
        figure, note = sampled(spec, values)
        notes.append(f"{figure} ({label}, {note})")
    if all(value is None for value in found.values()):
        return ["" for _ in CORNERS], "not measured"
    return [", ".join(corners[corner]) for corner in CORNERS], ", ".join(notes)


def at_corner(found, corner):
    for where, value in (found or {}).items():
        place = signed.place(where)
        if place.corner == corner and not place.changes and place.sample is None:
            return value
    return None


# plots

def save(figure, target):
    figure.savefig(target, dpi=DPI, metadata=PNG_METADATA)
    pyplot.close(figure)


def colour(corner):
    return f"C{CORNERS.index(corner)}"


def plot_transfer(curves, target):
    figure, axes = pyplot.subplots(1, 2, figsize=(12, 5))
    figure.subplots_adjust(left=0.07, right=0.98, bottom=0.11, top=0.92, wspace=0.22)
    levels = np.array(list(LEVELS.values()))

    # the right panel divides by the input, where the corners and the fit come apart
    for axis, scale in zip(axes, (np.ones_like(levels), levels * 1e9)):
        for corner in CORNERS:
            axis.plot(levels, np.array([curves["extracted", corner][level] for level in levels]) / scale, "-o",
                      color=colour(corner), markersize=4)
            axis.plot(levels, np.array([curves["verilog_a", corner][level] for level in levels]) / scale, "--x",
                      color=colour(corner), markersize=5, linewidth=1)
        axis.plot(levels, np.array([curves["schematic", "tt"][level] for level in levels]) / scale, ":s",
                  color="black", markerfacecolor="none", markersize=6)
        axis.set_xscale("log")
        axis.set_xlabel("input current (A)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_yscale("log")
    axes[0].set_ylabel("firing rate (Hz)")
    axes[0].set_title("rate")
    axes[1].set_ylabel("firing rate over input current (Hz/nA)")
    axes[1].set_title("rate per nA of input")

    handles = [Line2D([], [], color=colour(corner), label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="grey", marker="o", markersize=4, label="extracted"),
                Line2D([], [], color="grey", linestyle="--", marker="x", label="Verilog-A"),
                Line2D([], [], color="black", linestyle=":", marker="s", markerfacecolor="none",
                       label="schematic, tt")]
    axes[0].legend(handles=handles, fontsize=8)
    save(figure, target)


def plot_samples(samples, window, target):
    figure, axis = pyplot.subplots(figsize=(7, 4.5))
    figure.subplots_adjust(left=0.12, right=0.97, bottom=0.11, top=0.92)
    low, high = window

    axis.axhspan(low, high, color="green", alpha=0.07)
    axis.axhline(low, color="green", linewidth=1, linestyle="--", label=f"stretch window {low:g} Hz to {high:g} Hz")
    axis.axhline(high, color="green", linewidth=1, linestyle="--")
    positions = range(len(CORNERS))
    axis.boxplot([samples[corner] for corner in CORNERS], positions=positions, widths=0.5, showfliers=False)
    for position, corner in zip(positions, CORNERS):
        rates = samples[corner]
        # spread the points evenly across the box, so the picture does not change between runs
        offsets = np.linspace(-0.18, 0.18, len(rates))
        axis.plot(position + offsets, rates, "o", color=colour(corner), markersize=3, alpha=0.8)

    everything = [rate for corner in CORNERS for rate in samples[corner]] + [low, high]
    axis.set_ylim(0.92 * min(everything), 1.05 * max(everything))
    axis.set_xticks(list(positions), CORNERS)
    axis.set_ylabel("rate at 1 nA (Hz)")
    axis.set_title(f"{CELL} rate at 1 nA, {len(samples[CORNERS[0]])} Monte Carlo samples a corner")
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, target)


def plot_energy_quiescent(energy, quiescent, limits, target):
    figure, axes = pyplot.subplots(1, 2, figsize=(10, 4.5))
    figure.subplots_adjust(left=0.08, right=0.98, bottom=0.11, top=0.9, wspace=0.25)
    positions = np.arange(len(CORNERS))

    panels = ((axes[0], energy, limits[0], "pJ", "energy per spike"),
              (axes[1], quiescent, limits[1], "nA", "quiescent current"))
    for axis, (extracted, predicted), limit, unit, title in panels:
        axis.bar(positions, [np.nan if value is None else value for value in extracted], width=0.6,
                 color=[colour(corner) for corner in CORNERS], alpha=0.8, label="extracted")
        axis.plot(positions, predicted, "k_", markersize=22, markeredgewidth=2, label="sizing")
        axis.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} {unit}")
        axis.set_xticks(positions, CORNERS)
        axis.set_ylabel(f"{title} ({unit})")
        axis.set_title(title)
        axis.grid(True, axis="y", alpha=0.3)
    axes[0].set_ylim(0, 1.3 * max([limits[0], *energy[1], *(value for value in energy[0] if value is not None)]))
    axes[1].set_yscale("log")
    axes[1].set_ylim(top=limits[1] * 30)
    for axis in axes:
        axis.legend(fontsize=8, loc="upper left", ncol=3)
    save(figure, target)


def render_layout(gds, target):
    """Draw the GDS into a PNG and return the cell's width and height in um."""
    try:
        view = klayout.lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise DatasheetError(f"{gds} cannot be read: {error}") from None
    layout = view.cellview(0).layout()
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [CELL]:
        raise DatasheetError(f"{gds}: the top cell is {', '.join(tops) or 'missing'}, not {CELL}")
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DatasheetError(f"{gds}: {CELL} is empty")

    # the kit's layer colours when the kit has them, KLayout's own otherwise
    kit = os.environ.get("PDK_ROOT")
    colours = Path(kit) / "sky130A/libs.tech/klayout/tech/sky130A.lyp" if kit else None
    if colours and colours.is_file():
        try:
            view.load_layer_props(str(colours))
        except RuntimeError:
            pass
    view.max_hier()

    margin = 0.02 * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    height = round(LAYOUT_WIDTH * frame.height() / frame.width())
    view.save_image_with_options(str(target), LAYOUT_WIDTH, height, 0, 1, 0, frame, False)
    return box.width(), box.height()


# the document

def spec_rows(inputs, origin):
    rows = []
    for name, spec in inputs.specs.items():
        if spec.origin != origin:
            continue
        corners, note = spec_cells(spec, inputs.values.get(name, {}))
        other = sorted(inputs.netlists.get(name, set()) - {"layout"})
        if other:
            note = ", ".join(filter(None, [note, f"on the {' and '.join(other)} netlist"]))
        rows.append([f"`{name}`", spec.about, limit_text(spec), spec.unit, *corners, note, inputs.statuses[name]])
    return rows


def sizing_rows(sizing, values):
    figures = [("charge per spike", "pC", "charge_pc", "membrane_charge"),
               ("energy per spike", "pJ", "energy_pj", "energy_per_spike"),
               ("quiescent current", "nA", "quiescent_na", "quiescent_current"),
               ("rate at 1 nA", "Hz", "rate_at_1na_hz", "transfer_rate_1n")]
    corners = sizing["corners"]
    for name, level in LEVELS.items():
        # rate_at_1na_hz is normally the 1 nA level of rate_hz, and is then shown once
        if name == "1n" and all(math.isclose(corners[corner]["rate_hz"][level], corners[corner]["rate_at_1na_hz"],
                                             rel_tol=1e-9) for corner in CORNERS):
            continue
        figures.append((f"rate at {current(level)}", "Hz", ("rate_hz", level), f"transfer_rate_{name}"))
    figures += [("rate span, 10 nA over 100 pA", "", "span", "rate_span"),
                ("rate mismatch, sigma/mean", "", "rate_mismatch", "rate_mismatch")]

    rows = []
    for label, unit, key, row in figures:
        cells = []
        for corner in CORNERS:
            predicted = corners[corner][key[0]][key[1]] if isinstance(key, tuple) else corners[corner][key]
            extracted = at_corner(values.get(row), corner)
            if extracted is None:
                cells.append(f"{significant(predicted)} / not measured")
            else:
                ratio = significant(predicted / extracted)
                cells.append(f"{significant(predicted)} / {significant(extracted)} ({ratio})")
        rows.append([label, unit, *cells])
    rows.append(["switching point", "V", *(f"{significant(corners[corner]['switching_point_v'])} / not in the run"
                                           for corner in CORNERS)])
    return rows


def compose(inputs, layout_size):
    run, sizing = inputs.run, inputs.sizing
    made = f"`{run['command']}` at commit {run['commit']}"
    lines = [f"# {CELL}, leaky integrate-and-fire neuron", "",
             f"This datasheet is generated by `{run['command']}` and must not be edited by hand.", "",
             DESIGN, ""]

    lines += ["## Ports", ""]
    lines += table(["Port", "Direction", "Function"],
                   [[f"`{port.name}`", port.direction, port.function] for port in PORTS])

    lines += ["", "## The run", "",
              f"The figures on this sheet were made by {made}, from `designs/{CELL}/sizes.toml` with sha256 "
              f"{run['sizes_sha256']}. The sign-off command is `{run['signoff_command']}`, and its verdict was:", ""]
    lines += ["    " + line for line in run["verdict"].splitlines() or [""]]
    if run["signoff_skipped"]:
        lines += ["", SKIPPED]

    lines += ["", "## Specification", "",
              "Each row gives its figure on the extracted cell at the five corners. Monte Carlo rows give "
              "sigma/mean over their samples at each corner, and rows checked on each sample separately give "
              "the worst sample. Rows measured at a crossing of process and temperature, or on the layout, "
              "give their value and place in the note column.", ""]
    header = ["Row", "About", "Limit", "Unit", *CORNERS, "Note", "Status"]
    for title, origin in zip(("The specification", "Rows of our own"), inputs.origins):
        lines += [f"### {title}", ""]
        lines += table(header, spec_rows(inputs, origin))
        lines += [""]

    lines += ["## Open items", ""]
    if inputs.pending:
        lines += ["These items were open in `signoff/pending` when the datasheet was built.", ""]
        lines += table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in inputs.pending])
    else:
        lines += ["No item was open in `signoff/pending` when the datasheet was built."]

    lines += ["", "## Sizing against the extraction", "",
              f"`{sizing['command']}` at commit {sizing['commit']} predicted these figures from the "
              "characterisation data. Each entry gives the prediction, the figure on the extracted cell and "
              "their ratio (predicted over extracted).", ""]
    lines += table(["Figure", "Unit", *CORNERS], sizing_rows(sizing, inputs.values))
    predicted = significant(sizing["area_um2"])
    area = next(iter(inputs.values.get("cell_area", {}).values()), None)
    if area is None:
        area_text = f"The sizing predicted {predicted} um2 of cell area, and the drawn area was not measured."
    else:
        area_text = (f"The sizing predicted {predicted} um2 of cell area, and the drawn cell's bounding box is "
                     f"{significant(area)} um2, a ratio of {significant(sizing['area_um2'] / area)}.")
    lines += ["", area_text + " The switching point of the spike generator is not a row of the sign-off, "
              "so this run has no extracted figure for it.", ""]

    lines += ["## Verilog-A model", "",
              f"`views/{CELL}.va` is a behavioural view of the neuron for system simulation, written in "
              "continuous form. Its `corner` parameter picks the fitted corner ("
              + ", ".join(f"{index} {corner}" for index, corner in enumerate(CORNERS))
              + "). It is never used inside a signed bench. Its supply current carries the rest current "
              "and the membrane's charge only, not the spike generator's current along the ramp, so it draws "
              "well under the cell's energy per spike, and its spike is wider than the cell's. Take power and "
              "spike width from the specification rows. Each corner's parameters were fitted to the "
              "extracted transfer rates, and the last two columns give the worst relative error against "
              "the extracted rate over the seven levels and the level where it falls.", ""]
    lines += table(["Corner", "Charge (pC)", "Gain", "Leak (pA)", "Dead time (us)", "Reset (ns)",
                    "Quiescent (nA)", "Worst error (%)", "At"],
                   [[corner, *(significant(inputs.fits[corner][key]) for key in VERILOG_A_HEADER[1:-1]),
                     current(inputs.fits[corner]["worst_level_a"])] for corner in CORNERS])

    width, height = layout_size
    window = bound(inputs.specs, "rate_corner_low", "min"), bound(inputs.specs, "rate_corner_high", "max")
    energy, quiescent = bound(inputs.specs, "energy_per_spike", "max"), bound(inputs.specs, "quiescent_current", "max")
    lines += ["", "## Plots", "",
              f"![Firing rate against input current]({CELL}/transfer.png)", "",
              "Firing rate against input current, on the schematic at tt, on the extracted cell at the five "
              f"corners and in the Verilog-A model (dashed), from {made}.", "",
              f"![Rate of the Monte Carlo samples at 1 nA]({CELL}/rate_samples.png)", "",
              f"Rate at 1 nA of each of the {len(inputs.samples[CORNERS[0]])} Monte Carlo samples at each corner, "
              f"against the {window[0]:g} Hz to {window[1]:g} Hz window of the stretch rows, from {made}.", "",
              f"![Energy per spike and quiescent current]({CELL}/energy_quiescent.png)", "",
              "Energy per spike and quiescent current of the extracted cell at each corner, with the sizing's "
              f"predictions and the limits of {energy:g} pJ and {quiescent:g} nA, from {made}.", "",
              f"![Layout of {CELL}]({CELL}/layout.png)", "",
              f"The layout of {CELL}, {significant(width)} um wide and {significant(height)} um high, from {made}.",
              ""]
    return "\n".join(lines)


def read_inputs(stage, root):
    run_folder = stage / "doc" / CELL / "run"
    origins = (root / "signoff" / f"{CELL}.limits.toml", root / "signoff" / f"{CELL}.toml")
    specs = read_specs(origins)
    for name, key in (("rate_corner_low", "min"), ("rate_corner_high", "max"), ("energy_per_spike", "max"),
                      ("quiescent_current", "max")):
        bound(specs, name, key)
    values, netlists = read_values(run_folder / "values.csv", specs)
    gds = root / "build" / "gds" / f"{CELL}.gds"
    if not gds.is_file():
        raise DatasheetError(f"{gds} is missing; run `make cells` to draw it")
    return Inputs(
        run=read_run(run_folder / "run.toml"),
        origins=origins,
        specs=specs,
        values=values,
        netlists=netlists,
        statuses=read_statuses(run_folder / "table.md", specs),
        curves=read_curves(run_folder / "curves.csv"),
        samples=read_samples(run_folder / "rate_samples.csv"),
        fits=read_verilog_a(run_folder / "verilog_a.csv"),
        pending=read_pending(root / "signoff" / "pending"),
        sizing=read_sizing(root / "designs" / CELL / "sizing.json"),
        gds=gds,
    )


def write(stage, root):
    stage, root = Path(stage), Path(root)
    inputs = read_inputs(stage, root)
    values, sizing = inputs.values, inputs.sizing

    # everything is read and checked before the first file is written
    folder = stage / "doc" / CELL
    folder.mkdir(parents=True, exist_ok=True)
    target = stage / "doc" / f"{CELL}.md"
    transfer, samples, power, layout = (folder / f"{name}.png"
                                        for name in ("transfer", "rate_samples", "energy_quiescent", "layout"))

    layout_size = render_layout(inputs.gds, layout)
    plot_transfer(inputs.curves, transfer)
    window = bound(inputs.specs, "rate_corner_low", "min"), bound(inputs.specs, "rate_corner_high", "max")
    plot_samples(inputs.samples, window, samples)
    energy = ([at_corner(values.get("energy_per_spike"), corner) for corner in CORNERS],
              [sizing["corners"][corner]["energy_pj"] for corner in CORNERS])
    quiescent = ([at_corner(values.get("quiescent_current"), corner) for corner in CORNERS],
                 [sizing["corners"][corner]["quiescent_na"] for corner in CORNERS])
    limits = bound(inputs.specs, "energy_per_spike", "max"), bound(inputs.specs, "quiescent_current", "max")
    plot_energy_quiescent(energy, quiescent, limits, power)

    target.write_text(compose(inputs, layout_size))
    return [target, transfer, samples, power, layout]
