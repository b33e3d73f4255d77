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
    wires2: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    flipflop: dict = field(default_factory=dict)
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
        wires2=list(getattr(module, "WIRES2", [])),
        vias=list(getattr(module, "VIAS", [])),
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
    flipflop = _flipflop(path, view.get("flipflop"), directions, functions)
    description = view.get("description")
    if not isinstance(description, str) or not description:
        raise CellError(f"{path}: no description of the cell")
    return {"directions": dict(directions), "functions": dict(functions), "flipflop": flipflop,
            "description": description}


def _flipflop(path, table, directions, functions):
    """A rising-edge flip-flop: clocked_on and next_state name inputs, outputs read IQ or IQN."""
    if table is None:
        return {}
    if not isinstance(table, dict) or set(table) != {"clocked_on", "next_state", "output"}:
        raise CellError(f"{path}: [flipflop] needs exactly clocked_on, next_state and output")
    for key in ("clocked_on", "next_state"):
        if directions.get(table[key]) != "input":
            raise CellError(f"{path}: flipflop {key} must name an input pin, not {table[key]!r}")
    if table["clocked_on"] == table["next_state"]:
        raise CellError(f"{path}: flipflop clocks on its own data pin {table['clocked_on']}")
    outputs = table["output"]
    if not isinstance(outputs, dict) or not outputs:
        raise CellError(f"{path}: flipflop output must map output pins to IQ or IQN")
    for pin, state in outputs.items():
        if directions.get(pin) != "output" or pin in functions:
            raise CellError(f"{path}: flipflop output {pin} is no output, or has a function too")
        if state not in ("IQ", "IQN"):
            raise CellError(f"{path}: flipflop output {pin} reads {state!r}, not IQ or IQN")
    return {"clocked_on": table["clocked_on"], "next_state": table["next_state"], "output": dict(outputs)}
