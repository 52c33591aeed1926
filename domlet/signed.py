"""A sign-off run's values.csv and report.json, as the signoff command writes them under build/signoff/NAME."""

import csv
import json
import math
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("row", "where", "value")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")

# signoff names a place as a corner, its changed conditions, the mismatch sample, and after a
# comma the statistic over samples ("ff temp=85", "tt sample 7", "tt, sigma/mean of 30 samples").
# One bare word also reads as a corner, so a caller matches the corner against its own list.
POINT = re.compile(r"(?P<corner>\w+)(?P<changes>(?: \w+=[^\s,]+)*)(?: sample (?P<sample>\d+))?(?:, (?P<statistic>.+))?")


class SignedError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    row: str
    where: str
    value: float | None
    unit: str
    netlist: str
    line: int


@dataclass(frozen=True)
class Place:
    text: str
    corner: str | None = None
    changes: tuple = ()
    sample: int | None = None
    statistic: str = ""


@dataclass(frozen=True)
class Report:
    path: Path
    verdict: str
    figures: dict
    checks: dict


class Values(Mapping):
    """{row: {where: value}} of a values.csv, with None for a place that the run left unmeasured."""

    def __init__(self, path, entries):
        self.path = Path(path)
        self.entries = tuple(entries)
        self._rows, self._repeated = {}, {}
        for entry in self.entries:
            places = self._rows.setdefault(entry.row, {})
            if entry.where in places:
                self._repeated.setdefault(entry.row, entry)
            places[entry.where] = entry

    def __getitem__(self, row):
        places = self._rows[row]
        # a statistic such as 3sigma gives two values at one place, which no single lookup can stand for
        if row in self._repeated:
            entry = self._repeated[row]
            raise SignedError(f"{self.path}:{entry.line}: {row} at {entry.where} is given a second time, "
                              "so it has no one value there")
        return {where: entry.value for where, entry in places.items()}

    def __contains__(self, row):
        return row in self._rows

    def __iter__(self):
        return iter(self._rows)

    def __len__(self):
        return len(self._rows)

    def entry(self, row, where):
        if row not in self._rows:
            raise SignedError(f"{self.path} has no row {row}")
        if where not in self[row]:
            raise SignedError(f"{self.path} has no {row} at {where}")
        return self._rows[row][where]

    def value(self, row, where):
        return self.entry(row, where).value

    def measured(self, row, where):
        entry = self.entry(row, where)
        if entry.value is None:
            raise SignedError(f"{self.path}:{entry.line}: {row} at {where} was not measured")
        return entry.value


# values.csv

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise SignedError(f"no sign-off values at {path}")
    reader = None
    try:
        with path.open(newline="", encoding="utf-8") as stream:
            reader = csv.reader(stream, strict=True)
            header = [name.strip() for name in next(reader, [])]
            if not header:
                raise SignedError(f"{path} has no header line")
            missing = [name for name in COLUMNS if name not in header]
            if missing:
                raise SignedError(f"{path}:1: the header has no {' or '.join(missing)} column")
            entries = [to_entry(fields, header, path, reader.line_num) for fields in reader if fields]
    except csv.Error as error:
        raise SignedError(f"{path}:{reader.line_num}: {error}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SignedError(f"{path} cannot be read: {error}") from None
    return Values(path, entries)


def to_entry(fields, header, path, line):
    if len(fields) != len(header):
        raise SignedError(f"{path}:{line}: {len(fields)} fields where the header has {len(header)}")
    found = dict(zip(header, (field.strip() for field in fields)))
    row, where, text = found["row"], found["where"], found["value"]
    if not row:
        raise SignedError(f"{path}:{line}: no row name")
    if not where:
        raise SignedError(f"{path}:{line}: {row} says nowhere where it was measured")

    # an empty value is a place that the run left unmeasured, never a zero
    value = None
    if text:
        try:
            value = float(text)
        except ValueError:
            raise SignedError(f"{path}:{line}: value {text!r} of {row} is not a number") from None
        if not math.isfinite(value):
            raise SignedError(f"{path}:{line}: value {text!r} of {row} is not finite")
    return Entry(row, where, value, found.get("unit", ""), found.get("netlist", ""), line)


def place(where):
    match = POINT.fullmatch(where)
    if not match:
        return Place(where)
    changes = tuple(tuple(setting.split("=", 1)) for setting in match["changes"].split())
    sample = int(match["sample"]) if match["sample"] else None
    return Place(where, match["corner"], changes, sample, match["statistic"] or "")


# report.json

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise SignedError(f"no sign-off report at {path}")
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise SignedError(f"{path} cannot be read: {error}") from None
    except json.JSONDecodeError as error:
        raise SignedError(f"{path} is not valid JSON: {error}") from None

    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise SignedError(f"{path} holds no verdict")
    if report["verdict"] not in VERDICTS:
        raise SignedError(f"{path}: the verdict {report['verdict']!r} is none of {', '.join(VERDICTS)}")
    for key in ("figures", "checks"):
        if not isinstance(report.get(key), dict):
            raise SignedError(f"{path} holds no {key} table")
    for name, figure in report["figures"].items():
        if isinstance(figure, bool) or not isinstance(figure, (int, float)):
            raise SignedError(f"{path}: the figure {name} is not a number")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str):
            raise SignedError(f"{path}: the check {name} has no status")
    return Report(path, report["verdict"], report["figures"], report["checks"])
