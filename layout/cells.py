"""Reads a cell's placement description, cells/CELL/placement.py."""

import importlib.util
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KINDS = ("drawn", "lclayout", "tap", "fill")


class CellError(Exception):
    pass


@dataclass
class CellSpec:
    name: str
    kind: str
    sites: int
    stacks: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    description: str = ""
    inner_straps: tuple = ()


def load_cell(name, root=ROOT):
    path = Path(root) / "cells" / name / "placement.py"
    if not path.is_file():
        raise CellError(f"{name}: no placement description at {path}")
    loader = importlib.util.spec_from_file_location(f"placement_{name}", path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    kind = getattr(module, "KIND", None)
    if kind not in KINDS:
        raise CellError(f"{path}: KIND must be one of {', '.join(KINDS)}, not {kind!r}")
    sites = getattr(module, "SITES", None)
    if not isinstance(sites, int) or sites < 1:
        raise CellError(f"{path}: SITES must be a whole number of sites, not {sites!r}")
    return CellSpec(
        name=name,
        kind=kind,
        sites=sites,
        stacks=list(getattr(module, "STACKS", [])),
        wires=list(getattr(module, "WIRES", [])),
        pins=dict(getattr(module, "PINS", {})),
        **_logic(Path(root) / "cells" / name / "cell.toml"),
        inner_straps=tuple(getattr(module, "INNER_STRAPS", ())),
    )


def _logic(path):
    """Pin directions and output functions from cells/CELL/cell.toml."""
    if not path.is_file():
        raise CellError(f"no logic view at {path}")
    try:
        view = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
    directions = view.get("pins", {})
    functions = view.get("functions", {})
    for pin, direction in directions.items():
        if direction not in ("input", "output"):
            raise CellError(f"{path}: pin {pin} has direction {direction!r}")
    for pin in functions:
        if directions.get(pin) != "output":
            raise CellError(f"{path}: function given for {pin}, which is no output")
    description = view.get("description")
    if not isinstance(description, str) or not description:
        raise CellError(f"{path}: no description of the cell")
    return {"directions": dict(directions), "functions": dict(functions), "description": description}
