import csv
import json

import pytest

from domlet import kit, size

VALUES = kit.ROOT / "build" / "signoff" / "lif_neuron" / "spec" / "values.csv"


@pytest.fixture(scope="module")
def signed():
    assert VALUES.is_file(), f"no {VALUES}: run signoff run signoff/lif_neuron.toml first"
    with VALUES.open() as stream:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(stream)}


@pytest.fixture(scope="module")
def predicted():
    return json.loads((size.DESIGN / "sizing.json").read_text())["corners"]["tt"]


def test_rate_at_1na_against_the_signoff(signed, predicted):
    assert predicted["rate_at_1na_hz"] == pytest.approx(signed[("rate_corner_low", "tt")], rel=0.3)


def test_charge_per_spike_against_the_signoff(signed, predicted):
    # the membrane bench ramps from 0.34 V, the tt switching point that the sizing predicts
    assert predicted["switching_point_v"] == pytest.approx(0.34, abs=0.005)
    assert predicted["charge_pc"] == pytest.approx(signed[("membrane_charge", "tt")], rel=0.3)
