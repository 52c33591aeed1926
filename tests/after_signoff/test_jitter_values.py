import pytest

from domlet import kit, signed

VALUES = kit.ROOT / "build" / "signoff" / "lif_neuron" / "spec" / "values.csv"
CORNERS = ("tt", "ss", "ff", "tt_cold", "tt_hot")


@pytest.fixture(scope="module")
def run():
    assert VALUES.is_file(), f"no {VALUES}: run signoff run signoff/lif_neuron.toml first"
    return signed.read_values(VALUES)


@pytest.mark.parametrize("corner", CORNERS)
def test_jitter_rate_against_the_transfer_bench(run, corner):
    # noise of zero mean leaves the mean rate where the transfer bench has it at 1 nA
    assert run.measured("jitter_rate", corner) == pytest.approx(run.measured("transfer_rate_1n", corner), rel=0.005)

