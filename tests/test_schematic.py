import re

import pytest

from domlet import schematic, views


def test_committed_schematics_match_their_templates():
    for cell in schematic.CELLS:
        committed = (schematic.ROOT / "cells" / f"{cell}.sch").read_text()
        rendered = schematic.render(cell, schematic.load_sizes(schematic.sizes_of(cell)))
        assert committed == rendered, f"cells/{cell}.sch is stale: run make schematics"


def test_committed_symbols_match_their_ports():
    for cell in schematic.SYMBOLS:
        committed = (schematic.ROOT / "cells" / f"{cell}.sym").read_text()
        assert committed == schematic.render_symbol(cell), f"cells/{cell}.sym is stale: run make schematics"
        pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) dir=inout\}$", committed, re.M)
        assert tuple(pins) == schematic.PORTS[cell]


def test_top_cell_places_every_part_on_its_ports():
    text = schematic.render("lif_neuron", schematic.load_sizes())
    placed = re.findall(r"^C \{(\w+)\.sym\} (-?\d+) (-?\d+) 0 0 \{name=(\w+)\}$", text, re.M)
    assert sorted(cell for cell, _, _, _ in placed) == sorted(schematic.SYMBOLS)
    for cell, _, _, name in placed:
        nets = re.findall(rf"name=l_{name}_\d+ sig_type=std_logic lab=(\w+)", text)
        assert len(nets) == len(schematic.PORTS[cell]), cell
    ports = re.findall(r"^C \{(i?o?pin)\.sym\} .* lab=(\w+)\}$", text, re.M)
    assert tuple(name for _, name in ports) == schematic.PORTS["lif_neuron"]

    # xschem refuses a schematic pin whose direction differs from the symbol's
    kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
    expected = [(kinds[views.XSCHEM_DIRECTION[port.direction]], port.name) for port in views.PORTS]
    assert ports == expected


def nets_of(text):
    """Drain, gate, source and bulk of every device of a rendered schematic, by name."""
    found = {}
    for name, role, net in re.findall(r"name=l_(M\w+?)_([dgsb]) sig_type=std_logic lab=(\w+)", text):
        found.setdefault(name, {})[role] = net
    return found


def test_spike_generator_connections():
    nets = nets_of(schematic.render("spike_generator", schematic.load_sizes()))
    assert nets["MS"] == {"d": "ns", "g": "vsp", "s": "vdd", "b": "vdd"}
    assert nets["MP1"] == {"d": "a", "g": "vmem", "s": "ns", "b": "vdd"}
    assert nets["MN1"] == {"d": "a", "g": "vmem", "s": "vss", "b": "vss"}
    # the feedback pulls vmem down through the gate that the refractory node opens
    assert nets["MF"] == {"d": "vmem", "g": "a", "s": "nf", "b": "vss"}
    assert nets["MG"] == {"d": "nf", "g": "rn", "s": "vss", "b": "vss"}
    assert (nets["MP2"]["g"], nets["MP2"]["d"], nets["MP3"]["g"], nets["MP3"]["d"]) == ("a", "b", "b", "spike")


def test_reset_refractory_connections():
    nets = nets_of(schematic.render("reset_refractory", schematic.load_sizes()))
    assert nets["MR"] == {"d": "vmem", "g": "rn", "s": "vdd", "b": "vdd"}
    assert nets["MRF"] == {"d": "rn", "g": "vrf", "s": "vdd", "b": "vdd"}
    assert nets["MSET"] == {"d": "rn", "g": "spike", "s": "vss", "b": "vss"}
    # a pfet capacitor sits on vdd, an nfet capacitor on vss
    rail = "vdd" if schematic.load_sizes()["refractory_cap"]["device"].startswith("pfet") else "vss"
    assert nets["MCR"]["g"] == "rn" and {nets["MCR"][key] for key in "dsb"} == {rail}


def test_reset_refractory_draws_the_devices_of_the_sizes_file():
    sizes = schematic.load_sizes()
    lines = device_lines(schematic.render("reset_refractory", sizes))
    for name, block in (("MR", "reset"), ("MCR", "refractory_cap")):
        line = next(line for line in lines if f"name={name} " in line)
        assert f"{sizes[block]['device']}.sym" in line and f"model={sizes[block]['device']}" in line, name


def test_pfets_held_off_across_the_supply_are_1um_or_longer():
    # off-current of a shorter pfet_01v8_lvt runs to tens of nA at ff and 85 C; the standard
    # reset leaks far less, and domlet size holds it to the off-current budget
    sizes = schematic.load_sizes()
    for block in ("starve", "spike_input_p", "buffer_p", "driver_p", "reset", "refractory_source"):
        assert sizes[block]["device"] in ("pfet_01v8_lvt", "pfet_01v8") and sizes[block]["l"] >= 1.0, block


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("C {sky130_fd_pr/")]


def test_device_counts_and_sizes_follow_sizes_file():
    sizes = schematic.load_sizes()
    mirror = device_lines(schematic.render("lif_mirror", sizes))
    assert len(mirror) == 2 * sizes["mirror"]["units"] + sizes["mirror"]["dummies"]
    membrane = device_lines(schematic.render("lif_membrane", sizes))
    assert len(membrane) == sizes["membrane"]["units"]
    leak = device_lines(schematic.render("lif_leak", sizes))
    assert len(leak) == sizes["leak"]["units"]
    for line in leak:
        assert "pfet_01v8_lvt.sym" in line
        assert f"W={sizes['leak']['w']}" in line and f"L={sizes['leak']['l']}" in line


def test_mirror_is_two_devices_of_equal_size():
    text = schematic.render("lif_mirror", {"mirror": {"device": "nfet_01v8_lvt", "w": 2.0, "l": 3.0, "units": 3, "dummies": 2}})
    gates = re.findall(r"name=l_(M[AB]\d+)_g sig_type=std_logic lab=(\w+)", text)
    drains = dict(re.findall(r"name=l_(M[ABD]\d+)_d sig_type=std_logic lab=(\w+)", text))
    assert sorted(name for name, _ in gates) == ["MA1", "MA2", "MA3", "MB1", "MB2", "MB3"]
    assert all(net == "iin" for _, net in gates)
    assert [drains[f"MA{i}"] for i in (1, 2, 3)] == ["iin"] * 3
    assert [drains[f"MB{i}"] for i in (1, 2, 3)] == ["vmem"] * 3
    assert drains["MD1"] == drains["MD2"] == "vss"


def test_pfet_drain_and_source_land_on_the_symbol_pins():
    text = schematic.render("lif_leak", {"leak": {"device": "pfet_01v8_lvt", "w": 1.0, "l": 8.0, "units": 2}})
    # pfet symbol: source pin at (20, -30), drain pin at (20, 30)
    assert "C {lab_pin.sym} 20 30 0 1 {name=l_ML1_d sig_type=std_logic lab=n1}" in text
    assert "C {lab_pin.sym} 20 -30 0 1 {name=l_ML1_s sig_type=std_logic lab=vdd}" in text
    assert "C {lab_pin.sym} 180 30 0 1 {name=l_ML2_d sig_type=std_logic lab=vmem}" in text
    assert "C {lab_pin.sym} 180 -30 0 1 {name=l_ML2_s sig_type=std_logic lab=n1}" in text


@pytest.mark.parametrize("bad", [0, -1.0, "3", True, None])
def test_bad_size_is_refused(tmp_path, bad):
    path = tmp_path / "sizes.toml"
    value = "" if bad is None else f"w = {str(bad).lower() if isinstance(bad, bool) else repr(bad) if isinstance(bad, str) else bad}\n"
    path.write_text(f"[leak]\ndevice = \"pfet_01v8_lvt\"\n{value}l = 8.0\n")
    with pytest.raises(schematic.SchematicError, match=r"\[leak\] w must be a positive number"):
        schematic.load_sizes(path)


def test_bad_unit_count_is_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[mirror]\nw = 3.0\nl = 4.0\nunits = 0\n")
    with pytest.raises(schematic.SchematicError, match=r"\[mirror\] units must be a positive integer"):
        schematic.load_sizes(path)


def test_garbled_and_missing_sizes_file_fail(tmp_path):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("[mirror\nw = 3\n")
    with pytest.raises(schematic.SchematicError, match="not valid TOML"):
        schematic.load_sizes(garbled)
    with pytest.raises(schematic.SchematicError, match="not found"):
        schematic.load_sizes(tmp_path / "none.toml")


def test_missing_size_key_names_the_gap():
    with pytest.raises(schematic.SchematicError, match="lif_membrane: the sizes file lacks"):
        schematic.render("lif_membrane", {"membrane": {"device": "nfet_01v8_lvt", "w": 5.0, "l": 4.6, "units": 12}})


def layout_constants():
    import importlib.util
    spec = importlib.util.spec_from_file_location("sky130_layout", schematic.ROOT / "layout" / "sky130.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_diffusion_strips_are_the_ones_the_layout_draws():
    drawn = layout_constants()
    assert schematic.END_STRIP_UM == pytest.approx(drawn.SD_END / 1000)
    assert schematic.INNER_STRIP_UM == pytest.approx(drawn.SD_GAP / 1000)


@pytest.mark.parametrize("width, fingers, expected", [
    # one finger: 4.2 x 0.265 a side, perimeter 2 (4.2 + 0.265)
    (4.2, 1, "ad=1.113 as=1.113 pd=8.93 ps=8.93"),
    # two fingers of 2.1: the drain is the inner strip, 2.1 x 0.28, perimeter 2 (2.1 + 0.28);
    # the source is both end strips, 2 x 2.1 x 0.265, perimeter 4 (2.1 + 0.265)
    (4.2, 2, "ad=0.588 as=1.113 pd=4.76 ps=9.46"),
    # three fingers of 1: drain strips 1 and 3 (inner and end), sources 0 and 2
    (3.0, 3, "ad=0.545 as=0.545 pd=5.09 ps=5.09"),
])
def test_junctions_by_hand(width, fingers, expected):
    assert schematic.junctions(width, fingers) == expected


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True, "2"])
def test_junctions_refuse_a_bad_finger_count(fingers):
    with pytest.raises(schematic.SchematicError, match="fingers"):
        schematic.junctions(4.2, fingers)


def test_the_synapse_netlist_carries_diffusion_areas_and_fingers():
    text = (schematic.ROOT / "cells" / "dpi_synapse.sch").read_text()
    sizes = schematic.load_sizes(schematic.SYNAPSE_SIZES)
    tau = sizes["tau"]
    line = next(line for line in text.split("\n") if "name=MTAU " in line)
    assert f"nf={tau.get('fingers', 1)} {schematic.junctions(tau['w'], tau.get('fingers', 1))} " in line


def spice_devices(text):
    """Device lines of a netlist, continuation lines joined, xschem's m=1 dropped, by name."""
    joined = re.sub(r"\n\+", " ", text)
    return {line.split()[0]: " ".join(word for word in line.split() if word != "m=1")
            for line in joined.split("\n") if line.startswith("X")}


def test_the_synapse_subcircuit_is_the_one_xschem_writes():
    import subprocess
    subprocess.run(["make", "-s", "build/netlist/dpi_synapse.spice"], cwd=schematic.ROOT, check=True)
    written = (schematic.ROOT / "build" / "netlist" / "dpi_synapse.spice").read_text()
    made = schematic.subcircuit("dpi_synapse", schematic.load_sizes(schematic.SYNAPSE_SIZES))
    assert spice_devices(made) == spice_devices(written)
    assert ".subckt dpi_synapse " + " ".join(schematic.PORTS["dpi_synapse"]) in written


def test_the_subcircuit_refuses_a_cell_that_places_parts():
    with pytest.raises(schematic.SchematicError, match="no kit device"):
        schematic.subcircuit("lif_neuron", schematic.load_sizes(schematic.SIZES))


def test_the_subcircuit_refuses_a_device_without_a_pin(monkeypatch):
    rendered = schematic.render("dpi_synapse", schematic.load_sizes(schematic.SYNAPSE_SIZES))
    cut = "\n".join(line for line in rendered.split("\n") if "name=l_MOUT_g " not in line)
    monkeypatch.setattr(schematic, "render", lambda cell, sizes: cut)
    with pytest.raises(schematic.SchematicError, match="MOUT lacks a pin \\(g\\)"):
        schematic.subcircuit("dpi_synapse", {})
