import re

from domlet import schematic

BENCHES = schematic.ROOT / "benches"


def test_leak_bias_diode_is_a_copy_of_the_leak_stack():
    deck = (BENCHES / "leak_current.sp").read_text()
    stack = re.findall(r"^Xbias\d+ (\S+) vlk (\S+) vdd sky130_fd_pr__pfet_01v8_lvt W=(\S+) L=(\S+)$", deck, re.M)
    leak = schematic.load_sizes()["leak"]
    assert len(stack) == leak["units"]
    assert all((float(w), float(l)) == (leak["w"], leak["l"]) for _, _, w, l in stack)
    assert stack[0][1] == "vdd" and stack[-1][0] == "vlk"
    assert all(stack[i][0] == stack[i + 1][1] for i in range(len(stack) - 1)), "bias stack is not in series"


def test_every_bench_has_a_title_line_and_prints_its_figures():
    for deck in sorted(BENCHES.glob("*.sp")):
        lines = deck.read_text().splitlines()
        assert lines[0].startswith("* "), f"{deck.name} lacks a title line"
        assert any(line.startswith("print ") for line in lines), f"{deck.name} prints nothing"


def test_every_bench_runs_ngspice_on_one_thread():
    for deck in sorted(BENCHES.glob("*.sp")):
        assert "\n.control\nset num_threads=1\n" in deck.read_text(), f"{deck.name} lets ngspice take more threads"
