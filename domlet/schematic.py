"""Schematics of the drawn cells, written from jinja2 templates and the design's sizes."""

import tomllib
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "cells" / "templates"
SIZES = ROOT / "designs" / "lif_neuron" / "sizes.toml"
CELLS = ("lif_mirror", "lif_membrane", "lif_leak")


class SchematicError(Exception):
    pass


def load_sizes(path=SIZES):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"sizes file not found: {path}")
    try:
        sizes = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SchematicError(f"sizes file {path} is not valid TOML: {error}") from None

    for block, entries in sizes.items():
        for key in ("w", "l"):
            value = entries.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise SchematicError(f"{path}: [{block}] {key} must be a positive number, got {value!r}")
        for key in ("units", "dummies", "columns"):
            value = entries.get(key)
            if value is not None and (not isinstance(value, int) or isinstance(value, bool) or value < 1):
                raise SchematicError(f"{path}: [{block}] {key} must be a positive integer, got {value!r}")
    return sizes


def render(cell, sizes):
    if cell not in CELLS:
        raise SchematicError(f"unknown cell {cell!r}; the drawn cells are {', '.join(CELLS)}")
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    try:
        text = environment.get_template(f"{cell}.sch.j2").render(sizes=sizes)
    except jinja2.UndefinedError as error:
        raise SchematicError(f"{cell}: the sizes file lacks a value the template needs ({error})") from None
    return text.strip() + "\n"


def write(cell, sizes_path=SIZES, out_dir=ROOT / "cells"):
    text = render(cell, load_sizes(sizes_path))
    target = Path(out_dir) / f"{cell}.sch"
    target.write_text(text)
    return target
