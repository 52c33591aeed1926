import math
import os
from pathlib import Path

import numpy as np
import pytest

from domlet import cli, kit, match, spice
from helpers import one_line_error

CASES = Path(__file__).parent / "cases"
AVT = 7.72e-3


# the fit on noise-free tables

def test_fit_returns_a_known_constant():
    areas = [1.0, 4.0, 16.0]
    sigmas = [AVT / math.sqrt(area) for area in areas]
    assert match.fit_constant(areas, sigmas) == pytest.approx(AVT, rel=0.01)


def test_fit_at_one_4um2_area():
    # fitting against W L in place of sqrt(W L) doubles the constant here
    assert match.fit_constant([4.0], [AVT / 2]) == pytest.approx(AVT, rel=0.01)


def test_fit_weights_by_inverse_variance():
    # sigma_i = A_i x_i with weights 1/sigma_i^2 gives (sum 1/A_i) / (sum 1/A_i^2)
    areas = [1.0, 16.0]
    sigmas = [1.1 * AVT, 0.9 * AVT / 4]
    by_hand = AVT * (1 / 1.1 + 1 / 0.9) / (1 / 1.1 ** 2 + 1 / 0.9 ** 2)
    assert match.fit_constant(areas, sigmas) == pytest.approx(by_hand, rel=1e-9)
    # an unweighted fit through the origin would give (sum x sigma) / (sum x^2) instead
    x = np.array([1.0, 0.25])
    unweighted = float(np.sum(x * np.array(sigmas)) / np.sum(x ** 2))
    assert abs(match.fit_constant(areas, sigmas) / unweighted - 1) > 0.05


def test_fit_refuses_a_zero_sigma():
    with pytest.raises(match.MatchError):
        match.fit_constant([1.0, 4.0], [AVT, 0.0])


def test_law_on_a_noise_free_table():
    areas = [1.0, 4.0, 16.0]
    found = match.law(areas, [AVT / math.sqrt(area) for area in areas], 40)
    assert found["slope"] == pytest.approx(-0.5, abs=1e-9)
    assert found["residual_dec"] == pytest.approx(0.0, abs=1e-12)
    # 40 runs give the slope a standard deviation near 0.06 over 1 to 16 um^2
    assert found["error"] == pytest.approx(0.058, abs=0.002)


def test_law_refuses_one_area():
    with pytest.raises(match.MatchError):
        match.law([4.0, 4.0], [1e-3, 1e-3], 40)


def test_interval_holds_the_constant_and_shrinks_with_runs():
    low, high = match.interval(AVT, [1, 4, 16], 40)
    assert low < AVT < high
    wide = match.interval(AVT, [1, 4, 16], 10)
    assert wide[0] < low and wide[1] > high
    assert match.upper_bound(AVT, [1, 4, 16], 40) < high


# extraction against a known threshold shift

def test_dvt_from_a_known_delvto(tmp_path):
    # at tt the kit's own delvto is zero, and b is raised by 5 mV with alter
    device = kit.DEVICES["nfet_01v8_lvt"]
    load = f".include {kit.write_header('tt', tmp_path / 'models')}"
    spice.run(match.pair_deck(device, [1.0], load, shifts={"b0": 0.005}), tmp_path, "pairs")
    vgs, currents = match.read_pairs(tmp_path / "pairs.txt", device, [1.0])
    found = match.pair_figures(device, [1.0], vgs, currents)[0]
    assert found["dvt"] == pytest.approx(-0.005, abs=1e-4)


def test_threshold_by_hand():
    vgs = np.array([0.3, 0.4, 0.5])
    current = np.array([1e-9, 1e-8, 1e-6])
    assert match.threshold(vgs, current, 1e-7) == pytest.approx(0.45)
    with pytest.raises(match.MatchError, match="never crosses"):
        match.threshold(vgs, current, 2e-6)
    with pytest.raises(match.MatchError, match="does not rise"):
        match.threshold(vgs, current[::-1], 1e-7)


def test_threshold_over_a_flat_floor():
    # a high-threshold pfet sits on the simulator's floor at the start of the sweep
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    current = np.array([1e-15, 1e-15, 1e-15, 1e-9, 1e-8, 1e-6])
    assert match.threshold(vgs, current, 1e-7) == pytest.approx(0.45)


@pytest.mark.parametrize("current, message", [
    ([1e-15, 1e-15, 1e-9, 2e-10, 1e-8, 1e-6], "does not rise"),
    ([1e-15, 1e-15, 1e-15, 1e-15, 2e-7, 1e-6], "jumps"),
    ([1e-15, 1e-15, 1e-15, 1e-15, 1e-15, 1e-15], "does not rise"),
])
def test_threshold_refuses_a_sweep_that_stalls_or_jumps_above_the_floor(current, message):
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    with pytest.raises(match.MatchError, match=message):
        match.threshold(vgs, np.array(current), 1e-7)


def test_beta_by_hand():
    vgs = np.array([0.9, 1.0, 1.1, 1.2])
    # ID = beta (VGS - VT - VDS/2) VDS with beta = 2 mA/V^2
    current = 2e-3 * (vgs - 0.5 - 0.05) * 0.1
    assert match.beta(vgs, current) == pytest.approx(2e-3)


# the kit comparison and the reference geometry

@pytest.mark.parametrize("name, constant", [
    ("nfet_01v8_lvt", 7.716e-3), ("pfet_01v8", 8.282e-3), ("pfet_01v8_hvt", 7.778e-3),
])
def test_kit_pair_constant_is_sqrt2_times_the_device(name, constant):
    assert match.kit_pair_constant(kit.DEVICES[name]) == pytest.approx(constant, rel=1e-3)


@pytest.mark.parametrize("name, area, size", [
    ("nfet_01v8_lvt", 4.0, (2.0, 2.0)), ("nfet_03v3_nvt", 1.0, (1.25, 0.8)),
    ("nfet_03v3_nvt", 16.0, (20.0, 0.8)), ("pfet_01v8_lvt", 16.0, (4.0, 4.0)),
    ("pfet_01v8", 1.0, (1.0, 1.0)), ("pfet_01v8_hvt", 16.0, (4.0, 4.0)),
])
def test_pair_geometry(name, area, size):
    assert match.geometry(kit.DEVICES[name], area) == pytest.approx(size)


# one whole run of a device at two areas

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    build = tmp_path_factory.mktemp("match")
    result, target = match.match_command("nfet_01v8_lvt", [1.0, 4.0], build)
    return result, target


def test_kit_constant_inside_the_interval(measured):
    result, _ = measured
    low, high = result["avt_interval_v_um"]
    assert low <= result["kit_avt_v_um"] <= high


def test_beta_mismatch_bound_against_zero(measured):
    # the kit has no beta mismatch; what remains comes from VT through mobility degradation
    result, _ = measured
    assert 0 <= result["abeta_upper_um"] < 0.005


def test_sigma_per_area_against_numpy(measured):
    result, target = measured
    assert result["samples"] == 40
    assert target.with_suffix(".png").stat().st_size > 10000
    for row in result["pairs"]:
        assert row["sigma_dvt_v"] > 0 and abs(row["mean_dvt_v"]) < 3 * row["sigma_dvt_v"] / math.sqrt(40)


# bad input

@pytest.mark.parametrize("areas, message", [
    ("4", "two or more areas"),
    ("1,0", "positive number"),
    ("1,-4", "positive number"),
    ("4,4", "must differ"),
    ("0.1,4", "no model bin"),
])
def test_bad_areas_stop_with_one_line(areas, message, tmp_path, capsys):
    assert cli.main(["match", "--device", "pfet_01v8_lvt", f"--areas={areas}", "--build", str(tmp_path)]) == 1
    assert message in one_line_error(capsys)


def test_native_area_under_its_bins_is_refused(tmp_path, capsys):
    # 0.2 um^2 at L 0.8 um needs W 0.25 um, under the 0.42 um bins
    assert cli.main(["match", "--device", "nfet_03v3_nvt", "--areas", "0.2,4", "--build", str(tmp_path)]) == 1
    assert "nfet_03v3_nvt has no model bin for W 0.25 um" in one_line_error(capsys)


def test_unknown_device_is_refused(tmp_path, capsys):
    assert cli.main(["match", "--device", "nokit", "--build", str(tmp_path)]) == 1
    assert "unknown device 'nokit'" in one_line_error(capsys)


def test_failed_run_stops_with_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice'}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE", "error")
    assert cli.main(["match", "--device", "nfet_01v8_lvt", "--build", str(tmp_path)]) == 1
    assert "could not find a valid modelname" in one_line_error(capsys)


def test_garbled_areas_are_refused():
    with pytest.raises(SystemExit) as stop:
        cli.main(["match", "--device", "nfet_01v8_lvt", "--areas", "1,four"])
    assert stop.value.code == 2
