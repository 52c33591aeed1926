"""Tests of the guard-ring check, on small cells drawn here and on the spike generator."""

import importlib
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
check_guard = importlib.import_module("check_guard")

TAP = 290
LICON = 170
IMPLANT = 125

# hole of each ring, in nm
P_HOLE = (0, 0, 4000, 3000)
N_HOLE = (6000, 0, 9000, 3000)
NEAR_NFET = (500, 500, 1500, 920)
FAR_NFET = (2800, 800, 3200, 1220)
NEAR_PFET = (6500, 500, 7500, 920)
FAR_PFET = (7800, 800, 8200, 1220)


def draw_cell(path, nfets=(NEAR_NFET,), pfets=(NEAR_PFET,), p_ring=True, n_ring=True, p_gap=False,
              n_gap=False, well_margin=180, contacts=True, p_label="vss", n_label="vdd", p_strap=True,
              n_strap=True, cell="spike_generator"):
    """A p+ ring around the nfets and an n-well with an n+ ring around the pfets, strapped to met1."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def shapes(number, datatype):
        return top.shapes(layout.layer(number, datatype))

    def box(number, datatype, x0, y0, x1, y1):
        shapes(number, datatype).insert(kdb.Box(x0, y0, x1, y1))

    def ring(hole, implant, gap, label, strap):
        x0, y0, x1, y1 = hole
        sides = [(x0 - TAP, y1, x1 + TAP, y1 + TAP), (x0 - TAP, y0, x0, y1), (x1, y0, x1 + TAP, y1)]
        # a gap of one grid step cuts the bottom side near its left end
        if gap:
            sides += [(x0 - TAP, y0 - TAP, x0 + 200, y0), (x0 + 205, y0 - TAP, x1 + TAP, y0)]
        else:
            sides.append((x0 - TAP, y0 - TAP, x1 + TAP, y0))
        for side in sides:
            box(65, 44, *side)
            box(*implant, side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)

        # contacts and li1 along the bottom and top
        across = (TAP - LICON) // 2
        for y in (y0 - TAP + across, y1 + across):
            if contacts:
                for x in range(x0 + 500, x1 - 400, 600):
                    box(66, 44, x, y, x + LICON, y + LICON)
            box(67, 20, x0 + 420, y, x1 - 300, y + LICON)

        # mcon and met1 strap on the bottom
        y = y0 - TAP + across
        if strap:
            for x in range(x0 + 500, x1 - 400, 600):
                box(67, 44, x, y, x + LICON, y + LICON)
        box(68, 20, x0 + 400, y - 30, x1 - 280, y + LICON + 30)
        if label:
            shapes(68, 5).insert(kdb.Text(label, kdb.Trans((x0 + x1) // 2, y + LICON // 2)))

    def fet(diffusion, implant):
        x0, y0, x1, y1 = diffusion
        box(65, 20, *diffusion)
        middle = (x0 + x1) // 2
        box(66, 20, middle - 75, y0 - 130, middle + 75, y1 + 130)
        box(*implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)

    if p_ring:
        ring(P_HOLE, (94, 20), p_gap, p_label, p_strap)
    for diffusion in nfets:
        fet(diffusion, (93, 44))

    x0, y0, x1, y1 = N_HOLE
    margin = TAP + well_margin
    box(64, 20, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    if n_ring:
        ring(N_HOLE, (93, 44), n_gap, n_label, n_strap)
    for diffusion in pfets:
        fet(diffusion, (94, 20))
        # a pfet outside the ring's well gets its own
        if not (x0 - margin <= diffusion[0] and diffusion[2] <= x1 + margin):
            box(64, 20, diffusion[0] - 180, diffusion[1] - 180, diffusion[2] + 180, diffusion[3] + 180)

    layout.write(str(path))
    return path


def run(path, *options):
    """Exit code and output lines of the check run as a command."""
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "check_guard.py"), str(path), *options],
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout.strip().splitlines(), done.stderr


def verdict(path, **options):
    result = check_guard.check(str(draw_cell(path, **options)))
    return result, result.lines()[-1]


def measured(lines, start):
    return next(line for line in lines if line.startswith(start))


# Good cell

def test_good_cell_passes(tmp_path):
    code, lines, errors = run(draw_cell(tmp_path / "good.gds"))
    assert code == 0, lines
    assert lines[-1] == "guard rings: PASS"
    assert measured(lines, "p+ ring:") == "p+ ring: closed"
    assert measured(lines, "n+ ring:") == "n+ ring: closed"
    assert measured(lines, "p+ ring contacts") == "p+ ring contacts: 12 licon"
    assert measured(lines, "p+ ring nfets inside") == "p+ ring nfets inside: 1 of 1"
    assert measured(lines, "n+ ring pfets inside") == "n+ ring pfets inside: 1 of 1"
    assert measured(lines, "p+ ring least") == "p+ ring least enclosure of its nfets: 0.500 um"
    assert measured(lines, "n+ ring n-well") == "n+ ring n-well enclosure: 0.180 um"
    assert measured(lines, "p+ ring rail") == "p+ ring rail: vss"
    assert measured(lines, "n+ ring rail") == "n+ ring rail: vdd"
    assert errors == ""


def test_good_cell_passes_through_main(tmp_path, capsys):
    assert check_guard.main([str(draw_cell(tmp_path / "good.gds"))]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "guard rings: PASS"


# Ring shape

def test_one_grid_gap_in_p_ring_fails(tmp_path):
    code, lines, _ = run(draw_cell(tmp_path / "gap.gds", p_gap=True))
    assert code == 1
    assert lines[-1] == "guard rings: FAIL (p+ ring not closed)"
    assert measured(lines, "p+ ring:") == "p+ ring: not closed (1 polygon, 0 holes)"


def test_one_grid_gap_in_n_ring_fails(tmp_path):
    code, lines, _ = run(draw_cell(tmp_path / "gap.gds", n_gap=True))
    assert code == 1
    assert lines[-1] == "guard rings: FAIL (n+ ring not closed)"


def test_missing_p_ring_fails(tmp_path):
    _, last = verdict(tmp_path / "cell.gds", p_ring=False)
    assert last.startswith("guard rings: FAIL (p+ ring missing")


def test_missing_n_ring_fails(tmp_path):
    _, last = verdict(tmp_path / "cell.gds", n_ring=False)
    assert last.startswith("guard rings: FAIL (n+ ring missing")


def test_p_ring_bridged_into_two_loops_fails(tmp_path):
    path = draw_cell(tmp_path / "cell.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    for layer in ((65, 44), (94, 20)):
        layout.top_cell().shapes(layout.layer(*layer)).insert(kdb.Box(2000, 0, 2290, 3000))
    layout.write(str(path))
    assert check_guard.check(str(path)).misses() == ["p+ ring not a single loop"]


# Devices

def test_nfet_outside_its_ring_fails(tmp_path):
    result, last = verdict(tmp_path / "cell.gds", nfets=(NEAR_NFET, (-2000, 500, -1000, 920)))
    assert last == "guard rings: FAIL (1 nfet outside the p+ ring)"
    assert result.rings[0].devices_inside == 1 and result.rings[0].device_total == 2


def test_pfet_outside_its_ring_fails(tmp_path):
    _, last = verdict(tmp_path / "cell.gds", pfets=(NEAR_PFET, (11000, 500, 12000, 920)))
    assert last == "guard rings: FAIL (1 pfet outside the n+ ring)"


def test_cell_without_nfets_fails(tmp_path):
    _, last = verdict(tmp_path / "cell.gds", nfets=())
    assert last == "guard rings: FAIL (no nfets in the cell)"


def test_cell_without_pfets_fails(tmp_path):
    _, last = verdict(tmp_path / "cell.gds", pfets=())
    assert last == "guard rings: FAIL (no pfets in the cell)"


def test_device_across_the_well_edge_fails(tmp_path):
    path = draw_cell(tmp_path / "cell.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.shapes(layout.layer(65, 20)).insert(kdb.Box(5300, 500, 5800, 920))
    top.shapes(layout.layer(66, 20)).insert(kdb.Box(5475, 370, 5625, 1050))
    layout.write(str(path))
    assert check_guard.check(str(path)).misses() == ["1 device across the n-well edge"]


@pytest.mark.parametrize("nfets", [(NEAR_NFET, FAR_NFET), (FAR_NFET, NEAR_NFET)])
def test_least_nfet_enclosure_is_reported(tmp_path, nfets):
    result, last = verdict(tmp_path / "cell.gds", nfets=nfets)
    assert last == "guard rings: PASS"
    assert result.rings[0].least_enclosure == 500
    assert "p+ ring least enclosure of its nfets: 0.500 um" in result.lines()
    assert "p+ ring nfets inside: 2 of 2" in result.lines()


@pytest.mark.parametrize("pfets", [(NEAR_PFET, FAR_PFET), (FAR_PFET, NEAR_PFET)])
def test_least_pfet_enclosure_is_reported(tmp_path, pfets):
    result, last = verdict(tmp_path / "cell.gds", pfets=pfets)
    assert last == "guard rings: PASS"
    assert result.rings[1].least_enclosure == 500
    assert "n+ ring least enclosure of its pfets: 0.500 um" in result.lines()


def test_least_enclosure_takes_the_nearest_side(tmp_path):
    # 0.8 um from the left, 0.3 um from the top
    result, _ = verdict(tmp_path / "cell.gds", nfets=((800, 1000, 1800, 2700),))
    assert result.rings[0].least_enclosure == 300


# Well enclosure

def test_well_enclosure_at_the_limit_passes(tmp_path):
    result, last = verdict(tmp_path / "cell.gds", well_margin=180)
    assert last == "guard rings: PASS"
    assert result.rings[1].well_enclosure == 180


def test_well_enclosure_one_grid_short_fails(tmp_path):
    code, lines, _ = run(draw_cell(tmp_path / "cell.gds", well_margin=175))
    assert code == 1
    assert measured(lines, "n+ ring n-well") == "n+ ring n-well enclosure: 0.175 um"
    assert lines[-1] == "guard rings: FAIL (n-well encloses the n+ ring by 0.175 um)"


def test_n_ring_leaving_the_well_fails(tmp_path):
    _, last = verdict(tmp_path / "cell.gds", well_margin=-100)
    assert last == "guard rings: FAIL (n+ ring tap leaves the n-well)"


# Contacts and rails

def test_ring_without_contacts_fails(tmp_path):
    result, last = verdict(tmp_path / "cell.gds", contacts=False)
    assert "no licon on the p+ ring" in result.misses()
    assert "no licon on the n+ ring" in result.misses()
    assert last.startswith("guard rings: FAIL (")


@pytest.mark.parametrize("options, miss", [
    ({"p_label": None}, "p+ ring not tied to vss"),
    ({"n_label": None}, "n+ ring not tied to vdd"),
    ({"p_strap": False}, "p+ ring not tied to vss"),
    ({"n_strap": False}, "n+ ring not tied to vdd"),
    ({"p_label": "vdd"}, "p+ ring not tied to vss"),
])
def test_ring_not_tied_to_its_rail_fails(tmp_path, options, miss):
    result, last = verdict(tmp_path / "cell.gds", **options)
    assert result.misses() == [miss]
    assert last == f"guard rings: FAIL ({miss})"


def test_ring_shorted_to_the_other_rail_fails(tmp_path):
    path = draw_cell(tmp_path / "cell.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(68, 20)).insert(kdb.Box(3000, -260, 7000, -30))
    layout.write(str(path))
    result = check_guard.check(str(path))
    assert "p+ ring rail: vdd, vss" in result.lines()
    assert result.misses() == ["p+ ring shorted to vdd", "n+ ring shorted to vss"]


# Unreadable input

def test_missing_gds_fails_with_one_line(tmp_path):
    code, lines, errors = run(tmp_path / "absent.gds")
    assert code == 1
    assert lines == [f"guard rings: FAIL (no GDS at {tmp_path / 'absent.gds'})"]
    assert "Traceback" not in errors


def test_garbled_gds_fails_with_one_line(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    code, lines, errors = run(path)
    assert code == 1
    assert lines == [f"guard rings: FAIL ({path} is not a GDS stream)"]
    assert "Traceback" not in errors


def test_truncated_gds_fails_with_one_line(tmp_path):
    path = draw_cell(tmp_path / "cell.gds")
    path.write_bytes(path.read_bytes()[:300])
    code, lines, errors = run(path)
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith(f"guard rings: FAIL (cannot read {path}: ")
    assert "Traceback" not in errors


def test_missing_cell_fails_with_one_line(tmp_path):
    path = draw_cell(tmp_path / "cell.gds", cell="lif_nokit")
    code, lines, _ = run(path)
    assert code == 1
    assert lines == [f"guard rings: FAIL (no cell spike_generator in {path})"]
    assert run(path, "--cell", "lif_nokit")[0] == 0


# The spike generator as drawn

@pytest.fixture(scope="module")
def spike_generator(tmp_path_factory):
    path = tmp_path_factory.mktemp("spike_generator") / "spike_generator.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "spike_generator.py"),
                    "--sizes", str(ROOT / "designs" / "lif_neuron" / "sizes.toml"), "--gds", str(path)],
                   check=True, cwd=ROOT, timeout=300)
    return path


def test_spike_generator_rings_pass(spike_generator):
    code, lines, _ = run(spike_generator)
    assert lines[-1] == "guard rings: PASS", "\n".join(lines)
    assert code == 0


def test_spike_generator_enclosure_matches_its_coordinates(spike_generator):
    generator = importlib.import_module("spike_generator")
    _, _, geometry = generator.draw(str(ROOT / "designs" / "lif_neuron" / "sizes.toml"))

    def least(hole, diffusions):
        hx0, hy0, hx1, hy1 = hole
        return min(min(x0 - hx0, y0 - hy0, hx1 - x1, hy1 - y1) for x0, y0, x1, y1 in diffusions)

    result = check_guard.check(str(spike_generator))
    p_ring, n_ring = result.rings
    nm = result.dbu * 1000
    assert abs(p_ring.least_enclosure * nm - least(geometry["p_ring_inner"], geometry["nfet_diffusions"])) <= 1
    assert abs(n_ring.least_enclosure * nm - least(geometry["n_ring_inner"], geometry["pfet_diffusions"])) <= 1
