"""Sizing of the synapse from the characterisation and matching data and a use profile."""

import json
import math
import sys
from pathlib import Path

import numpy as np

from domlet import char, kit, physics, schematic, size, spice

DESIGN = kit.ROOT / "designs" / "dpi_synapse"
USES = DESIGN / "uses"
DEFAULT_PROFILE = "sensor-hub"
BENCHES = kit.ROOT / "benches"
sys.path.insert(0, str(BENCHES))
import synapse_bias  # noqa: E402

SizeError = size.SizeError

# The sign-off runs ngspice with these settings in its .spiceinit, and without the first ngspice
# reads the kit's cards for a device of two fingers differently. The sizing's runs use them too, so
# that they predict what is signed off.
SIGNOFF_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")


class Runner(size.Runner):
    """The sizing's runs, with the sign-off's ngspice settings."""

    init = SIGNOFF_INIT


# Structure of the cell from the design study in the synapse notes, which the steps keep: the
# pair's threshold side, the trickle, the transmission gate that puts vsyn on the pair's inner
# node (two fingers each, vsyn on the inner strip), the weight device and its three switches,
# and the threshold node's decoupling capacitor.
FIXED = {
    "pair_threshold": {"device": "nfet_01v8_lvt", "w": 100.0, "l": 0.25},
    "trickle": {"device": "nfet_01v8_lvt", "w": 0.42, "l": 20.0, "units": 4},
    "gate_n": {"device": "nfet_01v8", "w": 0.84, "l": 0.15, "fingers": 2},
    "gate_p": {"device": "pfet_01v8", "w": 4.2, "l": 0.5, "fingers": 2},
    "inverter_n": {"device": "nfet_01v8", "w": 0.42, "l": 0.15},
    "inverter_p": {"device": "pfet_01v8", "w": 0.42, "l": 0.15},
    "weight": {"device": "nfet_01v8_lvt", "w": 160.0, "l": 1.0},
    "switch": {"device": "nfet_01v8", "w": 16.8, "l": 0.15, "units": 3},
    "threshold_cap": {"device": "nfet_01v8_lvt", "w": 10.0, "l": 10.0},
}
# the sized devices: kind, length and fingers; the steps choose the width
OUTPUT = {"device": "pfet_01v8", "l": 0.5, "fingers": 2}
TAU = {"device": "pfet_01v8_hvt", "l": 4.0, "fingers": 2}
INPUT = {"device": "nfet_01v8_lvt", "l": 0.5}
CAP_N, CAP_P = "nfet_01v8_lvt", "pfet_01v8_lvt"
ORDER = ["pair_threshold", "pair_input", "trickle", "gate_n", "gate_p", "inverter_n", "inverter_p", "weight",
         "switch", "tau", "capacitor", "capacitor_p", "threshold_cap", "output", "bias"]
WIDTH_GRID = 0.05
THRESHOLD_STEP = 1e-12

PROFILE_KEYS = {
    "": {"supply_v", "corners", "rates_hz", "widths_s", "budgets", "choices"},
    "budgets": {"decay_time_ms", "mean_output_na", "linearity", "output_mismatch", "idle_output_pa",
                "quiescent_na", "area_um2", "vsyn_leak_share"},
    "choices": {"decay_time_ms", "weight_ua", "diodes", "tau_leak_share", "tau_step_pa", "swing_na",
                "threshold_start_pa", "threshold_runs", "output_doublings"},
}


# the profile

def load_profile(name_or_path):
    profile, path = size.read_profile(name_or_path, USES, PROFILE_KEYS)
    if "tt" not in profile["corners"]:
        raise SizeError(f"{path}: the corners must hold tt, where the threshold is tuned")
    budgets, choices = profile["budgets"], profile["choices"]
    if sorted(profile["rates_hz"]) != [10, 20, 50, 100]:
        raise SizeError(f"{path}: rates_hz must be the response bench's 10, 20, 50 and 100 Hz")
    if len(profile["widths_s"]) != 2 or not all(0 < width < 1e-6 for width in profile["widths_s"]):
        raise SizeError(f"{path}: widths_s must be two pulse widths under 1 us")
    low, high = budgets["decay_time_ms"]
    if not low < choices["decay_time_ms"] < high:
        raise SizeError(f"budget decay_time_ms: the chosen {choices['decay_time_ms']} ms lies outside {low} ms to {high} ms")
    if not 0 < choices["tau_leak_share"] <= budgets["vsyn_leak_share"]:
        raise SizeError(f"budget vsyn_leak_share: the chosen share {choices['tau_leak_share']} exceeds "
                        f"{budgets['vsyn_leak_share']}")
    return profile


def targets(profile_name, out=None):
    folder = Path(out) if out else (DESIGN if profile_name == DEFAULT_PROFILE else DESIGN / "sized" / profile_name)
    return folder / "sizes.toml", folder / "sizing.json"


# device data

def slope_factor(device, corner, length):
    process = kit.corner(corner).section
    lengths = size.summary(device)["char"]["corners"][process]
    return lengths[size.nearest_length(lengths, length)]["n"]


def single_sigma_v(device, area):
    """sigma of one device's threshold, from the pair's A_VT of the match section."""
    return size.summary(device)["match"]["avt"] / math.sqrt(2 * area)


def table(device, corner, length):
    """VGS (magnitude), ID/W and Cgg/W of a device at its table's lowest VDS and its saturated VDS."""
    process = kit.corner(corner).section
    lengths = size.summary(device)["char"]["corners"][process]
    tag = size.nearest_length(lengths, length)
    return char.read_table(char.DATA / device / f"{process}_{char.length_tag(float(tag))}.csv"), float(tag)


def gate_level(device, corner, width, length, current):
    """VGS (magnitude) at which a device carries a current in saturation, from the tt/ss/ff table."""
    rows, _ = table(device, corner, length)
    keep = np.isclose(rows["vds"], 0.6)
    return float(np.interp(math.log(current / width), np.log(rows["id_w"][keep]), rows["vgs"][keep]))


def cap_per_area(device, corner, vgs):
    """Gate capacitance per um^2 at VGS (magnitude), at the longest characterised length."""
    process = kit.corner(corner).section
    lengths = size.summary(device)["char"]["corners"][process]
    length = max(map(float, lengths))
    rows, length = table(device, corner, length)
    keep = np.isclose(rows["vds"], rows["vds"].min())
    return np.interp(vgs, rows["vgs"][keep], rows["cgg_w"][keep] / length)


def gate_cap(device, corner, width, length, vgs):
    rows, _ = table(device, corner, length)
    keep = np.isclose(rows["vds"], 0.6)
    return float(np.interp(vgs, rows["vgs"][keep], rows["cgg_w"][keep])) * width


def swing(profile, sizes, corner):
    """vsyn's levels from the output's smallest to its largest current."""
    supply = profile["supply_v"]
    low, high = profile["choices"]["swing_na"]
    output = sizes["output"]
    return (supply - gate_level(output["device"], corner, output["w"], output["l"], high * 1e-9),
            supply - gate_level(output["device"], corner, output["w"], output["l"], low * 1e-9))


def tidy(value):
    """A value as six digits write it, so that sizes.toml reads 4e-11 and not 4.0000000000000004e-11."""
    return float(f"{value:.6g}")


def round_width(area, length, fingers=1):
    return tidy(max(0.42 * fingers, math.ceil(area / length / (WIDTH_GRID * fingers) - 1e-9) * WIDTH_GRID * fingers))


# the steps

def loads(runner, entry, sections):
    """Whether the kit's model bins load a device of this size at every process section."""
    fingers = entry.get("fingers", 1)
    for section in sections:
        name = f"loads_{entry['device']}_{entry['w']:g}_{entry['l']:g}_{section}"
        lines = [f"* size synapse: does the kit load {entry['device']} {entry['w']:g} x {entry['l']:g} um "
                 f"in {fingers} fingers at {section}", runner.header(section), "Vdd vdd 0 1.2",
                 f"Xdut vdd vdd 0 0 sky130_fd_pr__{entry['device']} W={entry['w']:g} L={entry['l']:g} nf={fingers}",
                 ".control", "set num_threads=1", "op", "let loaded = v(vdd)", "print loaded", ".endc", ".end", ""]
        try:
            runner.run(name, "\n".join(lines), ["loaded"])
        except spice.SpiceError:
            # a bin whose card fails BSIM's parameter check is no size to draw; any other failure stops
            if "Fatal error: detected during BSIM" in (runner.folder / name / "deck.log").read_text():
                return False
            raise
    return True


def loadable_width(runner, entry, width, sections):
    """The least width from this one up, on the grid, whose model bin loads; the kit's hvt pfet
    cards carry a negative pclm in some bins."""
    step = WIDTH_GRID * entry.get("fingers", 1)
    for index in range(40):
        trial = dict(entry, w=tidy(width + index * step))
        if loads(runner, trial, sections):
            return trial["w"]
    raise SizeError(f"no width of {entry['device']} from {width:g} um to {width + 39 * step:g} um at L "
                    f"{entry['l']:g} um loads at {', '.join(sections)}")


def step_mismatch(profile, sizes, runner, say):
    """Each of the output, the time-constant device and the pair takes an equal share of the budget.

    Each shifts the output by its threshold over n UT of the device that carries it, and the
    shares add as variances; the estimate leaves out the charge that the pulses couple onto
    vsyn, which no threshold moves, so it bounds the mismatch from above.
    """
    cold = min(profile["corners"], key=lambda name: kit.corner(name).temp)
    ut = size.thermal_voltage(cold)
    share = profile["budgets"]["output_mismatch"] / math.sqrt(3)
    sections = sorted({kit.corner(name).section for name in profile["corners"]})
    picked = {}
    for block, entry in (("output", OUTPUT), ("tau", TAU)):
        n = slope_factor(entry["device"], cold, entry["l"])
        area = (size.summary(entry["device"])["match"]["avt"] / (share * n * ut)) ** 2 / 2
        width = loadable_width(runner, entry, round_width(area, entry["l"], entry["fingers"]), sections)
        sizes[block] = {"device": entry["device"], "w": width, "l": entry["l"], "fingers": entry["fingers"]}
        picked[block] = single_sigma_v(entry["device"], width * entry["l"]) / (n * ut)
    threshold = FIXED["pair_threshold"]
    n = slope_factor(INPUT["device"], cold, INPUT["l"])
    room = (share * n * ut) ** 2 - single_sigma_v(threshold["device"], threshold["w"] * threshold["l"]) ** 2
    if room <= 0:
        raise SizeError("budget output_mismatch: the pair's threshold device alone takes its share")
    area = size.summary(INPUT["device"])["match"]["avt"] ** 2 / (2 * room)
    width = loadable_width(runner, dict(INPUT), round_width(area, INPUT["l"]), sections)
    sizes["pair_input"] = {"device": INPUT["device"], "w": width, "l": INPUT["l"]}
    pair = math.hypot(single_sigma_v(INPUT["device"], width * INPUT["l"]),
                      single_sigma_v(threshold["device"], threshold["w"] * threshold["l"]))
    picked["pair"] = pair / (n * ut)
    total = math.sqrt(sum(value ** 2 for value in picked.values()))
    say("mismatch", f"sigma/mean {profile['budgets']['output_mismatch']:g} at {cold}, a share of "
        f"{100 * share:.2f}% for each of three",
        "A_VT of the match sections, n of the char tables at " + cold,
        f"output {sizes['output']['w']:g} x {OUTPUT['l']:g} um, time constant {sizes['tau']['w']:g} x {TAU['l']:g} um, "
        f"pair input {width:g} x {INPUT['l']:g} um; estimate {100 * total:.2f}% at {cold}")
    return {"cold": cold, "shares": picked, "estimate": total}


def hot_checks(profile):
    """The places at the hottest temperature, with their process section: the hot corner and the
    fast and hot crossing."""
    hottest = max(kit.corner(name).temp for name in profile["corners"])
    return [(name, kit.corner(corner).section, hottest) for name, corner, temp in places(profile)
            if (kit.corner(corner).temp if temp is None else temp) == hottest]


def places(profile):
    """The corners, then the crossings of process and temperature: the slow corner at the coldest
    temperature and the fast one at the hottest, as (name, corner, temperature or None)."""
    found = [(name, name, None) for name in profile["corners"]]
    sections = {kit.corner(name).section for name in profile["corners"]}
    temps = [kit.corner(name).temp for name in profile["corners"]]
    for section, temp in (("ss", min(temps)), ("ff", max(temps))):
        if section in sections and not any(kit.corner(name).section == section and kit.corner(name).temp == temp
                                           for name in profile["corners"]):
            found.append((f"{section}_{temp:g}C", section, temp))
    return found


class SpreadError(SizeError):
    pass


def leak_deck(runner, section, temp, devices, level, supply):
    """Each device that has a diffusion on vsyn, at rest, with its own source on that diffusion."""
    lines = [f"* size synapse: leakage into vsyn at {section} {temp:g} C, vsyn at {level:.3f} V",
             runner.header(section), f".temp {temp:g}", ".option gmin=1e-15 abstol=1e-16",
             f"Vdd vdd 0 {supply:g}", f"Vsyn vsyn 0 {level:.4f}", f"Vnm nm 0 {level:.4f}"]
    names = []
    rest = {"pre": "0", "vss": "0", "preb": "vdd", "vtau": "vdd", "vdd": "vdd", "nm": "nm"}
    for name, nets, rest_of_line in devices:
        d, g, s, b = nets
        own = f"vsyn_{name}"
        d, s = (own if net == "vsyn" else rest.get(net, net) for net in (d, s))
        lines.append(f"V{name} vsyn {own} 0")
        lines.append(f"{name} {d} {rest.get(g, g)} {s} {rest.get(b, b)} {rest_of_line}")
        names.append(name)
    prints = [f"i_{name.lower()}" for name in names]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let i_{name.lower()} = 1e12 * i(v{name.lower()})" for name in names]
    lines += [f"print {' '.join(prints)}", ".endc", ".end", ""]
    return "\n".join(lines), prints


def vsyn_devices(sizes):
    """Device lines of the synapse whose drain or source lies on vsyn: name, nets and the rest."""
    found = []
    for line in schematic.subcircuit("dpi_synapse", sizes).split("\n"):
        if not line.startswith("X"):
            continue
        words = line.split()
        if "vsyn" in (words[1], words[3]):
            found.append((words[0], words[1:5], " ".join(words[5:])))
    if not found:
        raise SizeError("no device of the synapse has a diffusion on vsyn")
    return found


def step_leak(profile, sizes, runner, say):
    supply = profile["supply_v"]
    choices = profile["choices"]
    devices = vsyn_devices(sizes)
    jobs, keys = [], []
    low, high = swing(profile, sizes, "tt")
    for name, section, temp in hot_checks(profile):
        for where, level in (("low", low), ("high", high), ("rest", supply - 0.005)):
            deck, prints = leak_deck(runner, section, temp, devices, level, supply)
            jobs.append((f"leak_{name}_{where}", deck, prints))
            keys.append((name, where))
    found = runner.many(jobs)
    sums = {key: sum(abs(value) for value in result.values()) for key, result in zip(keys, found)}
    worst_key = max(sums, key=sums.get)
    worst = sums[worst_key]
    per_device = {name: value for name, value in found[keys.index(worst_key)].items()}
    step = choices["tau_step_pa"]
    tau_pa = math.ceil(worst / choices["tau_leak_share"] / step - 1e-9) * step
    say("leakage on vsyn", f"at most {100 * profile['budgets']['vsyn_leak_share']:g}% of I_tau at the hot corners; "
        f"sized for {100 * choices['tau_leak_share']:g}%",
        f"an op of each device with a diffusion on vsyn ({', '.join(name for name, _, _ in devices)}) at "
        + ", ".join(name for name, _, _ in hot_checks(profile)),
        f"worst sum {worst:.3f} pA at {worst_key[0]} with vsyn {worst_key[1]}; I_tau {tau_pa:g} pA a device")
    return {"worst_pa": worst, "where": list(worst_key), "devices_pa": per_device, "by_check": {
        f"{name}/{where}": value for (name, where), value in sums.items()}, "tau_pa": tau_pa}


def capacitance(profile, sizes, corner):
    """The gate capacitance on vsyn (F) at the middle of its swing, and its spread over the swing."""
    supply = profile["supply_v"]
    low, high = swing(profile, sizes, corner)
    levels = np.linspace(low, high, 21)
    total = np.zeros_like(levels)
    for block, device, to_vdd in (("capacitor", CAP_N, False), ("capacitor_p", CAP_P, True)):
        entry = sizes[block]
        total += cap_per_area(device, corner, supply - levels if to_vdd else levels) * entry["w"] * entry["l"]
    return float(np.mean(total)) + other_gates(profile, sizes, corner), float(np.ptp(total) / np.mean(total))


def other_gates(profile, sizes, corner):
    """The output's and the pair input's gate capacitance on vsyn at the middle of its swing."""
    middle = sum(swing(profile, sizes, corner)) / 2
    output, pair = sizes["output"], sizes["pair_input"]
    return (gate_cap(output["device"], corner, output["w"], output["l"], profile["supply_v"] - middle)
            + gate_cap(pair["device"], corner, pair["w"], pair["l"], middle))


def step_capacitor(profile, sizes, tau_pa, say):
    """The nfet and pfet capacitor areas in the ratio that flattens C(V) over vsyn's swing at tt."""
    supply = profile["supply_v"]
    low, high = swing(profile, sizes, "tt")
    levels = np.linspace(low, high, 21)
    per_n = cap_per_area(CAP_N, "tt", levels)
    per_p = cap_per_area(CAP_P, "tt", supply - levels)
    ratios = np.round(np.arange(0.0, 1.0001, 0.01), 2)
    spreads = [float(np.ptp(per_n + ratio * per_p) / np.mean(per_n + ratio * per_p)) for ratio in ratios]
    ratio = float(ratios[int(np.argmin(spreads))])
    kappa = 1 / slope_factor(OUTPUT["device"], "tt", OUTPUT["l"])
    wanted = profile["choices"]["decay_time_ms"] * 1e-3 * kappa * tau_pa * 1e-12 / size.thermal_voltage("tt")
    # the capacitors take what the output's and the pair's gates leave, at the middle of the swing
    others = other_gates(profile, sizes, "tt")
    area_n = (wanted - others) / float(np.mean(per_n + ratio * per_p))
    if area_n <= 0:
        raise SizeError("budget decay_time_ms: the output's and the pair's gates alone exceed the capacitance")
    if ratio == 0:
        raise SizeError("the C(V) tables give the pfet capacitor no share; the template draws one")
    side_n = size.round_up(math.sqrt(area_n))
    side_p = size.round_up(math.sqrt(ratio * area_n))
    sizes["capacitor"] = {"device": CAP_N, "w": side_n, "l": side_n}
    sizes["capacitor_p"] = {"device": CAP_P, "w": side_p, "l": side_p}
    made, spread = capacitance(profile, sizes, "tt")
    say("capacitor", f"decay time {profile['choices']['decay_time_ms']:g} ms at tt: C = tau kappa I_tau / UT = "
        f"{1e15 * wanted:.0f} fF",
        f"C(V) tables of {CAP_N} and {CAP_P} over vsyn {low:.3f} V to {high:.3f} V at tt; kappa {kappa:.3f} of "
        f"{OUTPUT['device']}",
        f"{CAP_N} {side_n:g} x {side_n:g} um and {CAP_P} {side_p:g} x {side_p:g} um (area ratio {ratio:.2f}, "
        f"C(V) spread {100 * spread:.1f}%), {1e15 * made:.0f} fF on vsyn with the gates")
    return {"ratio": ratio, "wanted_ff": 1e15 * wanted, "made_ff": 1e15 * made, "spread": spread}


# runs of the benches

# the response bench of each pulse width, whose pulse count checks are written for that width
RESPONSE_BENCHES = {137e-9: "syn_response", 274e-9: "syn_response_wide"}


def bench_deck(runner, bench, corner, sizes, temp=None):
    """A bench of the synapse with the sizing's subcircuit and bias branches, at a corner."""
    text = synapse_bias.rewrite((BENCHES / f"{bench}.sp").read_text(), synapse_bias.block(sizes))
    title, rest = text.split("\n", 1)
    heat = kit.corner(corner).temp if temp is None else temp
    return "\n".join([title, runner.header(kit.corner(corner).section), f".temp {heat:g}", ".param vdd=1.2",
                      schematic.subcircuit("dpi_synapse", sizes), rest])


def response_bench(width):
    for known, bench in RESPONSE_BENCHES.items():
        if math.isclose(width, known, rel_tol=1e-6):
            return bench
    raise SizeError(f"no response bench for pulses of {width:g} s; the benches are written for "
                    f"{', '.join(f'{value:g} s' for value in RESPONSE_BENCHES)}")


def response_jobs(runner, profile, sizes, where, tag):
    jobs, keys = [], []
    for name, corner, temp in where:
        for width in profile["widths_s"]:
            jobs.append((f"response_{tag}_{name}_{round(width * 1e9)}ns",
                         bench_deck(runner, response_bench(width), corner, sizes, temp=temp),
                         ["iout_na", "linearity_pct", "iout_10hz_na", "iout_20hz_na", "iout_50hz_na"]))
            keys.append((name, width))
    return jobs, keys


def step_threshold(profile, sizes, runner, say):
    """The threshold reference that puts the 100 Hz means of both widths in the middle of their window.

    A first run at tt finds how the mean follows the reference (a power law, fitted in log);
    runs at every corner and crossing then give the spread, and the reference is scaled so that the least
    and the largest mean of both widths stand equally far inside the window, in log.
    """
    choices, budgets = profile["choices"], profile["budgets"]
    low, high = budgets["mean_output_na"]
    narrow = min(profile["widths_s"])
    tried = []

    def at_tt(reference):
        sizes["bias"]["threshold_a"] = reference
        found = runner.run(f"threshold_{len(tried) + 1}", bench_deck(runner, response_bench(narrow), "tt", sizes),
                           ["iout_na"])["iout_na"]
        tried.append((reference, found))
        return found

    first = choices["threshold_start_pa"] * 1e-12
    at_tt(first)
    at_tt(first * 2)
    (r1, m1), (r2, m2) = tried
    if m1 <= 0 or m2 <= 0:
        raise SizeError(f"the response bench read no positive mean at tt ({m1:.3g} nA, {m2:.3g} nA)")
    power = math.log(m2 / m1) / math.log(r2 / r1)
    if not 0.2 < power < 2:
        raise SizeError(f"the 100 Hz mean follows the threshold reference with a power of {power:.2f}, "
                        f"outside 0.2 to 2: the pair does not steer the output")
    # the first reference of the corner runs puts the narrow pulses' mean at tt where the second
    # tuning run put it at twice the first reference, scaled to the window's lower quarter in log
    reference = tidy(round(r2 * (low * (high / low) ** 0.25 / m2) ** (1 / power) / THRESHOLD_STEP) * THRESHOLD_STEP)
    sizes["bias"]["threshold_a"] = reference
    for batch in range(choices["threshold_runs"]):
        jobs, keys = response_jobs(runner, profile, sizes, places(profile), f"t{batch + 1}")
        means = dict(zip(keys, (result["iout_na"] for result in runner.many(jobs))))
        least, most = min(means.values()), max(means.values())
        if most / least > high / low:
            where = [f"{name} {round(width * 1e9)} ns" for (name, width), value in means.items() if value in (least, most)]
            raise SpreadError(f"budget mean_output_na: the means spread from {least:.3f} nA to {most:.3f} nA "
                              f"({' and '.join(where)}), more than the window of {low:g} nA to {high:g} nA")
        scale = math.sqrt(low * high / (least * most)) ** (1 / power)
        reference = tidy(max(THRESHOLD_STEP, round(reference * scale / THRESHOLD_STEP) * THRESHOLD_STEP))
        sizes["bias"]["threshold_a"] = reference
        tried.append((reference, None))
        if abs(scale - 1) < 0.01:
            break
    say("threshold", f"100 Hz means of {', '.join(f'{1e9 * width:g} ns' for width in profile['widths_s'])} pulses "
        f"centred in {low:g} nA to {high:g} nA",
        f"runs of the response bench: at tt, then at every corner and crossing ({len(tried)} references)",
        f"threshold reference {1e12 * reference:g} pA over {sizes['bias']['threshold_diodes']} diodes; the mean "
        f"follows it with a power of {power:.2f}")
    return {"power": power, "references_pa": [tidy(1e12 * value) for value, _ in tried]}


def step_output(profile, sizes, runner, tau_pa, say):
    """The output device's width, doubled from its mismatch width until the means fit the window.

    vthr is a pfet's VSG under vdd, which grows as it gets cold, and during a pulse the pair's
    common source follows vthr down until the weight device and its switches leave saturation at
    the slow and cold crossing. A wider output device (and its threshold copies) carries the same
    current at a smaller VSG, so it lifts vthr and vsyn together.
    """
    base = sizes["output"]["w"]
    tried = []
    for doubling in range(profile["choices"]["output_doublings"] + 1):
        sizes["output"]["w"] = loadable_width(runner, OUTPUT, tidy(base * 2 ** doubling),
                                              sorted({kit.corner(name).section for name in profile["corners"]}))
        cap = step_capacitor(profile, sizes, tau_pa, say)
        try:
            threshold = step_threshold(profile, sizes, runner, say)
        except SpreadError as error:
            tried.append(f"{sizes['output']['w']:g} um: {error}")
            continue
        say("output", "the means of both widths inside the window at every corner and crossing",
            "the threshold step's runs at each width", f"{OUTPUT['device']} {sizes['output']['w']:g} x {OUTPUT['l']:g} um "
            f"in {OUTPUT['fingers']} fingers" + (f", after {'; '.join(tried)}" if tried else ""))
        return cap, threshold, tried
    raise SizeError(tried[-1])


def quiescent_jobs(runner, profile, sizes):
    # a crossing runs at the corner of its process, with its own temperature
    checks = places(profile)
    jobs = [(f"quiescent_{name}", bench_deck(runner, "syn_quiescent", corner, sizes, temp=temp),
             ["idd_na", "idle_pa", "vsyn_drop_mv"]) for name, corner, temp in checks]
    return jobs, [name for name, _, _ in checks]


def area(sizes):
    """The gate and diffusion areas of the devices, a floor for the drawn cell."""
    total = 0.0
    for block, entry in sizes.items():
        if block == "bias":
            continue
        fingers = entry.get("fingers", 1)
        words = dict(word.split("=") for word in schematic.junctions(entry["w"], fingers).split())
        total += entry.get("units", 1) * (entry["w"] * entry["l"] + float(words["ad"]) + float(words["as"]))
    return total


def predict(profile, sizes, runner, mismatch, leak, cap):
    where = places(profile)
    jobs, keys = response_jobs(runner, profile, sizes, where, "final")
    quiet_jobs, quiet_keys = quiescent_jobs(runner, profile, sizes)
    found = runner.many(jobs + quiet_jobs)
    responses = dict(zip(keys, found[:len(jobs)]))
    quiet = dict(zip(quiet_keys, found[len(jobs):]))
    tau_a = sizes["bias"]["tau_a"] / sizes["bias"]["tau_diodes"]
    corners, crossings = {}, {}
    for name, corner, temp in where:
        c, spread = capacitance(profile, sizes, corner)
        kappa = 1 / slope_factor(OUTPUT["device"], corner, OUTPUT["l"])
        heat = kit.corner(corner).temp if temp is None else temp
        ut = physics.BOLTZMANN * (heat + 273.15) / physics.ELEMENTARY_CHARGE
        means = {}
        for width in profile["widths_s"]:
            result = responses[(name, width)]
            means[f"{round(width * 1e9)}ns"] = {"10hz": result["iout_10hz_na"], "20hz": result["iout_20hz_na"],
                                                "50hz": result["iout_50hz_na"], "100hz": result["iout_na"],
                                                "linearity_pct": result["linearity_pct"]}
        figures = {
            "tau_ms": 1e3 * c * ut / (kappa * tau_a),
            "capacitance_ff": 1e15 * c, "cv_spread": spread, "kappa": kappa,
            "mean_output_na": means,
            "idle_output_pa": quiet[name]["idle_pa"], "quiescent_na": quiet[name]["idd_na"],
            "vsyn_drop_mv": quiet[name]["vsyn_drop_mv"],
            "output_mismatch": mismatch["estimate"] * size.thermal_voltage(mismatch["cold"]) / ut,
        }
        (corners if temp is None else crossings)[name] = figures
    return {"corners": corners, "crossings": crossings, "area_um2": area(sizes),
            "vsyn_leakage_pa": leak, "capacitor": cap,
            "output_mismatch_shares": mismatch["shares"]}


def check_budgets(profile, predictions):
    budgets = profile["budgets"]
    low, high = budgets["decay_time_ms"]
    # the crossings are held to the rows too, except the mismatch, which is sampled at the corners only
    for corner, figures in {**predictions["corners"], **predictions.get("crossings", {})}.items():
        if not low <= figures["tau_ms"] <= high:
            raise SizeError(f"budget decay_time_ms: {figures['tau_ms']:.2f} ms at {corner}, outside {low:g} ms to {high:g} ms")
        for width, means in figures["mean_output_na"].items():
            if means["linearity_pct"] > 100 * budgets["linearity"]:
                raise SizeError(f"budget linearity: {means['linearity_pct']:.2f}% at {corner} with {width} pulses, "
                                f"over {100 * budgets['linearity']:g}%")
            if not budgets["mean_output_na"][0] <= means["100hz"] <= budgets["mean_output_na"][1]:
                raise SizeError(f"budget mean_output_na: {means['100hz']:.3f} nA at {corner} with {width} pulses")
        if figures["idle_output_pa"] > budgets["idle_output_pa"]:
            raise SizeError(f"budget idle_output_pa: {figures['idle_output_pa']:.3f} pA at {corner}")
        if figures["quiescent_na"] > budgets["quiescent_na"]:
            raise SizeError(f"budget quiescent_na: {figures['quiescent_na']:.3f} nA at {corner}")
        if corner in predictions["corners"] and figures["output_mismatch"] > budgets["output_mismatch"]:
            raise SizeError(f"budget output_mismatch: {figures['output_mismatch']:.3f} at {corner}")
    if predictions["area_um2"] > budgets["area_um2"]:
        raise SizeError(f"budget area_um2: the devices alone take {predictions['area_um2']:.0f} um^2, over "
                        f"{budgets['area_um2']:g} um^2")


def sizes_text(sizes, command):
    lines = ["# Generated by domlet size synapse; regenerate with the command below, do not edit.",
             f"# {command}",
             "# Sizes in um, bias currents in A; the steps behind each are in the notes \"Sizing of the synapse\"."]
    for block in ORDER:
        lines += ["", f"[{block}]"]
        for key, value in sizes[block].items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
    return "\n".join(lines) + "\n"


def size_synapse(profile_name, build=size.BUILD, out=None, command=None, stream=None):
    stream = stream or sys.stdout
    profile = load_profile(profile_name)
    command = command or f"domlet size synapse --use {profile['name']}"
    say, progress = size.reporters(stream)

    runner = Runner(build, {"name": f"synapse-{profile['name']}"}, progress)
    choices = profile["choices"]
    sizes = {block: dict(entry) for block, entry in FIXED.items()}
    mismatch = step_mismatch(profile, sizes, runner, say)
    sizes["bias"] = {"weight_a": tidy(choices["weight_ua"] * 1e-6), "threshold_a": tidy(choices["threshold_start_pa"] * 1e-12),
                     "threshold_diodes": choices["diodes"], "tau_a": 0.0, "tau_diodes": choices["diodes"]}
    # the capacitors' diffusions lie on the supplies, so the leakage step runs with stand-ins
    sizes["capacitor"] = {"device": CAP_N, "w": 1.0, "l": 1.0}
    sizes["capacitor_p"] = {"device": CAP_P, "w": 1.0, "l": 1.0}
    leak = step_leak(profile, sizes, runner, say)
    sizes["bias"]["tau_a"] = tidy(leak["tau_pa"] * choices["diodes"] * 1e-12)
    cap, threshold, widened = step_output(profile, sizes, runner, leak["tau_pa"], say)
    threshold["output_widths_tried"] = widened
    sizes = {block: sizes[block] for block in ORDER}
    predictions = predict(profile, sizes, runner, mismatch, leak, cap)
    check_budgets(profile, predictions)
    sizing = {"profile": profile["name"], "command": command, "commit": kit.commit(), "runs": runner.count,
              "threshold": threshold, **predictions}
    sizes_path, sizing_path = targets(profile["name"], out)
    size.write_together([(sizes_path, sizes_text(sizes, command)),
                         (sizing_path, json.dumps(sizing, indent=1, sort_keys=True) + "\n")])
    stream.write(f"wrote {sizes_path} and {sizing_path} after {runner.count} ngspice runs\n")
    return sizes, sizing
