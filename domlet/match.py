"""Pair Monte Carlo of threshold and current-factor mismatch, and the Pelgrom fit."""

import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import stats

from domlet import kit, spice

SEEDS = tuple(range(1, 41))
SECTION = "tt_mm"
VDD = 1.2
VDS = 0.1
# VT is the gate voltage where ID = 100 nA W/L at VDS = 0.1 V
CONSTANT_CURRENT = 100e-9
# the sweep must rise at every step from this share of that current up
FLOOR_SHARE = 1e-3
GATE_STEP = 0.001
# beta from the slope of ID between these gate voltages, in the linear region
BETA_GATES = (1.0, 1.2)
NATIVE_L = 0.8
REFERENCE_AREA = 4.0
CONFIDENCE = 0.95
LAW_SLOPE = -0.5

BUILD = kit.ROOT / "build"


class MatchError(Exception):
    pass


def geometry(device, area):
    """W and L in um of a pair device of the given area: square for lvt, L 0.8 um for the native."""
    if not (isinstance(area, (int, float)) and math.isfinite(area) and area > 0):
        raise MatchError(f"an area must be a positive number of um^2, got {area!r}")
    if device.name == "nfet_03v3_nvt":
        return area / NATIVE_L, NATIVE_L
    side = math.sqrt(area)
    return side, side


def check_areas(device, areas):
    if len(areas) < 2:
        raise MatchError(f"the fit needs two or more areas, got {len(areas)}")
    if len(set(areas)) != len(areas):
        raise MatchError("the areas must differ from each other")
    for area in areas:
        kit.check_size(device.name, *geometry(device, area))


# deck and extraction

def gate_points(device):
    count = round((VDD - device.vgs_start) / GATE_STEP) + 1
    return device.vgs_start + GATE_STEP * np.arange(count)


def pair_deck(device, areas, load, seed=None, shifts=None):
    """One pair per area, each device on its own drain source, all gates on one sweep.

    shifts maps a device name (a0, b0, a1, ...) to a threshold shift in V, added to the
    kit's own delvto before the sweep.
    """
    sign = 1 if device.polarity == "n" else -1
    lines = [f"* match: {device.name} pairs of {', '.join(f'{a:g}' for a in areas)} um^2"
             + (f", seed {seed}" if seed is not None else ""), load]
    if seed is not None:
        lines.append(f".option seed={seed}")
    currents = []
    for index, area in enumerate(areas):
        width, length = geometry(device, area)
        for side in "ab":
            name = f"{side}{index}"
            lines.append(f"X{name} d{name} g 0 0 {device.model} W={width:.6g} L={length:.6g}")
            lines.append(f"Vd{name} d{name} 0 {sign * VDS:g}")
            currents.append(f"i(vd{name})")
    points = gate_points(device)
    lines += [f"Vg g 0 {sign * points[0]:g}", ".control", "set num_threads=1"]
    for name, shift in (shifts or {}).items():
        vector = f"@m.x{name}.{device.instance}[delvto]"
        lines += ["op", f"let shifted = {vector} + {shift!r}", f"alter {vector} = $&shifted"]
    lines += [f"dc Vg {sign * points[0]:g} {sign * points[-1]:g} {sign * GATE_STEP:g}",
              "set wr_vecnames", "set wr_singlescale", "option numdgt=9",
              f"wrdata pairs.txt v(g) {' '.join(currents)}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_pairs(path, device, areas):
    """Gate voltages and each device's drain current magnitude, keyed a0, b0, a1, ..."""
    points = gate_points(device)
    names = [f"{side}{index}" for index in range(len(areas)) for side in "ab"]
    columns = spice.read_columns(path, ["v(g)"] + [f"i(vd{name})" for name in names], len(points))
    sign = 1 if device.polarity == "n" else -1
    if not np.allclose(sign * np.array(columns["v(g)"]), points, atol=1e-6):
        raise MatchError(f"{path}: the gate sweep is not the planned one")
    return points, {name: np.abs(np.array(columns[f"i(vd{name})"])) for name in names}


def threshold(vgs, current, target):
    """Gate voltage where the current reaches target, by log interpolation.

    A standard-threshold pfet carries less than the simulator resolves over the first few
    hundred millivolts of the sweep, where its current is flat, so only the part of the
    sweep above FLOOR_SHARE of the target has to rise at every step.
    """
    floor = np.nonzero(current <= target * FLOOR_SHARE)[0]
    start = int(floor[-1]) + 1 if floor.size else 0
    rising = current[start:]
    if rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise MatchError("the drain current does not rise at every step of the gate sweep")
    if not current[0] < target < current[-1]:
        raise MatchError(f"the drain current never crosses {target:.3g} A in the gate sweep")
    if rising[0] >= target:
        raise MatchError(f"the drain current jumps from under {target * FLOOR_SHARE:.3g} A to "
                         f"{rising[0]:.3g} A in one step, past {target:.3g} A")
    return float(np.interp(math.log(target), np.log(rising), vgs[start:]))


def beta(vgs, current):
    """Current factor from the linear-region slope between the two strong-inversion gate voltages."""
    low, high = (int(np.argmin(np.abs(vgs - gate))) for gate in BETA_GATES)
    return float((current[high] - current[low]) / ((vgs[high] - vgs[low]) * VDS))


def pair_figures(device, areas, vgs, currents):
    """dVT (V) and dbeta/beta of each pair."""
    found = []
    for index, area in enumerate(areas):
        width, length = geometry(device, area)
        target = CONSTANT_CURRENT * width / length
        a, b = currents[f"a{index}"], currents[f"b{index}"]
        beta_a, beta_b = beta(vgs, a), beta(vgs, b)
        found.append({"dvt": threshold(vgs, a, target) - threshold(vgs, b, target),
                      "dbeta": (beta_a - beta_b) / ((beta_a + beta_b) / 2)})
    return found


# the fit

def fit_constant(areas, sigmas):
    """Constant A of sigma = A / sqrt(W L), fitted through the origin with weights 1/sigma^2."""
    x = 1.0 / np.sqrt(np.asarray(areas, dtype=float))
    sigma = np.asarray(sigmas, dtype=float)
    if x.size < 1 or x.size != sigma.size or np.any(sigma <= 0):
        raise MatchError("the fit needs a positive sigma for every area")
    weight = 1.0 / sigma ** 2
    return float(np.sum(weight * x * sigma) / np.sum(weight * x ** 2))


def interval(constant, areas, samples):
    """Two-sided interval of the constant from the sample variances' chi-square spread."""
    freedom = len(areas) * (samples - 1)
    tail = (1 - CONFIDENCE) / 2
    return (constant * math.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom)),
            constant * math.sqrt(freedom / stats.chi2.ppf(tail, freedom)))


def upper_bound(constant, areas, samples):
    """One-sided upper bound of the constant at the stated confidence."""
    freedom = len(areas) * (samples - 1)
    return constant * math.sqrt(freedom / stats.chi2.ppf(1 - CONFIDENCE, freedom))


def law(areas, sigmas, samples):
    """Slope of log sigma against log W L, its interval and the rms residual in decades.

    Each log sigma has the same variance, 1 / (2 (samples - 1)) in natural log, which is
    the same weighting as 1/sigma^2 on sigma itself.
    """
    x = np.log10(np.asarray(areas, dtype=float))
    y = np.log10(np.asarray(sigmas, dtype=float))
    if x.size < 2 or np.ptp(x) == 0:
        raise MatchError("the law needs two or more distinct areas")
    slope, intercept = np.polyfit(x, y, 1)
    spread = 1.0 / (math.log(10) * math.sqrt(2 * (samples - 1)))
    error = spread / math.sqrt(np.sum((x - x.mean()) ** 2))
    half = stats.norm.ppf(1 - (1 - CONFIDENCE) / 2) * error
    residual = float(np.sqrt(np.mean((y - (slope * x + intercept)) ** 2)))
    return {"slope": float(slope), "interval": (float(slope - half), float(slope + half)),
            "error": float(error), "residual_dec": residual}


def kit_pair_constant(device):
    """The kit's per-device constant times sqrt(2), in V um."""
    return math.sqrt(2) * kit.mismatch_constant(device.name)


# runs

def run_pairs(device, areas, deck, folder):
    """Runs one pair deck in its folder and returns each pair's dVT and dbeta/beta."""
    spice.run(deck, folder, "pairs")
    vgs, currents = read_pairs(Path(folder) / "pairs.txt", device, areas)
    try:
        return pair_figures(device, areas, vgs, currents)
    except MatchError as error:
        raise MatchError(f"{folder}: {error}") from None


def run_seeds(device, areas, build, seeds=SEEDS, jobs=None):
    load = f".include {kit.write_header(SECTION, Path(build) / 'models')}"
    folder = Path(build) / "match" / device.name
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(lambda seed: run_pairs(device, areas, pair_deck(device, areas, load, seed),
                                                    folder / f"seed{seed}"), seeds))


def analyse(device, areas, per_seed):
    samples = len(per_seed)
    rows = []
    for index, area in enumerate(areas):
        dvt = np.array([seed[index]["dvt"] for seed in per_seed])
        dbeta = np.array([seed[index]["dbeta"] for seed in per_seed])
        width, length = geometry(device, area)
        rows.append({"area_um2": area, "w_um": width, "l_um": length,
                     "sigma_dvt_v": float(np.std(dvt, ddof=1)), "mean_dvt_v": float(np.mean(dvt)),
                     "sigma_dbeta": float(np.std(dbeta, ddof=1)), "mean_dbeta": float(np.mean(dbeta))})
    sigmas = [row["sigma_dvt_v"] for row in rows]
    avt = fit_constant(areas, sigmas)
    low, high = interval(avt, areas, samples)
    kit_value = kit_pair_constant(device)
    result = {
        "device": device.name, "section": SECTION, "seeds": [1, samples] if samples else [],
        "samples": samples, "pairs": rows,
        "avt_v_um": avt, "avt_interval_v_um": [low, high],
        "kit_avt_v_um": kit_value, "kit_within": low <= kit_value <= high,
        "kit_parameter": device.mismatch,
    }
    beta_sigmas = [row["sigma_dbeta"] for row in rows]
    abeta = fit_constant(areas, beta_sigmas) if all(s > 0 for s in beta_sigmas) else 0.0
    result["abeta_um"] = abeta
    result["abeta_upper_um"] = upper_bound(abeta, areas, samples)
    if len(areas) >= 2:
        found = law(areas, sigmas, samples)
        result["law"] = dict(found, met=found["interval"][0] <= LAW_SLOPE <= found["interval"][1],
                             wrong_law_outside=not found["interval"][0] <= -1.0 <= found["interval"][1])
    return result


def format_result(result):
    lines = [f"{result['run']['command']} (commit {result['run']['commit']})"] if "run" in result else []
    lines += [f"{result['device']}: {result['samples']} runs of {result['section']}, seeds 1 to {result['samples']}",
             "", "| area (um^2) | W x L (um) | sigma dVT (mV) | mean dVT (mV) | sigma dbeta/beta (%) |",
             "|---|---|---|---|---|"]
    for row in result["pairs"]:
        lines.append(f"| {row['area_um2']:g} | {row['w_um']:.4g} x {row['l_um']:.4g} | "
                     f"{1e3 * row['sigma_dvt_v']:.3f} | {1e3 * row['mean_dvt_v']:+.3f} | "
                     f"{100 * row['sigma_dbeta']:.3f} |")
    low, high = result["avt_interval_v_um"]
    verdict = {True: "met", False: "MISS"}
    lines += ["",
              f"A_VT {1e3 * result['avt_v_um']:.3f} mV um, {100 * CONFIDENCE:g}% interval "
              f"{1e3 * low:.3f} to {1e3 * high:.3f} mV um",
              f"kit: sqrt(2) x {result['kit_parameter']} = {1e3 * result['kit_avt_v_um']:.3f} mV um, "
              f"inside the interval: {verdict[result['kit_within']]}",
              f"A_beta {100 * result['abeta_um']:.4f} %um, {100 * CONFIDENCE:g}% upper bound "
              f"{100 * result['abeta_upper_um']:.4f} %um (the kit models none)"]
    if "law" in result:
        found = result["law"]
        lines.append(f"law: slope of log sigma against log W L {found['slope']:.3f} "
                     f"({found['interval'][0]:.3f} to {found['interval'][1]:.3f}), rms residual "
                     f"{found['residual_dec']:.4f} dec; -0.5 inside: {verdict[found['met']]}; "
                     f"-1 outside: {'yes' if found['wrong_law_outside'] else 'NO'}")
    return "\n".join(lines)


def match_command(device_name, areas, build=BUILD, out=None, command="domlet match", jobs=None):
    device = kit.device(device_name)
    areas = [float(area) for area in areas]
    check_areas(device, areas)
    per_seed = run_seeds(device, areas, build, jobs=jobs)
    result = analyse(device, areas, per_seed)
    result["run"] = {"command": command, "commit": kit.commit()}
    target = Path(out or Path(build) / "match") / device.name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.with_suffix(".json").write_text(json.dumps(result, indent=1) + "\n")
    target.with_suffix(".txt").write_text(format_result(result) + "\n")
    from domlet import plots
    plots.plot_match(result, target.with_suffix(".png"))
    return result, target
