"""The synapse's sizing predictions and hand figures against its last sign-off run."""

import json
import math
import tomllib

import numpy as np
import pytest

from domlet import char, kit, schematic, signed, size, size_synapse

VALUES = kit.ROOT / "build" / "signoff" / "dpi_synapse" / "spec" / "values.csv"
CORNERS = ("tt", "ss", "ff", "tt_cold", "tt_hot")


@pytest.fixture(scope="module")
def run():
    assert VALUES.is_file(), f"no {VALUES}: run signoff run signoff/dpi_synapse.toml first"
    return signed.read_values(VALUES)


@pytest.fixture(scope="module")
def predicted():
    return json.loads((size_synapse.DESIGN / "sizing.json").read_text())["corners"]


@pytest.fixture(scope="module")
def sizes():
    return tomllib.loads(schematic.SYNAPSE_SIZES.read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_predicted_decay_time_against_the_signoff(run, predicted, corner):
    assert predicted[corner]["tau_ms"] == pytest.approx(run.measured("decay_time", corner), rel=0.3)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("width, row", [("137ns", "mean_output"), ("274ns", "mean_output_wide")])
def test_predicted_100hz_mean_against_the_signoff(run, predicted, corner, width, row):
    assert predicted[corner]["mean_output_na"][width]["100hz"] == pytest.approx(run.measured(row, corner), rel=0.3)


def hand_capacitance(sizes, level):
    """The gate capacitance on vsyn by hand: each capacitor's area times Cgg/(W L) of its table at
    one vsyn level (tt, longest length, lowest VDS), and the output's and pair's gates beside."""
    def per_area(device, vgs):
        rows = char.read_table(char.DATA / device / "tt_L2.csv")
        keep = np.isclose(rows["vds"], rows["vds"].min())
        return float(np.interp(vgs, rows["vgs"][keep], rows["cgg_w"][keep])) / 2.0
    made = (per_area("nfet_01v8_lvt", level) * sizes["capacitor"]["w"] * sizes["capacitor"]["l"]
            + per_area("pfet_01v8_lvt", 1.2 - level) * sizes["capacitor_p"]["w"] * sizes["capacitor_p"]["l"])
    # the output's and the input's gates, at a few fF/um^2 of their gate area
    gates = 5e-15 * (sizes["output"]["w"] * sizes["output"]["l"] + sizes["pair_input"]["w"] * sizes["pair_input"]["l"])
    return made + gates


def test_decay_time_against_c_ut_over_kappa_i_tau_by_hand(run, sizes):
    # at tt: vsyn near 0.65 V while the output carries a nanoampere; kappa of the output device
    c = hand_capacitance(sizes, 0.65)
    kappa = 1 / size.summary("pfet_01v8")["char"]["corners"]["tt"]["0.5"]["n"]
    ut = 8.617333e-5 * 300.15
    i_tau = sizes["bias"]["tau_a"] / sizes["bias"]["tau_diodes"]
    hand_ms = 1e3 * c * ut / (kappa * i_tau)
    # within 25%: a factor of 2 in C, UT, kappa or I_tau cannot pass
    assert run.measured("decay_time", "tt") == pytest.approx(hand_ms, rel=0.25)


@pytest.mark.parametrize("corner", CORNERS)
def test_100hz_mean_against_the_charge_per_pulse_over_the_period(run, corner):
    # settled at 100 Hz, each period carries the slow part's jump times tau: mean = jump tau / T
    charge_pc = run.measured("pulse_jump", corner) * 1e-9 * run.measured("decay_time", corner) * 1e-3 * 1e12
    mean_na = charge_pc * 1e-12 / 10e-3 * 1e9
    assert run.measured("mean_output", corner) == pytest.approx(mean_na, rel=0.2)


def test_the_hand_capacitance_by_its_own_numbers():
    # 10 x 10 um of nfet at about 7 fF/um^2 and 5 x 5 um of pfet at 2 to 6 fF/um^2
    sizes = {"capacitor": {"w": 10.0, "l": 10.0}, "capacitor_p": {"w": 5.0, "l": 5.0},
             "output": {"w": 0.0, "l": 0.5}, "pair_input": {"w": 0.0, "l": 0.5}}
    assert 0.6e-12 + 0.05e-12 < hand_capacitance(sizes, 0.65) < 0.8e-12 + 0.15e-12
    assert math.isfinite(hand_capacitance(sizes, 0.65))
