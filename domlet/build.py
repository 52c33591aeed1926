"""domlet build: from the sizes to the signed views of a block, staged and then replaced together."""

import csv
import hashlib
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from domlet import kit, signed, spice, verilog_a

KITS = ("sky130",)
CORNERS = verilog_a.CORNERS
TAIL_LINES = 30


class BuildError(Exception):
    pass


@dataclass(frozen=True)
class Block:
    cell: str
    config: str
    sizes: str


BLOCKS = {
    "neuron": Block("lif_neuron", "signoff/lif_neuron.toml", "designs/lif_neuron/sizes.toml"),
}

# committed views of the neuron, as paths inside the project
SYMBOL = "cells/lif_neuron.sym"
LEF = "views/lif_neuron.lef"
MODEL = "views/lif_neuron.va"
DATASHEET = "doc/lif_neuron.md"
FIGURES = "doc/lif_neuron"
RUN = "doc/lif_neuron/run"
STAMPS = "views/lif_neuron.stamps.toml"


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def tail(path, lines=TAIL_LINES):
    path = Path(path)
    if not path.is_file():
        return f"(no log at {path})"
    text = path.read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def last_line(path):
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else ""


class Progress:
    def __init__(self, steps, stream):
        self.steps, self.stream = steps, stream
        self.start = time.monotonic()
        self.number = 0

    def elapsed(self):
        return time.monotonic() - self.start

    def begin(self, name):
        self.number += 1
        self.name = name
        self.step_start = time.monotonic()
        self.say(f"[{self.number}/{len(self.steps)}] {name} (at {self.elapsed():.0f} s)")

    def end(self):
        self.say(f"[{self.number}/{len(self.steps)}] {self.name} done in {time.monotonic() - self.step_start:.0f} s")

    def say(self, text):
        print(text, file=self.stream, flush=True)

    def fail(self, message, log=None):
        text = f"step {self.number}/{len(self.steps)} '{self.name}' failed: {message}"
        if log is not None:
            text += f"\nlast lines of {log}:\n{tail(log)}"
        raise BuildError(text)


def run_logged(command, log, progress, root, every=60.0, runs=None):
    """Runs a command into its log, saying every minute where it is (and how many ngspice runs lie under runs)."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        stream.write("$ " + " ".join(shlex.quote(word) for word in command) + "\n")
        stream.flush()
        try:
            process = subprocess.Popen(command, cwd=root, stdout=stream, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            progress.fail(f"{command[0]} is not on PATH")
        said = time.monotonic()
        while process.poll() is None:
            time.sleep(0.5)
            if time.monotonic() - said >= every:
                said = time.monotonic()
                count = f"{sum(1 for _ in Path(runs).rglob('run.log'))} ngspice runs, " if runs else ""
                progress.say(f"    {progress.name}, {time.monotonic() - progress.step_start:.0f} s: "
                             f"{count}{last_line(log)[:90]}")
    return process.returncode


def check_tools():
    # signoff runs the schematic's transfer curve under --skip-signoff too
    needed = ["make", "ngspice", "xschem", "magic", "openvaf", "signoff"]
    missing = [tool for tool in needed if shutil.which(tool) is None]
    if "openvaf" in missing:
        raise BuildError("OpenVAF (openvaf) is not on PATH, so the Verilog-A view can't be compiled; nothing was built")
    if missing:
        raise BuildError(f"not on PATH: {', '.join(missing)}; nothing was built")


def check_inputs(block_name, kit_name, root):
    if block_name not in BLOCKS:
        known = ", ".join(sorted(BLOCKS))
        raise BuildError(f"unknown block {block_name!r}; domlet build knows {known}")
    if kit_name not in KITS:
        raise BuildError(f"unknown kit {kit_name!r}; domlet build knows {', '.join(KITS)} "
                         f"(sky130A under PDK_ROOT)")
    block = BLOCKS[block_name]
    sizes = root / block.sizes
    if not sizes.is_file():
        raise BuildError(f"no sizes at {block.sizes}: run domlet size {block_name} first")
    try:
        tomllib.loads(sizes.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{block.sizes} is not valid TOML: {error}") from None
    try:
        kit.pdk_root()
    except kit.KitError as error:
        raise BuildError(str(error)) from None
    return block


# sign-off files

def verdict_of(log):
    line = last_line(log)
    match = re.match(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b", line)
    return (match.group(1) if match else None), line


def rate_samples(spec_folder):
    """(corner, sample, rate) of the rate bench's Monte Carlo runs, read from their logs."""
    rows = []
    folder = Path(spec_folder) / "rate"
    for corner in CORNERS:
        samples = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not samples:
            raise BuildError(f"the sign-off left no rate samples at {corner} under {folder}")
        for sample in samples:
            log = sample / "run.log"
            found = re.findall(r"^rate_hz = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace") if log.is_file() else "",
                               re.M)
            if len(found) != 1:
                raise BuildError(f"{log} holds {len(found)} rate_hz lines, not one")
            rows.append((corner, int(sample.name.rsplit("_", 1)[1]), float(found[0])))
    return rows


def check_samples(samples, values, row="rate_mismatch", tolerance=1e-6):
    """The samples' sigma/mean at each corner, which must be the run's own figure for the row."""
    figures = {}
    for where, value in values.get(row, {}).items():
        place = signed.place(where)
        if place.statistic.startswith("sigma/mean of") and not place.changes and value is not None:
            figures[place.corner] = value
    for corner in CORNERS:
        rates = [rate for named, _, rate in samples if named == corner]
        if len(rates) < 2:
            raise BuildError(f"{len(rates)} rate samples at {corner}, too few for a sigma")
        if corner not in figures:
            raise BuildError(f"the run's values hold no {row} at {corner} to check the samples against")
        mean = sum(rates) / len(rates)
        sigma = (sum((rate - mean) ** 2 for rate in rates) / (len(rates) - 1)) ** 0.5
        if abs(sigma / mean - figures[corner]) > tolerance * figures[corner]:
            raise BuildError(f"the {len(rates)} rate samples at {corner} give sigma/mean {sigma / mean:.6g}, "
                             f"where the run's {row} is {figures[corner]:.6g}")


def stage_run(signoff_folder, stage, verdict, run_record, progress):
    spec = Path(signoff_folder) / "spec"
    target = stage / RUN
    target.mkdir(parents=True, exist_ok=True)
    for name in ("values.csv", "table.md"):
        if not (spec / name).is_file():
            progress.fail(f"the sign-off left no {spec / name}")
        shutil.copy2(spec / name, target / name)
    try:
        samples = rate_samples(spec)
        check_samples(samples, signed.read_values(spec / "values.csv"))
    except (BuildError, signed.SignedError) as error:
        progress.fail(str(error))
    with (target / "rate_samples.csv").open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["corner", "sample", "rate_hz"])
        writer.writerows((corner, sample, f"{rate:.10g}") for corner, sample, rate in samples)
    run_record["verdict"] = verdict


def toml_lines(record):
    # a JSON string is a valid TOML basic string, escapes and all
    lines = []
    for key, value in record.items():
        if isinstance(value, bool):
            lines.append(f"{key} = {'true' if value else 'false'}")
        else:
            lines.append(f"{json.dumps(key) if not key.isidentifier() else key} = {json.dumps(str(value))}")
    return lines


def write_toml(path, record):
    Path(path).write_text("\n".join(toml_lines(record)) + "\n")


def write_curves(path, schematic, extracted, model):
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["source", "corner", "level_a", "rate_hz"])
        for source, table in (("schematic", schematic), ("extracted", extracted), ("verilog_a", model)):
            for corner in CORNERS:
                for _, level in verilog_a.LEVELS:
                    if corner in table:
                        writer.writerow([source, corner, f"{level:g}", f"{table[corner][level]:.6g}"])


def write_fits(path, fits, comparisons):
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["corner", "q_pc", "gain", "ileak_pa", "tdead_us", "treset_ns", "iquiet_na",
                         "worst_error_pct", "worst_level_a"])
        for corner in CORNERS:
            fit, result = fits[corner], comparisons[corner]
            writer.writerow([corner, f"{fit.q * 1e12:.4g}", f"{fit.gain:.4g}", f"{fit.ileak * 1e12:.4g}",
                             f"{fit.tdead * 1e6:.4g}", f"{fit.treset * 1e9:.4g}", f"{fit.iquiet * 1e9:.4g}",
                             f"{result.worst_error * 100:.3g}", f"{result.worst_level:g}"])


# the views

def staged_files(stage):
    return sorted(path.relative_to(stage).as_posix() for path in Path(stage).rglob("*") if path.is_file())


def replace_views(stage, root, record):
    """Copies every staged view over its committed file, then writes the stamps."""
    files = staged_files(stage)
    for relative in (SYMBOL, LEF, MODEL, DATASHEET):
        if relative not in files:
            raise BuildError(f"the stage holds no {relative}, so no view was replaced")

    # every file is copied beside its target first, so a full disk leaves the views as they were
    pending = []
    try:
        for relative in files:
            target = root / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            temporary = target.with_name(target.name + ".staged")
            shutil.copyfile(stage / relative, temporary)
            pending.append((temporary, target))
    except OSError as error:
        for temporary, _ in pending:
            temporary.unlink(missing_ok=True)
        raise BuildError(f"could not copy the staged views: {error}; the committed views are as they were") from None
    for temporary, target in pending:
        os.replace(temporary, target)

    # a figure of an earlier build that this one did not write is removed
    for old in (root / FIGURES).rglob("*"):
        relative = old.relative_to(root).as_posix()
        if old.is_file() and relative not in files:
            old.unlink()

    lines = ["# Stamps of the neuron's views, written by domlet build with them", ""]
    lines += toml_lines({key: record[key] for key in
                         ("command", "commit", "sizes_sha256", "signoff_command", "verdict", "signoff_skipped")})
    lines += ["", "[views]"]
    lines += toml_lines({relative: sha256(root / relative) for relative in files})
    (root / STAMPS).write_text("\n".join(lines) + "\n")
    return files


def build(block_name="neuron", kit_name="sky130", skip_signoff=False, root=kit.ROOT, stream=sys.stdout,
          command="domlet build neuron"):
    root = Path(root)
    block = check_inputs(block_name, kit_name, root)
    check_tools()

    work = root / "build" / "build" / block.cell
    stage = root / "build" / "stage" / block.cell
    signoff_folder = root / "build" / "signoff" / block.cell
    for folder in (work, stage):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

    steps = ["cells", "layout checks", "sign-off", "Verilog-A", "schematic transfer", "datasheet", "views"]
    if skip_signoff:
        steps[1:3] = ["last sign-off run"]
    progress = Progress(steps, stream)
    record = {
        "command": command,
        "commit": kit.commit(),
        "sizes_sha256": sha256(root / block.sizes),
        "signoff_command": "",
        "verdict": "",
        "signoff_skipped": skip_signoff,
    }

    # cells, with the symbol and LEF staged for signoff's rebuilt check
    progress.begin("cells")
    jobs = str(os.cpu_count() or 1)
    code = run_logged(["make", f"-j{jobs}", "cells"], work / "make.log", progress, root)
    if code != 0:
        progress.fail(f"make cells exited with {code}", work / "make.log")
    for relative, built in ((SYMBOL, "build/views/lif_neuron.sym"), (LEF, "build/lef/lif_neuron.lef")):
        if not (root / built).is_file():
            progress.fail(f"make cells wrote no {built}")
        (stage / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(root / built, stage / relative)
    progress.end()

    if skip_signoff:
        progress.begin("last sign-off run")
        report = signoff_folder / "report.json"
        if not (signoff_folder / "spec" / "values.csv").is_file():
            progress.fail(f"--skip-signoff needs the last run's {signoff_folder / 'spec' / 'values.csv'}, and there is none")
        verdict = "unknown: the last run left no report.json"
        if report.is_file():
            try:
                verdict = "last run: " + signed.read_report(report).verdict
            except signed.SignedError as error:
                progress.fail(str(error))
        record["signoff_command"] = "not run (--skip-signoff)"
        stage_run(signoff_folder, stage, verdict, record, progress)
        progress.end()
    else:
        # layout first, which fails in seconds where the full run would go on for minutes
        progress.begin("layout checks")
        words = ["signoff", "run", block.config, "--only", "drc,lvs,pex,lef"]
        run_logged(words, work / "layout.log", progress, root)
        verdict, line = verdict_of(work / "layout.log")
        if verdict not in ("PARTIAL", "PASS"):
            progress.fail(line or "signoff printed no verdict", work / "layout.log")
        progress.end()

        progress.begin("sign-off")
        words = ["signoff", "run", block.config, "-D", f"views={stage.relative_to(root).as_posix()}"]
        record["signoff_command"] = " ".join(words)
        run_logged(words, work / "signoff.log", progress, root, runs=signoff_folder)
        verdict, line = verdict_of(work / "signoff.log")
        if verdict not in ("PASS", "OPEN"):
            progress.fail(line or "signoff printed no verdict", work / "signoff.log")
        stage_run(signoff_folder, stage, line, record, progress)
        progress.end()

    # Verilog-A, fitted to the run's transfer rows and held at tt
    progress.begin("Verilog-A")
    try:
        values = signed.read_values(stage / RUN / "values.csv")
        fits = verilog_a.fit_model(values)
        (stage / MODEL).parent.mkdir(parents=True, exist_ok=True)
        (stage / MODEL).write_text(verilog_a.render(fits, command))
        simulated, comparisons, failed = verilog_a.check(stage / MODEL, stage / RUN / "values.csv", work / "verilog_a")
    except (signed.SignedError, verilog_a.ModelError, spice.SpiceError, OSError) as error:
        progress.fail(str(error))
    progress.say(verilog_a.report(comparisons))
    for corner in ("tt",):
        fit = fits[corner]
        progress.say(f"    hand figure at 1 nA, {corner}: {fit.rate(1e-9):.1f} Hz from q {fit.q * 1e12:.3f} pC, "
                     f"gain {fit.gain:.3f}, leak {fit.ileak * 1e12:.1f} pA, dead time {fit.tdead * 1e6:.2f} us; "
                     f"the model runs at {simulated[corner][1e-9]:.1f} Hz")
    if failed:
        misses = "; ".join(f"{result.corner} misses at " + ", ".join(f"{level:g} A" for level in result.misses)
                           for result in failed)
        progress.fail(f"the Verilog-A model misses the extracted rates by more than "
                      f"{verilog_a.TOLERANCE:.0%}: {misses}")
    write_fits(stage / RUN / "verilog_a.csv", fits, comparisons)
    progress.end()

    # schematic transfer curve, for the datasheet
    progress.begin("schematic transfer")
    out = work / "schematic"
    words = ["signoff", "sim", block.config, "transfer", "--schematic", "--corner", "tt", "--out",
             out.relative_to(root).as_posix()]
    code = run_logged(words, work / "schematic.log", progress, root)
    try:
        if code != 0:
            raise verilog_a.ModelError(f"signoff sim exited with {code}")
        schematic_rates = verilog_a.transfer_rates(signed.read_values(out / "spec" / "values.csv"), ("tt",))
    except (signed.SignedError, verilog_a.ModelError) as error:
        progress.fail(str(error), work / "schematic.log")
    extracted = verilog_a.transfer_rates(values)
    write_curves(stage / RUN / "curves.csv", schematic_rates, extracted, simulated)
    progress.end()

    # datasheet
    progress.begin("datasheet")
    write_toml(stage / RUN / "run.toml", record)
    from domlet import datasheet
    try:
        datasheet.write(stage, root)
    except datasheet.DatasheetError as error:
        progress.fail(str(error))
    progress.end()

    # every view together, with the stamps
    progress.begin("views")
    files = replace_views(stage, root, record)
    progress.end()
    progress.say(f"wrote {len(files)} files and {STAMPS} in {progress.elapsed():.0f} s")
    return files
