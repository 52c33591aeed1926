import pytest

from domlet import kit, wiring

GDS = kit.ROOT / "build" / "gds" / "lif_neuron.gds"
NETLIST = kit.ROOT / "build" / "signoff" / "lif_neuron" / "netlists" / "lif_neuron.spice"


@pytest.mark.parametrize("net", ["vmem", "xspike_a"])
def test_extracted_wiring_against_the_drawn_estimate(net):
    # The drawn estimate counts each wire to the substrate only and leaves out the coupling to
    # its neighbours, so it reads low (0.56 for vmem, 0.76 for the starved node at e79b418).
    # A factor of 2 either way falls outside the window.
    _, drawn = wiring.drawn_net_ff(GDS, "lif_neuron", net)
    extracted = wiring.net_ff(NETLIST, net)
    assert 0.45 <= drawn / extracted <= 1.0
