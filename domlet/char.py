"""Device characterisation: gm/ID tables and off-current of the kit's transistors."""

import csv
import hashlib
import io
import json
import math
import multiprocessing
import os
import shutil
import sys
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from domlet import kit, match, noise, spice
from domlet.tables import OFF_WIDTHS, REFERENCE_W, TABLE_VDS, VDD, CharError, at_vds

VGS_STEP = 0.01
VDS_START = 0.05
VDS_STEP = 0.05
# ngspice's default gmin of 1 pS across each junction would add 1.2 pA at 1.2 V, above
# the real leakage of a long device at tt_cold, so the off-current runs lower it.
OFF_GMIN = 1e-15
GM_ID_TARGETS = (25.0, 15.0, 8.0)
# the noise points and the matching constants are taken at this corner only
NOISE_CORNER = "tt"
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "vth")
COLUMNS = ("vgs", "vds", "id_w", "gm_id", "gm_gds", "ft", "gmb_gm", "cgg_w", "vth")
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

DATA = kit.ROOT / "data" / "char"
BUILD = kit.ROOT / "build"


# sweep grid

def vgs_grid(device):
    count = round((VDD - device.vgs_start) / VGS_STEP) + 1
    return np.round(device.vgs_start + VGS_STEP * np.arange(count), 6)


def vds_grid():
    count = round((VDD - VDS_START) / VDS_STEP) + 1
    return np.round(VDS_START + VDS_STEP * np.arange(count), 6)


def length_tag(length):
    return f"L{length:g}"


# decks

def model_line(section, lib_load, models):
    if lib_load:
        return kit.library_line(section)
    return f".include {kit.write_header(section, models)}"


def sweep_deck(device, corner, length, load, width=REFERENCE_W):
    sign = 1 if device.polarity == "n" else -1
    vgs = vgs_grid(device)
    vds = vds_grid()
    vectors = " ".join(f"@m.xdut.{device.instance}[{q}]" for q in QUANTITIES)
    return "\n".join([
        f"* char: {device.name} W {width:g} L {length:g} at {corner.name}",
        load,
        f".temp {corner.temp:g}",
        f"Xdut d g 0 0 {device.model} W={width:g} L={length:g}",
        f"Vd d 0 {sign * TABLE_VDS:g}",
        "Vg g 0 0",
        f".save {vectors} v(g) v(d)",
        ".control",
        "set num_threads=1",
        f"dc Vg {sign * vgs[0]:g} {sign * vgs[-1]:g} {sign * VGS_STEP:g} "
        f"Vd {sign * vds[0]:g} {sign * vds[-1]:g} {sign * VDS_STEP:g}",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=9",
        f"wrdata sweep.txt v(g) v(d) {vectors}",
        ".endc",
        ".end",
        "",
    ])


def off_sizes(device):
    return [(width, length) for width in OFF_WIDTHS for length in device.off_lengths]


def off_deck(device, corner, load):
    sign = 1 if device.polarity == "n" else -1
    lines = [f"* char: {device.name} off-current at VGS 0, VDS {VDD:g} V, at {corner.name}",
             load, f".temp {corner.temp:g}", f".option gmin={OFF_GMIN:g}"]
    for index, (width, length) in enumerate(off_sizes(device)):
        lines.append(f"Xoff{index} d{index} 0 0 0 {device.model} W={width:g} L={length:g}")
        lines.append(f"Vd{index} d{index} 0 {sign * VDD:g}")
    currents = " ".join(f"i(vd{index})" for index in range(len(off_sizes(device))))
    lines += [".control", "set num_threads=1", "op", f"print {currents}", ".endc", ".end", ""]
    return "\n".join(lines)


# reading a sweep

def read_sweep(path, device):
    """The operating-point vectors of a sweep as arrays shaped (VDS, VGS), signs folded."""
    vgs = vgs_grid(device)
    vds = vds_grid()
    names = ["v(g)", "v(d)"] + [f"@m.xdut.{device.instance}[{q}]" for q in QUANTITIES]
    columns = spice.read_columns(path, names, len(vgs) * len(vds))
    sign = 1 if device.polarity == "n" else -1
    shape = (len(vds), len(vgs))
    gate = sign * np.array(columns["v(g)"]).reshape(shape)
    drain = sign * np.array(columns["v(d)"]).reshape(shape)
    if not (np.allclose(gate, vgs[None, :], atol=1e-6) and np.allclose(drain, vds[:, None], atol=1e-6)):
        raise CharError(f"{path}: the sweep's bias points are not the planned grid")
    sweep = {q: np.array(columns[names[2 + k]]).reshape(shape) for k, q in enumerate(QUANTITIES)}
    sweep["id"] = np.abs(sweep["id"])
    return sweep


def table(sweep, device, width=REFERENCE_W):
    """Rows of the CSV table: one per VGS and VDS."""
    vgs = vgs_grid(device)
    vds = vds_grid()
    current = sweep["id"]
    with np.errstate(divide="ignore", invalid="ignore"):
        values = {
            "vgs": np.broadcast_to(vgs[None, :], current.shape),
            "vds": np.broadcast_to(vds[:, None], current.shape),
            "id_w": current / width,
            "gm_id": sweep["gm"] / current,
            "gm_gds": sweep["gm"] / sweep["gds"],
            "ft": sweep["gm"] / (2 * math.pi * sweep["cgg"]),
            "gmb_gm": sweep["gmbs"] / sweep["gm"],
            "cgg_w": sweep["cgg"] / width,
            "vth": sweep["vth"],
        }
    return {name: np.asarray(values[name]).ravel() for name in COLUMNS}


# figures from a table

def peak_gm_id(curve):
    """Greatest gm/ID on a VGS curve, and its index."""
    finite = np.where(np.isfinite(curve["gm_id"]), curve["gm_id"], -np.inf)
    index = int(np.argmax(finite))
    if not np.isfinite(finite[index]):
        raise CharError("the curve has no finite gm/ID")
    return float(finite[index]), index


def at_gm_id(curve, target):
    """Interpolated bias point where gm/ID falls through target above the peak, or None."""
    peak, start = peak_gm_id(curve)
    if target > peak:
        return None
    gm_id = curve["gm_id"]
    for index in range(start + 1, len(gm_id)):
        if gm_id[index] <= target:
            low, high = index - 1, index
            break
    else:
        return None
    share = (gm_id[low] - target) / (gm_id[low] - gm_id[high])

    def linear(name):
        return float(curve[name][low] + share * (curve[name][high] - curve[name][low]))

    def logarithmic(name):
        return float(math.exp(math.log(curve[name][low])
                              + share * (math.log(curve[name][high]) - math.log(curve[name][low]))))

    return {"vgs": linear("vgs"), "id_w": logarithmic("id_w"), "gm_gds": linear("gm_gds"),
            "ft": logarithmic("ft"), "cgg_w": linear("cgg_w")}


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def figures(rows, corner):
    curve = at_vds(rows)
    peak, index = peak_gm_id(curve)
    return {
        "vds": TABLE_VDS,
        "vth": float(np.median(curve["vth"])),
        "gm_id_max": peak,
        "vgs_at_gm_id_max": float(curve["vgs"][index]),
        "n": 1.0 / (peak * thermal_voltage(corner.temp)),
        "at_gm_id": {f"{target:g}": at_gm_id(curve, target) for target in GM_ID_TARGETS},
    }


def greatest(by_corner):
    """The corner whose value is greatest, and that value."""
    if not by_corner:
        raise CharError("no corners to compare")
    name = max(by_corner, key=lambda key: by_corner[key])
    return name, by_corner[name]


# runs

@dataclass
class Run:
    kind: str
    device: kit.Device
    corner: kit.Corner
    length: float
    folder: Path
    deck: str = ""
    current: float = 0.0
    load: str = ""

    def execute(self):
        if self.kind == "match":
            return match.run_pairs(self.device, [match.REFERENCE_AREA], self.deck, self.folder)
        if self.kind == "noise":
            return noise.device_point(self.device, self.length, self.current, self.corner,
                                      self.folder, self.load, REFERENCE_W)
        output = spice.run(self.deck, self.folder, self.kind)
        if self.kind == "sweep":
            return read_sweep(self.folder / "sweep.txt", self.device)
        names = [f"i(vd{index})" for index in range(len(off_sizes(self.device)))]
        try:
            values = spice.read_prints(output, names)
        except spice.SpiceError as error:
            raise spice.SpiceError(f"{self.folder / 'off.log'}: {error}") from None
        return [abs(values[name]) for name in names]


class Progress:
    def __init__(self, total, stream=None):
        self.total = total
        self.done = 0
        self.stream = stream if stream is not None else sys.stderr
        self.live = hasattr(self.stream, "isatty") and self.stream.isatty()

    def bar(self):
        filled = round(30 * self.done / self.total) if self.total else 30
        return f"char [{'#' * filled}{'.' * (30 - filled)}] {self.done}/{self.total} runs"

    def step(self):
        self.done += 1
        if self.live:
            self.stream.write("\r" + self.bar())
            self.stream.flush()

    def close(self):
        self.stream.write(("\r" if self.live else "") + self.bar() + "\n")
        self.stream.flush()


def plan(devices, lengths, corners, off_corners, build, lib_load):
    models = Path(build) / "models"
    runs = []
    for device in devices:
        bins = kit.model_bins(device.name)
        for length in lengths[device.name]:
            kit.check_size(device.name, REFERENCE_W, length, bins)
        for width, length in off_sizes(device):
            kit.check_size(device.name, width, length, bins)
        folder = Path(build) / "char" / device.name
        for corner in corners:
            load = model_line(corner.section, lib_load, models)
            for length in lengths[device.name]:
                runs.append(Run("sweep", device, corner, length,
                                folder / f"{corner.name}_{length_tag(length)}",
                                sweep_deck(device, corner, length, load)))
        for corner in off_corners:
            load = model_line(corner.section, lib_load, models)
            runs.append(Run("off", device, corner, 0.0, folder / f"off_{corner.name}",
                            off_deck(device, corner, load)))
        if any(corner.name == NOISE_CORNER for corner in corners):
            kit.check_size(device.name, *match.geometry(device, match.REFERENCE_AREA), bins)
            load = model_line(match.SECTION, lib_load, models)
            for seed in match.SEEDS:
                runs.append(Run("match", device, kit.CORNERS[NOISE_CORNER], 0.0, folder / f"match_seed{seed}",
                                match.pair_deck(device, [match.REFERENCE_AREA], load, seed)))
    return runs


def execute(runs, jobs, progress):
    """Runs every run in a pool of threads, each waiting on its ngspice process."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run.execute): run for run in runs}
        pending = set(futures)
        while pending:
            ended, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in ended:
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise error
                results[id(futures[future])] = future.result()
                progress.step()
    return results


# outputs

def run_record(command, sections):
    record = {"command": command, "kit_sections": sorted(set(sections)), "kit": kit.identity(),
              "commit": kit.commit()}
    key = hashlib.sha1(json.dumps(record, sort_keys=True).encode()).hexdigest()[:10]
    return key, record


def csv_text(rows, command):
    buffer = io.StringIO()
    buffer.write(f"# generated by {command}; regenerate, do not edit\n")
    buffer.write(",".join(COLUMNS) + "\n")
    np.savetxt(buffer, np.column_stack([rows[name] for name in COLUMNS]), fmt="%.5g", delimiter=",")
    return buffer.getvalue()


def read_table(path):
    """Reads a table that char wrote back into arrays."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise CharError(f"{path}: columns {header} are not {list(COLUMNS)}")
    data = {name: [] for name in COLUMNS}
    for number, row in enumerate(reader, 3):
        if len(row) != len(COLUMNS):
            raise CharError(f"{path}:{number}: {len(row)} fields where {len(COLUMNS)} were expected")
        for name, field in zip(COLUMNS, row):
            try:
                data[name].append(float(field))
            except ValueError:
                raise CharError(f"{path}:{number}: {field!r} is not a number") from None
    return {name: np.array(values) for name, values in data.items()}


def load_summary(path):
    if not path.is_file():
        return {}
    try:
        summary = json.loads(path.read_text())
    except ValueError as error:
        raise CharError(f"{path} is not valid JSON ({error}); move it aside to regenerate it") from None
    if not isinstance(summary, dict):
        raise CharError(f"{path} does not hold a JSON object")
    for section in ("char", "noise", "match"):
        if not isinstance(summary.get(section, {}), dict):
            raise CharError(f"{path}: its {section} section is not a JSON object")
    for section, key in (("char", "corners"), ("char", "runs"), ("noise", "lengths")):
        if not isinstance(summary.get(section, {}).get(key, {}), dict):
            raise CharError(f"{path}: {section}.{key} is not a JSON object")
    return summary


def off_rows_text(rows, command):
    buffer = io.StringIO()
    buffer.write(f"# generated by {command}; regenerate, do not edit\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(("corner", "w", "l", "ioff"))
    for corner, width, length, current in rows:
        writer.writerow((corner, f"{width:g}", f"{length:g}", f"{current:.5g}"))
    return buffer.getvalue()


def read_off_rows(path):
    if not path.is_file():
        return []
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.reader(lines)
    if tuple(next(reader, ())) != ("corner", "w", "l", "ioff"):
        raise CharError(f"{path}: not an off-current table")
    rows = []
    for number, row in enumerate(reader, 3):
        try:
            corner, width, length, current = row
            rows.append((corner, float(width), float(length), float(current)))
        except ValueError:
            raise CharError(f"{path}:{number}: cannot read {row}") from None
    return rows


def worst_off(rows):
    """Per W and L, the greatest off-current over the corners."""
    grouped = {}
    for corner, width, length, current in rows:
        grouped.setdefault((width, length), {})[corner] = current
    worst = {}
    for (width, length), by_corner in sorted(grouped.items()):
        name, value = greatest(by_corner)
        worst.setdefault(f"{width:g}", {})[f"{length:g}"] = {"corner": name, "ioff": value}
    return worst


def draw_plot(name, *arguments):
    # matplotlib loads only where plots are drawn
    from domlet import plots
    getattr(plots, name)(*arguments)


def noise_plan(runs, results, build, lib_load):
    """One noise run for each gm/ID target that a tt sweep reaches."""
    planned = []
    models = Path(build) / "models"
    for run in runs:
        if run.kind != "sweep" or run.corner.name != NOISE_CORNER:
            continue
        entry = figures(table(results[id(run)], run.device), run.corner)
        load = model_line(run.corner.section, lib_load, models)
        for target, point in entry["at_gm_id"].items():
            if point is not None:
                planned.append(Run("noise", run.device, run.corner, run.length,
                                   run.folder.parent / f"noise_{run.corner.name}_{length_tag(run.length)}_{target}",
                                   current=point["id_w"] * REFERENCE_W, load=load))
    return planned


def stage_device(device, sweeps, offs, out, command, record, points=None, pairs=None):
    """Writes one device's tables and summary into a staging folder.

    Returns the folder and the plots still to draw into it.
    """
    folder = Path(out) / device.name
    staging = Path(out) / f".staging-{device.name}-{os.getpid()}"
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    plots = []

    summary = load_summary(folder / "summary.json")
    key, run = record
    char = summary.setdefault("char", {})
    char.setdefault("runs", {})[key] = run
    char["reference"] = {"w": REFERENCE_W, "vds": TABLE_VDS, "vsb": 0.0, "units": "V, um, A, F, Hz"}
    corners = char.setdefault("corners", {})

    made = {}
    for (corner, length), sweep in sweeps.items():
        rows = table(sweep, device)
        (staging / f"{corner.name}_{length_tag(length)}.csv").write_text(csv_text(rows, command))
        made[(corner.name, length)] = rows
        entry = figures(rows, corner)
        entry["run"] = key
        corners.setdefault(corner.name, {})[f"{length:g}"] = entry

    # a corner's plot also shows the lengths of earlier runs still in the folder
    for corner_name in sorted({corner for corner, _ in made}):
        tables = {}
        for length in corners[corner_name]:
            length = float(length)
            earlier = folder / f"{corner_name}_{length_tag(length)}.csv"
            if (corner_name, length) in made:
                tables[length] = made[(corner_name, length)]
            elif earlier.is_file():
                tables[length] = read_table(earlier)
        plots.append(("plot_tables", (device, corner_name, tables, staging / f"{corner_name}.png")))

    if offs:
        rows = [row for row in read_off_rows(folder / "offcurrent.csv")
                if row[0] not in {corner.name for corner in offs}]
        for corner, currents in offs.items():
            rows += [(corner.name, width, length, current)
                     for (width, length), current in zip(off_sizes(device), currents)]
        rows.sort(key=lambda row: (list(kit.CORNERS).index(row[0]), row[1], row[2]))
        (staging / "offcurrent.csv").write_text(off_rows_text(rows, command))
        plots.append(("plot_off", (device, rows, staging / "offcurrent.png")))
        char["off_current"] = {"vgs": 0.0, "vds": VDD, "run": key, "worst": worst_off(rows)}

    if points:
        section = summary.setdefault("noise", {})
        section.update({"corner": NOISE_CORNER, "w": REFERENCE_W, "vds": noise.VDS,
                        "units": "gamma, K_vg in V^2 um^2 (input density at 1 Hz times W L), e"})
        lengths = section.setdefault("lengths", {})
        for (length, target), result in sorted(points.items()):
            lengths.setdefault(f"{length:g}", {})[target] = dict(result, run=key)

    if pairs:
        found = match.analyse(device, [match.REFERENCE_AREA], pairs)
        summary["match"] = {
            "run": key, "section": match.SECTION, "seeds": [match.SEEDS[0], match.SEEDS[-1]],
            "area_um2": match.REFERENCE_AREA, "w_um": found["pairs"][0]["w_um"], "l_um": found["pairs"][0]["l_um"],
            "units": "V um for A_VT of a pair, fraction um for A_beta",
            "avt": found["avt_v_um"], "avt_interval": found["avt_interval_v_um"],
            "abeta": found["abeta_um"], "abeta_upper": found["abeta_upper_um"],
            "kit_avt": found["kit_avt_v_um"], "kit_parameter": device.mismatch}

    used = {entry["run"] for by_length in corners.values() for entry in by_length.values()}
    if "match" in summary:
        used.add(summary["match"]["run"])
    used |= {entry["run"] for by_length in summary.get("noise", {}).get("lengths", {}).values()
             for entry in by_length.values() if entry}
    if "off_current" in char:
        used.add(char["off_current"]["run"])
    char["runs"] = {name: value for name, value in char["runs"].items() if name in used}
    summary["device"] = device.name
    (staging / "summary.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    return staging, plots


def draw(plots, jobs):
    """Draws the plots in forked processes, since matplotlib holds the GIL.

    The processes are forked after the ngspice threads have ended, from a process that
    has imported matplotlib, so none of them imports it again.
    """
    from domlet import plots as drawing

    if jobs < 2 or len(plots) < 2:
        for name, arguments in plots:
            getattr(drawing, name)(*arguments)
        return
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=min(jobs, len(plots)), mp_context=context) as pool:
        for future in [pool.submit(draw_plot, name, *arguments) for name, arguments in plots]:
            future.result()


def move_into_place(staged, out):
    written = []
    for device, staging in staged:
        folder = Path(out) / device.name
        folder.mkdir(parents=True, exist_ok=True)
        for made in sorted(staging.iterdir()):
            os.replace(made, folder / made.name)
        written.append(folder)
    return written


def characterise(device_names, lengths=None, corner_names=("tt", "ss", "ff"),
                 off_corner_names=tuple(kit.CORNERS), out=DATA, build=BUILD, jobs=None,
                 lib_load=False, command="domlet char", progress_stream=None):
    devices = [kit.device(name) for name in device_names]
    if not devices:
        raise CharError("no device given")
    corners = [kit.corner(name) for name in corner_names]
    off_corners = [kit.corner(name) for name in off_corner_names]
    if not corners and not off_corners:
        raise CharError("no corner given")
    chosen = {}
    for device in devices:
        chosen[device.name] = tuple(lengths) if lengths else device.lengths
        for length in chosen[device.name]:
            if not (isinstance(length, (int, float)) and math.isfinite(length) and length > 0):
                raise CharError(f"L must be a positive number of um, got {length!r}")
    jobs = jobs or len(os.sched_getaffinity(0))

    # earlier outputs are read first, so a garbled one stops the command before any run
    for device in devices:
        load_summary(Path(out) / device.name / "summary.json")
        read_off_rows(Path(out) / device.name / "offcurrent.csv")

    runs = plan(devices, chosen, corners, off_corners, build, lib_load)
    sections = [corner.section for corner in corners + off_corners]
    if any(run.kind == "match" for run in runs):
        sections.append(match.SECTION)
    record = run_record(command, sections)
    progress = Progress(len(runs), progress_stream)
    results = execute(runs, jobs, progress)
    noise_runs = noise_plan(runs, results, build, lib_load)
    progress.total += len(noise_runs)
    results |= execute(noise_runs, jobs, progress)
    progress.close()

    staged, plots = [], []
    try:
        for device in devices:
            sweeps = {(run.corner, run.length): results[id(run)] for run in runs
                      if run.device is device and run.kind == "sweep"}
            offs = {run.corner: results[id(run)] for run in runs
                    if run.device is device and run.kind == "off"}
            points = {(run.length, run.folder.name.rsplit("_", 1)[1]): results[id(run)]
                      for run in noise_runs if run.device is device}
            pairs = [results[id(run)] for run in runs if run.device is device and run.kind == "match"]
            staging, drawings = stage_device(device, sweeps, offs, out, command, record, points, pairs)
            staged.append((device, staging))
            plots += drawings
        draw(plots, jobs)
        return move_into_place(staged, out)
    finally:
        for _, staging in staged:
            shutil.rmtree(staging, ignore_errors=True)
