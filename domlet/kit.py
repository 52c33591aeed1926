"""The sky130A devices and corners that domlet measures, and the kit's model files."""

import hashlib
import json
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMBINED = Path("sky130A/libs.tech/combined")
LIBRARY = COMBINED / "sky130.lib.spice"
FET_MODELS = COMBINED / "continuous/models_fet.spice"
GLOBAL_MODELS = COMBINED / "continuous/models_global.spice"

# Sizes are compared with the bin edges to a picometre, so a size written with a
# rounding error still lands in its bin while a size one nanometre out does not.
BIN_SLACK_UM = 1e-6


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    lengths: tuple
    vgs_start: float
    off_lengths: tuple
    mismatch: str

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def instance(self):
        """Name of the BSIM instance inside the kit's subcircuit."""
        return f"m{self.model}"


DEVICES = {
    "nfet_01v8_lvt": Device(
        name="nfet_01v8_lvt", polarity="n",
        lengths=(0.5, 1.0, 2.0), vgs_start=0.0,
        off_lengths=(0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
        mismatch="sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"),
    "nfet_01v8": Device(
        name="nfet_01v8", polarity="n",
        lengths=(0.5, 1.0, 2.0), vgs_start=0.0,
        off_lengths=(0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
        mismatch="sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    "pfet_01v8_lvt": Device(
        name="pfet_01v8_lvt", polarity="p",
        lengths=(0.5, 1.0, 2.0), vgs_start=0.0,
        off_lengths=(0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
        mismatch="sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"),
    "pfet_01v8": Device(
        name="pfet_01v8", polarity="p",
        lengths=(0.5, 1.0, 2.0), vgs_start=0.0,
        off_lengths=(0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0),
        mismatch="sw_mm_vth0_sky130_fd_pr__pfet_01v8"),
    # The kit's ss cards of the hvt pfet give a negative pclm at W 0.42 um for L of 0.45 um
    # to 0.6 um and from 7.99 um up, and ngspice stops on it. The off-current list leaves
    # those lengths out.
    "pfet_01v8_hvt": Device(
        name="pfet_01v8_hvt", polarity="p",
        lengths=(0.5, 1.0, 2.0, 4.0), vgs_start=0.0,
        off_lengths=(0.15, 0.25, 0.35, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0),
        mismatch="sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt"),
    # The native device's threshold lies near -0.2 V, so its sweep starts at -0.6 V to
    # reach weak inversion, and its bins end at L 0.908 um.
    "nfet_03v3_nvt": Device(
        name="nfet_03v3_nvt", polarity="n",
        lengths=(0.5, 0.7, 0.9), vgs_start=-0.6,
        off_lengths=(0.5, 0.6, 0.7, 0.8, 0.9),
        mismatch="sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat"),
}


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", 27.0),
    "ss": Corner("ss", "ss", 27.0),
    "ff": Corner("ff", "ff", 27.0),
    "tt_cold": Corner("tt_cold", "tt", -40.0),
    "tt_hot": Corner("tt_hot", "tt", 85.0),
    # the crossings of process and temperature
    "ss_cold": Corner("ss_cold", "ss", -40.0),
    "ff_hot": Corner("ff_hot", "ff", 85.0),
}


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise KitError(f"unknown device {name!r}; domlet knows {', '.join(DEVICES)}") from None


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; the corners are {', '.join(CORNERS)}") from None


# kit files

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root)


def kit_file(relative):
    path = pdk_root() / relative
    if not path.is_file():
        raise KitError(f"kit file not found: {path}")
    return path


def library_sections():
    """The .param and .include lines of each section of the combined library."""
    path = kit_file(LIBRARY)
    sections = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current = words[1]
            sections[current] = []
        elif keyword == ".endl":
            current = None
        elif current is not None and keyword == ".param":
            sections[current].append(line.strip())
        elif current is not None and keyword == ".include":
            if len(words) != 2:
                raise KitError(f"{path}:{number}: cannot read the include line {line.strip()!r}")
            sections[current].append(f".include {path.parent / words[1].strip(chr(34))}")
    if not sections:
        raise KitError(f"{path} has no .lib sections")
    return sections


def header_text(section):
    sections = library_sections()
    if section not in sections:
        raise KitError(f"the kit library has no section {section!r}")
    lines = sections[section]
    for line in lines:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise KitError(f"kit file not found: {line.split(None, 1)[1]}")
    return "\n".join([f"* sky130A section {section}, written by domlet from {LIBRARY.name}", *lines, ""])


def write_header(section, folder):
    """Writes the section's header under folder once, and returns its path.

    Loading these lines directly takes a twentieth of the time of a .lib load.
    """
    text = header_text(section)
    target = Path(folder) / f"{section}.spice"
    if target.is_file() and target.read_text() == text:
        return target
    target.parent.mkdir(parents=True, exist_ok=True)
    # a scratch file of its own for every writer, since threads of one process write too
    handle, scratch = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(scratch, target)
    return target


def library_line(section):
    """The .lib line that loads a section through the combined library, for comparison."""
    return f".lib {kit_file(LIBRARY)} {section}"


def identity():
    """What names the kit in a report: its file, date, hash and release."""
    path = kit_file(LIBRARY)
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).date().isoformat()
    found = {
        "file": str(LIBRARY),
        "file_date": stamp,
        "sha256": hashlib.sha256(path.read_bytes()).hexdigest(),
    }
    info = pdk_root() / "sky130A/.config/nodeinfo.json"
    if info.is_file():
        try:
            node = json.loads(info.read_text())
            found["open_pdks"] = node["build"]["open_pdks"]
            found["sky130_fd_pr"] = node["primitive"]["sky130_fd_pr"]
        except (ValueError, KeyError, TypeError):
            raise KitError(f"cannot read the kit release from {info}") from None
    return found


# model bins

_BIN_KEYS = ("lmin", "lmax", "wmin", "wmax")


def _model_cards(name):
    dev = device(name)
    path = kit_file(FET_MODELS)
    text = path.read_text()
    block = re.search(rf"^\.subckt\s+{dev.model}\s.*?^\.ends", text, re.M | re.S | re.I)
    if block is None:
        raise KitError(f"{path} has no subcircuit {dev.model}")
    return path, re.split(r"^\.model\s+", block.group(0), flags=re.M | re.I)[1:]


def model_bins(name):
    """The (lmin, lmax, wmin, wmax) boxes of a device's model bins, in um."""
    path, cards = _model_cards(name)
    bins = []
    for model in cards:
        values = {}
        for key in _BIN_KEYS:
            found = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", model)
            if found is None:
                raise KitError(f"{path}: model {model.split()[0]} has no {key}")
            values[key] = float(found.group(1)) * 1e6
        bins.append(tuple(values[key] for key in _BIN_KEYS))
    if not bins:
        raise KitError(f"{path}: {device(name).model} has no model bins")
    return bins


def model_parameter(name, width, length, key):
    """A numeric parameter of the model bins that hold W and L in um, such as ef.

    A size on a bin edge lies in more than one bin, so every bin that holds it must agree.
    """
    check_size(name, width, length)
    path, cards = _model_cards(name)
    values = set()
    for model, (lmin, lmax, wmin, wmax) in zip(cards, model_bins(name)):
        if (lmin - BIN_SLACK_UM <= length <= lmax + BIN_SLACK_UM
                and wmin - BIN_SLACK_UM <= width <= wmax + BIN_SLACK_UM):
            found = re.search(rf"(?:^|\s){key}\s*=\s*([-+0-9.eE]+)(?=\s|$)", model, re.M)
            if found is None:
                raise KitError(f"{path}: model {model.split()[0]} has no numeric {key}")
            values.add(float(found.group(1)))
    if len(values) != 1:
        raise KitError(f"{name} at W {width:g} um, L {length:g} um lies in bins with {key} of "
                       f"{', '.join(f'{value:g}' for value in sorted(values))}")
    return values.pop()


def _span(low, high):
    return f"{low:.4g} um to {high:.4g} um"


def check_size(name, width, length, bins=None):
    """Refuses a W and L in um that falls in none of the device's model bins."""
    bins = model_bins(name) if bins is None else bins
    for lmin, lmax, wmin, wmax in bins:
        if (lmin - BIN_SLACK_UM <= length <= lmax + BIN_SLACK_UM
                and wmin - BIN_SLACK_UM <= width <= wmax + BIN_SLACK_UM):
            return
    lengths = _span(min(b[0] for b in bins), max(b[1] for b in bins))
    widths = _span(min(b[2] for b in bins), max(b[3] for b in bins))
    raise KitError(f"{name} has no model bin for W {width:g} um, L {length:g} um; "
                   f"its bins cover L {lengths} and W {widths}")


def mismatch_constant(name):
    """The kit's per-device threshold mismatch constant in V um, read by name."""
    dev = device(name)
    path = kit_file(GLOBAL_MODELS)
    found = re.search(rf"^\+?\s*{dev.mismatch}\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M)
    if found is None:
        raise KitError(f"{path} does not define {dev.mismatch}")
    return float(found.group(1))


def commit():
    """The commit of the sources, marked dirty where a tracked source differs from it.

    Generated data and documents are left out of that test, so that a run which rewrites
    them does not mark the runs after it.
    """
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True)
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no",
                                  "--", ".", ":!data", ":!doc"], capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown (no git)"
    if head.returncode != 0 or changed.returncode != 0:
        return "unknown (not a git checkout)"
    return head.stdout.strip() + ("-dirty" if changed.stdout.strip() else "")
