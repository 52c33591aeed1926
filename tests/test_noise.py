import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from domlet import cli, kit, noise, physics, spice
from helpers import one_line_error

CASES = Path(__file__).parent / "cases"
K = physics.BOLTZMANN


# the nominal benches, run once

@pytest.fixture(scope="module", params=["pfet_01v8_lvt", "nfet_01v8_lvt"])
def nominal(request, tmp_path_factory):
    build = tmp_path_factory.mktemp("noise")
    run, result, target = noise.noise_command(request.param, 4.0, 2.0, 1e-9, 1e4, "tt", build)
    return {"run": run, "result": result, "target": target, "build": build}


def test_drain_settles_at_half_supply(nominal):
    assert nominal["result"]["operating_point"]["vds_v"] == pytest.approx(0.6, abs=0.01)


def test_white_level_against_hand_calculation(nominal):
    # 4kT gamma gm Rout^2 with the kit's effective gamma; 1/gamma is off by gamma^2
    run, result = nominal["run"], nominal["result"]
    gamma = result["white"]["gamma_effective"]
    by_hand = 4 * 1.380649e-23 * 300.15 * gamma * run.gm / run.gds ** 2
    swapped = 4 * 1.380649e-23 * 300.15 / gamma * run.gm / run.gds ** 2
    measured = result["white"]["measured_v2_hz"]
    assert measured == pytest.approx(by_hand, rel=0.1)
    assert abs(measured / swapped - 1) > 0.3


def test_integrated_noise_against_a_numerical_integral(nominal):
    run, result = nominal["run"], nominal["result"]
    folder = nominal["build"] / "noise" / run.bench.tag
    rows = np.loadtxt(folder / "spectrum.txt", skiprows=1)
    frequency, density = rows[:, 0], rows[:, 1] ** 2
    keep = (frequency >= 1.0) & (frequency <= 1e4)
    # Simpson's rule in ln f on the 20-a-decade grid
    from scipy.integrate import simpson
    numerical = simpson(density[keep] * frequency[keep], x=np.log(frequency[keep]))
    assert result["integrated"]["output_v2"] == pytest.approx(numerical, rel=0.02)


def test_integrated_noise_against_ngspice_total(nominal):
    run, result = nominal["run"], nominal["result"]
    assert result["integrated"]["output_v2"] == pytest.approx(run.totals["all"], rel=0.02)
    assert result["integrated"]["input_v2"] == pytest.approx(run.input_total, rel=0.02)


def test_corner_against_white_only_simulation(nominal, tmp_path):
    # a second run, whose flicker generator is taken out of the total
    run, result = nominal["run"], nominal["result"]
    bench = run.bench
    again = noise.noise_run(bench, 1e4, tmp_path, noise.model_load(bench, nominal["build"]),
                            run.vgs, run.gm_id_max, noise.LOW_START)
    flicker = again.generators["1overf"]
    white = again.output - flicker
    crossing = np.flatnonzero(flicker < white)[0]
    low, high = again.frequency[crossing - 1], again.frequency[crossing]
    assert low * 0.9 <= result["corner"]["measured_hz"] <= high * 1.1


def test_slope_against_the_kits_exponent(nominal):
    slope = nominal["result"]["slope"]
    assert slope["measured_db_dec"] == pytest.approx(slope["kit_db_dec"], abs=0.1)


def test_contributors_add_to_the_ngspice_total(nominal):
    parts = nominal["result"]["contributors"]
    assert parts["sum_pct"] == pytest.approx(100.0, abs=1e-6)
    run = nominal["run"]
    every = sum(value for name, value in run.totals.items() if name != "all")
    assert every == pytest.approx(run.totals["all"], rel=0.01)


def test_input_flicker_at_1hz_against_total_less_white(nominal):
    run, result = nominal["run"], nominal["result"]
    at = int(np.argmin(np.abs(np.log(run.frequency))))
    white_input = result["white"]["input_v2_hz"]
    assert noise.input_flicker_1hz(run) == pytest.approx(run.input[at] - white_input, rel=0.05)


def test_report_files_are_written(nominal):
    target = nominal["target"]
    data = json.loads(target.with_suffix(".json").read_text())
    assert data["bench"]["device"] == nominal["run"].bench.device.name
    assert target.with_suffix(".png").stat().st_size > 10000


def test_summary_gamma_against_a_plateau(tmp_path):
    # char's gamma comes from the thermal generator; a plateau read at the same bias must agree
    stored = json.loads((kit.ROOT / "data/char/pfet_01v8_lvt/summary.json").read_text())
    point = stored["noise"]["lengths"]["2"]["25"]
    run, result, _ = noise.noise_command("pfet_01v8_lvt", 5.0, 2.0, point["id"], 1e4, "tt", tmp_path)
    gamma = result["white"]["measured_v2_hz"] * run.gds ** 2 / (4 * K * 300.15 * run.gm)
    assert point["gamma"] == pytest.approx(gamma, rel=0.1)
    assert point["e"] == pytest.approx(0.88, abs=0.01)
    assert point["k_vg"] == pytest.approx(noise.input_flicker_1hz(run) * 5.0 * 2.0, rel=0.02)


# measurements on made-up spectra

FREQUENCY = 0.01 * 10 ** (np.arange(0, 221) / 20)


def spectrum(white=1e-12, flicker=1e-10, exponent=1.0, pole=1e5):
    return (white + flicker / FREQUENCY ** exponent) / (1 + (FREQUENCY / pole) ** 2)


def test_plateau_level_by_hand():
    level, low, high = noise.plateau(FREQUENCY, spectrum())
    assert level == pytest.approx(1e-12, rel=0.02)
    assert low < 1e4 < high


def test_spectrum_without_a_plateau_fails():
    with pytest.raises(noise.NoiseError, match="no white plateau"):
        noise.plateau(FREQUENCY, 1.0 / FREQUENCY)


def test_corner_by_hand():
    # white + flicker / f doubles the white level at f = flicker / white = 100 Hz
    density = spectrum()
    level, low, _ = noise.plateau(FREQUENCY, density)
    assert noise.corner(FREQUENCY, density, 1e-12, low) == pytest.approx(100.0, rel=0.01)


def test_corner_just_out_of_reach_is_none():
    density = np.full_like(FREQUENCY, 1e-12)
    density[:5] = 1.99e-12
    assert noise.corner(FREQUENCY, density, 1e-12, 1e3) is None
    density[0] = 2.01e-12
    assert noise.corner(FREQUENCY, density, 1e-12, 1e3) is not None


def test_flicker_fit_by_hand():
    slope, at_1hz = noise.flicker_fit(FREQUENCY, spectrum(exponent=0.88), 1e-12, 10.0)
    assert slope == pytest.approx(-8.8, abs=0.01)
    assert at_1hz == pytest.approx(1e-10, rel=0.01)


def test_flicker_fit_needs_a_decade():
    with pytest.raises(noise.NoiseError, match="less than a decade"):
        noise.flicker_fit(FREQUENCY, spectrum(), 1e-12, 0.09)
    noise.flicker_fit(FREQUENCY, spectrum(), 1e-12, 0.1)


def test_integral_of_white_and_of_1_over_f():
    assert noise.integrate(FREQUENCY, np.full_like(FREQUENCY, 2e-12), 1.0, 1e4) == pytest.approx(
        2e-12 * (1e4 - 1.0), rel=1e-9)
    # the trapezoid of 1/f on 20 points a decade lies 0.33% over K ln(f2/f1)
    assert noise.integrate(FREQUENCY, 1e-10 / FREQUENCY, 1.0, 1e4) == pytest.approx(
        1e-10 * math.log(1e4), rel=0.005)


def test_integral_edges_off_the_grid():
    assert noise.integrate(FREQUENCY, np.full_like(FREQUENCY, 1.0), 1.5, 3000.0) == pytest.approx(2998.5)


def test_integral_outside_the_sweep_fails():
    with pytest.raises(noise.NoiseError, match="not inside the sweep"):
        noise.integrate(FREQUENCY, spectrum(), 1.0, 2e9)


def test_inversion_coefficient_by_hand():
    thermal = 0.025
    # gm n UT / ID = 0.5 gives sqrt(1 + 4 IC) = 2/0.5 - 1 = 3, so IC = 2
    assert noise.inversion_coefficient(0.5 / (1.3 * thermal), 1.3, thermal) == pytest.approx(2.0)
    assert noise.inversion_coefficient(1.0 / (1.3 * thermal), 1.3, thermal) == pytest.approx(1e-6)


@pytest.mark.parametrize("spread, met", [(2.99, True), (3.0, True), (3.01, False)])
def test_bias_spread_limit(spread, met):
    assert noise.bias_met(spread) is met


@pytest.mark.parametrize("slope, met", [(-1.1, True), (-1.101, False), (-0.9, True), (-0.899, False)])
def test_size_slope_limit(slope, met):
    assert noise.size_met(slope) is met


@pytest.mark.parametrize("slope, met", [(-9.0, True), (-8.99, False), (-11.0, True), (-11.01, False)])
def test_flicker_slope_limit(slope, met):
    assert noise.slope_met(slope, -10.0) is met


def test_bias_spread_in_either_order():
    levels = [1.0, 2.0, 1.0, 1.0, 1.0]
    assert noise.bias_spread(levels) == pytest.approx(10 * math.log10(2))
    assert noise.bias_spread(levels[::-1]) == pytest.approx(10 * math.log10(2))
    assert noise.bias_spread([1.0, 1.0, 0.5]) == pytest.approx(10 * math.log10(2))
    with pytest.raises(noise.NoiseError):
        noise.bias_spread([1.0, -1.0])


def test_area_slope_by_hand():
    slope, residual = noise.area_slope([1, 4, 16], [16.0, 4.0, 1.0])
    assert slope == pytest.approx(-1.0) and residual == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.area_slope([4, 4], [1.0, 1.0])


@pytest.mark.parametrize("drain, fails", [(0.199, True), (0.2, False), (1.0, False), (1.001, True)])
def test_drain_window(drain, fails):
    bench = noise.make_bench("pfet_01v8_lvt", 4, 2, 1e-9)
    if fails:
        with pytest.raises(noise.NoiseError, match="drain settled"):
            noise.check_drain(bench, drain)
    else:
        noise.check_drain(bench, drain)


def test_gate_found_by_log_interpolation():
    bench = noise.make_bench("nfet_01v8_lvt", 4, 2, 1e-9)
    vgs = np.array([0.0, 0.1, 0.2])
    current = np.array([1e-11, 1e-10, 1e-8])
    assert noise.find_gate(bench, vgs, current) == pytest.approx(0.15)
    with pytest.raises(noise.NoiseError, match="cannot carry"):
        noise.find_gate(noise.make_bench("nfet_01v8_lvt", 4, 2, 2e-8), vgs, current)
    with pytest.raises(noise.NoiseError, match="already"):
        noise.find_gate(noise.make_bench("nfet_01v8_lvt", 4, 2, 1e-12), vgs, current)
    with pytest.raises(noise.NoiseError, match="does not rise"):
        noise.find_gate(bench, vgs, np.array([1e-11, 1e-8, 1e-10]))


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("10k", 1e4), ("2.5u", 2.5e-6), ("1meg", 1e6),
                                         ("3e-9", 3e-9), ("10kHz", 1e4), ("1nA", 1e-9)])
def test_amounts(text, value):
    unit = "Hz" if "Hz" in text else "A"
    assert noise.parse_amount(text, unit) == pytest.approx(value)


def test_garbled_amount_fails():
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.parse_amount("x1n", "A")


# the summary's noise data

def write_summary(path, lengths):
    path.write_text(json.dumps({"noise": {"lengths": lengths}}))


def test_summary_interpolates_at_the_nearest_length(tmp_path):
    lengths = {"1": {"25": {"gm_id": 25, "gamma": 0.5, "k_vg": 4e-11, "e": 0.9},
                     "15": {"gm_id": 15, "gamma": 0.7, "k_vg": 2e-11, "e": 0.9}, "8": None},
               "4": {"25": {"gm_id": 25, "gamma": 9.0, "k_vg": 9.0, "e": 9.0}}}
    write_summary(tmp_path / "s.json", lengths)
    found = noise.summary_noise("pfet_01v8_lvt", 1.5, 20.0, tmp_path / "s.json")
    assert found["l"] == 1.0
    assert found["gamma"] == pytest.approx(0.6) and found["k_vg"] == pytest.approx(3e-11)


def test_summary_without_noise_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="run domlet char first"):
        noise.summary_noise("pfet_01v8_lvt", 2, 25, tmp_path / "none.json")
    (tmp_path / "s.json").write_text('{"char": {}}')
    with pytest.raises(noise.NoiseError, match="holds no noise data"):
        noise.summary_noise("pfet_01v8_lvt", 2, 25, tmp_path / "s.json")
    (tmp_path / "s.json").write_text('{"noise": ')
    with pytest.raises(noise.NoiseError, match="holds no noise data"):
        noise.summary_noise("pfet_01v8_lvt", 2, 25, tmp_path / "s.json")
    write_summary(tmp_path / "s.json", {"2": {"25": {"gm_id": 25, "gamma": 0.5}}})
    with pytest.raises(noise.NoiseError, match="cannot read its noise data"):
        noise.summary_noise("pfet_01v8_lvt", 2, 25, tmp_path / "s.json")
    write_summary(tmp_path / "s.json", {"two": {}})
    with pytest.raises(noise.NoiseError, match="cannot read its noise data"):
        noise.summary_noise("pfet_01v8_lvt", 2, 25, tmp_path / "s.json")


# bad input on the command line

def noise_words(tmp_path, **changes):
    options = {"--device": "pfet_01v8_lvt", "--w": "4", "--l": "2", "--id": "1n", "--band": "10k",
               "--build": str(tmp_path)}
    options.update(changes)
    return ["noise"] + [f"{key}={value}" for key, value in options.items()]


@pytest.mark.parametrize("changes, message", [
    ({"--id": "10m"}, "cannot carry 0.01 A"),
    ({"--band": "1"}, "band edge must lie above 1 Hz"),
    ({"--band": "0.5"}, "band edge must lie above 1 Hz"),
    ({"--band": "2g"}, "at most 1e+09 Hz"),
    ({"--device": "nokit"}, "unknown device 'nokit'"),
    ({"--l": "0.3"}, "no model bin"),
    ({"--id": "-1n"}, "ID must be a positive number"),
    ({"--id": "lots"}, "cannot read 'lots'"),
    ({"--corner": "nokit_corner"}, "unknown corner"),
])
def test_bad_input_stops_with_one_line(changes, message, tmp_path, capsys):
    assert cli.main(noise_words(tmp_path, **changes)) == 1
    assert message in one_line_error(capsys)


def test_failed_ngspice_run_stops_with_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice'}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE", "error")
    assert cli.main(noise_words(tmp_path)) == 1
    message = one_line_error(capsys)
    assert "ngspice failed" in message and "could not find a valid modelname" in message


def test_unknown_sweep_is_refused():
    with pytest.raises(SystemExit) as stop:
        cli.main(["noise", "--device", "pfet_01v8_lvt", "--w", "4", "--l", "2", "--id", "1n",
                  "--sweep", "nokit"])
    assert stop.value.code == 2


def test_spectrum_read_refuses_a_cut_file(tmp_path):
    (tmp_path / "spectrum.txt").write_text("frequency onoise_spectrum\n1 2\n")
    with pytest.raises(spice.SpiceError):
        spice.read_columns(tmp_path / "spectrum.txt", ["onoise_spectrum"], 3)
