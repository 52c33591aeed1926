import re
from pathlib import Path

from domlet import schematic

BENCHES = schematic.ROOT / "benches"


def test_leak_bias_diode_matches_the_leak_device():
    deck = (BENCHES / "leak_current.sp").read_text()
    found = re.search(r"^Xbias vlk vlk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=(\S+) L=(\S+)$", deck, re.M)
    assert found, "leak bench has no diode-connected bias pfet"
    leak = schematic.load_sizes()["leak"]
    assert (float(found[1]), float(found[2])) == (leak["w"], leak["l"])


def test_every_bench_has_a_title_line_and_prints_its_figures():
    for deck in sorted(BENCHES.glob("*.sp")):
        lines = deck.read_text().splitlines()
        assert lines[0].startswith("* "), f"{deck.name} lacks a title line"
        assert any(line.startswith("print ") for line in lines), f"{deck.name} prints nothing"
