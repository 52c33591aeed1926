"""Running ngspice in a run folder of its own, one thread, and reading back what it wrote."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(Exception):
    pass


def ngspice():
    found = shutil.which("ngspice")
    if found is None:
        raise SpiceError("ngspice is not on PATH")
    return found


def run(deck_text, folder, name="run", init=None):
    """Writes the deck into folder, runs ngspice there, and returns its printed output.

    init, where given, is written as the folder's .spiceinit, which ngspice reads before the deck.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if init is not None:
        (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in init))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # no time limit: ngspice's own iteration counts end a run that does not converge
    done = subprocess.run([ngspice(), "-b", deck.name], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines() if line.lower().lstrip().startswith("error")]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {deck}: {first} (log in {log})")
    return output


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{where}: {text!r} is not a finite number")
    return value


def read_columns(path, names, rows):
    """Reads a wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict from each name to its list of values. The header must name exactly
    the scale and then the given vectors, and the file must hold exactly rows rows.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path} is empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise SpiceError(f"{path}: columns {header[1:]} are not the expected {list(names)}")
    body = lines[1:]
    if len(body) != rows:
        raise SpiceError(f"{path}: {len(body)} rows where {rows} were planned (truncated or garbled)")
    columns = {name: [] for name in names}
    for number, line in enumerate(body, 2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields where {len(header)} were expected")
        _number(fields[0], f"{path}:{number}")
        for name, field in zip(names, fields[1:]):
            columns[name].append(_number(field, f"{path}:{number}"))
    return columns


def read_prints(output, names):
    """Reads 'name = value' lines of ngspice's print for each name, once each."""
    found = {}
    for line in output.splitlines():
        left, equals, right = line.partition(" = ")
        key = left.strip()
        if equals and key in names:
            if key in found:
                raise SpiceError(f"ngspice printed {key} twice")
            found[key] = _number(right.split()[0] if right.split() else right, f"print of {key}")
    missing = [name for name in names if name not in found]
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise SpiceError(f"ngspice printed no value for {', '.join(missing[:3])}{more}")
    return found


def read_raw(path, names):
    """Reads real vectors of an ngspice binary raw file (set filetype=binary, then write).

    Returns a dict from each name to a numpy array; the file must hold every point it announces.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    if not re.search(r"(?m)^Flags: real", header):
        raise SpiceError(f"{path} does not hold real data")
    try:
        variables = int(re.search(r"(?m)^No\. Variables: (\d+)", header)[1])
        points = int(re.search(r"(?m)^No\. Points: (\d+)", header)[1])
        listed = re.search(r"(?ms)^Variables:\n(.*)", header)[1].splitlines()
    except TypeError:
        raise SpiceError(f"{path}: the header does not give the variables and points") from None
    order = [line.split()[1] for line in listed[:variables] if len(line.split()) >= 3]
    if len(order) != variables:
        raise SpiceError(f"{path}: the header lists {len(order)} of its {variables} variables")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != variables * points:
        raise SpiceError(f"{path}: {values.size} numbers where {variables} x {points} were announced (truncated)")
    table = values.reshape(points, variables)
    missing = [name for name in names if name not in order]
    if missing:
        raise SpiceError(f"{path} holds no {', '.join(missing)}; it holds {', '.join(order)}")
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path} holds a value that is not a finite number")
    return {name: table[:, order.index(name)] for name in names}
