import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from domlet import char, cli, kit, spice
from helpers import one_line_error

CASES = Path(__file__).parent / "cases"
NFET = kit.DEVICES["nfet_01v8_lvt"]


# one real run shared by the cross-checks

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    top = tmp_path_factory.mktemp("char")
    out, build = top / "data", top / "build"
    code = cli.main(["char", "--device", "nfet_01v8_lvt", "--l", "1", "--corners", "tt",
                     "--off-corners", "tt,ff", "--out", str(out), "--build", str(build)])
    assert code == 0
    folder = out / "nfet_01v8_lvt"
    return {"folder": folder, "build": build, "rows": char.read_table(folder / "tt_L1.csv"),
            "summary": json.loads((folder / "summary.json").read_text())}


def op_deck(device, section_load, width, length, vgs, vds, prints, temp=27, options=""):
    sign = 1 if device.polarity == "n" else -1
    return "\n".join([
        "* char cross-check", section_load, f".temp {temp:g}", options,
        f"Xdut d g 0 0 {device.model} W={width:g} L={length:g}",
        f"Vd d 0 {sign * vds:g}", f"Vg g 0 {sign * vgs:g}",
        ".control", "set num_threads=1", "op", "print " + " ".join(prints), ".endc", ".end", ""])


def instance_vector(device, quantity):
    return f"@m.xdut.{device.instance}[{quantity}]"


def point(rows, vgs, vds):
    index = np.flatnonzero(np.isclose(rows["vgs"], vgs, atol=1e-6) & np.isclose(rows["vds"], vds, atol=1e-6))
    assert len(index) == 1
    return int(index[0])


# cross-checks against a second calculation or run

def test_gm_against_finite_difference_of_id(tt_run):
    rows = tt_run["rows"]
    here = point(rows, 0.5, 0.6)
    below, above = point(rows, 0.49, 0.6), point(rows, 0.51, 0.6)
    difference = (rows["id_w"][above] - rows["id_w"][below]) / 0.02
    gm_w = rows["gm_id"][here] * rows["id_w"][here]
    assert gm_w == pytest.approx(difference, rel=0.02)


def test_gds_against_finite_difference_of_id(tt_run):
    rows = tt_run["rows"]
    here = point(rows, 0.6, 0.6)
    below, above = point(rows, 0.6, 0.55), point(rows, 0.6, 0.65)
    difference = (rows["id_w"][above] - rows["id_w"][below]) / 0.1
    gds_w = rows["gm_id"][here] * rows["id_w"][here] / rows["gm_gds"][here]
    assert gds_w == pytest.approx(difference, rel=0.02)


# W 6 um shares the 5 um device's model bin. Near and below threshold the bin's width terms
# still move VT, and ID/W of the two widths differs by 1.02% at VGS 0.5 V; above
# threshold it differs by 0.4%, so only the normalisation is tested there.
@pytest.mark.parametrize("vgs", [
    pytest.param(0.5, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: ID/W of W 6 um is "
                                              "1.02% under W 5 um at VGS 0.5 V (kit's width terms)")),
    0.8,
])
def test_id_per_width_against_a_second_width(vgs, tt_run, tmp_path):
    load = f".include {kit.write_header('tt', tt_run['build'] / 'models')}"
    current = instance_vector(NFET, "id")
    output = spice.run(op_deck(NFET, load, 6.0, 1.0, vgs, 0.6, [current]), tmp_path)
    second = spice.read_prints(output, [current])[current] / 6.0
    rows = tt_run["rows"]
    assert rows["id_w"][point(rows, vgs, 0.6)] == pytest.approx(second, rel=0.01)


def test_ft_against_gm_and_cgg_by_hand(tt_run, tmp_path):
    load = f".include {kit.write_header('tt', tt_run['build'] / 'models')}"
    names = [instance_vector(NFET, "gm"), instance_vector(NFET, "cgg")]
    output = spice.run(op_deck(NFET, load, 5.0, 1.0, 0.6, 0.6, names), tmp_path)
    values = spice.read_prints(output, names)
    by_hand = values[names[0]] / (2 * math.pi * values[names[1]])
    rows = tt_run["rows"]
    assert rows["ft"][point(rows, 0.6, 0.6)] == pytest.approx(by_hand, rel=1e-3)


def test_cut_off_current_print_is_refused(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice'}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE", "truncated")
    code = cli.main(["char", "--device", "nfet_01v8_lvt", "--corners", "", "--off-corners", "tt",
                     "--out", str(tmp_path / "data"), "--build", str(tmp_path / "build")])
    assert code == 1
    message = one_line_error(capsys)
    assert "off.log" in message and "printed no value for i(vd1), i(vd2), i(vd3) and 32 more" in message
    assert not (tmp_path / "data").exists()


def test_off_current_against_a_single_device_run(tt_run, tmp_path):
    load = f".include {kit.write_header('ff', tt_run['build'] / 'models')}"
    output = spice.run(op_deck(NFET, load, 0.42, 1.0, 0.0, 1.2, ["i(vd)"], options=".option gmin=1e-15"),
                       tmp_path)
    alone = abs(spice.read_prints(output, ["i(vd)"])["i(vd)"])
    rows = char.read_off_rows(tt_run["folder"] / "offcurrent.csv")
    table = {(corner, width, length): current for corner, width, length, current in rows}
    assert table[("ff", 0.42, 1.0)] == pytest.approx(alone, rel=1e-3)


def committed_off(name):
    rows = char.read_off_rows(char.DATA / name / "offcurrent.csv")
    return {(corner, width, length): current for corner, width, length, current in rows}


def longest_off(name):
    return max(kit.DEVICES[name].off_lengths)


@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"])
def test_cold_off_current_lies_under_the_default_gmin_floor(name):
    # with ngspice's default gmin a device held off across 1.2 V reads at least 1.2 pA
    assert committed_off(name)[("tt_cold", 0.42, longest_off(name))] < 0.1e-12


@pytest.mark.parametrize("name", [
    pytest.param("nfet_01v8_lvt", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "listed miss: the case expected more than 1 pA from the nfet of W 0.42 um, L 8 um at "
        "tt_hot; the kit gives 0.84 pA"))),
    "pfet_01v8_lvt",
    pytest.param("pfet_01v8", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "listed miss: the case expected more than 1 pA from pfet_01v8 of W 0.42 um, L 16 um at "
        "tt_hot; the kit gives 12.5 fA"))),
    pytest.param("pfet_01v8_hvt", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "listed miss: the case expected more than 1 pA from pfet_01v8_hvt of W 0.42 um, L 6 um at "
        "tt_hot; the kit gives 13.3 fA"))),
])
def test_hot_off_current_lies_above_a_picoamp(name):
    assert committed_off(name)[("tt_hot", 0.42, longest_off(name))] > 1e-12


def test_slope_factor_from_the_peak_by_hand(tt_run):
    entry = tt_run["summary"]["char"]["corners"]["tt"]["1"]
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert entry["n"] == pytest.approx(1.0 / (entry["gm_id_max"] * thermal), rel=1e-6)
    assert 1.0 < entry["n"] < 2.0


@pytest.mark.parametrize("name, length", [("pfet_01v8", "0.5"), ("pfet_01v8_hvt", "4")])
def test_committed_slope_factor_from_the_peak_by_hand(name, length):
    summary = json.loads((char.DATA / name / "summary.json").read_text())
    entry = summary["char"]["corners"]["tt"][length]
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert entry["n"] == pytest.approx(1.0 / (entry["gm_id_max"] * thermal), rel=1e-6)
    assert 1.0 < entry["n"] < 2.0


def test_committed_table_is_what_char_writes(tt_run):
    committed = char.read_table(char.DATA / "nfet_01v8_lvt" / "tt_L1.csv")
    made = tt_run["rows"]
    for name in char.COLUMNS:
        assert np.allclose(made[name], committed[name], rtol=1e-3, atol=0, equal_nan=True), name


def test_summary_names_its_run(tt_run):
    summary = tt_run["summary"]["char"]
    entry = summary["corners"]["tt"]["1"]
    run = summary["runs"][entry["run"]]
    assert run["command"].startswith("domlet char --device nfet_01v8_lvt")
    assert run["kit_sections"] == ["ff", "tt", "tt_mm"]
    assert run["kit"]["file"].endswith("sky130.lib.spice") and run["kit"]["file_date"]
    assert run["commit"]


def test_summary_holds_matching_at_the_reference_area(tt_run):
    found = tt_run["summary"]["match"]
    assert (found["w_um"], found["l_um"], found["area_um2"]) == (2.0, 2.0, 4.0)
    assert found["avt_interval"][0] <= found["kit_avt"] <= found["avt_interval"][1]
    assert 0 <= found["abeta_upper"] < 0.005
    assert found["run"] in tt_run["summary"]["char"]["runs"]


def test_summary_holds_noise_points(tt_run):
    points = tt_run["summary"]["noise"]["lengths"]["1"]
    assert set(points) == {"25", "15", "8"}
    assert [points[key]["gm_id"] for key in ("25", "15", "8")] == pytest.approx([25, 15, 8], rel=0.02)


# the trimmed model load against the kit's .lib load

def header_and_lib_currents(device, vgs, folder):
    current = instance_vector(device, "id")
    loads = {"header": f".include {kit.write_header('tt', folder / 'models')}",
             "lib": kit.library_line("tt")}
    with ThreadPoolExecutor(2) as pool:
        outputs = dict(zip(loads, pool.map(
            lambda item: spice.run(op_deck(device, item[1], 5.0, device.lengths[1], vgs, 0.6, [current]),
                                   folder / item[0]),
            loads.items())))
    return tuple(spice.read_prints(outputs[key], [current])[current] for key in ("header", "lib"))


# drain current at VGS 0.6 V, W 5 um, L 1 um and tt, from the committed tables
UNDER_A_NANOAMP = {"pfet_01v8": "0.11 nA", "pfet_01v8_hvt": "7.1 pA"}


def header_case(name):
    if name not in UNDER_A_NANOAMP:
        return name
    return pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        f"listed miss: {name} of W 5 um, L 1 um carries {UNDER_A_NANOAMP[name]} at VGS 0.6 V and tt, "
        "under the case's 1 nA floor")))


@pytest.mark.parametrize("name", [header_case(name) for name in sorted(kit.DEVICES)])
def test_section_header_matches_lib_load(name, tmp_path):
    header, lib = header_and_lib_currents(kit.DEVICES[name], 0.6, tmp_path)
    assert header == pytest.approx(lib, rel=1e-3)
    assert abs(header) > 1e-9


# these two pfets turn on near 1 V, so their header is also compared at VGS 1.1 V
@pytest.mark.parametrize("name", ["pfet_01v8", "pfet_01v8_hvt"])
def test_section_header_matches_lib_load_in_conduction(name, tmp_path):
    header, lib = header_and_lib_currents(kit.DEVICES[name], 1.1, tmp_path)
    assert header == pytest.approx(lib, rel=1e-3)
    assert abs(header) > 1e-7


def test_section_header_written_by_many_threads(tmp_path):
    with ThreadPoolExecutor(8) as pool:
        paths = list(pool.map(lambda _: kit.write_header("tt", tmp_path), range(16)))
    assert len(set(paths)) == 1 and paths[0].read_text() == kit.header_text("tt")
    assert [path.name for path in tmp_path.iterdir()] == ["tt.spice"]


# figures from a table

def curve(gm_id):
    gm_id = np.asarray(gm_id, dtype=float)
    vgs = 0.1 * np.arange(len(gm_id))
    id_w = np.exp(vgs)
    return {"vgs": vgs, "gm_id": gm_id, "id_w": id_w, "gm_gds": 10 * np.ones_like(vgs),
            "ft": 1e6 * id_w, "cgg_w": 1e-15 * np.ones_like(vgs)}


def test_peak_is_the_greatest_in_either_order():
    assert char.peak_gm_id(curve([20, 30, 10]))[0] == 30
    assert char.peak_gm_id(curve([10, 30, 20]))[0] == 30
    assert char.peak_gm_id(curve([30, 20, 10])) == (30, 0)
    assert char.peak_gm_id(curve([10, 20, 30])) == (30, 2)


def test_target_just_above_the_peak_is_not_reached():
    assert char.at_gm_id(curve([30, 20, 10]), 30.001) is None
    assert char.at_gm_id(curve([30, 20, 10]), 29.999) is not None


def test_target_below_the_last_point_is_not_reached():
    assert char.at_gm_id(curve([30, 20, 10]), 9.999) is None


def test_interpolation_by_hand():
    # 25 lies halfway from 30 to 20, between VGS 0 and 0.1
    found = char.at_gm_id(curve([30, 20, 10]), 25)
    assert found["vgs"] == pytest.approx(0.05)
    assert found["id_w"] == pytest.approx(math.exp(0.05))
    assert found["ft"] == pytest.approx(1e6 * math.exp(0.05))


def test_interpolation_takes_the_strong_side_of_the_peak():
    # 15 is crossed below the peak at index 0 to 1 and above it at index 2 to 3
    found = char.at_gm_id(curve([10, 20, 30, 10]), 15)
    assert found["vgs"] == pytest.approx(0.2 + 0.1 * 15 / 20)


def test_curve_without_finite_gm_id_fails():
    with pytest.raises(char.CharError):
        char.peak_gm_id(curve([math.nan, math.nan]))


def test_greatest_in_either_order():
    assert char.greatest({"tt": 1e-12, "ff": 5e-12}) == ("ff", 5e-12)
    assert char.greatest({"ff": 5e-12, "tt": 1e-12}) == ("ff", 5e-12)
    with pytest.raises(char.CharError):
        char.greatest({})


def test_worst_off_current_in_either_order():
    rows = [("tt", 0.42, 1.0, 2e-12), ("tt_hot", 0.42, 1.0, 9e-12), ("ff", 0.42, 1.0, 5e-12)]
    for ordered in (rows, rows[::-1]):
        assert char.worst_off(ordered)["0.42"]["1"] == {"corner": "tt_hot", "ioff": 9e-12}


# bad input

def test_unknown_device_is_refused(capsys):
    assert cli.main(["char", "--device", "nokit"]) == 1
    message = one_line_error(capsys)
    assert message.startswith("domlet char:") and "'nokit'" in message


def test_unknown_corner_is_refused(capsys, tmp_path):
    assert cli.main(["char", "--device", "nfet_01v8_lvt", "--corners", "tt,nokit_corner",
                     "--out", str(tmp_path)]) == 1
    assert "unknown corner 'nokit_corner'" in one_line_error(capsys)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("name, length, message", [
    ("pfet_01v8_lvt", 0.349, "L 0.35 um to 20.2 um"),
    ("nfet_03v3_nvt", 1.0, "L 0.5 um to 0.908 um"),
    ("nfet_03v3_nvt", 0.909, "L 0.5 um to 0.908 um"),
    ("nfet_03v3_nvt", 0.499, "L 0.5 um to 0.908 um"),
    ("nfet_01v8_lvt", 20.3, "L 0.15 um to 20.2 um"),
    ("pfet_01v8", 0.149, "L 0.15 um to 20.2 um"),
    ("pfet_01v8", 20.3, "L 0.15 um to 20.2 um"),
    ("pfet_01v8_hvt", 0.149, "L 0.15 um to 20.2 um"),
    ("pfet_01v8_hvt", 20.3, "L 0.15 um to 20.2 um"),
])
def test_size_outside_the_bins_is_refused(name, length, message, capsys, tmp_path):
    assert cli.main(["char", "--device", name, "--l", f"{length:g}", "--out", str(tmp_path)]) == 1
    text = one_line_error(capsys)
    assert name in text and message in text
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("name, width, length", [
    ("pfet_01v8_lvt", 5.0, 0.35), ("nfet_03v3_nvt", 5.0, 0.908), ("nfet_03v3_nvt", 5.0, 0.5),
    ("nfet_01v8_lvt", 0.42, 8.0), ("nfet_01v8_lvt", 5.0, 20.2),
    ("pfet_01v8", 20.0, 0.5), ("pfet_01v8", 0.42, 0.15), ("pfet_01v8_hvt", 1.0, 4.0),
])
def test_size_on_a_bin_edge_is_accepted(name, width, length):
    kit.check_size(name, width, length)


def test_width_just_under_the_bins_is_refused():
    with pytest.raises(kit.KitError, match="W 0.42 um to 1010 um"):
        kit.check_size("pfet_01v8_lvt", 0.419, 1.0)


def test_missing_kit_is_refused(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["char", "--device", "nfet_01v8_lvt", "--out", str(tmp_path / "out")]) == 1
    assert "kit file not found" in one_line_error(capsys)
    assert not (tmp_path / "out").exists()


def test_unset_pdk_root_is_refused(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["char", "--device", "nfet_01v8_lvt", "--out", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in one_line_error(capsys)


def test_lengths_with_two_devices_are_refused(capsys, tmp_path):
    assert cli.main(["char", "--device", "nfet_01v8_lvt,pfet_01v8_lvt", "--l", "1",
                     "--out", str(tmp_path)]) == 1
    assert "--l goes with one device" in one_line_error(capsys)


@pytest.mark.parametrize("words", [["--l", "one"], ["--jobs", "two"]])
def test_garbled_option_is_refused(words):
    with pytest.raises(SystemExit) as stop:
        cli.main(["char", "--device", "nfet_01v8_lvt", *words])
    assert stop.value.code == 2


@pytest.mark.parametrize("words, message", [
    (["--l", "0"], "L must be a positive number"),
    (["--l", "-1"], "L must be a positive number"),
    (["--jobs", "0"], "--jobs must be at least 1"),
])
def test_out_of_range_option_is_refused(words, message, capsys, tmp_path):
    assert cli.main(["char", "--device", "nfet_01v8_lvt", *words, "--out", str(tmp_path)]) == 1
    assert message in one_line_error(capsys)


# failed runs leave the tables as they were

@pytest.fixture
def earlier_tables(tmp_path):
    folder = tmp_path / "data" / "nfet_01v8_lvt"
    folder.mkdir(parents=True)
    files = {"tt_L1.csv": "earlier table\n", "summary.json": '{"char": {}}\n', "tt.png": "earlier plot\n"}
    for name, text in files.items():
        (folder / name).write_text(text)
    return tmp_path, folder, files


@pytest.mark.parametrize("mode, message", [
    ("truncated", "truncated or garbled"),
    ("garbled", "is not a number"),
    ("error", "could not find a valid modelname"),
])
def test_bad_ngspice_output_stops_and_keeps_the_tables(mode, message, earlier_tables, capsys, monkeypatch):
    top, folder, files = earlier_tables
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice'}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    # one worker runs the sweep before the off-current run, so the first error is the sweep's
    code = cli.main(["char", "--device", "nfet_01v8_lvt", "--l", "1", "--corners", "tt", "--jobs", "1",
                     "--off-corners", "tt", "--out", str(top / "data"), "--build", str(top / "build")])
    assert code == 1
    assert message in one_line_error(capsys)
    assert sorted(path.name for path in folder.iterdir()) == sorted(files)
    assert all((folder / name).read_text() == text for name, text in files.items())
    assert [path.name for path in (top / "data").iterdir()] == ["nfet_01v8_lvt"]


def test_garbled_summary_stops_and_is_kept(earlier_tables, capsys):
    top, folder, files = earlier_tables
    (folder / "summary.json").write_text('{"char": ')
    code = cli.main(["char", "--device", "nfet_01v8_lvt", "--l", "1", "--corners", "tt",
                     "--off-corners", "tt", "--out", str(top / "data"), "--build", str(top / "build")])
    assert code == 1
    assert "is not valid JSON" in one_line_error(capsys)
    assert (folder / "summary.json").read_text() == '{"char": '
    assert (folder / "tt_L1.csv").read_text() == files["tt_L1.csv"]


@pytest.mark.parametrize("text", ['[1, 2]', '{"char": []}', '{"char": {"corners": 3}}', '{"noise": {"lengths": []}}'])
def test_summary_of_the_wrong_shape_stops(text, earlier_tables, capsys):
    top, folder, files = earlier_tables
    (folder / "summary.json").write_text(text)
    code = cli.main(["char", "--device", "nfet_01v8_lvt", "--l", "1", "--corners", "tt",
                     "--off-corners", "tt", "--out", str(top / "data"), "--build", str(top / "build")])
    assert code == 1
    assert "summary.json" in one_line_error(capsys)
    assert (folder / "summary.json").read_text() == text


def test_a_second_corner_keeps_the_first(tt_run, tmp_path):
    out = tmp_path / "data"
    shutil.copytree(tt_run["folder"], out / "nfet_01v8_lvt")
    before = (out / "nfet_01v8_lvt" / "tt_L1.csv").read_text()
    assert cli.main(["char", "--device", "nfet_01v8_lvt", "--l", "1", "--corners", "ss",
                     "--off-corners", "ss", "--out", str(out), "--build", str(tmp_path / "build")]) == 0
    folder = out / "nfet_01v8_lvt"
    summary = json.loads((folder / "summary.json").read_text())["char"]
    assert set(summary["corners"]) == {"tt", "ss"}
    assert (folder / "tt_L1.csv").read_text() == before
    corners = {row[0] for row in char.read_off_rows(folder / "offcurrent.csv")}
    assert corners == {"tt", "ff", "ss"}
    assert len(summary["runs"]) == 2


# reading ngspice's output

def write_columns(path, names, rows):
    path.write_text(" ".join(["v-sweep", *names]) + "\n" + "\n".join(rows) + "\n")


def test_columns_read_back(tmp_path):
    write_columns(tmp_path / "out.txt", ["a", "b"], ["0 1 2", "1 3 4"])
    assert spice.read_columns(tmp_path / "out.txt", ["a", "b"], 2) == {"a": [1.0, 3.0], "b": [2.0, 4.0]}


@pytest.mark.parametrize("names, rows, message", [
    (["a", "b"], ["0 1 2"], "1 rows where 2 were planned"),
    (["a", "b"], ["0 1 2", "1 3 4", "2 5 6"], "3 rows where 2 were planned"),
    (["a", "b"], ["0 1 2", "1 3"], "2 fields where 3 were expected"),
    (["a", "b"], ["0 1 2", "1 3 nan"], "not a finite number"),
    (["a", "b"], ["0 1 2", "1 3 ab"], "is not a number"),
    (["a", "b"], ["0 1 2", "x1 3 4"], "is not a number"),
    (["b", "a"], ["0 1 2", "1 3 4"], "are not the expected"),
])
def test_bad_columns_are_refused(names, rows, message, tmp_path):
    write_columns(tmp_path / "out.txt", names, rows)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_columns(tmp_path / "out.txt", ["a", "b"], 2)


def test_missing_and_empty_output_are_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.read_columns(tmp_path / "none.txt", ["a"], 1)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spice.SpiceError, match="is empty"):
        spice.read_columns(tmp_path / "empty.txt", ["a"], 1)


def test_prints_must_each_appear_once():
    assert spice.read_prints("i(vd0) = 1.5e-12\n", ["i(vd0)"]) == {"i(vd0)": 1.5e-12}
    with pytest.raises(spice.SpiceError, match="no value for i\\(vd1\\)"):
        spice.read_prints("i(vd0) = 1.5e-12\n", ["i(vd0)", "i(vd1)"])
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.read_prints("i(vd0) = 1\ni(vd0) = 2\n", ["i(vd0)"])
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.read_prints("i(vd0) = abc\n", ["i(vd0)"])


def test_garbled_table_is_refused(tmp_path):
    (tmp_path / "t.csv").write_text("# made\n" + ",".join(char.COLUMNS) + "\n" + "1," * 8 + "x\n")
    with pytest.raises(char.CharError, match="is not a number"):
        char.read_table(tmp_path / "t.csv")
    (tmp_path / "t.csv").write_text("vgs,vds\n1,2\n")
    with pytest.raises(char.CharError, match="columns"):
        char.read_table(tmp_path / "t.csv")


def test_progress_counts_runs():
    import io
    stream = io.StringIO()
    progress = char.Progress(4, stream)
    for _ in range(4):
        progress.step()
    progress.close()
    assert stream.getvalue().strip().endswith("4/4 runs")


def test_plots_load_without_char():
    # plots and char once imported each other; plots now takes the table helpers from below both
    probe = "import sys, domlet.plots; sys.exit('domlet.char' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", probe], cwd=kit.ROOT).returncode == 0
