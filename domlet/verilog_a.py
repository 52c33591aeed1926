"""The neuron's Verilog-A view: fitted to the extracted transfer rates, compiled by OpenVAF and run in ngspice."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from domlet import schematic, signed, spice

CORNERS = ("tt", "ss", "ff", "tt_cold", "tt_hot")
LEVELS = (("100p", 100e-12), ("200p", 200e-12), ("500p", 500e-12), ("1n", 1e-9),
          ("2n", 2e-9), ("5n", 5e-9), ("10n", 10e-9))
TOLERANCE = 0.10
TEMPLATE = "lif_neuron.va.j2"


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    q: float
    gain: float
    ileak: float
    tdead: float
    treset: float
    iquiet: float
    vin: float

    def rate(self, current):
        """The rate that the fitted charge, gain, leak and dead time give by hand."""
        drive = self.gain * current - self.ileak
        if drive <= 0:
            return 0.0
        return 1.0 / (self.q / drive + self.tdead)


# sign-off values

def corner_values(values, row, corners=CORNERS):
    if row not in values:
        raise ModelError(f"the sign-off values have no row {row}")
    places, found = values[row], {}
    for corner in corners:
        value = places.get(corner)
        if value is None:
            raise ModelError(f"the sign-off values have no {row} at {corner}")
        found[corner] = value
    return found


def transfer_rates(values, corners=CORNERS):
    """{corner: {level: rate}} from the transfer_rate_* rows; a level missing at any corner fails."""
    rates = {corner: {} for corner in corners}
    for key, current in LEVELS:
        for corner, rate in corner_values(values, f"transfer_rate_{key}", corners).items():
            if rate <= 0:
                raise ModelError(f"transfer_rate_{key} at {corner} is {rate:g} Hz, not a rate")
            rates[corner][current] = rate
    return rates


# fit

def fit_corner(rates, gain, treset=400e-9, iquiet=0.0, vin=0.2):
    """Charge, leak and dead time that put 1/(q/(gain I - ileak) + tdead) through the rates."""
    currents = np.array(sorted(rates))
    measured = np.array([rates[current] for current in currents])
    if len(currents) < 3:
        raise ModelError(f"a fit of three parameters needs three levels, got {len(currents)}")
    if gain <= 0:
        raise ModelError(f"mirror gain {gain:g} is not positive")

    def residuals(parameters):
        q_pc, ileak_pa, tdead_us = parameters
        drive = gain * currents - ileak_pa * 1e-12
        model = 1.0 / (q_pc * 1e-12 / drive + tdead_us * 1e-6)
        return np.log(model / measured)

    # the dead time stays above 0.1 us, under which the model's hold would have to end within its own reset
    at_1n = rates.get(1e-9, measured[len(measured) // 2])
    start = (gain * 1e-9 / at_1n * 1e12, 20.0, 5.0)
    bounds = ((1e-3, 0.0, 0.1), (1e3, 0.9 * gain * currents[0] * 1e12, 1e3))
    solution = least_squares(residuals, start, bounds=bounds, x_scale=(1.0, 10.0, 1.0))
    if not solution.success:
        raise ModelError(f"the fit did not converge: {solution.message}")
    q_pc, ileak_pa, tdead_us = solution.x
    return Fit(q=float(q_pc) * 1e-12, gain=gain, ileak=float(ileak_pa) * 1e-12, tdead=float(tdead_us) * 1e-6,
               treset=treset, iquiet=iquiet, vin=vin)


def fit_model(values, corners=CORNERS):
    """A Fit for each corner from the sign-off's values."""
    rates = transfer_rates(values, corners)
    gains = corner_values(values, "mirror_gain", corners)
    diodes = corner_values(values, "mirror_diode", corners)
    widths_low = corner_values(values, "spike_width_min", corners)
    widths_high = corner_values(values, "spike_width_max", corners)
    quiet = corner_values(values, "quiescent_current", corners)
    fits = {}
    for corner in corners:
        # the model's spike lasts about half its reset time
        width = 0.5 * (widths_low[corner] + widths_high[corner]) * 1e-9
        fits[corner] = fit_corner(rates[corner], gains[corner], 2.0 * width, quiet[corner] * 1e-9,
                                  diodes[corner] * 1e-3)
    return fits


# the model

def render(fits, command):
    missing = [corner for corner in CORNERS if corner not in fits]
    if missing:
        raise ModelError(f"no fit at {', '.join(missing)}")
    template = schematic.environment().get_template(TEMPLATE)
    return template.render(command=command, corners=CORNERS, fits=fits).strip() + "\n"


NUMBER = r"([-+0-9.eE]+)"


def read_model(text):
    """The fitted parameters of each corner, read back from a model's text."""
    fits = {}
    for index, corner in enumerate(CORNERS):
        block = re.search(rf"if \(corner == {index}\) begin(.*?)end", text, re.S)
        if block is None:
            raise ModelError(f"the model has no parameters for corner {index} ({corner})")
        found = {}
        for name in ("q", "gain", "ileak", "tdead", "treset", "iquiet", "vin"):
            match = re.search(rf"\b{name} = {NUMBER};", block.group(1))
            if match is None:
                raise ModelError(f"the model sets no {name} at corner {index} ({corner})")
            found[name] = float(match.group(1))
        fits[corner] = Fit(**found)
    return fits


def openvaf():
    found = shutil.which("openvaf")
    if found is None:
        raise ModelError("OpenVAF (openvaf) is not on PATH, so the Verilog-A view can't be compiled")
    return found


def compile_model(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise ModelError(f"no Verilog-A model at {source}")
    target.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([openvaf(), str(source.resolve()), "-o", str(target.resolve())],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"OpenVAF failed on {source}:\n{output.strip()[-2000:]}")
    return target


def deck(osdi, corner_index, levels, steps=8000):
    """One run over the levels, measured as the transfer bench measures, each stepped at most 1/steps of its run."""
    lines = [
        "* lif_neuron Verilog-A model at the transfer levels",
        f".model lifva lif_neuron corner={corner_index}",
        ".param iin=1n",
        "N1 vdd 0 iin spike vlk vrf vsp lifva",
        "Vdd vdd 0 dc 1.2",
        "Vlk vlk 0 dc 0",
        "Vrf vrf 0 dc 0",
        "Vsp vsp 0 dc 0",
        "Iin 0 iin dc {iin}",
        "Cload spike 0 50f",
        ".control",
        "set num_threads=1",
        f"pre_osdi {Path(osdi).resolve()}",
    ]
    for key, current in levels:
        # sixteen picocoulombs a level, twice the transfer bench's, so a larger membrane still fires four times
        stop = 16e-12 / current
        lines += [
            f"alterparam iin = {current:g}",
            "reset",
            f"tran {stop / steps:.6g} {stop:.6g}",
            "meas tran t1 when v(spike)=0.6 rise=1",
            "meas tran t4 when v(spike)=0.6 rise=4",
            f"let rate_{key}_hz = 3 / (t4 - t1)",
            f"print rate_{key}_hz",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(osdi, folder, corners=CORNERS, levels=LEVELS, jobs=None, steps=8000):
    """{corner: {current: rate}} of the compiled model, one ngspice run a corner."""
    folder = Path(folder)

    def one(corner):
        output = spice.run(deck(osdi, CORNERS.index(corner), levels, steps), folder / corner)
        printed = spice.read_prints(output, [f"rate_{key}_hz" for key, _ in levels])
        return corner, {current: printed[f"rate_{key}_hz"] for key, current in levels}

    jobs = jobs or min(len(corners), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))


# the comparison

@dataclass(frozen=True)
class Comparison:
    corner: str
    worst_error: float
    worst_level: float
    misses: tuple


def compare(model, extracted, corner, tolerance=TOLERANCE):
    """Relative error of the model at each level; a level on one side only fails."""
    if set(model) != set(extracted):
        only = sorted(set(model) ^ set(extracted))
        raise ModelError(f"{corner}: the model and the extraction differ in levels "
                         f"({', '.join(f'{level:g} A' for level in only)})")
    if not extracted:
        raise ModelError(f"{corner}: no levels to compare")
    worst_error, worst_level, misses = -1.0, None, []
    for level in sorted(extracted):
        reference = extracted[level]
        if reference <= 0 or not math.isfinite(model[level]):
            raise ModelError(f"{corner}: no usable rate at {level:g} A")
        error = abs(model[level] / reference - 1.0)
        if error > worst_error:
            worst_error, worst_level = error, level
        if error > tolerance:
            misses.append(level)
    return Comparison(corner, worst_error, worst_level, tuple(misses))


def check(model_source, values_path, folder, gate=("tt",), tolerance=TOLERANCE):
    """Compiles the model, runs it at every corner and holds the gated corners within the tolerance."""
    try:
        extracted = transfer_rates(signed.read_values(values_path))
    except signed.SignedError as error:
        raise ModelError(str(error)) from None
    osdi = compile_model(model_source, Path(folder) / "lif_neuron.osdi")
    simulated = simulate(osdi, folder)
    comparisons = {corner: compare(simulated[corner], extracted[corner], corner, tolerance)
                   for corner in CORNERS}
    failed = [comparisons[corner] for corner in gate if comparisons[corner].misses]
    return simulated, comparisons, failed


def report(comparisons, gate=("tt",), tolerance=TOLERANCE):
    lines = [f"Verilog-A against the extracted rates (held within {tolerance:.0%} at {', '.join(gate)})"]
    for corner, result in comparisons.items():
        held = "held" if corner in gate else "printed"
        state = "MISS" if result.misses else "ok"
        lines.append(f"  {corner:8s} worst {result.worst_error:6.2%} at {result.worst_level:g} A  "
                     f"{state if corner in gate else held}")
    return "\n".join(lines)
