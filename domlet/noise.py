"""Single-device noise: a common-source bench with an ideal current load, and its report."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from domlet import kit, physics, spice

VDD = 1.2
VDS = VDD / 2
POINTS_PER_DECADE = 20
TOP = 1e9
START = 1.0
LOW_START = 0.01
# below this corner the sweep starts at LOW_START, so the slope fit has a decade of flicker
LOW_CORNER = 100.0
GATE_STEP = 0.0005
# the drain must settle inside this window once the current load replaces the held drain
DRAIN_WINDOW = (0.2, 1.0)
# a plateau is where the output density changes by less than 1 dB a decade
FLAT = 0.1
SLOPE_TOLERANCE_DB = 1.0
BIAS_SPREAD_DB = 3.0
SIZE_TOLERANCE = 0.1
GENERATORS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
BOLTZMANN = physics.BOLTZMANN

BUILD = kit.ROOT / "build"


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    device: kit.Device
    width: float
    length: float
    current: float
    corner: kit.Corner

    @property
    def tag(self):
        return (f"{self.device.name}_W{self.width:g}_L{self.length:g}_"
                f"{self.current:.3g}A_{self.corner.name}").replace("+", "")

    def vector(self, quantity):
        return f"@m.xdut.{self.device.instance}[{quantity}]"

    def generator(self, name):
        return f"onoise.m.xdut.{self.device.instance}.{name}"

    def total(self, name=None):
        return "onoise_total" + (f".m.xdut.{self.device.instance}.{name}" if name else "")

    @property
    def temperature(self):
        return self.corner.temp + 273.15


def make_bench(device_name, width, length, current, corner_name="tt"):
    device = kit.device(device_name)
    corner = kit.corner(corner_name)
    for label, value in (("W", width), ("L", length), ("ID", current)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"{label} must be a positive number, got {value!r}")
    kit.check_size(device.name, width, length)
    return Bench(device, float(width), float(length), float(current), corner)


def parse_amount(text, unit):
    """Reads 1n, 10k, 2.5u and plain numbers."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    word = text.strip().lower()
    if word.endswith(unit.lower()) and unit:
        word = word[: -len(unit)]
    for suffix in sorted(scales, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[: -len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise NoiseError(f"cannot read {text!r} as an amount") from None


# decks

# ngspice's default gmin of 1 pS would add to a gds of about 100 pS at 1 nA
GMIN = 1e-15


def device_lines(bench, load):
    sign = 1 if bench.device.polarity == "n" else -1
    source = "0" if sign > 0 else "vdd"
    return [load, f".temp {bench.corner.temp:g}", f".option gmin={GMIN:g}",
            f"Xdut d g {source} {source} {bench.device.model} W={bench.width:g} L={bench.length:g}",
            f"Vdd vdd 0 {VDD:g}"]


def gate_voltage(bench, vgs):
    """Gate node voltage for a VGS (VSG for the pfet) magnitude."""
    return vgs if bench.device.polarity == "n" else VDD - vgs


def gate_deck(bench, load):
    """DC sweep of VGS with the drain held at VDD/2."""
    start = bench.device.vgs_start
    return "\n".join([
        f"* noise: gate voltage of {bench.device.name} for {bench.current:g} A at VDS {VDS:g} V",
        *device_lines(bench, load),
        f"Vd d 0 {VDS:g}",
        f"Vg g 0 {gate_voltage(bench, start):g}",
        f".save {bench.vector('id')} {bench.vector('gm')} v(g)",
        ".control", "set num_threads=1",
        f"dc Vg {gate_voltage(bench, start):g} {gate_voltage(bench, VDD):g} "
        f"{GATE_STEP if bench.device.polarity == 'n' else -GATE_STEP:g}",
        "set wr_vecnames", "set wr_singlescale", "option numdgt=9",
        f"wrdata gate.txt v(g) {bench.vector('id')} {bench.vector('gm')}",
        ".endc", ".end", ""])


def noise_deck(bench, load, vgs, start, band):
    sign = 1 if bench.device.polarity == "n" else -1
    loading = f"Iload vdd d dc {bench.current:g}" if sign > 0 else f"Iload d 0 dc {bench.current:g}"
    generators = " ".join(bench.generator(name) for name in GENERATORS)
    totals = " ".join([bench.total(), "inoise_total"] + [bench.total(name) for name in GENERATORS])
    op = " ".join(["v(d)"] + [bench.vector(q) for q in ("id", "gm", "gds")])
    return "\n".join([
        f"* noise: {bench.device.name} W {bench.width:g} L {bench.length:g} at {bench.current:g} A, "
        f"{bench.corner.name}",
        *device_lines(bench, load),
        f"Vg g 0 dc {gate_voltage(bench, vgs):.9g} ac 1",
        loading,
        ".control", "set num_threads=1", "option numdgt=9",
        "op", f"print {op}",
        f"noise v(d) vg dec {POINTS_PER_DECADE} {start:g} {TOP:g} 1",
        "setplot noise1", "set wr_vecnames", "set wr_singlescale",
        f"wrdata spectrum.txt onoise_spectrum inoise_spectrum {generators}",
        f"noise v(d) vg dec {POINTS_PER_DECADE} {START:g} {band:g} 1",
        f"print {totals}",
        ".endc", ".end", ""])


# runs

def model_load(bench, build):
    return f".include {kit.write_header(bench.corner.section, Path(build) / 'models')}"


def solve_gate(bench, folder, load):
    """VGS magnitude that gives the bench's current at VDS = VDD/2, and gm/ID at the peak."""
    spice.run(gate_deck(bench, load), folder, "gate")
    start = bench.device.vgs_start
    count = round((VDD - start) / GATE_STEP) + 1
    names = ["v(g)", bench.vector("id"), bench.vector("gm")]
    columns = spice.read_columns(Path(folder) / "gate.txt", names, count)
    vgs = start + GATE_STEP * np.arange(count)
    current = np.abs(np.array(columns[names[1]]))
    gm = np.abs(np.array(columns[names[2]]))
    return find_gate(bench, vgs, current), float(np.max(gm / current))


def find_gate(bench, vgs, current):
    """Interpolates log ID against VGS to the bench's current."""
    what = f"{bench.device.name} of W {bench.width:g} um, L {bench.length:g} um"
    if np.any(np.diff(current) <= 0):
        raise NoiseError(f"{what}: ID does not rise with VGS at every step of the gate sweep")
    if bench.current > current[-1]:
        raise NoiseError(f"{what} cannot carry {bench.current:g} A at VDS {VDS:g} V; it reaches "
                         f"{current[-1]:.3g} A at VGS {VDD:g} V")
    if bench.current < current[0]:
        raise NoiseError(f"{what} carries {current[0]:.3g} A already at VGS {vgs[0]:g} V, more than "
                         f"{bench.current:g} A")
    return float(np.interp(math.log(bench.current), np.log(current), vgs))


def check_drain(bench, drain):
    if not DRAIN_WINDOW[0] <= drain <= DRAIN_WINDOW[1]:
        raise NoiseError(f"{bench.device.name}: the drain settled at |VDS| = {drain:.3f} V with the current "
                         f"load, outside {DRAIN_WINDOW[0]:g} V to {DRAIN_WINDOW[1]:g} V")


@dataclass
class Run:
    bench: Bench
    vgs: float
    gm_id_max: float
    drain: float
    gm: float
    gds: float
    frequency: np.ndarray
    output: np.ndarray
    input: np.ndarray
    generators: dict
    totals: dict
    input_total: float
    band: float


def measure(bench, band, folder, load, start=None):
    """Runs the bench, starting the sweep at 0.01 Hz where the corner lies under 100 Hz."""
    folder = Path(folder)
    vgs, gm_id_max = solve_gate(bench, folder, load)
    run = noise_run(bench, band, folder, load, vgs, gm_id_max, start or START)
    if start is None:
        level, low, _ = plateau(run.frequency, run.output)
        found = corner(run.frequency, run.output, level, low)
        if found is None or found < LOW_CORNER:
            run = noise_run(bench, band, folder, load, vgs, gm_id_max, LOW_START)
    return run


def noise_run(bench, band, folder, load, vgs, gm_id_max, start):
    output = spice.run(noise_deck(bench, load, vgs, start, band), folder, "noise")
    op = spice.read_prints(output, ["v(d)"] + [bench.vector(q) for q in ("id", "gm", "gds")])
    drain = op["v(d)"] if bench.device.polarity == "n" else VDD - op["v(d)"]
    check_drain(bench, drain)
    count = round(POINTS_PER_DECADE * math.log10(TOP / start)) + 1
    names = ["onoise_spectrum", "inoise_spectrum"] + [bench.generator(name) for name in GENERATORS]
    columns = spice.read_columns(folder / "spectrum.txt", names, count)
    frequency = start * 10 ** (np.arange(count) / POINTS_PER_DECADE)
    totals_names = [bench.total()] + [bench.total(name) for name in GENERATORS]
    totals = spice.read_prints(output, totals_names + ["inoise_total"])
    return Run(bench=bench, vgs=vgs, gm_id_max=gm_id_max, drain=drain,
               gm=abs(op[bench.vector("gm")]), gds=abs(op[bench.vector("gds")]),
               frequency=frequency,
               output=np.array(columns["onoise_spectrum"]) ** 2,
               input=np.array(columns["inoise_spectrum"]) ** 2,
               generators={name: np.array(columns[bench.generator(name)]) ** 2 for name in GENERATORS},
               totals={name: totals[bench.total(name)] ** 2 for name in GENERATORS} | {
                   "all": totals[bench.total()] ** 2},
               input_total=totals["inoise_total"] ** 2, band=band)


# measurements on a spectrum

def log_slopes(frequency, density):
    return np.diff(np.log10(density)) / np.diff(np.log10(frequency))


def plateau(frequency, density):
    """Level, lowest and highest frequency of the longest flat stretch of a density."""
    flat = np.abs(log_slopes(frequency, density)) < FLAT
    best, run_start = (0, 0), None
    for index, is_flat in enumerate(list(flat) + [False]):
        if is_flat and run_start is None:
            run_start = index
        elif not is_flat and run_start is not None:
            if index - run_start > best[1] - best[0]:
                best = (run_start, index)
            run_start = None
    if best[1] - best[0] < 2:
        raise NoiseError("the output density has no white plateau (no stretch flatter than "
                         f"{10 * FLAT:g} dB/dec over three points)")
    points = slice(best[0], best[1] + 1)
    return float(np.median(density[points])), float(frequency[best[0]]), float(frequency[best[1]])


def corner(frequency, density, level, plateau_start):
    """Highest frequency under the plateau where the density is twice the white level."""
    below = np.flatnonzero(frequency <= plateau_start)
    for index in below[::-1]:
        if density[index] >= 2 * level:
            if index == below[-1]:
                return float(frequency[index])
            upper = index + 1
            share = (math.log(2 * level) - math.log(density[index])) / (
                math.log(density[upper]) - math.log(density[index]))
            return float(math.exp(math.log(frequency[index])
                                  + share * (math.log(frequency[upper]) - math.log(frequency[index]))))
    return None


def flicker_fit(frequency, density, level, top):
    """Slope in dB/dec and the 1 Hz density of the density less its white level, below top."""
    keep = (frequency <= top) & (density > level)
    if keep.sum() < POINTS_PER_DECADE + 1:
        raise NoiseError(f"less than a decade of flicker noise below {top:.3g} Hz to fit a slope")
    x = np.log10(frequency[keep])
    y = 10 * np.log10(density[keep] - level)
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(10 ** (intercept / 10))


def integrate(frequency, density, low, high):
    """Trapezoid of a density over low to high on the sweep's grid, edges interpolated in log-log."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"the band {low:g} Hz to {high:g} Hz is not inside the sweep, "
                         f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def inversion_coefficient(gm_id, n, thermal):
    """EKV inversion coefficient from gm/ID: gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC))."""
    ratio = min(gm_id * n * thermal, 1.0)
    return max(((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0, 1e-6)


def white_prediction(gamma, gm, gds, temperature):
    return 4 * BOLTZMANN * temperature * gamma * gm / gds ** 2


# the device's noise data from char

def summary_noise(device, length, gm_id, summary_path):
    """Effective gamma, K_vg (V^2 um^2) and e of summary.json at the nearest L, interpolated in gm/ID."""
    path = Path(summary_path)
    if not path.is_file():
        raise NoiseError(f"no characterisation summary {path}; run domlet char first")
    try:
        data = json.loads(path.read_text())["noise"]["lengths"]
    except (ValueError, KeyError, TypeError):
        raise NoiseError(f"{path} holds no noise data; run domlet char first") from None
    try:
        nearest = min(data, key=lambda key: abs(math.log(float(key) / length)))
        points = sorted(((entry["gm_id"], entry) for entry in data[nearest].values() if entry),
                        key=lambda point: point[0])
        if not points:
            raise NoiseError(f"{path} holds no noise points at L {nearest} um")
        x = [float(point[0]) for point in points]
        result = {key: float(np.interp(gm_id, x, [float(point[1][key]) for point in points]))
                  for key in ("gamma", "k_vg", "e")}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise NoiseError(f"{path}: cannot read its noise data ({error!r})") from None
    result["l"] = float(nearest)
    return result


# the report

def report(run, summary_path):
    bench = run.bench
    thermal = physics.BOLTZMANN * bench.temperature / physics.ELEMENTARY_CHARGE
    gm_id = run.gm / bench.current
    n = 1.0 / (run.gm_id_max * thermal)
    gamma_ekv = physics.gamma_ekv(inversion_coefficient(gm_id, n, thermal), n)
    stored = summary_noise(bench.device.name, bench.length, gm_id, summary_path)
    ef = kit.model_parameter(bench.device.name, bench.width, bench.length, "ef")

    level, low, high = plateau(run.frequency, run.output)
    input_level = level * (run.gds / run.gm) ** 2
    fc = corner(run.frequency, run.output, level, low)
    if fc is None:
        raise NoiseError("the output density never reaches twice its white level below the plateau")
    slope, flicker_1hz = flicker_fit(run.frequency, run.output, level, fc / 3)
    exponent = -slope / 10
    fc_expected = physics.flicker_corner(stored["k_vg"] * 1e-12, run.gm, stored["gamma"],
                                         bench.width * 1e-6, bench.length * 1e-6, stored["e"],
                                         bench.temperature)

    gain2 = (run.gm / run.gds) ** 2
    flicker_input_1hz = stored["k_vg"] / (bench.width * bench.length)
    white_input = 4 * BOLTZMANN * bench.temperature * stored["gamma"] / run.gm
    predicted_input = (physics.integrated_flicker(flicker_input_1hz, START, run.band, stored["e"])
                       + physics.integrated_white(white_input, START, run.band))
    integrated_output = integrate(run.frequency, run.output, START, run.band)
    integrated_input = integrate(run.frequency, run.input, START, run.band)
    every = sum(value for name, value in run.totals.items() if name != "all")
    shares = {name: 100 * value / every for name, value in run.totals.items() if name != "all" and value > 0}

    return {
        "bench": {"device": bench.device.name, "w_um": bench.width, "l_um": bench.length,
                  "id_a": bench.current, "corner": bench.corner.name, "band_hz": run.band,
                  "sweep_hz": [float(run.frequency[0]), float(run.frequency[-1])]},
        "operating_point": {"vgs_v": run.vgs, "vds_v": run.drain, "gm_s": run.gm, "gds_s": run.gds,
                            "gm_id": gm_id, "rout_ohm": 1 / run.gds, "n": n},
        "white": {"measured_v2_hz": level, "plateau_hz": [low, high], "input_v2_hz": input_level,
                  "gamma_ekv": gamma_ekv,
                  "ekv_v2_hz": white_prediction(gamma_ekv, run.gm, run.gds, bench.temperature),
                  "gamma_effective": stored["gamma"],
                  "effective_v2_hz": white_prediction(stored["gamma"], run.gm, run.gds, bench.temperature)},
        "corner": {"measured_hz": fc, "expected_hz": fc_expected, "k_vg_v2_um2": stored["k_vg"],
                   "e": stored["e"], "summary_l_um": stored["l"]},
        "slope": {"measured_db_dec": slope, "fit_below_hz": fc / 3, "ideal_db_dec": -10.0,
                  "ideal_met": slope_met(slope, -10.0), "kit_ef": ef,
                  "kit_db_dec": -10 * ef, "kit_met": slope_met(slope, -10 * ef),
                  "flicker_1hz_v2_hz": flicker_1hz, "exponent": exponent},
        "integrated": {"band_hz": [START, run.band],
                       "output_v2": integrated_output, "output_vrms": math.sqrt(integrated_output),
                       "input_v2": integrated_input, "input_vrms": math.sqrt(integrated_input),
                       "expected_input_v2": predicted_input,
                       "expected_output_v2": predicted_input * gain2},
        "contributors": {"shares_pct": shares, "sum_pct": sum(shares.values()),
                         "ngspice_total_v2": run.totals["all"]},
    }


def ratio(measured, expected):
    return measured / expected if expected else math.inf


def format_report(result):
    bench, op = result["bench"], result["operating_point"]
    white, fc, slope = result["white"], result["corner"], result["slope"]
    total, parts = result["integrated"], result["contributors"]
    verdict = {True: "met", False: "MISS"}
    lines = [
        f"{result['run']['command']} (commit {result['run']['commit']})",
        f"{bench['device']} W {bench['w_um']:g} um L {bench['l_um']:g} um at {bench['id_a']:.3g} A, "
        f"{bench['corner']}, sweep {bench['sweep_hz'][0]:g} Hz to {bench['sweep_hz'][1]:.3g} Hz",
        f"VGS {op['vgs_v']:.4f} V, |VDS| {op['vds_v']:.3f} V, gm {op['gm_s']:.4g} S, gm/ID {op['gm_id']:.2f}, "
        f"Rout {op['rout_ohm']:.4g} ohm, n {op['n']:.3f}",
        "",
        "| line | measured | compared with | ratio |",
        "|---|---|---|---|",
        f"| white level | {white['measured_v2_hz']:.4g} V^2/Hz ({white['plateau_hz'][0]:.3g} Hz to "
        f"{white['plateau_hz'][1]:.3g} Hz) | 4kT gamma gm Rout^2, EKV gamma {white['gamma_ekv']:.3f}: "
        f"{white['ekv_v2_hz']:.4g} | {ratio(white['measured_v2_hz'], white['ekv_v2_hz']):.3f} |",
        f"| | | effective gamma {white['gamma_effective']:.3f}: {white['effective_v2_hz']:.4g} | "
        f"{ratio(white['measured_v2_hz'], white['effective_v2_hz']):.3f} |",
        f"| flicker corner | {fc['measured_hz']:.4g} Hz | K_vg {fc['k_vg_v2_um2']:.3g} V^2 um^2, e "
        f"{fc['e']:.3f}: {fc['expected_hz']:.4g} Hz | {ratio(fc['measured_hz'], fc['expected_hz']):.3f} |",
        f"| slope below {slope['fit_below_hz']:.3g} Hz | {slope['measured_db_dec']:.2f} dB/dec | "
        f"-10 dB/dec within {SLOPE_TOLERANCE_DB:g}: {verdict[slope['ideal_met']]} | |",
        f"| | | -10 e with the kit's ef {slope['kit_ef']:g}: {slope['kit_db_dec']:.2f} dB/dec, "
        f"{verdict[slope['kit_met']]} | |",
        f"| integrated output, {total['band_hz'][0]:g} Hz to {total['band_hz'][1]:g} Hz | "
        f"{total['output_vrms']:.4g} V rms | flicker with e plus white, times the gain: "
        f"{math.sqrt(total['expected_output_v2']):.4g} V rms | "
        f"{ratio(total['output_v2'], total['expected_output_v2']):.3f} |",
        f"| integrated input | {total['input_vrms']:.4g} V rms | flicker with e plus white: "
        f"{math.sqrt(total['expected_input_v2']):.4g} V rms | "
        f"{ratio(total['input_v2'], total['expected_input_v2']):.3f} |",
        "",
        "contributors, " + ", ".join(f"{name} {share:.1f}%" for name, share in
                                     sorted(parts["shares_pct"].items(), key=lambda item: -item[1])
                                     if share >= 0.05) + f"; sum {parts['sum_pct']:.1f}%",
    ]
    return "\n".join(lines)


def plot(run, result, target):
    from domlet import plots
    plots.plot_noise(run, result, target)


def noise_command(device_name, width, length, current, band, corner_name="tt", build=BUILD,
                  summary=None, out=None, command="domlet noise"):
    bench = make_bench(device_name, width, length, current, corner_name)
    if not START < band <= TOP:
        raise NoiseError(f"the band edge must lie above {START:g} Hz and at most {TOP:g} Hz, got {band:g} Hz")
    folder = Path(build) / "noise" / bench.tag
    run = measure(bench, band, folder, model_load(bench, build))
    summary = summary or kit.ROOT / "data" / "char" / bench.device.name / "summary.json"
    result = report(run, summary)
    result["run"] = {"command": command, "commit": kit.commit()}
    target = Path(out or Path(build) / "noise") / bench.tag
    write_report(target, result, format_report(result))
    plot(run, result, target.with_suffix(".png"))
    return run, result, target


def write_report(target, result, text):
    target.parent.mkdir(parents=True, exist_ok=True)
    target.with_suffix(".json").write_text(json.dumps(result, indent=1) + "\n")
    target.with_suffix(".txt").write_text(text + "\n")


# sweeps

def input_flicker_1hz(run):
    """Input-referred flicker density at 1 Hz: the flicker generator's share of the input density."""
    at = int(np.argmin(np.abs(np.log(run.frequency / START))))
    if abs(run.frequency[at] - START) > 1e-6:
        raise NoiseError("the sweep has no point at 1 Hz")
    return float(run.input[at] * run.generators["1overf"][at] / run.output[at])


def bias_spread(levels):
    """Largest distance of the levels from their median, in dB."""
    values = np.array(levels, dtype=float)
    if values.size < 2 or np.any(values <= 0):
        raise NoiseError("the bias sweep needs two or more positive levels")
    decibels = 10 * np.log10(values / np.median(values))
    return float(np.max(np.abs(decibels)))


def area_slope(areas, levels):
    """Slope and rms residual of log level against log area."""
    x = np.log10(np.array(areas, dtype=float))
    y = np.log10(np.array(levels, dtype=float))
    if x.size < 3 or np.ptp(x) == 0:
        raise NoiseError("the size sweep needs three or more distinct areas")
    slope, intercept = np.polyfit(x, y, 1)
    residual = float(np.sqrt(np.mean((y - (slope * x + intercept)) ** 2)))
    return float(slope), residual


# a figure on a limit meets it, also where the subtraction leaves a rounding error
ROUNDING = 1e-9


def bias_met(spread):
    return spread <= BIAS_SPREAD_DB + ROUNDING


def size_met(slope):
    return abs(slope + 1) <= SIZE_TOLERANCE + ROUNDING


def slope_met(slope, ideal):
    return abs(slope - ideal) <= SLOPE_TOLERANCE_DB + ROUNDING


BIAS_FACTORS = (0.1, 0.316, 1.0, 3.16, 10.0)
SIZE_FACTORS = ((0.25, 1.0), (1.0, 1.0), (4.0, 1.0), (1.0, 0.25), (1.0, 4.0))


def sweep_command(kind, device_name, width, length, current, band, corner_name="tt", build=BUILD, out=None,
                  command="domlet noise"):
    base = make_bench(device_name, width, length, current, corner_name)
    if kind == "bias":
        benches = [make_bench(device_name, width, length, current * factor, corner_name)
                   for factor in BIAS_FACTORS]
    elif kind == "size":
        benches = [make_bench(device_name, width * w, length * l, current, corner_name)
                   for w, l in SIZE_FACTORS]
    else:
        raise NoiseError(f"unknown sweep {kind!r}; the sweeps are bias and size")
    load = model_load(base, build)
    points = []
    for bench in benches:
        run = measure(bench, band, Path(build) / "noise" / f"{base.tag}_{kind}" / bench.tag, load, START)
        points.append({"w_um": bench.width, "l_um": bench.length, "id_a": bench.current,
                       "input_flicker_1hz_v2_hz": input_flicker_1hz(run)})
    levels = [point["input_flicker_1hz_v2_hz"] for point in points]
    if kind == "bias":
        spread = bias_spread(levels)
        result = {"points": points, "spread_db": spread, "limit_db": BIAS_SPREAD_DB,
                  "met": bias_met(spread)}
    else:
        slope, residual = area_slope([p["w_um"] * p["l_um"] for p in points], levels)
        result = {"points": points, "slope": slope, "residual_dec": residual, "ideal": -1.0,
                  "tolerance": SIZE_TOLERANCE, "met": size_met(slope)}
    result["bench"] = {"device": base.device.name, "w_um": base.width, "l_um": base.length,
                       "id_a": base.current, "corner": base.corner.name, "sweep": kind}
    result["run"] = {"command": command, "commit": kit.commit()}
    target = Path(out or Path(build) / "noise") / f"{base.tag}_{kind}"
    write_report(target, result, format_sweep(result))
    from domlet import plots
    plots.plot_noise_sweep(result, target.with_suffix(".png"))
    return result, target


def format_sweep(result):
    bench = result["bench"]
    lines = [f"{result['run']['command']} (commit {result['run']['commit']})",
             f"{bench['device']} {bench['sweep']} sweep from W {bench['w_um']:g} um L {bench['l_um']:g} um "
             f"at {bench['id_a']:.3g} A, {bench['corner']}", "",
             "| W (um) | L (um) | ID (A) | input 1/f density at 1 Hz (V^2/Hz) |", "|---|---|---|---|"]
    lines += [f"| {p['w_um']:g} | {p['l_um']:g} | {p['id_a']:.3g} | {p['input_flicker_1hz_v2_hz']:.4g} |"
              for p in result["points"]]
    verdict = "met" if result["met"] else "MISS"
    if bench["sweep"] == "bias":
        lines.append(f"\nlargest distance from the median {result['spread_db']:.2f} dB, "
                     f"within {result['limit_db']:g} dB: {verdict}")
    else:
        lines.append(f"\nslope against W L {result['slope']:.3f}, rms residual {result['residual_dec']:.3f} dec, "
                     f"-1 within {result['tolerance']:g}: {verdict}")
    return "\n".join(lines)


# noise data for char

def device_point(device, length, current, corner, folder, load, width=5.0):
    """Effective gamma, K_vg (V^2 um^2) and e of one device at one bias, from the noise generators."""
    bench = Bench(device, width, length, current, corner)
    vgs, gm_id_max = solve_gate(bench, folder, load)
    run = noise_run(bench, 10.0, Path(folder), load, vgs, gm_id_max, START)
    thermal = run.generators["id"][0]
    gamma = thermal * run.gds ** 2 / (4 * BOLTZMANN * bench.temperature * run.gm)
    flicker = run.generators["1overf"]
    keep = run.frequency <= 100.0
    slope = np.polyfit(np.log10(run.frequency[keep]), np.log10(flicker[keep]), 1)[0]
    return {"gm_id": run.gm / current, "id": current, "vgs": vgs, "gamma": float(gamma),
            "k_vg": input_flicker_1hz(run) * width * length, "e": float(-slope)}
