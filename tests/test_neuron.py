import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from domlet import kit, schematic, size, spice

ROOT = kit.ROOT
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
VDD = 1.2



def standalone(bench, tmp, changes=(), corner="tt"):
    """A sign-off bench as a deck that ngspice runs alone: models, netlist and vdd added.

    The netlist comes from make cells, which CI runs before the tests.
    """
    assert (NETLISTS / "lif_neuron.spice").is_file(), "no netlist of lif_neuron: run make cells"
    text = (BENCHES / bench).read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    header = kit.write_header(kit.CORNERS[corner].section, Path(tmp) / "models")
    return "\n".join([title, f".include {header}", f".temp {kit.CORNERS[corner].temp:g}",
                      f".include {NETLISTS / 'lif_neuron.spice'}", body.replace("{vdd}", f"{VDD:g}")])


def run(bench, tmp, names, changes=(), folder="run"):
    output = spice.run(standalone(bench, tmp, changes), Path(tmp) / folder, "deck")
    return spice.read_prints(output, names)


# figures of the schematic neuron at tt, each from its own run

@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("neuron")
    jobs = {
        "rate": lambda: run("rate.sp", tmp, ["rate_hz"], folder="rate"),
        "energy": lambda: run("spike_energy.sp", tmp, ["energy_pj", "rate_hz"], folder="energy"),
        "quiescent": lambda: run("quiescent.sp", tmp, ["idd_na", "vsw_mv", "idd_raised_na"], folder="quiet"),
    }
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        found = {name: future.result() for name, future in futures.items()}
    found["tmp"] = tmp
    return found


def dc_neuron(tmp, vsw, folder):
    """Supply current of the neuron against a held vmem, and the net current down at mid-swing, at 1 nA."""
    middle = (vsw + VDD) / 2
    changes = [("Iin 0 iin dc 1n", "Iin 0 iin dc 1n\nVhold xdut.vmem 0 dc 1.2"),
               ("tran 2u 6m\n", f"dc Vhold {vsw:.4f} 1.2 0.002\nwrdata supply.txt i(vdd)\n"
                                  f"alter Vhold dc = {middle:.4f}\nop\n"),
               ("meas tran t1 when v(spike)=v(half) rise=1\n", ""),
               ("meas tran t4 when v(spike)=v(half) rise=4\n", ""),
               ("let rate_hz = 3 / (t4 - t1)\nprint rate_hz", "let down_pa = -1e12 * i(vhold)\nprint down_pa"),
               ("meas tran t2 when v(spike)=v(half) rise=2\n", ""),
               ("meas tran t3 when v(spike)=v(half) rise=3\n", ""),
               ("meas tran top max v(xdut.vmem) from=t2 to=t3\n", ""),
               ("let reset_level_mv = 1000 * top\nprint reset_level_mv\n", "")]
    values = run("rate.sp", tmp, ["down_pa"], changes, folder)
    rows = np.loadtxt(Path(tmp) / folder / "supply.txt", skiprows=1)
    return values["down_pa"] * 1e-12, rows[:, 0], -rows[:, 1]


def membrane_charge(tmp, low, folder):
    """Charge of the membrane from low to vdd, and its C(V) on the way."""
    deck = "\n".join([
        "* membrane charge from the switching point",
        f".include {kit.write_header('tt', Path(tmp) / 'models')}",
        f".include {NETLISTS / 'lif_membrane.spice'}",
        "Xdut vmem 0 lif_membrane",
        f"Vramp vmem 0 pwl(0 {low:.4f} 1m 1.2)",
        ".control", "set num_threads=1", "tran 1u 1m", "meas tran q integ i(vramp) from=0 to=1m", "let charge = -q", "print charge",
        "wrdata ramp.txt i(vramp)", ".endc", ".end", ""])
    output = spice.run(deck, Path(tmp) / folder, "deck")
    rows = np.loadtxt(Path(tmp) / folder / "ramp.txt", skiprows=1)
    voltage = low + (VDD - low) * rows[:, 0] / 1e-3
    capacitance = -rows[:, 1] * 1e-3 / (VDD - low)
    return spice.read_prints(output, ["charge"])["charge"], voltage, capacitance


def test_rate_against_current_over_charge(tt):
    # I/Q with the net current at mid-swing and Q from the switching point to vdd
    vsw = tt["quiescent"]["vsw_mv"] / 1000
    down, _, _ = dc_neuron(tt["tmp"], vsw, "dc_rate")
    charge, _, _ = membrane_charge(tt["tmp"], vsw, "q_rate")
    assert tt["rate"]["rate_hz"] == pytest.approx(down / charge, rel=0.3)


def energy_parts(tt):
    vsw = tt["quiescent"]["vsw_mv"] / 1000
    down, held, supply = dc_neuron(tt["tmp"], vsw, "dc_energy")
    charge, voltage, capacitance = membrane_charge(tt["tmp"], vsw, "q_energy")
    period = 1.0 / tt["energy"]["rate_hz"]
    return vsw, down, held, supply, charge, voltage, capacitance, period


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: Q VDD plus the rest current over a period gives 1.4 pJ against 5.4 pJ at tt; "
    "the first inverter's current on the way down to its switching point is missing from it"))
def test_energy_against_charge_and_static_current(tt):
    _, _, _, _, charge, _, _, period = energy_parts(tt)
    predicted = charge * VDD + tt["quiescent"]["idd_na"] * 1e-9 * VDD * period
    assert tt["energy"]["energy_pj"] * 1e-12 == pytest.approx(predicted, rel=0.3)


def test_energy_against_charge_and_first_inverter_current(tt):
    # the supply current at each held vmem, taken for the time the ramp spends there
    vsw, down, held, supply, charge, voltage, capacitance, period = energy_parts(tt)
    ramp = np.interp(held, voltage, capacitance) / down
    crossing = VDD * np.trapezoid(supply * ramp, held)
    predicted = charge * VDD + crossing
    assert tt["energy"]["energy_pj"] * 1e-12 == pytest.approx(predicted, rel=0.3)


# the quiescent bench under cases that move its margin

def quiescent_case(tmp, folder, leak, input_current="0"):
    changes = [("Ilk vlk 0 dc 48p", f"Ilk vlk 0 dc {leak}"), ("Iin 0 iin dc 0", f"Iin 0 iin dc {input_current}"),
               ("tran 10u 50m\n", "tran 10u 50m\nwrdata spikes.txt v(spike)\n")]
    names = ["net_current_pa", "spike_count", "vmem_rise_mv"]
    return run("quiescent.sp", tmp, names, changes, folder), Path(tmp) / folder / "spikes.txt"


def test_spike_count_against_the_waveform(tmp_path):
    # 30 pA in with no leak fires the cell at rest
    found, waveform = quiescent_case(tmp_path, "firing", "0.001p", "30p")
    rows = np.loadtxt(waveform, skiprows=1)
    high = rows[:, 1] > VDD / 2
    rises = int(np.sum(high[1:] & ~high[:-1]))
    assert rises >= 2
    assert found["spike_count"] == rises


def test_two_picoamp_margin_fails_the_net_current_row_only(tmp_path):
    # The leak reference is lowered until the net current is about 2 pA at tt. The count
    # and the rise still pass, so only the net current row sees the thin margin.
    found, _ = quiescent_case(tmp_path, "thin", "3p")
    assert 0 < found["net_current_pa"] < 5
    assert found["net_current_pa"] < 20
    assert found["spike_count"] == 0
    assert found["vmem_rise_mv"] >= 1


# the rest margin does not rest on gmin

@pytest.mark.parametrize("corner", ["tt_hot", "ff_hot"])
def test_rest_margin_with_a_tenth_of_the_gmin(tmp_path, corner):
    # the sign-off's gmin of 1e-15 S against a tenth of it, at the hot places where the
    # junctions on vmem leak most
    setting = ".option gmin=1e-15 abstol=1e-15"
    found = {}
    for gmin in ("1e-15", "1e-16"):
        deck = standalone("rest_margin.sp", tmp_path, [(setting, setting.replace("1e-15", gmin, 1))], corner=corner)
        found[gmin] = spice.read_prints(spice.run(deck, tmp_path / f"{corner}_{gmin}", "deck"),
                                        ["net_current_pa"])["net_current_pa"]
    assert found["1e-16"] == pytest.approx(found["1e-15"], rel=0.01)
    assert found["1e-15"] > 20


# the rest current against the off-currents of the characterisation

def test_rest_current_against_the_off_current_sum(tmp_path):
    # At rest vmem, rn and b sit at vdd and a and spike at 0. The devices held off across the
    # supply are the first inverter's pfet, the driver's pfet, the buffer's and the set
    # nfet, and on vmem the feedback nfet and the mirror's output, which the leak feeds.
    sizes = schematic.load_sizes()
    parts = [sizes[block] for block in ("spike_input_p", "driver_p", "buffer_n", "refractory_set")]
    expected = sum(size.off_bound(part["device"], "tt_hot", part["w"], part["l"]) for part in parts)
    expected += size.vmem_off(sizes, "tt_hot")
    deck = standalone("quiescent.sp", tmp_path, corner="tt_hot")
    found = spice.read_prints(spice.run(deck, tmp_path / "hot", "deck"), ["idd_na", "idd_raised_na"])
    assert 0.5 <= found["idd_na"] * 1e-9 / expected <= 2.0
    # from the raised start the first inverter conducts, and the supply reads its starving current
    assert found["idd_raised_na"] > 2 * found["idd_na"]


# the benches' bias devices copy the cell's

def bench_devices(name):
    text = (BENCHES / name).read_text()
    return re.findall(r"^X(\w+) (\S+) (\S+) (\S+) \S+ sky130_fd_pr__(\w+) W=(\S+) L=(\S+)$", text, re.M)


@pytest.mark.parametrize("bench", ["rate.sp", "transfer.sp", "quiescent.sp", "spike_energy.sp", "spike_width.sp",
                                   "parts_reset.sp", "parts_spike_width.sp"])
def test_bias_diodes_copy_the_cell(bench):
    sizes = schematic.load_sizes()
    devices = {name: (model, float(w), float(l)) for name, _, _, _, model, w, l in bench_devices(bench)}
    starve, source, leak = sizes["starve"], sizes["refractory_source"], sizes["leak"]
    assert devices["spd"] == (starve["device"], starve["w"], starve["l"])
    assert devices["rfd"] == (source["device"], source["w"], source["l"])
    stack = [devices[f"lk{index}"] for index in range(1, leak["units"] + 1)]
    assert stack == [(leak["device"], leak["w"], leak["l"])] * leak["units"]


def test_half_supply_reference_is_half():
    for bench in BENCHES.glob("*.sp"):
        text = bench.read_text()
        if "Ehalf" in text:
            assert re.search(r"^Ehalf half 0 vdd 0 0\.5$", text, re.M), bench.name


def test_transfer_levels_hold_three_intervals():
    # 8 pC over each level's current against the slowest 1.6 pC membrane at the ff corner
    text = (BENCHES / "transfer.sp").read_text()
    levels = re.findall(r"^alterparam iin = (\S+)$", text, re.M)
    assert levels == ["100p", "200p", "500p", "1n", "2n", "5n", "10n"]
    assert len(re.findall(r"^let tstop = 8e-12 / ", text, re.M)) == 7
    assert len(re.findall(r"rise=4$", text, re.M)) == 7


# the parts benches wire the five parts as the top cell does

def part_instances(text, ground):
    found = re.findall(r"^x(\w+) ((?:\S+ )+)(lif_mirror|lif_membrane|lif_leak|spike_generator|reset_refractory)\s*$",
                       text, re.M | re.I)
    return sorted((cell, tuple(ground.get(net, net) for net in nets.split())) for _, nets, cell in found)


@pytest.mark.parametrize("bench", ["parts_reset.sp", "parts_spike_width.sp"])
def test_parts_benches_match_the_top_cell(bench):
    assert (NETLISTS / "lif_neuron.spice").is_file(), "no netlist of lif_neuron: run make cells"
    netlist = (NETLISTS / "lif_neuron.spice").read_text()
    top = netlist[netlist.index(".subckt lif_neuron "):]
    top = top[:top.index(".ends")]
    expected = part_instances(top, {"vss": "0"})
    assert len(expected) == 5
    assert part_instances((BENCHES / bench).read_text(), {}) == expected
