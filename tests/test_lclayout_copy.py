"""The lclayout trial: its netlist copy, its notch fill and its layouts."""

import json
import os
import shlex
import subprocess
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from layout import lclayout_run
from layout.cells import load_cell
from layout.lclayout_run import NetlistError, write_lclayout_netlist
from layout.template import run_lclayout_template

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"


def devices(path, cell):
    """Name without its prefix, nets, channel, W and L of each device of the cell."""
    found = []
    inside = False
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            inside = tokens[1] == cell
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside:
            parameters = dict(token.lower().split("=") for token in tokens[6:])
            found.append((tokens[0][1:], tuple(tokens[1:5]), tokens[5][-4:], parameters["w"], parameters["l"]))
    return found


@pytest.mark.parametrize("schematic, cell", [
    (REPOSITORY / "cells" / "rhd_inv_1" / "rhd_inv_1.spice", "rhd_inv_1"),
    (CASES / "rhd_nand2_case.spice", "nand2_case"),
])
def test_copy_keeps_devices(tmp_path, schematic, cell):
    copy = tmp_path / f"{cell}.spice"
    write_lclayout_netlist(schematic, cell, copy)

    assert devices(copy, cell) == devices(schematic, cell)
    assert len(devices(copy, cell)) >= 2
    assert all(line.split()[0].startswith("M") for line in copy.read_text().splitlines()[2:-1])


def test_fingers_split_into_parallel_devices(tmp_path):
    copy = tmp_path / "inv_fingers_case.spice"
    write_lclayout_netlist(CASES / "rhd_nand2_case.spice", "inv_fingers_case", copy)

    assert devices(copy, "inv_fingers_case") == [
        ("N0_0", ("Y", "A", "VSS", "VSS"), "nmos", "0.74u", "0.13u"),
        ("N0_1", ("Y", "A", "VSS", "VSS"), "nmos", "0.74u", "0.13u"),
        ("P0_0", ("Y", "A", "VDD", "VDD"), "pmos", "1.12u", "0.13u"),
        ("P0_1", ("Y", "A", "VDD", "VDD"), "pmos", "1.12u", "0.13u"),
    ]


@pytest.mark.parametrize("schematic, cell, line", [
    (CASES / "garbled.spice", "garbled", 3),
    (CASES / "unknown_model.spice", "unknown_model", 3),
    (CASES / "missing.spice", "missing", None),
    (CASES / "rhd_nand2_case.spice", "nand3_case", None),
])
def test_bad_input_raises_and_writes_nothing(tmp_path, schematic, cell, line):
    copy = tmp_path / "copy.spice"
    with pytest.raises(NetlistError) as error:
        write_lclayout_netlist(schematic, cell, copy)

    assert error.value.path == schematic
    assert error.value.line == line
    assert schematic.name in str(error.value)
    assert not any(tmp_path.iterdir())


# NOTCH FILL
def kit_rule(name):
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" \
        / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"][name]


def test_notch_layers_take_kit_spacings():
    from lclayout.layout import layers
    from tech import sg13g2_rhd

    assert sg13g2_rhd.minimum_notch[layers.l_poly] == round(kit_rule("Gat_b") * 1000)
    assert sg13g2_rhd.minimum_notch[layers.l_metal1] == round(kit_rule("M1_b") * 1000)
    assert {layers.l_poly, layers.l_metal1} <= sg13g2_rhd.connectable_layers


def merged(path, key):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*key)
    assert index is not None, f"{path} has no layer {key}"
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged(), layout.dbu


def test_lclayout_inverter_has_no_gatpoly_notch(tmp_path):
    raw = lclayout_run.run("rhd_inv_1", tmp_path / "lclayout")
    placed = tmp_path / "gds" / "rhd_inv_1.gds"
    run_lclayout_template(raw, placed, "rhd_inv_1", load_cell("rhd_inv_1").sites)
    gatpoly, dbu = merged(placed, (5, 0))
    limit = round(kit_rule("Gat_b") / dbu)

    assert not gatpoly.is_empty()
    assert gatpoly.notch_check(limit).is_empty()
    assert gatpoly.space_check(limit).is_empty()


# TRIAL TARGET
class TargetError(Exception):
    pass


def trial_layouts(makefile):
    """Folder that the lclayout-trial target hands to signoff, and the cells it puts there."""
    result = subprocess.run(["make", "-n", "-s", "-o", "layouts", "-f", str(makefile), "lclayout-trial"],
                            cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise TargetError(f"make -n failed on {makefile}: {result.stderr.strip()}")
    commands = [shlex.split(line) for line in result.stdout.splitlines() if line.strip()]

    folders = [token.partition("=")[2] for command in commands if command[:2] == ["signoff", "run"]
               for token in command if token.startswith("layouts=")]
    if len(folders) != 1:
        raise TargetError(f"{makefile}: expected one signoff run with -D layouts=, found {len(folders)}")
    folder = Path(folders[0])

    cells = []
    for command in commands:
        if command[1:3] == ["-m", "layout.lclayout_run"] and "--out" in command:
            if command[command.index("--out") + 1] != "build/lclayout":
                raise TargetError(f"{makefile}: the template pass reads build/lclayout, lclayout writes elsewhere")
        elif command[1:3] == ["-m", "layout.template"]:
            if "--out" not in command or Path(command[command.index("--out") + 1]) != folder:
                raise TargetError(f"{makefile}: the template pass writes outside {folder}")
            cells.append(command[3])
        elif command[0] == "cp" and Path(command[-1]) == folder:
            cells += [Path(source).stem for source in command[1:-1]]
    return folder, cells


def test_trial_places_every_library_cell():
    library = tomllib.loads((REPOSITORY / "signoff" / "rhd.toml").read_text())["library"]["cells"]
    folder, cells = trial_layouts(REPOSITORY / "Makefile")

    assert folder != Path("build/gds")
    assert sorted(cells) == sorted(library)


def test_trial_check_finds_a_missing_cell():
    _, cells = trial_layouts(CASES / "lclayout_trial_missing.mk")
    assert sorted(cells) == ["rhd_fill_1", "rhd_inv_1", "rhd_tap"]


@pytest.mark.parametrize("case, wording", [
    ("lclayout_trial_no_signoff.mk", "one signoff run"),
    ("lclayout_trial_elsewhere.mk", "lclayout writes elsewhere"),
])
def test_garbled_trial_raises(case, wording):
    with pytest.raises(TargetError, match=wording):
        trial_layouts(CASES / case)
