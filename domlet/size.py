"""Sizing of the neuron from the characterisation data and a use profile."""

import json
import math
import os
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from domlet import char, kit, physics, spice

DESIGN = kit.ROOT / "designs" / "lif_neuron"
USES = DESIGN / "uses"
DEFAULT_PROFILE = "sensor-hub"
BUILD = kit.ROOT / "build"

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
NFET_STANDARD = "nfet_01v8"
MIN_W = 0.42
GRID = 0.05
# a pfet held off across the supply or against a nanoamp bias leaks tens of nA at ff and
# 85 C when it is short, so none is drawn under this length
PFET_MIN_L = 1.0

# structure of the cells, which the steps below keep
MIRROR_UNITS, MIRROR_DUMMIES = 2, 2
MEMBRANE_UNIT, MEMBRANE_COLUMNS = (5.0, 4.6), 4
LEAK_UNIT = (0.42, 8.0)
SOURCE = (0.42, 4.0)
BUFFER = (0.42, 2.0)
DRIVER_P, DRIVER_N = (1.0, 1.0), (0.42, 0.5)
SET, CAP = (0.42, 0.5), (1.0, 1.0)
RESET_STANDARD = {"device": "pfet_01v8", "w": 0.42, "l": 1.05}
CAP_STANDARD = {"device": "pfet_01v8", "w": 2.0, "l": 2.0}
MAX_STACK = 10
# The leak and off-current runs read picoamperes, against which ngspice's default gmin of 1 pS
# across each junction would be as large as the figure.
GMIN = 1e-15
# The feedback and gating nfets stand in series, and their summed length, their on-resistance
# together, sets the spike width, so a longer feedback nfet takes a gating nfet as much shorter.
FEEDBACK_PATH_L = 2.0
GATING_MIN_L = 0.15

# Drawn areas as the layout generators draw them: the mirror's row of six devices, the
# membrane's rows of four 5 x 4.6 um gates, and the spike generator and the reset at their
# sized devices (the reset by its device, since the lvt reset is drawn with an nfet capacitor).
def mirror_area(width, length):
    return (width + 1.17) * (6 * length + 3.24)


def membrane_area(units):
    return 111.4 * units / MEMBRANE_COLUMNS + 7.8


LEAK_AREA_PER_UNIT = 7.62
SPIKE_GENERATOR_UM2 = 78.9
RESET_UM2 = {"pfet_01v8": 32.2, "pfet_01v8_lvt": 46.2}
# the top cell's wiring and the spacing between the parts, as drawn
TOP_WIRING_UM2 = 162.0

PROFILE_KEYS = {
    "": {"supply_v", "corners", "input_a", "rate_at_1na_hz", "budgets", "choices"},
    "budgets": {"area_um2", "mirror_area_um2", "rate_mismatch", "mirror_mismatch", "energy_pj", "quiescent_na",
                "span", "leak_pa", "reset_off_pa", "vmem_off_pa", "starve_na", "dead_time_us"},
    "choices": {"starve_na", "leak_reference_pa", "refractory_na", "mirror_gm_gds", "mirror_share_margin"},
}
OPTIONAL = {"choices": {"input_l": 1.0}}
def transfer_levels(low, high):
    """The 1-2-5 steps from the lowest input to the highest, both ends included."""
    levels = [low]
    decade = 10 ** math.floor(math.log10(low))
    while decade < high:
        for step in (1, 2, 5):
            level = step * decade
            if low * 1.001 < level < high * 0.999:
                levels.append(level)
        decade *= 10
    return tuple(levels + [high])


class SizeError(Exception):
    pass


# the profile

def read_profile(name_or_path, uses, keys, optional=None):
    """A use profile with its keys checked: a name under uses or a path. Returns it and its path."""
    optional = optional or {}
    path = Path(name_or_path)
    if not path.suffix:
        path = uses / f"{name_or_path}.toml"
    if not path.is_file():
        raise SizeError(f"no use profile {path}")
    try:
        profile = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"use profile {path} is not valid TOML: {error}") from None
    for section, names in keys.items():
        table = profile if not section else profile.get(section)
        if not isinstance(table, dict):
            raise SizeError(f"{path}: no [{section}] table")
        allowed = names | set(optional.get(section, {}))
        unknown = sorted(set(table) - allowed)
        if unknown:
            raise SizeError(f"{path}: unknown key {'.'.join(filter(None, [section, unknown[0]]))}")
        missing = sorted(names - set(table))
        if missing:
            raise SizeError(f"{path}: missing key {'.'.join(filter(None, [section, missing[0]]))}")
        for key, value in optional.get(section, {}).items():
            table.setdefault(key, value)
    for name in profile["corners"]:
        kit.corner(name)
    if profile["supply_v"] != 1.2:
        raise SizeError(f"{path}: supply_v {profile['supply_v']} V lies outside the characterised 1.2 V")
    profile["name"] = path.stem
    return profile, path


def load_profile(name_or_path):
    profile, path = read_profile(name_or_path, USES, PROFILE_KEYS, OPTIONAL)
    low, high = profile["input_a"]
    if not 0 < low < 1e-9 < high:
        raise SizeError(f"{path}: input_a must run from under 1 nA to over it, got {low} A to {high} A")
    if profile["choices"]["starve_na"] > profile["budgets"]["starve_na"]:
        raise SizeError(f"budget starve_na: the chosen starving current {profile['choices']['starve_na']} nA "
                        f"exceeds {profile['budgets']['starve_na']} nA")
    return profile


def summary(device):
    path = char.DATA / device / "summary.json"
    if device not in kit.DEVICES or not path.is_file():
        raise SizeError(f"no characterisation data for device {device!r} (run domlet char)")
    return json.loads(path.read_text())


def thermal_voltage(corner):
    return physics.BOLTZMANN * (kit.corner(corner).temp + 273.15) / physics.ELEMENTARY_CHARGE


def round_up(value):
    return round(math.ceil(value / GRID - 1e-9) * GRID, 4)


def round_down(value):
    return round(math.floor(value / GRID + 1e-9) * GRID, 4)


def nearest_length(entries, length):
    return min(entries, key=lambda key: abs(math.log(float(key) / length)))


def refuse_short_pfet(block, sizes):
    entry = sizes[block]
    if entry["device"] == PFET and entry["l"] < PFET_MIN_L:
        raise SizeError(f"{block}: a {PFET} of L {entry['l']:g} um is held off across the supply; "
                        f"it must be {PFET_MIN_L:g} um or longer")


# runs

class Runner:
    """ngspice runs of the sizing, one thread a run, each in its own folder."""

    # lines of a .spiceinit for every run, where a sizing needs ngspice set as the sign-off sets it
    init = None

    def __init__(self, build, profile, progress=None):
        self.folder = Path(build) / "size" / profile["name"]
        self.models = Path(build) / "models"
        self.count = 0
        self.progress = progress

    def header(self, corner):
        return f".include {kit.write_header(kit.corner(corner).section, self.models)}"

    def run(self, name, deck, prints):
        output = spice.run(deck, self.folder / name, "deck", init=self.init)
        self.count += 1
        if self.progress:
            self.progress(self.count, name)
        return spice.read_prints(output, prints)

    def many(self, jobs):
        with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))


def mos(name, d, g, s, b, entry):
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__{entry['device']} W={entry['w']:g} L={entry['l']:g}"


def switching_deck(runner, corner, sizes, starve_na, supply):
    return "\n".join([
        f"* size: switching point of the first inverter at {corner}", runner.header(corner),
        f".temp {kit.corner(corner).temp:g}", f"Vdd vdd 0 {supply:g}",
        mos("diode", "vsp", "vsp", "vdd", "vdd", sizes["starve"]), f"Isp vsp 0 {starve_na}n",
        mos("s", "ns", "vsp", "vdd", "vdd", sizes["starve"]),
        mos("p", "a", "vmem", "ns", "vdd", sizes["spike_input_p"]),
        mos("n", "a", "vmem", "0", "0", sizes["spike_input_n"]),
        f"Vmem vmem 0 {supply:g}",
        ".control", "set num_threads=1", f"dc Vmem 0 {supply:g} 0.001",
        f"meas dc vsw when v(a)={supply / 2:g}", ".endc", ".end", ""])


def mirror_deck(runner, corner, sizes, current, output):
    mirror = sizes["mirror"]
    lines = [f"* size: mirror output at {current:g} A at {corner}", runner.header(corner),
             f".temp {kit.corner(corner).temp:g}", f"Iin 0 iin {current:g}", f"Vout out 0 {output:.4f}"]
    for unit in range(mirror["units"]):
        lines.append(mos(f"a{unit}", "iin", "iin", "0", "0", mirror))
        lines.append(mos(f"b{unit}", "out", "iin", "0", "0", mirror))
    return "\n".join(lines + [".control", "set num_threads=1", "op", "let iout = -i(vout)", "print iout",
                              ".endc", ".end", ""])


def stack_lines(prefix, top, bottom, gate, units, entry, supply_node):
    lines = []
    for index in range(units):
        source = top if index == 0 else f"{prefix}{index}"
        drain = bottom if index == units - 1 else f"{prefix}{index + 1}"
        lines.append(mos(f"{prefix}{index}", drain, gate, source, supply_node, entry))
    return lines


def leak_deck(runner, corner, temp, units, reference_pa, supply, vmem):
    entry = {"device": PFET, "w": LEAK_UNIT[0], "l": LEAK_UNIT[1]}
    lines = [f"* size: leak stack of {units} at {corner} {temp:g} C", runner.header(corner), f".temp {temp:g}",
             f".option gmin={GMIN:g}", f"Vdd vdd 0 {supply:g}", f"Vmem vmem 0 {vmem:g}", f"Iref vlk 0 {reference_pa}p",
             "Voff off 0 0"]
    lines += stack_lines("k", "vdd", "vmem", "vlk", units, entry, "vdd")
    lines += stack_lines("b", "vdd", "vlk", "vlk", units, entry, "vdd")
    lines += stack_lines("o", "vdd", "off", "vdd", units, entry, "vdd")
    return "\n".join(lines + [".control", "set num_threads=1", "op", "let ileak = 1e12 * i(vmem)",
                              "let ioff = 1e12 * i(voff)", "print ileak ioff", ".endc", ".end", ""])


# tables

def cgg_per_area(corner):
    """Gate capacitance of the membrane device per um^2 against VGS, from the C(V) table."""
    process = kit.corner(corner).section if kit.corner(corner).section in ("tt", "ss", "ff") else "tt"
    lengths = summary(NFET)["char"]["corners"][process]
    length = float(nearest_length(lengths, MEMBRANE_UNIT[1]))
    rows = char.read_table(char.DATA / NFET / f"{process}_{char.length_tag(length)}.csv")
    keep = np.isclose(rows["vds"], rows["vds"].min())
    return rows["vgs"][keep], rows["cgg_w"][keep] / length


def charge(corner, low, high, units):
    vgs, per_area = cgg_per_area(corner)
    keep = (vgs >= low) & (vgs <= high)
    points = np.concatenate([[low], vgs[keep], [high]])
    values = np.interp(points, vgs, per_area)
    return float(np.trapezoid(values, points)) * MEMBRANE_UNIT[0] * MEMBRANE_UNIT[1] * units


def off_current(device, corner, width, length):
    """Off-current at VGS 0 and VDS 1.2 V from the table: straight in W between the table's nearest
    widths, since a narrow device leaks more a micrometre at its edges, and in proportion outside."""
    rows = char.read_off_rows(char.DATA / device / "offcurrent.csv")
    table = {(name, w, l): current for name, w, l, current in rows}
    widths = sorted(char.OFF_WIDTHS)
    if any((corner, base, length) not in table for base in widths):
        raise SizeError(f"no off-current of {device} at L {length:g} um and {corner} in the characterisation")
    if width <= widths[0]:
        return table[(corner, widths[0], length)] * width / widths[0]
    if width >= widths[-1]:
        return table[(corner, widths[-1], length)] * width / widths[-1]
    upper = next(base for base in widths if base >= width)
    lower = widths[widths.index(upper) - 1]
    low, high = table[(corner, lower, length)], table[(corner, upper, length)]
    return low + (high - low) * (width - lower) / (upper - lower)


def off_bound(device, corner, width, length):
    """Off-current from the table at the longest length not above L, which leaks at least as much."""
    shorter = [value for value in kit.device(device).off_lengths if value <= length + 1e-9]
    if not shorter:
        raise SizeError(f"no off-current of {device} at L {length:g} um or shorter in the characterisation")
    return off_current(device, corner, width, max(shorter))


def vmem_off(sizes, corner):
    """Off-current that pulls vmem down at rest: the mirror's output units and the feedback nfet."""
    mirror, feedback = sizes["mirror"], sizes["feedback"]
    return (mirror["units"] * off_bound(mirror["device"], corner, mirror["w"], mirror["l"])
            + off_bound(feedback["device"], corner, feedback["w"], feedback["l"]))


def worst_place(values):
    """The place of the largest value and the value, from a {place: value} table."""
    if not values:
        raise SizeError("no place to judge")
    place = max(values, key=values.get)
    return place, values[place]


def crossing_corner(profile):
    """The kit's corner at the fast and hot crossing, where the off-current tables have it."""
    fast, hot = crossing(profile)
    name = next((name for name, corner in kit.CORNERS.items() if corner.section == fast and corner.temp == hot),
                None)
    if name is None:
        raise SizeError(f"the kit has no corner at {fast} and {hot:g} C for the off-current tables")
    return name


# the steps

def mirror_lengths(profile, device):
    """The length that the mirror's gm/gds asks for, then the table's longer lengths."""
    tt = summary(device)["char"]["corners"]["tt"]
    longest = max(tt, key=float)
    gain = tt[longest]["at_gm_id"]["25"]["gm_gds"]
    length = round(2 * float(longest) * profile["choices"]["mirror_gm_gds"] / gain) / 2
    return [length] + [value for value in kit.device(device).off_lengths if value > length]


def mirror_size(profile, device, length):
    """The mirror of one device at one length, W from its matching share within the allotment."""
    budgets, choices = profile["budgets"], profile["choices"]
    data = summary(device)
    tt = data["char"]["corners"]["tt"]
    longest = max(tt, key=float)
    gain = tt[longest]["at_gm_id"]["25"]["gm_gds"]
    cold = min(profile["corners"], key=lambda name: kit.corner(name).temp)
    n = tt[nearest_length(tt, length)]["n"]
    avt = data["match"]["avt"] * 1e3
    share = budgets["mirror_mismatch"] * choices["mirror_share_margin"]
    needed = (avt / (share * n * thermal_voltage(cold) * 1e3)) ** 2
    width = round_up(needed / (MIRROR_UNITS * length))
    if mirror_area(width, length) > budgets["mirror_area_um2"]:
        width = round_down(budgets["mirror_area_um2"] / (6 * length + 3.24) - 1.17)
    if width < MIN_W:
        raise SizeError(f"budget mirror_mismatch: the mirror's {budgets['mirror_area_um2']:g} um^2 leave its units "
                        f"under {MIN_W:g} um wide at L {length:g} um")
    estimate = avt / (math.sqrt(MIRROR_UNITS * width * length) * n * thermal_voltage(cold) * 1e3)
    if estimate > budgets["mirror_mismatch"]:
        raise SizeError(f"budget mirror_mismatch: {100 * estimate:.2f}% at {cold} within the mirror's "
                        f"{budgets['mirror_area_um2']:g} um^2, over {100 * budgets['mirror_mismatch']:g}%")
    entry = {"device": device, "w": width, "l": length, "units": MIRROR_UNITS, "dummies": MIRROR_DUMMIES}
    source = f"A_VT {avt:.2f} mV um from the match section, n {n:.3f}, gm/gds {gain:.1f} at L {longest} um"
    return entry, estimate, source, share, cold


def feedback_lengths(sizes):
    """The feedback nfet's lengths from the table, from the first cut's up, that leave the gating
    nfet at least its shortest length within the path's summed length."""
    first = sizes["feedback"]["l"]
    return [length for length in kit.device(sizes["feedback"]["device"]).off_lengths
            if first <= length <= FEEDBACK_PATH_L - GATING_MIN_L + 1e-9]


def step_mirror(profile, sizes, say):
    """The mirror and the feedback nfet whose off-current into vmem stays within its budget at every
    corner and at the fast and hot crossing.

    At rest vmem sits at vdd, and the mirror's output and the feedback nfet pull it down against the
    leak. The mirror takes the low-threshold device before the standard one and the shorter length
    before a longer one of the same area, which keeps its matching. The feedback nfet is lengthened
    over the table's lengths, and the gating nfet below it shortened by as much.
    """
    budget = profile["budgets"]["vmem_off_pa"]
    places = list(profile["corners"]) + [crossing_corner(profile)]
    # a longer mirror of the same area keeps its matching and leaks less
    candidates = [(device, length) for device in (NFET, NFET_STANDARD) for length in mirror_lengths(profile, device)]
    tried, refused = [], []
    for device, length in candidates:
        try:
            entry, estimate, source, share, cold = mirror_size(profile, device, length)
        except SizeError as error:
            refused.append(error)
            continue
        for feedback_length in feedback_lengths(sizes):
            candidate = {"mirror": entry, "feedback": dict(sizes["feedback"], l=feedback_length)}
            found = {place: 1e12 * vmem_off(candidate, place) for place in places}
            place, worst = worst_place(found)
            tried.append(f"{device} of L {length:g} um with a feedback L of {feedback_length:g} um "
                         f"{worst:.3g} pA at {place}")
            if worst <= budget:
                break
        else:
            continue
        break
    else:
        if len(refused) == len(candidates):
            raise refused[0]
        raise SizeError(f"budget vmem_off_pa: every mirror and feedback nfet leak more than {budget:g} pA into vmem "
                        f"somewhere ({', '.join(tried)})")
    sizes["mirror"], sizes["feedback"] = entry, candidate["feedback"]
    sizes["gating"] = dict(sizes["gating"], l=round(FEEDBACK_PATH_L - feedback_length, 4))
    say("mirror", f"{100 * profile['budgets']['mirror_mismatch']:g}% share at {cold}, sized for {100 * share:.2f}%",
        source,
        f"{MIRROR_UNITS} units of {entry['device']} {entry['w']:g} x {entry['l']:g} um a side, "
        f"{mirror_area(entry['w'], entry['l']):.1f} um^2 drawn, {100 * estimate:.2f}% at {cold}")
    say("off-current into vmem", f"at most {budget:g} pA at every corner and at {places[-1]}",
        f"off-current tables of the mirror's output ({MIRROR_UNITS} units) and the feedback nfet ({', '.join(tried)})",
        f"{entry['device']} mirror, feedback nfet {feedback_length:g} um and gating nfet "
        f"{sizes['gating']['l']:g} um long, {worst:.2f} pA at {place}")
    return {"mirror_mismatch": estimate, "vmem_off_pa": found}


def step_spike(profile, sizes, runner, say):
    budgets, choices = profile["budgets"], profile["choices"]
    sizes["starve"] = {"device": PFET, "w": SOURCE[0], "l": SOURCE[1]}
    sizes["spike_input_p"] = {"device": PFET, "w": MIN_W, "l": choices["input_l"]}
    sizes["spike_input_n"] = {"device": NFET, "w": MIN_W, "l": choices["input_l"]}
    sizes["feedback"] = {"device": NFET, "w": MIN_W, "l": 1.0}
    sizes["gating"] = {"device": NFET, "w": MIN_W, "l": 1.0}
    sizes["buffer_p"] = {"device": PFET, "w": BUFFER[0], "l": BUFFER[1]}
    sizes["buffer_n"] = {"device": NFET, "w": BUFFER[0], "l": BUFFER[1]}
    sizes["driver_p"] = {"device": PFET, "w": DRIVER_P[0], "l": DRIVER_P[1]}
    sizes["driver_n"] = {"device": NFET, "w": DRIVER_N[0], "l": DRIVER_N[1]}
    for block in ("starve", "spike_input_p", "buffer_p", "driver_p"):
        refuse_short_pfet(block, sizes)
    jobs = [(f"switch_{corner}", switching_deck(runner, corner, sizes, choices["starve_na"], profile["supply_v"]),
             ["vsw"]) for corner in profile["corners"]]
    points = {corner: found["vsw"] for corner, found in zip(profile["corners"], runner.many(jobs))}
    say("spike generator", f"starving current {choices['starve_na']:g} nA of at most {budgets['starve_na']:g} nA",
        "DC sweep of the first inverter at every corner",
        "input pair " + f"{MIN_W:g} x {choices['input_l']:g} um, switching point "
        + ", ".join(f"{corner} {1000 * value:.0f} mV" for corner, value in points.items()))
    return points


def step_membrane(profile, sizes, runner, points, say):
    supply = profile["supply_v"]
    jobs = [(f"mirror_{corner}", mirror_deck(runner, corner, sizes, 1e-9, (points[corner] + supply) / 2), ["iout"])
            for corner in profile["corners"]]
    gains = {corner: found["iout"] / 1e-9 for corner, found in zip(profile["corners"], runner.many(jobs))}
    leak = profile["choices"]["leak_reference_pa"] * 1e-12
    net = 1e-9 * gains["tt"] - leak
    target = net / profile["rate_at_1na_hz"]
    per_unit = charge("tt", points["tt"], supply, 1)
    units = max(MEMBRANE_COLUMNS, MEMBRANE_COLUMNS * round(target / per_unit / MEMBRANE_COLUMNS))
    sizes["membrane"] = {"device": NFET, "w": MEMBRANE_UNIT[0], "l": MEMBRANE_UNIT[1], "units": units,
                         "columns": MEMBRANE_COLUMNS}
    say("membrane", f"{profile['rate_at_1na_hz']:g} Hz at 1 nA: {1e12 * target:.3f} pC over the swing",
        f"C(V) table from {1000 * points['tt']:.0f} mV to {supply:g} V, {1e12 * per_unit:.4f} pC a unit; "
        f"mirror gain {gains['tt']:.3f} at tt",
        f"{units} units of {MEMBRANE_UNIT[0]:g} x {MEMBRANE_UNIT[1]:g} um in {MEMBRANE_COLUMNS} columns")
    return gains


def crossing(profile):
    fast = "ff" if any(kit.corner(name).section == "ff" for name in profile["corners"]) else "tt"
    hot = max(kit.corner(name).temp for name in profile["corners"])
    return fast, hot


def step_leak(profile, sizes, runner, points, say):
    low, high = profile["budgets"]["leak_pa"]
    reference = profile["choices"]["leak_reference_pa"]
    supply = profile["supply_v"]
    fast, hot = crossing(profile)
    # the bias diode must carry its reference at least twice its own off-current at the fast
    # and hot crossing, or it leaves saturation and its copy carries more than the reference
    jobs = [(f"stack_{units}", leak_deck(runner, fast, hot, units, reference, supply, 0.9), ["ioff"])
            for units in range(1, MAX_STACK + 1)]
    offs = [found["ioff"] for found in runner.many(jobs)]
    first = next((index + 1 for index, off in enumerate(offs) if off <= reference / 2), None)
    if first is None:
        raise SizeError(f"budget leak_pa: a stack of {MAX_STACK} still leaks {offs[-1]:.1f} pA at {fast} "
                        f"{hot:g} C, more than half the {reference:g} pA reference")
    checks = [(name, kit.corner(name).section, kit.corner(name).temp) for name in profile["corners"]]
    checks.append((f"{fast}_{hot:g}C", fast, hot))

    # the shortest stack from there whose copy stays inside the window everywhere; a longer one
    # leaks less at the fast and hot crossing
    for units in range(first, MAX_STACK + 1):
        jobs = [(f"leak_{units}_{name}_{where}", leak_deck(runner, section, temp, units, reference, supply, vmem),
                 ["ileak"])
                for name, section, temp in checks for where, vmem in (("mid", 0.9), ("low", points.get(name, 0.4) + 0.1))]
        found = [result["ileak"] for result in runner.many(jobs)]
        if all(low <= value <= high for value in found):
            break
    else:
        raise SizeError(f"budget leak_pa: the stack of {units} carries {min(found):.1f} pA to {max(found):.1f} pA, "
                        f"outside {low:g} pA to {high:g} pA")
    sizes["leak"] = {"device": PFET, "w": LEAK_UNIT[0], "l": LEAK_UNIT[1], "units": units}
    refuse_short_pfet("leak", sizes)
    say("leak", f"{low:g} pA to {high:g} pA at every corner and at {fast} {hot:g} C",
        f"stack off-current at {fast} {hot:g} C: {offs[units - 1]:.1f} pA against half of {reference:g} pA",
        f"{units} units of {LEAK_UNIT[0]:g} x {LEAK_UNIT[1]:g} um in series, {min(found):.1f} pA to {max(found):.1f} pA")
    return found


def off_deck(runner, corner, temp, entry, supply):
    lines = [f"* size: off-current of a {entry['device']} of {entry['w']:g} x {entry['l']:g} um at {corner} {temp:g} C",
             runner.header(corner), f".temp {temp:g}", f".option gmin={GMIN:g}", f"Vdd vdd 0 {supply:g}",
             "Vout out 0 0",
             mos("reset", "out", "vdd", "vdd", "vdd", entry)]
    return "\n".join(lines + [".control", "set num_threads=1", "op", "let ioff = 1e12 * i(vout)", "print ioff",
                              ".endc", ".end", ""])


def step_reset(profile, sizes, runner, say):
    """The lvt reset where it stays under the budget at the fast and hot crossing too, else the standard one.

    A standard-threshold reset turns off once the refractory node passes vdd - |VT|, so it is
    longer and its node carries a pfet capacitor, which stays inverted while the node is low.
    """
    budget = profile["budgets"]["reset_off_pa"]
    supply = profile["supply_v"]
    fast, hot = crossing(profile)
    # every lvt length that the table keeps under the budget, shortest first, then the standard device
    candidates = []
    for length in kit.DEVICES[PFET].off_lengths:
        worst = max(off_current(PFET, corner, MIN_W, length) for corner in profile["corners"]) * 1e12
        if worst <= budget:
            candidates.append(({"device": PFET, "w": MIN_W, "l": length}, {"device": NFET, "w": CAP[0], "l": CAP[1]}))
    candidates.append((dict(RESET_STANDARD), dict(CAP_STANDARD)))
    checks = [(name, kit.corner(name).section, kit.corner(name).temp) for name in profile["corners"]]
    checks.append((f"{fast}_{hot:g}C", fast, hot))
    jobs = [(f"reset_{reset['device']}_{reset['l']:g}_{name}", off_deck(runner, section, temp, reset, supply), ["ioff"])
            for reset, _ in candidates for name, section, temp in checks]
    found = iter(result["ioff"] for result in runner.many(jobs))
    worst = [max(next(found) for _ in checks) for _ in candidates]
    chosen = next((index for index, value in enumerate(worst) if value <= budget), None)
    tried = ", ".join(f"{reset['device']} {reset['w']:g} x {reset['l']:g} um {value:.3g} pA"
                      for (reset, _), value in zip(candidates, worst))
    if chosen is None:
        raise SizeError(f"budget reset_off_pa: every reset leaks more than {budget:g} pA somewhere ({tried})")
    reset, cap = candidates[chosen]
    sizes["reset"] = reset
    sizes["refractory_source"] = {"device": PFET, "w": SOURCE[0], "l": SOURCE[1]}
    sizes["refractory_set"] = {"device": NFET, "w": SET[0], "l": SET[1]}
    sizes["refractory_cap"] = cap
    for block in ("reset", "refractory_source"):
        refuse_short_pfet(block, sizes)
    say("reset and refractory", f"reset off-current at most {budget:g} pA at every corner and at {fast} {hot:g} C",
        f"off-current table of {PFET} at W {MIN_W:g} um, and a run of each reset at every corner and the crossing "
        f"({tried})",
        f"reset {reset['device']} {reset['w']:g} x {reset['l']:g} um, refractory capacitor {cap['device']} "
        f"{cap['w']:g} x {cap['l']:g} um, refractory source {SOURCE[0]:g} x {SOURCE[1]:g} um at "
        f"{profile['choices']['refractory_na']:g} nA")
    return {"reset_off_pa": {f"{reset['device']} L {reset['l']:g}": value for (reset, _), value in zip(candidates, worst)}}


# predictions

def predict(profile, sizes, points, gains, leak_figures, mirror):
    supply = profile["supply_v"]
    budgets, choices = profile["budgets"], profile["choices"]
    units = sizes["membrane"]["units"]
    leak = choices["leak_reference_pa"] * 1e-12
    dead = budgets["dead_time_us"] * 1e-6
    pfet_vth = summary(PFET)["char"]["corners"]["tt"]
    turn_on = supply - pfet_vth[nearest_length(pfet_vth, choices["input_l"])]["vth"]
    mirror_entry = sizes["mirror"]
    cold = min(profile["corners"], key=lambda name: kit.corner(name).temp)
    corners = {}
    for corner in profile["corners"]:
        q = charge(corner, points[corner], supply, units)
        levels = transfer_levels(*profile["input_a"])
        rates = {f"{level:.0e}": 1.0 / (q / (level * gains[corner] - leak) + dead)
                 for level in levels if level * gains[corner] > leak}
        net = 1e-9 * gains[corner] - leak
        crossing_charge = charge(corner, points[corner], max(turn_on, points[corner]), units)
        energy = supply * (q + choices["starve_na"] * 1e-9 * crossing_charge / net)
        quiet = sum(off_bound(sizes[block]["device"], corner, sizes[block]["w"], sizes[block]["l"])
                    for block in ("spike_input_p", "driver_p", "buffer_n", "refractory_set"))
        quiet += vmem_off(sizes, corner)
        mismatch = mirror["mirror_mismatch"] * thermal_voltage(cold) / thermal_voltage(corner)
        values = list(rates.values())
        corners[corner] = {
            "switching_point_v": points[corner], "charge_pc": 1e12 * q, "mirror_gain": gains[corner],
            "rate_hz": {key: value for key, value in rates.items()},
            "rate_at_1na_hz": 1.0 / (q / net + dead),
            "span": values[-1] / values[0] if len(values) == len(levels) else None,
            "rate_mismatch": mismatch, "energy_pj": 1e12 * energy, "quiescent_na": 1e9 * quiet,
        }
    area = (mirror_area(mirror_entry["w"], mirror_entry["l"]) + membrane_area(units)
            + LEAK_AREA_PER_UNIT * sizes["leak"]["units"] + SPIKE_GENERATOR_UM2 + RESET_UM2[sizes["reset"]["device"]]
            + TOP_WIRING_UM2)
    return {"corners": corners, "area_um2": area, "leak_pa": [min(leak_figures), max(leak_figures)],
            "assumed": {"dead_time_us": budgets["dead_time_us"], "top_wiring_um2": TOP_WIRING_UM2}}


# output

def sizes_text(sizes, command):
    lines = ["# Generated by domlet size; regenerate with the command below, do not edit.",
             f"# {command}", "# Sizes in um; the steps behind each are in the notes \"First-cut sizing of the neuron\"."]
    for block, entry in sizes.items():
        lines += ["", f"[{block}]"]
        for key, value in entry.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
    return "\n".join(lines) + "\n"


def write_together(files):
    """Writes every file to a scratch file beside it first, then moves them all into place."""
    scratches = []
    try:
        for target, text in files:
            target.parent.mkdir(parents=True, exist_ok=True)
            handle, scratch = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.")
            scratches.append((scratch, target))
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
    except BaseException:
        for scratch, _ in scratches:
            os.unlink(scratch)
        raise
    for scratch, target in scratches:
        os.replace(scratch, target)


def targets(profile_name, out=None):
    folder = Path(out) if out else (DESIGN if profile_name == DEFAULT_PROFILE else DESIGN / "sized" / profile_name)
    return folder / "sizes.toml", folder / "sizing.json"


def reporters(stream):
    """What a sizing prints: each step's budget, source and choice, and each run as it ends."""
    def say(step, budget, source, chosen):
        stream.write(f"{step}\n  budget: {budget}\n  reads: {source}\n  chooses: {chosen}\n")

    def progress(count, name):
        stream.write(f"  run {count}: {name}\n")

    return say, progress


def size_neuron(profile_name, build=BUILD, out=None, command=None, stream=None):
    stream = stream or sys.stdout
    profile = load_profile(profile_name)
    command = command or f"domlet size neuron --use {profile['name']}"
    say, progress = reporters(stream)

    runner = Runner(build, profile, progress)
    sizes = {}
    points = step_spike(profile, sizes, runner, say)
    mirror = step_mirror(profile, sizes, say)
    gains = step_membrane(profile, sizes, runner, points, say)
    leak = step_leak(profile, sizes, runner, points, say)
    reset = step_reset(profile, sizes, runner, say)
    order = ["mirror", "membrane", "leak", "starve", "spike_input_p", "spike_input_n", "feedback", "gating",
             "buffer_p", "buffer_n", "driver_p", "driver_n", "reset", "refractory_source", "refractory_set",
             "refractory_cap"]
    sizes = {block: sizes[block] for block in order}
    predictions = predict(profile, sizes, points, gains, leak, mirror)
    if predictions["area_um2"] > profile["budgets"]["area_um2"]:
        raise SizeError(f"budget area_um2: the cell needs about {predictions['area_um2']:.0f} um^2, over "
                        f"{profile['budgets']['area_um2']:g} um^2")
    sizing = {"profile": profile["name"], "command": command, "commit": kit.commit(), "runs": runner.count,
              "mirror_mismatch_cold": mirror["mirror_mismatch"], "vmem_off_pa": mirror["vmem_off_pa"], **reset,
              **predictions}
    sizes_path, sizing_path = targets(profile["name"], out)
    write_together([(sizes_path, sizes_text(sizes, command)),
                    (sizing_path, json.dumps(sizing, indent=1, sort_keys=True) + "\n")])
    stream.write(f"wrote {sizes_path} and {sizing_path} after {runner.count} ngspice runs\n")
    return sizes, sizing
