"""Reads a cell's placement description, cells/CELL/placement.py."""

import importlib.util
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
        directions=dict(getattr(module, "DIRECTIONS", {})),
        inner_straps=tuple(getattr(module, "INNER_STRAPS", ())),
    )
