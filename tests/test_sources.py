import csv
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from domlet import cli, kit, noise, physics, sources, spice
from helpers import one_line_error

CASES = Path(__file__).parent / "cases" / "jitter"
LAST_RUN = Path(__file__).parent / "cases" / "last_run" / "values.csv"
Q = physics.ELEMENTARY_CHARGE


# shaping

def test_section_weight_at_exponent_one_by_hand():
    # a ladder of w f_k^-1 / (1 + (f/f_k)^2), one a decade, has a log mean of f^-1 / 0.6818 over a decade
    corners = 10.0 ** np.arange(-8, 9)
    frequency = np.logspace(0, 1, 201)
    ladder = sum(1 / corner / (1 + (frequency / corner) ** 2) for corner in corners)
    assert sources.section_weight(1.0) == pytest.approx(1 / np.exp(np.mean(np.log(ladder * frequency))), rel=1e-9)
    assert sources.section_weight(1.0) == pytest.approx(1.4668, abs=1e-3)


@pytest.mark.parametrize("exponent", [0.84, 1.2])
def test_shaped_density_follows_the_spectrum(exponent):
    # flicker alone, over the bands of the transient check; the ladder's lowest section is at 1 Hz,
    # which leaves the steeper exponent 10% low at 5 Hz
    spectrum = sources.Spectrum(white=0.0, flicker=1e-25, exponent=exponent)
    frequency = np.logspace(np.log10(5), np.log10(1400), 200)
    ratio = sources.shaped_density(spectrum, frequency) / spectrum.density(frequency)
    assert np.all(np.abs(ratio - 1) < 0.11)
    assert np.all(np.abs(ratio[(frequency >= 10) & (frequency <= 1000)] - 1) < 0.07)


def test_exponent_just_outside_the_sections_range_is_refused():
    for exponent in (0.5, 1.5):
        sources.section_weight(exponent)
    for exponent in (0.49, 1.51):
        with pytest.raises(sources.SourceError, match="outside"):
            sources.section_weight(exponent)


def test_held_samples_give_the_level():
    sigma = sources.held(4e-28, 20e-6)
    assert 2 * sigma ** 2 * 20e-6 == pytest.approx(4e-28)


def test_units_in_parallel_and_in_series():
    unit = sources.Spectrum(1e-28, 1e-26, 0.9)
    assert sources.combine(unit, 2, "parallel") == sources.Spectrum(2e-28, 2e-26, 0.9)
    assert sources.combine(unit, 6, "series") == sources.Spectrum(1e-28, 1e-26 / 6, 0.9)
    with pytest.raises(sources.SourceError, match="unknown arrangement"):
        sources.combine(unit, 2, "stacked")


def test_every_held_source_is_a_current_source():
    text = sources.LIBRARY.read_text()
    held = [line for line in text.splitlines() if re.search(r"tr(random|noise)\(", line)]
    assert held and all(line.startswith("I") for line in held)


def test_white_levels_read_back():
    lines = sources.subcircuit("noise_one", sources.Spectrum(3e-28, 1e-26, 1.0), "one")
    assert sources.white_levels("\n".join(lines)) == {"noise_one": pytest.approx(3e-28, rel=1e-5)}
    lines = sources.subcircuit("noise_one", sources.Spectrum(3e-28, 1e-26, 1.0), "one", "trnoise")
    assert sources.white_levels("\n".join(lines)) == {"noise_one": pytest.approx(3e-28, rel=1e-5)}
    with pytest.raises(sources.SourceError, match="cannot read"):
        sources.white_levels(".subckt noise_one d s\nIw d s dc 0 trrandom(2 x)\n.ends")
    with pytest.raises(sources.SourceError, match="no white source"):
        sources.white_levels("* nothing")


# the table

def test_table_reads_with_the_design_sizes():
    parts = {part.name: part for part in sources.read_table()}
    assert set(parts) == {"mirror_input", "mirror_output", "leak", "inverter"}
    assert (parts["mirror_input"].device, parts["mirror_input"].units) == ("nfet_01v8", 2)
    assert parts["mirror_input"].unit_current("tt") == pytest.approx(0.5e-9)
    assert (parts["leak"].units, parts["leak"].arrangement) == (6, "series")
    assert parts["leak"].unit_current("tt") == pytest.approx(parts["leak"].currents["tt"])


def test_table_currents_are_the_sign_off_rows():
    with LAST_RUN.open() as stream:
        rows = {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(stream)}
    parts = {part.name: part for part in sources.read_table()}
    for corner in ("tt", "ss", "ff", "tt_cold", "tt_hot"):
        assert parts["mirror_output"].currents[corner] == pytest.approx(1e-9 * rows["mirror_gain", corner], rel=1e-3)
        assert parts["leak"].currents[corner] == pytest.approx(1e-12 * rows["leak_mid_swing", corner], rel=1e-3)


GOOD = """sizes = "designs/lif_neuron/sizes.toml"
[[part]]
name = "mirror_input"
sizes = "mirror"
current = { tt = 1e-9, ss = 1e-9 }
"""


@pytest.mark.parametrize("text, message", [
    ("sizes = [", "not valid TOML"),
    ("sizes = 3\n", "must name"),
    ('sizes = "designs/lif_neuron/absent.toml"\n', "not found"),
    ('sizes = "designs/lif_neuron/sizes.toml"\n', "names no"),
    (GOOD + "colour = 1\n", "unknown keys colour"),
    (GOOD.replace("current = { tt = 1e-9, ss = 1e-9 }", ""), "missing current"),
    (GOOD.replace("tt = 1e-9,", "tt = -1e-9,"), "positive number"),
    (GOOD.replace("tt = 1e-9,", 'tt = "1n",'), "positive number"),
    (GOOD.replace('sizes = "mirror"', 'sizes = "nokit"'), "no device"),
    (GOOD.replace('name = "mirror_input"', 'name = "Mirror input"'), "lower-case word"),
    (GOOD + GOOD.split("\n", 1)[1], "named twice"),
    (GOOD + GOOD.split("\n", 1)[1].replace("mirror_input", "other").replace(", ss = 1e-9", ""), "differ"),
    (GOOD.replace('sizes = "mirror"', 'sizes = "mirror"\narrangement = "stacked"'), "arrangement"),
])
def test_bad_table_stops(tmp_path, text, message):
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(sources.SourceError, match=message):
        sources.read_table(path)


def test_unknown_corner_and_missing_table_stop(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(GOOD.replace("ss = 1e-9", "nokit = 1e-9"))
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        sources.read_table(path)
    with pytest.raises(sources.SourceError, match="no noise source table"):
        sources.read_table(tmp_path / "absent.toml")


def test_unknown_device_in_the_sizes_stops(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text('[mirror]\ndevice = "nokit"\nw = 0.8\nl = 8.0\n')
    path = tmp_path / "table.toml"
    path.write_text(GOOD.replace('"designs/lif_neuron/sizes.toml"', f'"{sizes}"'))
    with pytest.raises(kit.KitError, match="unknown device 'nokit'"):
        sources.read_table(path)


# the commands

def test_command_with_a_garbled_table_fails_in_one_line(tmp_path, capsys):
    path = tmp_path / "table.toml"
    path.write_text("[[part]\n")
    assert cli.main(["noise", "--sources", str(path), "--build", str(tmp_path)]) == 1
    assert "not valid TOML" in one_line_error(capsys)


def test_command_with_an_unknown_device_fails(tmp_path, capsys):
    assert cli.main(["noise", "--device", "nokit", "--w", "1", "--l", "1", "--id", "1n", "--source",
                     "--build", str(tmp_path)]) == 1
    assert "unknown device 'nokit'" in one_line_error(capsys)


@pytest.mark.parametrize("current, message", [("1m", "cannot carry"), ("1e-21", "already")])
def test_command_with_a_bias_outside_the_sweep_fails(tmp_path, capsys, current, message):
    assert cli.main(["noise", "--device", "nfet_01v8", "--w", "0.8", "--l", "8", "--id", current, "--source",
                     "--build", str(tmp_path)]) == 1
    assert message in one_line_error(capsys)


def test_command_without_a_device_fails(tmp_path, capsys):
    assert cli.main(["noise", "--w", "1", "--build", str(tmp_path)]) == 1
    assert "--device, --l, --id must be given" in one_line_error(capsys)


@pytest.fixture(scope="module")
def mirror_unit(tmp_path_factory):
    build = tmp_path_factory.mktemp("unit")
    bench = noise.make_bench("nfet_01v8", 0.8, 8.0, 0.5e-9, "tt")
    run = noise.measure(bench, 1e4, build / "run", noise.model_load(bench, build), noise.START)
    return run, sources.device_spectrum(run)


def test_spectrum_against_the_noise_run(mirror_unit):
    # the fitted white plus power law against the drain current density that ngspice gave
    run, spectrum = mirror_unit
    for frequency in (10.0, 1e3):
        at = np.argmin(np.abs(run.frequency - frequency))
        assert spectrum.density(run.frequency[at]) == pytest.approx(run.input[at] * run.gm ** 2, rel=0.05)


def test_white_level_against_hand_calculation(mirror_unit):
    # the output plateau times gds^2, and not 2qI, which the kit's gamma exceeds by 1.58
    run, spectrum = mirror_unit
    level, _, _ = noise.plateau(run.frequency, run.output)
    assert spectrum.white == pytest.approx(level * run.gds ** 2, rel=0.05)
    assert spectrum.white / (2 * Q * 0.5e-9) == pytest.approx(1.58, abs=0.05)


def test_exponent_is_the_kits(mirror_unit):
    _, spectrum = mirror_unit
    assert spectrum.exponent == pytest.approx(kit.model_parameter("nfet_01v8", 0.8, 8.0, "ef"), abs=0.02)


def test_committed_library_is_what_make_sources_writes(tmp_path):
    out = tmp_path / "jitter_sources.lib"
    sources.library_command(out=out, build=tmp_path)
    stamp = re.compile(r"(?m)^\* Generated by .*\n")
    assert stamp.sub("", out.read_text()) == stamp.sub("", sources.LIBRARY.read_text())


# each source's transient against its spectrum

SOURCE_DECK = """* the library's sources alone, at tt
.option seed=1
.lib {library} tt
{instances}
.control
set num_threads=1
tran {step} {stop}
linearize {vectors}
set filetype=binary
write sources.raw {vectors}
.endc
.end
"""


@pytest.fixture(scope="module")
def transients(tmp_path_factory):
    """Thirteen seconds of each source's current, sampled at the sample time; the first second,
    while the 1 Hz section rises from zero, is dropped."""
    folder = tmp_path_factory.mktemp("sources")
    names = [part.name for part in sources.read_table()]
    instances = "\n".join(f"X{name} n{name} 0 noise_{name}\nV{name} n{name} 0 0" for name in names)
    vectors = " ".join(f"i(v{name})" for name in names)
    step = sources.SAMPLE_TIME
    spice.run(SOURCE_DECK.format(library=sources.LIBRARY, instances=instances, step=f"{step:g}", stop=13,
                                 vectors=vectors), folder, "sources")
    columns = spice.read_raw(folder / "sources.raw", ["time"] + [f"i(v{name})" for name in names])
    keep = columns["time"] >= 1.0
    return {name: columns[f"i(v{name})"][keep] for name in names}, step


@pytest.fixture(scope="module")
def spectra_at_tt(tmp_path_factory):
    build = tmp_path_factory.mktemp("spectra")
    found = {}
    for part in sources.read_table():
        unit = sources.unit_spectrum(part.device, part.width, part.length, part.unit_current("tt"), "tt", build)
        found[part.name] = sources.combine(unit, part.units, part.arrangement)
    return found


@pytest.mark.parametrize("name", ["mirror_input", "mirror_output", "leak", "inverter"])
@pytest.mark.parametrize("low, high", [(5.0, 20.0), (700.0, 1400.0)])
def test_source_transient_against_domlet_noise(transients, spectra_at_tt, name, low, high):
    # the bands sit an octave or two around 10 Hz and 1 kHz, where 12 s give about 7% and 1% of scatter
    currents, step = transients
    frequency, density = (values[1:] for values in sources.welch_density(currents[name], step))
    measured = sources.band_mean(frequency, density, low, high)
    expected = sources.band_mean(frequency, spectra_at_tt[name].density(frequency), low, high)
    assert measured == pytest.approx(expected, rel=0.2)


def test_welch_density_of_held_white_samples():
    # held samples of sigma 1 every 20 us: 2 sigma^2 ts = 4e-5 at low frequency
    values = np.random.default_rng(7).standard_normal(200_000)
    frequency, density = sources.welch_density(values, 20e-6, segment=0.2)
    assert sources.band_mean(frequency, density, 10, 1000) == pytest.approx(4e-5, rel=0.05)


def test_welch_and_band_just_short_of_their_inputs():
    values = np.random.default_rng(7).standard_normal(20_000)
    sources.welch_density(values, 20e-6, segment=0.2)
    with pytest.raises(sources.SourceError, match="fewer than two segments"):
        sources.welch_density(values[:-1], 20e-6, segment=0.2)
    frequency = np.array([10.0, 15.0, 20.0])
    assert sources.band_mean(frequency, [1.0, 3.0, 5.0], 10, 15) == 2.0
    with pytest.raises(sources.SourceError, match="fewer than two points"):
        sources.band_mean(frequency, [1.0, 3.0, 5.0], 10, 14)


def synthetic_run(white, flicker):
    """A noise run whose drain-current density is white + flicker, with gm 1 and the flicker
    generator's share of the output as given."""
    frequency = np.logspace(0, 4, 81)
    total = white + flicker
    bench = SimpleNamespace(device=SimpleNamespace(name="nfet_01v8"), current=1e-9, corner=SimpleNamespace(name="tt"))
    return SimpleNamespace(frequency=frequency, input=total, output=total, gm=1.0,
                           generators={"1overf": flicker}, bench=bench)


def test_spectrum_of_a_synthetic_run():
    frequency = np.logspace(0, 4, 81)
    found = sources.device_spectrum(synthetic_run(np.full(81, 2e-28), 3e-26 * frequency ** -0.9))
    assert (found.white, found.flicker, found.exponent) == pytest.approx((2e-28, 3e-26, 0.9))


def test_white_just_past_flat_stops():
    frequency = np.logspace(0, 4, 81)
    flicker = 3e-26 * frequency ** -0.9
    for spread, flat in ((0.049, True), (0.051, False)):
        white = 2e-28 * np.where(frequency == frequency[40], 1 + spread, 1.0)
        if flat:
            sources.device_spectrum(synthetic_run(white, flicker))
        else:
            with pytest.raises(sources.SourceError, match="not flat"):
                sources.device_spectrum(synthetic_run(white, flicker))


def test_flicker_just_past_a_power_law_stops():
    frequency = np.logspace(0, 4, 81)
    white = np.full(81, 2e-28)
    for bump, law in ((1.045, True), (1.06, False)):
        flicker = 3e-26 * frequency ** -0.9 * np.where(frequency == frequency[20], bump, 1.0)
        if law:
            sources.device_spectrum(synthetic_run(white, flicker))
        else:
            with pytest.raises(sources.SourceError, match="power law"):
                sources.device_spectrum(synthetic_run(white, flicker))
    with pytest.raises(sources.SourceError, match="not positive"):
        sources.device_spectrum(synthetic_run(white, -3e-26 * frequency ** -0.9))


def test_section_of_the_library():
    text = sources.LIBRARY.read_text()
    assert ".subckt noise_leak" in sources.section(text, "tt_hot")
    with pytest.raises(sources.SourceError, match="no section ss_cold"):
        sources.section(text, "ss_cold")


# ngspice's random sources

def run_twice(deck, tmp_path, name):
    found = []
    for attempt in (1, 2):
        output = spice.run((CASES / deck).read_text(), tmp_path / f"{name}{attempt}", "run")
        found.append(spice.read_prints(output, ["rms"])["rms"])
    return found


def test_trrandom_repeats_under_a_seed(tmp_path):
    first, second = run_twice("trrandom_repeat.sp", tmp_path, "trrandom")
    assert first == second


def test_trnoise_does_not_repeat_here(tmp_path):
    # the reason the sources are trrandom; if this starts to repeat, the notes are out of date
    first, second = run_twice("trnoise_repeat.sp", tmp_path, "trnoise")
    assert first != second


def test_a_voltage_trrandom_stalls_a_current_one(tmp_path):
    output = spice.run((CASES / "trrandom_mixed.sp").read_text(), tmp_path, "run")
    found = spice.read_prints(output, ["current_changes", "voltage_changes"])
    assert found["voltage_changes"] > 400
    assert found["current_changes"] < 10


# ngspice's binary raw files

def raw_file(path, names, rows, points=None, flags="real"):
    header = ["Title: * case", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())
    return path


def test_raw_file_reads_back(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["time", "i(va)"], [[0.0, 1.0], [1e-5, -2.0]])
    found = spice.read_raw(path, ["i(va)", "time"])
    assert list(found["i(va)"]) == [1.0, -2.0] and list(found["time"]) == [0.0, 1e-5]


@pytest.mark.parametrize("points, flags, names, message", [
    (3, "real", ["time"], "truncated"),
    (None, "complex", ["time"], "real data"),
    (None, "real", ["i(vb)"], "holds no i\\(vb\\)"),
])
def test_bad_raw_files_stop(tmp_path, points, flags, names, message):
    path = raw_file(tmp_path / "a.raw", ["time", "i(va)"], [[0.0, 1.0], [1e-5, -2.0]], points, flags)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_raw(path, names)


def test_missing_or_text_raw_files_stop(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.read_raw(tmp_path / "absent.raw", ["time"])
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(spice.SpiceError, match="not a binary raw file"):
        spice.read_raw(tmp_path / "text.raw", ["time"])
    path = raw_file(tmp_path / "nan.raw", ["time", "i(va)"], [[0.0, np.nan], [1e-5, -2.0]])
    with pytest.raises(spice.SpiceError, match="finite"):
        spice.read_raw(path, ["time"])
