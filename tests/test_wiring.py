import klayout.db as kdb
import pytest

from domlet import wiring


def wire_ff(area, edge, length_um, width_um):
    """One straight wire to the substrate by hand, from the constants in aF."""
    return (area * length_um * width_um + edge * 2 * (length_um + width_um)) / 1000


MET1 = (25.78, 40.57)
MET2 = (17.5, 37.76)


NETLIST = """* extracted
.subckt top vmem vss a
X0 a vmem__2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Cw0 vmem__1 vss 2e-15
Cw1 vmem__2 vmem__1 9e-15
Cw2 a vmem 0.5e-15
Cw3 a vss 1e-15
R0 vmem__1 vmem__2 12
.ends top
"""


def write(tmp_path, text):
    path = tmp_path / "top.spice"
    path.write_text(text)
    return path


def test_net_sums_its_pieces_and_leaves_out_their_own_capacitors(tmp_path):
    path = write(tmp_path, NETLIST)
    assert wiring.net_ff(path, "vmem") == pytest.approx(2.5)
    assert wiring.net_ff(path, "a") == pytest.approx(1.5)


@pytest.mark.parametrize("net, text, message", [
    ("vdd", NETLIST, "no wiring capacitor on net vdd"),
    ("vmem", NETLIST.replace("Cw0 vmem__1 vss 2e-15", "Cw0 vmem__1 vss two"), "unreadable capacitor line"),
    ("vmem", NETLIST.replace("Cw0 vmem__1 vss 2e-15", "Cw0 vmem__1"), "unreadable capacitor line"),
])
def test_net_refuses_a_missing_net_and_a_garbled_line(tmp_path, net, text, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.net_ff(write(tmp_path, text), net)


def test_net_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(wiring.WiringError, match="no extracted netlist"):
        wiring.net_ff(tmp_path / "none.spice", "vmem")


# drawn nets, each on a GDS written here

def drawn_cell(path, label="vmem", cut=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    met1, met2, via = (layout.layer(*pair) for pair in ((68, 20), (69, 20), (68, 44)))
    # a 10 x 0.23 um met1 wire, a via and a 5 x 0.26 um met2 wire up from its right end
    top.shapes(met1).insert(kdb.Box(0, 0, 10000, 230))
    top.shapes(via).insert(kdb.Box(9900, 40, 10050, 190))
    top.shapes(met2).insert(kdb.Box(9870, 0 if not cut else 300, 10130, 5000))
    # a wire of another net beside it
    top.shapes(met1).insert(kdb.Box(0, 600, 10000, 830))
    top.shapes(layout.layer(68, 5)).insert(kdb.Text(label, 1000, 115))
    layout.write(str(path))
    return path


def test_drawn_net_against_its_wires_by_hand(tmp_path):
    found, total = wiring.drawn_net_ff(drawn_cell(tmp_path / "top.gds"), "top", "vmem")
    # the met2 wire overlaps the met1 wire's end, so its whole outline counts on met2
    assert found["met1"] == pytest.approx(wire_ff(*MET1, 10, 0.23))
    assert found["met2"] == pytest.approx(wire_ff(*MET2, 5, 0.26))
    assert found["poly"] == 0 and found["li1"] == 0
    assert total == pytest.approx(wire_ff(*MET1, 10, 0.23) + wire_ff(*MET2, 5, 0.26))


def test_drawn_net_stops_where_the_wire_is_cut(tmp_path):
    # the met2 wire starts 70 nm above the via, so only the met1 wire is the net
    found, _ = wiring.drawn_net_ff(drawn_cell(tmp_path / "top.gds", cut=True), "top", "vmem")
    assert found["met2"] == 0
    assert found["met1"] == pytest.approx(wire_ff(*MET1, 10, 0.23))


def test_drawn_net_refuses_a_missing_or_garbled_gds_and_a_missing_label(tmp_path):
    with pytest.raises(wiring.WiringError, match="no GDS"):
        wiring.drawn_net_ff(tmp_path / "none.gds", "top", "vmem")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.drawn_net_ff(garbled, "top", "vmem")
    path = drawn_cell(tmp_path / "top.gds")
    with pytest.raises(wiring.WiringError, match="no cell"):
        wiring.drawn_net_ff(path, "nocell", "vmem")
    with pytest.raises(wiring.WiringError, match="0 labels 'rn'"):
        wiring.drawn_net_ff(path, "top", "rn")
