import shutil

import pytest

from domlet import kit, signed, verilog_a
from domlet.verilog_a import LEVELS, Fit, ModelError

CURRENTS = [current for _, current in LEVELS]
KNOWN = Fit(q=1.2e-12, gain=1.15, ileak=40e-12, tdead=10e-6, treset=400e-9, iquiet=1e-10, vin=0.21)
# the tt fit of the first build, whose model fired at 5 nA 22% fast under steps of 0.4 us
FIRST_BUILD = Fit(q=1.157638e-12, gain=1.17455, ileak=4.366473e-11, tdead=1.439631e-05, treset=4.0236e-07,
                  iquiet=3.58464e-11, vin=0.210988)


def values_csv(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},,layout" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def full_rows(scale=1.0):
    rows = []
    for corner in verilog_a.CORNERS:
        for key, current in LEVELS:
            rows.append((f"transfer_rate_{key}", corner, KNOWN.rate(current) * scale))
        rows += [("mirror_gain", corner, KNOWN.gain), ("mirror_diode", corner, 210.0),
                 ("spike_width_min", corner, 180.0), ("spike_width_max", corner, 220.0),
                 ("quiescent_current", corner, 0.1)]
    return rows


# the comparison

def test_a_level_just_inside_the_tolerance_holds():
    extracted = {current: 1000.0 for current in CURRENTS}
    model = {**extracted, 1e-9: 1099.0}
    result = verilog_a.compare(model, extracted, "tt")
    assert result.misses == ()
    assert result.worst_level == 1e-9 and result.worst_error == pytest.approx(0.099)


def test_a_level_just_past_the_tolerance_misses():
    extracted = {current: 1000.0 for current in CURRENTS}
    model = {**extracted, 2e-9: 1101.0}
    assert verilog_a.compare(model, extracted, "tt").misses == (2e-9,)


def test_a_level_low_by_more_than_the_tolerance_misses():
    extracted = {current: 1000.0 for current in CURRENTS}
    model = {**extracted, 1e-10: 899.0}
    assert verilog_a.compare(model, extracted, "tt").misses == (1e-10,)


@pytest.mark.parametrize("errors", [(0.02, 0.05), (0.05, 0.02)])
def test_the_worst_level_is_the_larger_error_in_either_order(errors):
    extracted = {1e-10: 100.0, 1e-8: 10000.0}
    model = {1e-10: 100.0 * (1 + errors[0]), 1e-8: 10000.0 * (1 - errors[1])}
    result = verilog_a.compare(model, extracted, "ss")
    assert result.worst_error == pytest.approx(max(errors))
    assert result.worst_level == (1e-10 if errors[0] > errors[1] else 1e-8)


def test_a_level_on_one_side_only_fails():
    extracted = {current: 1000.0 for current in CURRENTS}
    model = {current: 1000.0 for current in CURRENTS[:-1]}
    with pytest.raises(ModelError, match="differ in levels"):
        verilog_a.compare(model, extracted, "tt")


# reading the sign-off's values

def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no sign-off values"):
        verilog_a.check(tmp_path / "lif_neuron.va", tmp_path / "values.csv", tmp_path)


def test_a_garbled_value_fails(tmp_path):
    path = values_csv(tmp_path / "values.csv", [("transfer_rate_1n", "tt", "9x2")])
    with pytest.raises(ModelError, match=r"values.csv:2: value '9x2'"):
        verilog_a.check(tmp_path / "lif_neuron.va", path, tmp_path)


def test_a_level_missing_at_one_corner_fails(tmp_path):
    rows = [row for row in full_rows() if not (row[0] == "transfer_rate_5n" and row[1] == "tt_hot")]
    values = signed.read_values(values_csv(tmp_path / "values.csv", rows))
    with pytest.raises(ModelError, match="no transfer_rate_5n at tt_hot"):
        verilog_a.transfer_rates(values)


def test_an_unmeasured_level_fails(tmp_path):
    rows = [(row, where, "" if (row, where) == ("transfer_rate_100p", "tt") else value)
            for row, where, value in full_rows()]
    values = signed.read_values(values_csv(tmp_path / "values.csv", rows))
    with pytest.raises(ModelError, match="no transfer_rate_100p at tt"):
        verilog_a.transfer_rates(values)


# the fit

def test_the_fit_finds_the_parameters_that_made_the_rates():
    rates = {current: KNOWN.rate(current) for current in CURRENTS}
    fit = verilog_a.fit_corner(rates, KNOWN.gain)
    assert fit.q == pytest.approx(KNOWN.q, rel=0.01)
    assert fit.ileak == pytest.approx(KNOWN.ileak, rel=0.05)
    assert fit.tdead == pytest.approx(KNOWN.tdead, rel=0.05)


def test_the_hand_rate_at_1na():
    # 1 / (1.2 pC / (1.15 nA - 40 pA) + 10 us) = 1 / 1.0911 ms = 916.5 Hz
    assert KNOWN.rate(1e-9) == pytest.approx(916.5, rel=1e-3)


# the compiled model

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    fits = {corner: KNOWN for corner in verilog_a.CORNERS}
    fits["ss"] = Fit(q=2.4e-12, gain=1.15, ileak=40e-12, tdead=20e-6, treset=400e-9, iquiet=1e-10, vin=0.23)
    fits["tt_hot"] = FIRST_BUILD
    source = folder / "lif_neuron.va"
    source.write_text(verilog_a.render(fits, "pytest"))
    return verilog_a.compile_model(source, folder / "lif_neuron.osdi"), fits, folder


def test_the_compiled_model_fires_at_the_hand_rate(compiled):
    osdi, fits, folder = compiled
    levels = [("1n", 1e-9), ("10n", 1e-8)]
    simulated = verilog_a.simulate(osdi, folder / "runs", ("tt", "ss"), levels)
    for corner in ("tt", "ss"):
        for _, current in levels:
            # a factor of 2 in the charge or in the dead time at 10 nA moves the rate by more than 5%
            assert simulated[corner][current] == pytest.approx(fits[corner].rate(current), rel=0.02)


@pytest.mark.parametrize("steps", [1000, 8000])
def test_the_model_fires_at_the_hand_rate_with_long_steps(compiled, steps):
    # Under long steps a refractory state that overshot 1 once pulled itself back below the hold
    # within one step, so the membrane was left half reset and the next spike came at half period.
    osdi, fits, folder = compiled
    levels = [("5n", 5e-9)]
    simulated = verilog_a.simulate(osdi, folder / f"steps{steps}", ("tt", "tt_hot"), levels, steps=steps)
    for corner in ("tt", "tt_hot"):
        assert simulated[corner][5e-9] == pytest.approx(fits[corner].rate(5e-9), rel=0.02), corner


def test_a_model_fitted_to_the_rates_holds_them(compiled, tmp_path):
    osdi, fits, folder = compiled
    values = values_csv(tmp_path / "values.csv", full_rows())
    simulated, comparisons, failed = verilog_a.check(folder / "lif_neuron.va", values, tmp_path / "check",
                                                     gate=("tt",))
    assert failed == []
    assert comparisons["tt"].worst_error < 0.02
    # ss was given twice the charge, so it misses the rates of the other corners, and is only printed
    assert comparisons["ss"].misses


def test_the_model_misses_rates_it_was_not_fitted_to(compiled, tmp_path):
    osdi, fits, folder = compiled
    values = values_csv(tmp_path / "values.csv", full_rows(scale=1.15))
    _, comparisons, failed = verilog_a.check(folder / "lif_neuron.va", values, tmp_path / "check")
    assert [result.corner for result in failed] == ["tt"]


def test_the_committed_model_fires_at_its_own_hand_rate(tmp_path):
    source = kit.ROOT / "views" / "lif_neuron.va"
    assert source.is_file(), "no views/lif_neuron.va: run domlet build neuron"
    fits = verilog_a.read_model(source.read_text())
    osdi = verilog_a.compile_model(source, tmp_path / "lif_neuron.osdi")
    simulated = verilog_a.simulate(osdi, tmp_path / "runs", ("tt",), [("1n", 1e-9)])
    assert simulated["tt"][1e-9] == pytest.approx(fits["tt"].rate(1e-9), rel=0.02)


def test_reading_a_model_without_a_corner_fails():
    text = verilog_a.render({corner: KNOWN for corner in verilog_a.CORNERS}, "pytest")
    with pytest.raises(ModelError, match="corner 4"):
        verilog_a.read_model(text.replace("if (corner == 4)", "if (corner == 5)"))


def test_a_missing_openvaf_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    source = tmp_path / "lif_neuron.va"
    source.write_text("module x; endmodule\n")
    with pytest.raises(ModelError, match="OpenVAF"):
        verilog_a.compile_model(source, tmp_path / "x.osdi")


def test_a_model_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "lif_neuron.va"
    source.write_text("module lif_neuron(a); inout a; electrical a; analog begin I(a) <+ ; end endmodule\n")
    with pytest.raises(ModelError, match="OpenVAF failed"):
        verilog_a.compile_model(source, tmp_path / "x.osdi")
