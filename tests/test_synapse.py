import re
import subprocess
import sys
import tomllib

import pytest

from domlet import kit, schematic

sys.path.insert(0, str(kit.ROOT / "benches"))
import synapse_bias  # noqa: E402

BENCHES = ("syn_quiescent", "syn_decay", "syn_response", "syn_response_wide", "syn_neuron")


@pytest.fixture(scope="module")
def sizes():
    return tomllib.loads(schematic.SYNAPSE_SIZES.read_text())


SCALES = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_amount(word):
    """A current as a deck writes it, 1.5u or 125p, in amperes."""
    found = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unpf])", word)
    if not found:
        raise ValueError(f"unread current {word!r}")
    return float(found.group(1)) * SCALES[found.group(2)]


def bias_mismatches(text, sizes):
    """What a bench's reference branches get wrong against the synapse's sizes, read on their own."""
    lines = dict(re.findall(r"^(I(?:w|thr|tau)|Xwd)\b(.*)$", text, re.M))
    bias, wrong = sizes["bias"], []

    # reference currents
    for name, key in (("Iw", "weight_a"), ("Ithr", "threshold_a"), ("Itau", "tau_a")):
        found = re.search(r"\bdc (\S+)$", lines.get(name, ""))
        if not found or spice_amount(found.group(1)) != pytest.approx(bias[key], rel=1e-6):
            wrong.append(f"{name} is not dc {bias[key]:g}")

    # each reference diode is a copy of the device it biases, fingers too, one instance a device
    for name, block, count in (("Xwd", "weight", 1), ("Xthd", "output", bias["threshold_diodes"]),
                               ("Xtad", "tau", bias["tau_diodes"])):
        device = sizes[block]
        copies = re.findall(rf"^{name}\d*\b(.*)$", text, re.M)
        if len(copies) != count:
            wrong.append(f"{name} has {len(copies)} instances where {count} are wanted")
        fingers = device.get("fingers", 1)
        if any(f"sky130_fd_pr__{device['device']} W={device['w']:g} L={device['l']:g}" not in line
               or "m=" in line or (f"nf={fingers}" not in line if fingers > 1 else "nf=" in line)
               for line in copies):
            wrong.append(f"{name} is no copy of the {block} device")
    return wrong


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_bias_follows_the_sizes(bench, sizes):
    assert bias_mismatches((kit.ROOT / "benches" / f"{bench}.sp").read_text(), sizes) == []


@pytest.mark.parametrize("bench", BENCHES)
def test_each_bias_block_is_the_one_its_generator_writes(bench, sizes):
    deck = (kit.ROOT / "benches" / f"{bench}.sp").read_text()
    assert f"{synapse_bias.MARKER}\n{synapse_bias.block(sizes)}\n\n" in deck


def first_line(text, prefix):
    return next(line for line in text.split("\n") if line.startswith(prefix))


@pytest.mark.parametrize("change, found", [
    (lambda text: text.replace(first_line(text, "Iw "), first_line(text, "Iw ").rsplit(" ", 1)[0] + " 1.5u"),
     "Iw is not dc"),
    (lambda text: text.replace(first_line(text, "Xthd10 ") + "\n", ""), "Xthd has 9 instances where 10 are wanted"),
    (lambda text: text.replace(first_line(text, "Xtad3 "), first_line(text, "Xtad3 ").replace("_hvt", "_lvt")),
     "Xtad is no copy of the tau device"),
    (lambda text: text.replace(first_line(text, "Xtad3 "), first_line(text, "Xtad3 ").replace(" nf=2", "")),
     "Xtad is no copy of the tau device"),
])
def test_a_bench_that_strays_from_the_sizes_is_caught(sizes, change, found):
    text = (kit.ROOT / "benches" / "syn_quiescent.sp").read_text()
    wrong = bias_mismatches(change(text), sizes)
    assert len(wrong) == 1 and wrong[0].startswith(found)


@pytest.mark.parametrize("value, written", [(1.5e-6, "1.5u"), (125e-12, "125p"), (1e-9, "1n"), (999e-12, "999p"),
                                            (3e-12, "3p")])
def test_the_generator_writes_currents_with_their_prefix(value, written):
    assert synapse_bias.amount(value) == written
    assert spice_amount(written) == pytest.approx(value)


def test_the_generator_refuses_a_current_under_a_femtoampere():
    with pytest.raises(ValueError, match="below a femtoampere"):
        synapse_bias.amount(0.5e-15)


def test_a_copy_carries_the_fingers_of_its_device():
    entry = {"device": "pfet_01v8_hvt", "w": 2.0, "l": 4.0, "fingers": 2}
    assert synapse_bias.copy("Xtad1", "vtau", "vbias", entry).endswith("W=2 L=4 nf=2")
    assert "nf=" not in synapse_bias.copy("Xwd", "vw", "0", {"device": "nfet_01v8_lvt", "w": 4.0, "l": 1.0})


def test_the_generator_refuses_a_deck_without_its_marker():
    with pytest.raises(ValueError, match="no line"):
        synapse_bias.rewrite("* a deck\nVdd vdd 0 1.2\n", "Iw vbias vw dc 1u")


def test_the_generator_replaces_the_block_up_to_the_blank_line():
    deck = f"* title\n{synapse_bias.MARKER}\nIw old\nXwd old\n\nVpre pre 0 0\n"
    assert synapse_bias.rewrite(deck, "Iw new") == f"* title\n{synapse_bias.MARKER}\nIw new\n\nVpre pre 0 0\n"


def test_the_synapse_schematic_has_its_ports():
    text = (kit.ROOT / "cells" / "dpi_synapse.sch").read_text()
    ports = re.findall(r"^C \{(?:i|o|io)pin\.sym\} .* lab=(\w+)\}$", text, re.M)
    assert tuple(ports) == schematic.PORTS["dpi_synapse"]


@pytest.mark.parametrize("bench, words", [
    ("syn_response", ["response", "--width", "137e-9"]),
    ("syn_response_wide", ["response", "--width", "274e-9"]),
    ("syn_decay", ["burst", "--count", "20"]),
    ("syn_neuron", ["burst", "--count", "30"]),
])
def test_each_pulse_train_is_the_one_its_generator_writes(bench, words):
    written = subprocess.run([sys.executable, str(kit.ROOT / "benches" / "pulse_train.py"), *words],
                             capture_output=True, text=True, check=True).stdout.strip()
    deck = (kit.ROOT / "benches" / f"{bench}.sp").read_text()
    assert f"* the train below is written by python3 benches/pulse_train.py {' '.join(words)}\n{written}\n" in deck


def test_the_decay_time_holds_at_a_tenth_of_the_gmin(tmp_path, sizes):
    # the benches' gmin of 1e-15 S must be low enough that vsyn's picoamperes do not see it
    from domlet import size_synapse
    runner = size_synapse.Runner(tmp_path, {"name": "gmin"})
    deck = size_synapse.bench_deck(runner, "syn_decay", "tt_hot", sizes)
    assert ".option gmin=1e-15 " in deck
    found = runner.run("gmin_1e-15", deck, ["tau_ms"])["tau_ms"]
    lower = runner.run("gmin_1e-16", deck.replace(".option gmin=1e-15 ", ".option gmin=1e-16 "), ["tau_ms"])["tau_ms"]
    assert lower == pytest.approx(found, rel=0.01)
