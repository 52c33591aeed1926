from pathlib import Path

import pytest

from domlet import signed
from domlet.signed import Entry, Place, SignedError

CASE = Path(__file__).parent / "cases" / "signed"


def written(path, text):
    path.write_text(text)
    return path


# values.csv

def test_a_good_file_reads_back_exactly():
    values = signed.read_values(CASE / "values.csv")
    assert values.entries == (
        Entry("quiescent_current", "tt", 0.0358464, "nA", "layout", 2),
        Entry("rate_mismatch", "tt_cold, sigma/mean of 30 samples", 0.06493665101324593, "", "layout", 3),
        Entry("reset_level_slow_cold", "ss temp=-40", 1210.218, "mV", "layout", 4),
        Entry("leak_fast_hot", "ff temp=85.0", 58.192754651, "pA", "layout", 5),
        Entry("rest_margin", "tt sample 7", -12.5, "pA", "layout", 6),
        Entry("cell_area", "the bounding box of lif_neuron", 698.5177, "um2", "layout", 7),
        Entry("transfer_rate_1n", "tt", 715.2, "Hz", "schematic", 8),
        Entry("isi_jitter", "ff", None, "%", "layout", 9),
    )
    assert dict(values) == {
        "quiescent_current": {"tt": 0.0358464},
        "rate_mismatch": {"tt_cold, sigma/mean of 30 samples": 0.06493665101324593},
        "reset_level_slow_cold": {"ss temp=-40": 1210.218},
        "leak_fast_hot": {"ff temp=85.0": 58.192754651},
        "rest_margin": {"tt sample 7": -12.5},
        "cell_area": {"the bounding box of lif_neuron": 698.5177},
        "transfer_rate_1n": {"tt": 715.2},
        "isi_jitter": {"ff": None},
    }
    assert values.measured("reset_level_slow_cold", "ss temp=-40") == 1210.218
    assert values.value("isi_jitter", "ff") is None


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SignedError, match=r"no sign-off values at .*values\.csv"):
        signed.read_values(tmp_path / "values.csv")


def test_a_line_of_too_few_fields_fails():
    with pytest.raises(SignedError, match=r"short_line\.csv:3: 4 fields where the header has 5"):
        signed.read_values(CASE / "short_line.csv")


def test_a_line_of_too_many_fields_fails(tmp_path):
    path = written(tmp_path / "values.csv", "row,where,value,unit,netlist\nquiescent_current,tt,0.03,nA,layout,x\n")
    with pytest.raises(SignedError, match=r"values\.csv:2: 6 fields where the header has 5"):
        signed.read_values(path)


def test_a_value_that_is_not_a_number_fails():
    with pytest.raises(SignedError, match=r"not_a_number\.csv:2: value '9x2' of transfer_rate_1n is not a number"):
        signed.read_values(CASE / "not_a_number.csv")


@pytest.mark.parametrize("text", ["nan", "inf", "-Infinity"])
def test_a_value_that_is_not_finite_fails(tmp_path, text):
    path = written(tmp_path / "values.csv", f"row,where,value,unit,netlist\nquiescent_current,tt,{text},nA,layout\n")
    with pytest.raises(SignedError, match=r"values\.csv:2: value .* of quiescent_current is not finite"):
        signed.read_values(path)


@pytest.mark.parametrize("text, message", [
    ("", r"values\.csv has no header line"),
    ("row,where,unit\nquiescent_current,tt,nA\n", r"values\.csv:1: the header has no value column"),
    ("row,where,value\nquiescent_current,,0.03\n", r"values\.csv:2: quiescent_current says nowhere where"),
    ("row,where,value\n,tt,0.03\n", r"values\.csv:2: no row name"),
    ('row,where,value\nquiescent_current,tt,0.03\nrate_mismatch,"tt, sigma', r"values\.csv:3: unexpected end of data"),
])
def test_a_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(SignedError, match=message):
        signed.read_values(written(tmp_path / "values.csv", text))


def test_a_row_that_is_not_there_fails():
    values = signed.read_values(CASE / "values.csv")
    with pytest.raises(SignedError, match=r"values\.csv has no row transfer_rate_5n"):
        values.value("transfer_rate_5n", "tt")
    with pytest.raises(SignedError, match=r"values\.csv has no quiescent_current at ss"):
        values.value("quiescent_current", "ss")
    assert "transfer_rate_5n" not in values
    with pytest.raises(KeyError):
        values["transfer_rate_5n"]


def test_an_unmeasured_value_is_not_a_measured_one():
    values = signed.read_values(CASE / "values.csv")
    with pytest.raises(SignedError, match=r"values\.csv:9: isi_jitter at ff was not measured"):
        values.measured("isi_jitter", "ff")


def test_a_place_given_twice_has_no_one_value(tmp_path):
    # a 3sigma row gives its low and high figure at one place
    path = written(tmp_path / "values.csv", "row,where,value\nspread,\"tt, 3sigma of 30 samples\",1.0\n"
                                            "spread,\"tt, 3sigma of 30 samples\",2.0\nother,tt,3.0\n")
    values = signed.read_values(path)
    assert [entry.value for entry in values.entries] == [1.0, 2.0, 3.0]
    assert values["other"] == {"tt": 3.0}
    with pytest.raises(SignedError, match=r"values\.csv:3: spread at tt, 3sigma of 30 samples is given a second"):
        values["spread"]


# places

@pytest.mark.parametrize("where, expected", [
    ("tt", Place("tt", "tt")),
    ("tt_hot", Place("tt_hot", "tt_hot")),
    ("ff temp=85.0", Place("ff temp=85.0", "ff", (("temp", "85.0"),))),
    ("ss vdd=1.62 temp=-40", Place("ss vdd=1.62 temp=-40", "ss", (("vdd", "1.62"), ("temp", "-40")))),
    ("tt sample 12", Place("tt sample 12", "tt", sample=12)),
    ("tt, sigma/mean of 30 samples", Place("tt, sigma/mean of 30 samples", "tt", statistic="sigma/mean of 30 samples")),
    ("ff temp=85, mean of 30 samples", Place("ff temp=85, mean of 30 samples", "ff", (("temp", "85"),),
                                             statistic="mean of 30 samples")),
    ("the bounding box of lif_neuron", Place("the bounding box of lif_neuron")),
])
def test_places(where, expected):
    assert signed.place(where) == expected


# report.json

def test_a_good_report_reads_back():
    report = signed.read_report(CASE / "report.json")
    assert report.verdict == "OPEN"
    assert report.figures == {"lif_mirror.area_um2": 75.5355, "spec.cell_area": 698.5177}
    assert {name: check["status"] for name, check in report.checks.items()} == {"drc": "pass", "spec": "open"}


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(SignedError, match=r"no sign-off report at .*report\.json"):
        signed.read_report(tmp_path / "report.json")


def test_a_cut_report_fails():
    with pytest.raises(SignedError, match=r"report_cut\.json is not valid JSON"):
        signed.read_report(CASE / "report_cut.json")


@pytest.mark.parametrize("old, new, message", [
    ('"verdict": "OPEN"', '"verdict": null', r"report\.json holds no verdict"),
    ('"verdict": "OPEN"', '"verdict": "MAYBE"', r"the verdict 'MAYBE' is none of PASS, OPEN, PARTIAL, FAIL"),
    ('"figures": {', '"numbers": {', r"report\.json holds no figures table"),
    ('"lif_mirror.area_um2": 75.5355', '"lif_mirror.area_um2": "75.5"', r"the figure lif_mirror\.area_um2 is not"),
    ('"status": "open"', '"state": "open"', r"the check spec has no status"),
])
def test_a_garbled_report_fails(tmp_path, old, new, message):
    text = (CASE / "report.json").read_text()
    assert old in text
    with pytest.raises(SignedError, match=message):
        signed.read_report(written(tmp_path / "report.json", text.replace(old, new)))
