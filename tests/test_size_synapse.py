import math
import tomllib
from pathlib import Path

import pytest

from domlet import kit, schematic, size, size_synapse

PROFILE = size_synapse.USES / "sensor-hub.toml"


def write_profile(tmp_path, change):
    text = PROFILE.read_text()
    for old, new in change:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "profile.toml"
    path.write_text(text)
    return path


def test_the_sensor_hub_profile_loads():
    profile = size_synapse.load_profile("sensor-hub")
    assert profile["name"] == "sensor-hub"
    assert profile["budgets"]["mean_output_na"] == [0.5, 2.0]


@pytest.mark.parametrize("change, found", [
    ([("weight_ua = 80.0\n", "")], "missing key choices.weight_ua"),
    ([("threshold_runs = 3\n", "threshold_runs = 3\nspare = 1\n")], "unknown key choices.spare"),
    ([("decay_time_ms = 7.5", "decay_time_ms = 20.5")], "budget decay_time_ms"),
    ([("tau_leak_share = 0.15", "tau_leak_share = 0.21")], "budget vsyn_leak_share"),
    ([("rates_hz = [10, 20, 50, 100]", "rates_hz = [10, 20, 100]")], "rates_hz"),
    ([('corners = ["tt", "ss", "ff", "tt_cold", "tt_hot"]', 'corners = ["ss", "ff"]')], "must hold tt"),
    ([('corners = ["tt", "ss", "ff", "tt_cold", "tt_hot"]', 'corners = ["tt", "nokit_hot"]')], "unknown corner"),
    ([("supply_v = 1.2", "supply_v = 1.8")], "outside the characterised"),
    ([("[budgets]", "[budgets\n")], "not valid TOML"),
])
def test_a_bad_profile_is_refused(tmp_path, change, found):
    with pytest.raises((size.SizeError, kit.KitError), match=found.replace("(", "\\(")):
        size_synapse.load_profile(write_profile(tmp_path, change))


def test_a_missing_profile_is_refused(tmp_path):
    with pytest.raises(size.SizeError, match="no use profile"):
        size_synapse.load_profile(tmp_path / "none.toml")


@pytest.mark.parametrize("area, length, fingers, width", [
    (7.7, 0.5, 2, 15.4),     # 15.4 um lies on the two-finger grid of 0.1 um
    (7.71, 0.5, 2, 15.5),
    (7.76, 0.5, 2, 15.6),
    (0.01, 4.0, 2, 0.84),    # never under two minimum fingers
    (8.425, 0.5, 1, 16.85),
])
def test_widths_round_up_on_the_finger_grid(area, length, fingers, width):
    assert size_synapse.round_width(area, length, fingers) == pytest.approx(width)


def test_tidy_writes_six_digits():
    assert repr(size_synapse.tidy(40 * 1e-12)) == "4e-11"


@pytest.fixture
def profile():
    return size_synapse.load_profile("sensor-hub")


class FakeRunner:
    """Stands in for the ngspice runs: hands back the results it is given, in order."""

    def __init__(self, results, folder=Path("/nonexistent")):
        self.results = list(results)
        self.decks = []
        self.folder = folder

    def header(self, section):
        return f"* models of {section}"

    def many(self, jobs):
        self.decks += [deck for _, deck, _ in jobs]
        taken, self.results = self.results[:len(jobs)], self.results[len(jobs):]
        return taken

    def run(self, name, deck, prints):
        return self.many([(name, deck, prints)])[0]


def test_the_mismatch_step_by_hand(profile, monkeypatch):
    monkeypatch.setattr(size_synapse, "loadable_width", lambda runner, entry, width, sections: width)
    sizes, said = {block: dict(entry) for block, entry in size_synapse.FIXED.items()}, []
    found = size_synapse.step_mismatch(profile, sizes, None, lambda *words: said.append(words))
    # tt_cold: UT = 20.09 mV; a share of 0.15 / sqrt 3 = 8.66% each
    ut = 8.617333e-5 * 233.15
    share = 0.15 / math.sqrt(3)
    avt = size.summary("pfet_01v8")["match"]["avt"]
    n = size.summary("pfet_01v8")["char"]["corners"]["tt"]["0.5"]["n"]
    area = (avt / math.sqrt(2) / (share * n * ut)) ** 2
    assert sizes["output"]["w"] * 0.5 >= area > sizes["output"]["w"] * 0.5 - 0.1 * 0.5
    assert found["shares"]["output"] <= share
    assert found["estimate"] == pytest.approx(math.sqrt(sum(value ** 2 for value in found["shares"].values())))
    assert found["estimate"] <= 0.15


def test_the_leakage_step_takes_the_worst_sum_in_either_order(profile, monkeypatch):
    monkeypatch.setattr(size_synapse, "swing", lambda profile, sizes, corner: (0.55, 0.78))
    sizes = tomllib.loads(schematic.SYNAPSE_SIZES.read_text())
    small = {"i_xmgn": 0.1, "i_xmgp": -0.05, "i_xmtau": 0.02}
    large = {"i_xmgn": 0.3, "i_xmgp": -0.25, "i_xmtau": 0.05}
    for order in ([small] * 5 + [large], [large] + [small] * 5):
        found = size_synapse.step_leak(profile, sizes, FakeRunner(order), lambda *words: None)
        assert found["worst_pa"] == pytest.approx(0.6)
        # 0.6 pA over a share of 15% is 4 pA, on the step of 0.5 pA
        assert found["tau_pa"] == pytest.approx(4.0)


def test_the_leakage_step_rounds_just_past_a_step_up(profile, monkeypatch):
    monkeypatch.setattr(size_synapse, "swing", lambda profile, sizes, corner: (0.55, 0.78))
    sizes = tomllib.loads(schematic.SYNAPSE_SIZES.read_text())
    results = [{"i_xmgn": 0.6001, "i_xmgp": 0.0, "i_xmtau": 0.0}] * 6
    found = size_synapse.step_leak(profile, sizes, FakeRunner(results), lambda *words: None)
    assert found["tau_pa"] == pytest.approx(4.5)


def test_the_leakage_deck_gives_each_vsyn_diffusion_its_own_source():
    sizes = tomllib.loads(schematic.SYNAPSE_SIZES.read_text())
    devices = size_synapse.vsyn_devices(sizes)
    assert [name for name, _, _ in devices] == ["XMGN", "XMGP", "XMTAU"]
    deck, prints = size_synapse.leak_deck(FakeRunner([]), "ff", 85, devices, 0.6, 1.2)
    assert prints == ["i_xmgn", "i_xmgp", "i_xmtau"]
    assert "VXMTAU vsyn vsyn_XMTAU 0" in deck
    # at rest: the gate nfet's gate low, the gate pfet's high, the time-constant device's at vdd
    assert "XMGN vsyn_XMGN 0 nm 0 " in deck and "XMGP vsyn_XMGP vdd nm vdd " in deck
    assert "XMTAU vsyn_XMTAU vdd vdd vdd " in deck
    assert ".option gmin=1e-15" in deck


def test_a_response_bench_is_named_for_each_width_and_no_other():
    assert size_synapse.response_bench(137e-9) == "syn_response"
    assert size_synapse.response_bench(274e-9) == "syn_response_wide"
    with pytest.raises(size.SizeError, match="no response bench"):
        size_synapse.response_bench(200e-9)


def good_predictions():
    means = {"137ns": {"10hz": 0.07, "20hz": 0.14, "50hz": 0.35, "100hz": 0.7, "linearity_pct": 5.0},
             "274ns": {"10hz": 0.15, "20hz": 0.3, "50hz": 0.75, "100hz": 1.5, "linearity_pct": 5.0}}
    corner = {"tau_ms": 9.0, "mean_output_na": means, "idle_output_pa": 0.1, "quiescent_na": 3.0,
              "output_mismatch": 0.1}
    return {"corners": {"tt": corner, "tt_hot": dict(corner)}, "area_um2": 600.0}


def test_good_predictions_pass_the_budgets(profile):
    size_synapse.check_budgets(profile, good_predictions())


@pytest.mark.parametrize("path, value, found", [
    (("tau_ms",), 20.01, "budget decay_time_ms"),
    (("tau_ms",), 4.99, "budget decay_time_ms"),
    (("mean_output_na", "274ns", "linearity_pct"), 10.01, "budget linearity"),
    (("mean_output_na", "137ns", "100hz"), 0.499, "budget mean_output_na"),
    (("mean_output_na", "274ns", "100hz"), 2.001, "budget mean_output_na"),
    (("idle_output_pa",), 2.001, "budget idle_output_pa"),
    (("quiescent_na",), 5.001, "budget quiescent_na"),
    (("output_mismatch",), 0.1501, "budget output_mismatch"),
])
def test_a_prediction_just_past_a_budget_stops_the_sizing(profile, path, value, found):
    predictions = good_predictions()
    target = predictions["corners"]["tt_hot"] = {key: (dict(item) if isinstance(item, dict) else item)
                                                 for key, item in predictions["corners"]["tt"].items()}
    target["mean_output_na"] = {key: dict(item) for key, item in target["mean_output_na"].items()}
    place = target
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = value
    with pytest.raises(size.SizeError, match=found):
        size_synapse.check_budgets(profile, predictions)


def test_an_area_just_past_its_budget_stops_the_sizing(profile):
    predictions = good_predictions()
    predictions["area_um2"] = 1000.1
    with pytest.raises(size.SizeError, match="budget area_um2"):
        size_synapse.check_budgets(profile, predictions)


def test_the_area_floor_by_hand():
    # one device of 2 x 1 um: gate 2, and two end strips of 2 x 0.265
    assert size_synapse.area({"one": {"w": 2.0, "l": 1.0}, "bias": {}}) == pytest.approx(2 + 2 * 0.53)
    # three units of it
    assert size_synapse.area({"one": {"w": 2.0, "l": 1.0, "units": 3}}) == pytest.approx(3 * 3.06)


def test_the_time_constant_formula_by_hand(profile):
    sizes = tomllib.loads(schematic.SYNAPSE_SIZES.read_text())
    c, _ = size_synapse.capacitance(profile, sizes, "tt")
    # the capacitors at 6 to 8 fF/um^2 for the nfet and 2 to 7 fF/um^2 for the pfet, with the gates
    areas = sizes["capacitor"]["w"] ** 2, sizes["capacitor_p"]["w"] ** 2
    assert 6e-15 * areas[0] + 2e-15 * areas[1] < c < 8e-15 * areas[0] + 7e-15 * areas[1] + 0.2e-12


def test_the_committed_sizes_are_generated_by_the_sizing():
    text = schematic.SYNAPSE_SIZES.read_text()
    assert text.startswith("# Generated by domlet size synapse;")
    assert "# domlet size synapse --use sensor-hub\n" in text
    sizing = (size_synapse.DESIGN / "sizing.json").read_text()
    assert '"command": "domlet size synapse --use sensor-hub"' in sizing


def test_the_sizing_runs_with_the_signoff_settings(tmp_path):
    # with nf=2 ngspice bins the kit's cards by finger only under ngbehavior=hsa, as the sign-off runs
    runner = size_synapse.Runner(tmp_path, {"name": "init"})
    deck = "\n".join(["* init", runner.header("tt"), "Vdd vdd 0 1.2",
                      "Xp out vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=4 nf=2", "Vout out 0 0.6",
                      ".control", "op", "let ioff = i(vout)", "print ioff", ".endc", ".end", ""])
    runner.run("init", deck, ["ioff"])
    assert (tmp_path / "size" / "init" / "init" / ".spiceinit").read_text().startswith("set ngbehavior=hsa\n")


def test_the_places_are_the_corners_and_the_two_crossings(profile):
    assert size_synapse.places(profile) == [(name, name, None) for name in profile["corners"]] + [
        ("ss_-40C", "ss", -40.0), ("ff_85C", "ff", 85.0)]


def test_a_profile_without_a_slow_corner_has_no_slow_crossing(profile):
    profile = dict(profile, corners=["tt", "ff", "tt_hot"])
    assert size_synapse.places(profile)[-1:] == [("ff_85C", "ff", 85.0)]
    assert len(size_synapse.places(profile)) == 4


def spread_runner(order):
    """Two tuning runs at tt, then one batch of 14 runs over the places, in the given order."""
    return FakeRunner([{"iout_na": 0.5}, {"iout_na": 1.0}] + [{"iout_na": value} for value in order])


@pytest.mark.parametrize("order", [[0.3] + [1.0] * 12 + [2.5], [2.5] + [1.0] * 12 + [0.3]])
def test_the_threshold_step_names_the_least_and_largest_mean_in_either_order(profile, order, monkeypatch):
    monkeypatch.setattr(size_synapse, "bench_deck", lambda *words, **named: "* deck")
    sizes = tomllib.loads(schematic.SYNAPSE_SIZES.read_text())
    with pytest.raises(size_synapse.SpreadError, match="from 0.300 nA to 2.500 nA"):
        size_synapse.step_threshold(profile, sizes, spread_runner(order), lambda *words: None)


def test_a_spread_just_inside_the_window_is_centred(profile, monkeypatch):
    monkeypatch.setattr(size_synapse, "bench_deck", lambda *words, **named: "* deck")
    sizes = tomllib.loads(schematic.SYNAPSE_SIZES.read_text())
    # 0.5 nA to 1.999 nA is within the window; the reference moves by under 1%, so one batch ends it
    order = [0.5] + [1.0] * 12 + [1.999]
    found = size_synapse.step_threshold(profile, sizes, spread_runner(order), lambda *words: None)
    assert found["power"] == pytest.approx(1.0)
    # and 0.5 nA to 2.001 nA is not
    with pytest.raises(size_synapse.SpreadError):
        size_synapse.step_threshold(profile, sizes, spread_runner([0.5] + [1.0] * 12 + [2.001]),
                                    lambda *words: None)


def test_the_output_doubles_until_the_means_fit(profile, monkeypatch):
    widths = []

    def threshold(profile, sizes, runner, say):
        widths.append(sizes["output"]["w"])
        if sizes["output"]["w"] < 60:
            raise size_synapse.SpreadError(f"budget mean_output_na: too wide a spread at {sizes['output']['w']:g} um")
        return {"power": 1.0}

    monkeypatch.setattr(size_synapse, "step_threshold", threshold)
    monkeypatch.setattr(size_synapse, "step_capacitor", lambda *words: {})
    monkeypatch.setattr(size_synapse, "loadable_width", lambda runner, entry, width, sections: width)
    sizes = {"output": {"device": "pfet_01v8", "w": 15.5, "l": 0.5, "fingers": 2}}
    _, _, tried = size_synapse.step_output(profile, sizes, None, 4.0, lambda *words: None)
    assert widths == [15.5, 31.0, 62.0] and sizes["output"]["w"] == 62.0 and len(tried) == 2


def test_an_output_that_never_fits_stops_the_sizing(profile, monkeypatch):
    def threshold(profile, sizes, runner, say):
        raise size_synapse.SpreadError(f"budget mean_output_na: too wide a spread at {sizes['output']['w']:g} um")

    monkeypatch.setattr(size_synapse, "step_threshold", threshold)
    monkeypatch.setattr(size_synapse, "step_capacitor", lambda *words: {})
    monkeypatch.setattr(size_synapse, "loadable_width", lambda runner, entry, width, sections: width)
    sizes = {"output": {"device": "pfet_01v8", "w": 15.5, "l": 0.5, "fingers": 2}}
    with pytest.raises(size.SizeError, match="at 124 um"):
        size_synapse.step_output(profile, sizes, None, 4.0, lambda *words: None)


def test_a_profile_that_cannot_be_met_leaves_the_sizes_as_they_were(tmp_path, monkeypatch):
    (tmp_path / "sizes.toml").write_text("# the sizes before\n")
    (tmp_path / "sizing.json").write_text("{}\n")

    def broken(profile, sizes, runner, say):
        raise size.SizeError("budget output_mismatch: a stand-in that cannot be met")

    monkeypatch.setattr(size_synapse, "step_mismatch", broken)
    with pytest.raises(size.SizeError, match="budget output_mismatch"):
        size_synapse.size_synapse("sensor-hub", build=tmp_path / "build", out=tmp_path)
    assert (tmp_path / "sizes.toml").read_text() == "# the sizes before\n"
    assert (tmp_path / "sizing.json").read_text() == "{}\n"


def test_the_command_names_the_budget_that_breaks(tmp_path, capsys):
    from domlet import cli
    path = write_profile(tmp_path, [("tau_leak_share = 0.15", "tau_leak_share = 0.5")])
    assert cli.main(["size", "synapse", "--use", str(path), "--out", str(tmp_path)]) == 1
    assert "budget vsyn_leak_share" in capsys.readouterr().err
    assert not (tmp_path / "sizes.toml").exists()
