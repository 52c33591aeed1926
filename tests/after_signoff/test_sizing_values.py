import json

import pytest

from domlet import kit, signed, size

VALUES = kit.ROOT / "build" / "signoff" / "lif_neuron" / "spec" / "values.csv"


@pytest.fixture(scope="module")
def run():
    assert VALUES.is_file(), f"no {VALUES}: run signoff run signoff/lif_neuron.toml first"
    return signed.read_values(VALUES)


@pytest.fixture(scope="module")
def predicted():
    return json.loads((size.DESIGN / "sizing.json").read_text())["corners"]["tt"]


def test_rate_at_1na_against_the_signoff(run, predicted):
    assert predicted["rate_at_1na_hz"] == pytest.approx(run.measured("rate_corner_low", "tt"), rel=0.3)


def test_charge_per_spike_against_the_signoff(run, predicted):
    # the membrane bench ramps from 0.34 V, the tt switching point that the sizing predicts
    assert predicted["switching_point_v"] == pytest.approx(0.34, abs=0.005)
    assert predicted["charge_pc"] == pytest.approx(run.measured("membrane_charge", "tt"), rel=0.3)
